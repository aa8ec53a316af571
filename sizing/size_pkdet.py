"""Peak-and-trough detector sizes from the gm/ID tables."""
import math
import sys

import numpy

from sizing.gmid import CORNERS, load

# tank and plan figures
AMPLITUDE = 0.47            # single-ended peak or trough from the tank level at code 0, V
# largest single-ended peak above the tank level, code 0, vctrl 0.2 V, from the runs
LARGEST_SWING = {"ss_cold": 0.451, "ff_cold": 0.526}
HOLD_FARAD = 2e-12          # pd_out and pd_ref
TROUGH_FARAD = 0.5e-12
PAD_FARAD = 5e-12
DECOUPLING_FARAD = 1e-12    # gate_bias and bias_p
NBIAS_AMPERE = 5e-6         # lo_bias nbias diode, nfet_01v8 w=1.12 l=1
NBIAS_WIDTH = 1.12
GATE_OHM = 50e3
MIM_FARAD_PER_UM2 = 2e-15
MIM_EDGE_UM = 0.15
HIGH_PO_OHM_PER_UM = 1.0e3  # res_high_po at w=0.35, heads excepted

# Coupling and shunt MIMs set the gate swing to about 0.44 of the tank's, so that pd_ref keeps
# its sink saturated at ss_cold with the gates biased a swing below vdd. Each gate node loads
# the tank with about 16 fF.
COUPLING_FARAD = 28e-15
SHUNT_FARAD = {"peak": 24e-15, "trough": 30e-15}

# gate bias divider, switched from vdd by lo_en_b
DIVIDER_OHM = 20e3
DIVIDER_RATIO = 0.78        # gate_bias over vdd, unloaded
SWITCH_OHM = 200            # pfet_01v8 w=24 l=0.25 fully on

# NMOS peak followers and their replica, bulk on source in a deep n-well
PEAK_DEVICE = "nfet_01v8_lvt"
PEAK_LENGTH = 0.25
PEAK_UNIT = 2.0
PEAK_SINK = 40e-6
# PMOS trough followers and their replica, bulk on source
TROUGH_DEVICE = "pfet_01v8_lvt"
TROUGH_LENGTH = 0.35
TROUGH_UNIT = 3.0
TROUGH_PULL = 10e-6
FOLLOWER_UNITS = {"peak": 4, "trough": 2}     # a side
# Large replicas, since at this gain their offsets set the mismatch spread.
REPLICA_UNITS = {"peak": 8, "trough": 6}

# A follower's offset grows with the log of the swing, so a replica at the peak density cancels
# it at one swing only. Replicas below the computed peak density put the reading in proportion to
# the swing to first order across codes 0 to 7 (shares set by the two-code runs).
REPLICA_SHARE = {"peak": 0.21, "trough": 0.31}


def mim_side(farad):
    return math.sqrt(farad / MIM_FARAD_PER_UM2) - MIM_EDGE_UM


def sink_width(ampere):
    return NBIAS_WIDTH * ampere / NBIAS_AMPERE


def resistor_length(ohm):
    return ohm / HIGH_PO_OHM_PER_UM - 1


def device_at(table, device, length, corner, density):
    """VGS, gm/ID, weak-inversion n U_T and gate capacitance per um at a current density."""
    vgs, current = table.curve(device, corner, length, "id", 0.9)
    _, gm = table.curve(device, corner, length, "gm", 0.9)
    _, cgg = table.curve(device, corner, length, "cgg", 0.9)
    ratio = gm / numpy.maximum(current, 1e-18)
    gate = float(numpy.interp(density, current, vgs))
    weak = float(numpy.max(ratio[vgs > 0.05]))
    return gate, float(numpy.interp(gate, vgs, ratio)), 1 / weak, float(numpy.interp(gate, vgs, cgg))


def coupling(name, width, cgg):
    return COUPLING_FARAD / (COUPLING_FARAD + SHUNT_FARAD[name] + width * cgg)


def peak_density(table, name, device, length, unit, average, corner="tt"):
    """Gate coupling, peak current density of followers that conduct near the extremes, and k.

    k = sqrt(2 pi a / n U_T) on the gate's swing, which depends on the followers' own gate
    capacitance at their peak density, so the two are solved together.
    """
    n_ut = device_at(table, device, length, corner, 1e-6)[2]
    width = FOLLOWER_UNITS[name] * unit
    ratio = 0.5
    for _ in range(20):
        k = math.sqrt(2 * math.pi * ratio * AMPLITUDE / n_ut)
        density = k * average / width
        ratio = coupling(name, width, device_at(table, device, length, corner, density)[3])
    return ratio, density, k, n_ut


def main():
    table = load()

    sides = {}
    for name, device, length, unit, average in (
            ("peak", PEAK_DEVICE, PEAK_LENGTH, PEAK_UNIT, PEAK_SINK / 2),
            ("trough", TROUGH_DEVICE, TROUGH_LENGTH, TROUGH_UNIT, TROUGH_PULL / 2)):
        ratio, density, k, n_ut = peak_density(table, name, device, length, unit, average)
        replica = REPLICA_SHARE[name] * density * REPLICA_UNITS[name] * unit
        sides[name] = (device, length, unit, density, replica, ratio)
        print(f"{name:6s} {device} l={length}: gate swing {ratio:.2f} of the tank's, k = {k:.1f} "
              f"(n U_T {n_ut * 1e3:.1f} mV), peak {density * 1e6:.1f} uA/um over "
              f"{FOLLOWER_UNITS[name]} x w={unit} a side, replica {REPLICA_UNITS[name]} x w={unit} "
              f"at {replica * 1e6:.1f} uA")

    # gate_bias falls below the unloaded ratio by the PMOS replica's current in the divider
    thevenin = DIVIDER_OHM * DIVIDER_RATIO * (1 - DIVIDER_RATIO)
    trough_replica = sides["trough"][4]
    print("corner   peak VGS  trough VGS  gate_bias  below vdd  swing  bias_p  pd_out  pd_ref  pad tau (ns)")
    for corner, (_, vdd, _) in CORNERS.items():
        levels = {}
        for name, (device, length, unit, density, replica, _) in sides.items():
            gate, ratio, _, _ = device_at(table, device, length, corner, density)
            replica_gate = device_at(table, device, length, corner, replica / (REPLICA_UNITS[name] * unit))[0]
            levels[name] = (gate, ratio, replica_gate)
        top = vdd - vdd / DIVIDER_OHM * SWITCH_OHM
        gate_bias = DIVIDER_RATIO * top - trough_replica * thevenin
        peak_gate, peak_ratio, _ = levels["peak"]
        trough_gate, _, trough_replica_gate = levels["trough"]
        bias_p = gate_bias - trough_replica_gate
        # levels at code 0, tank peak and trough equal
        pd_out = gate_bias + sides["peak"][5] * AMPLITUDE - peak_gate
        pd_ref = gate_bias - sides["trough"][5] * AMPLITUDE + trough_gate - trough_replica_gate - levels["peak"][2]
        tau = (HOLD_FARAD + PAD_FARAD) / (peak_ratio * PEAK_SINK)
        print(f"{corner:8s} {peak_gate:8.3f} {trough_gate:11.3f} {gate_bias:10.3f} {vdd - gate_bias:10.3f} "
              f"{LARGEST_SWING.get(corner, float('nan')):6.3f} {bias_p:7.3f} {pd_out:7.2f} {pd_ref:7.2f} "
              f"{tau * 1e9:12.1f}")

    peak_replica = sides["peak"][4]
    upper = DIVIDER_OHM * (1 - DIVIDER_RATIO)
    lower = DIVIDER_OHM * DIVIDER_RATIO
    print("sizes")
    print(f"  sink, pd_out            nfet_01v8 w={sink_width(PEAK_SINK):.2f} l=1")
    print(f"  sink, pd_ref            nfet_01v8 w={sink_width(peak_replica + TROUGH_PULL):.2f} l=1 "
          f"({(peak_replica + TROUGH_PULL) * 1e6:.1f} uA with the trough followers' current)")
    print(f"  sink, PMOS replica      nfet_01v8 w={sink_width(trough_replica):.2f} l=1")
    print(f"  trough pull-up          pfet_01v8 w={4.29 * TROUGH_PULL / NBIAS_AMPERE:.2f} l=1 "
          f"against w=4.29 at 5 uA")
    print(f"  coupling                cap_mim_m3_1 w=l={mim_side(COUPLING_FARAD):.2f}")
    print(f"  shunt, peak             cap_mim_m3_1 w=l={mim_side(SHUNT_FARAD['peak']):.2f}")
    print(f"  shunt, trough           cap_mim_m3_1 w=l={mim_side(SHUNT_FARAD['trough']):.2f}")
    print(f"  hold, pd_out and pd_ref cap_mim_m3_1 w=l={mim_side(HOLD_FARAD):.1f}")
    print(f"  hold, trough            cap_mim_m3_1 w=l={mim_side(TROUGH_FARAD):.1f}")
    print(f"  decoupling              cap_mim_m3_1 w=l={mim_side(DECOUPLING_FARAD):.1f}")
    print(f"  gate resistors          res_high_po w=0.35 l={resistor_length(GATE_OHM):.0f}")
    print(f"  divider                 res_high_po w=0.35 l={resistor_length(upper):.1f} over "
          f"l={resistor_length(lower):.1f}")
    print("  supply switch           pfet_01v8 w=24 l=0.25, since at l=0.15 it leaks 57 nA/um at ff, 85 C")
    return 0


if __name__ == "__main__":
    sys.exit(main())

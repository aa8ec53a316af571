"""Peak-and-trough detector sizes from the gm/ID tables."""
import math
import sys

import numpy

from sizing.gmid import CORNERS, load

# tank and plan figures
AMPLITUDE = 0.47            # single-ended peak or trough from the tank level at code 0, V
HOLD_FARAD = 2e-12          # pd_out and pd_ref
TROUGH_FARAD = 0.5e-12
PAD_FARAD = 5e-12
NBIAS_AMPERE = 5e-6         # lo_bias nbias diode, nfet_01v8 w=1.12 l=1
NBIAS_WIDTH = 1.12
COUPLING_FARAD = 200e-15
GATE_OHM = 50e3
MIM_FARAD_PER_UM2 = 2e-15
MIM_EDGE_UM = 0.15
HIGH_PO_OHM_PER_UM = 1.0e3  # res_high_po at w=0.35, heads excepted

# NMOS peak followers and their replica
PEAK_DEVICE = "nfet_01v8_lvt"
PEAK_LENGTH = 0.25
PEAK_UNIT = 2.0
PEAK_SINK = 40e-6
# PMOS trough followers and their replica
TROUGH_DEVICE = "pfet_01v8"
TROUGH_LENGTH = 0.18
TROUGH_UNIT = 3.0
TROUGH_PULL = 10e-6
FOLLOWER_UNITS = 3          # a side
REPLICA_UNITS = 1           # a side

# A follower's offset grows with the log of the swing, so a replica at the peak density cancels
# it at one swing only and leaves 2 (pd_out - pd_ref) = G A + s ln(A / A_r). At about a third of
# the computed peak density, A_r sits near A / e, where the reading is proportional to the swing
# to first order across codes 0 to 7 (shares set by the two-code runs).
REPLICA_SHARE = {"peak": 0.365, "trough": 0.33}


def mim_side(farad):
    return math.sqrt(farad / MIM_FARAD_PER_UM2) - MIM_EDGE_UM


def sink_width(ampere):
    return NBIAS_WIDTH * ampere / NBIAS_AMPERE


def device_at(table, device, length, corner, density):
    """VGS, gm/ID, weak-inversion n U_T and gate capacitance per um at a current density."""
    vgs, current = table.curve(device, corner, length, "id", 0.9)
    _, gm = table.curve(device, corner, length, "gm", 0.9)
    _, cgg = table.curve(device, corner, length, "cgg", 0.9)
    ratio = gm / numpy.maximum(current, 1e-18)
    gate = float(numpy.interp(density, current, vgs))
    weak = float(numpy.max(ratio[vgs > 0.05]))
    return gate, float(numpy.interp(gate, vgs, ratio)), 1 / weak, float(numpy.interp(gate, vgs, cgg))


def peak_density(table, device, length, unit, average, corner="tt"):
    """Peak current density of followers that conduct near the extremes, and the ratio k."""
    n_ut = device_at(table, device, length, corner, 1e-6)[2]
    k = math.sqrt(2 * math.pi * AMPLITUDE / n_ut)
    return k * average / (FOLLOWER_UNITS * unit), k, n_ut


def main():
    table = load()

    sides = {}
    for name, device, length, unit, average in (
            ("peak", PEAK_DEVICE, PEAK_LENGTH, PEAK_UNIT, PEAK_SINK / 2),
            ("trough", TROUGH_DEVICE, TROUGH_LENGTH, TROUGH_UNIT, TROUGH_PULL / 2)):
        density, k, n_ut = peak_density(table, device, length, unit, average)
        replica = REPLICA_SHARE[name] * density * 2 * REPLICA_UNITS * unit
        sides[name] = (device, length, unit, density, replica)
        print(f"{name:6s} {device} l={length}: k = {k:.1f} (n U_T {n_ut * 1e3:.1f} mV), "
              f"peak {density * 1e6:.1f} uA/um over {FOLLOWER_UNITS} x w={unit} a side, "
              f"replica {2 * REPLICA_UNITS} x w={unit} at {replica * 1e6:.1f} uA")

    print("corner   peak VGS  gm/ID  trough VGS  gm/ID  peak gate  trough gate  pd_out  pd_ref  bias_p  "
          "follower VDS  pad tau (ns)")
    for corner, (_, vdd, _) in CORNERS.items():
        cells = []
        gates = {}
        for name, (device, length, unit, density, _) in sides.items():
            gate, ratio, _, cgg = device_at(table, device, length, corner, density)
            coupling = COUPLING_FARAD / (COUPLING_FARAD + FOLLOWER_UNITS * unit * cgg)
            gates[name] = (gate, coupling, ratio)
            cells.append(f"{gate:8.3f} {ratio:6.1f}")
        # levels without body effect, peak gates biased at vdd
        peak_gate, peak_coupling, peak_ratio = gates["peak"]
        trough_gate, trough_coupling, _ = gates["trough"]
        pd_out = vdd + peak_coupling * AMPLITUDE - peak_gate
        pd_ref = vdd - trough_coupling * AMPLITUDE - peak_gate
        # pd_out on the pad, at most, since gm/ID rises below the peak
        tau = (HOLD_FARAD + PAD_FARAD) / (peak_ratio * PEAK_SINK)
        print(f"{corner:8s} {cells[0]}  {cells[1]}  {peak_coupling:9.3f} {trough_coupling:12.3f} "
              f"{pd_out:7.2f} {pd_ref:7.2f} {vdd - trough_gate:7.2f} {vdd - pd_out:13.2f} {tau * 1e9:12.1f}")

    peak_replica = sides["peak"][4]
    trough_replica = sides["trough"][4]
    print("sizes")
    print(f"  sink, pd_out            nfet_01v8 w={sink_width(PEAK_SINK):.2f} l=1")
    print(f"  sink, pd_ref            nfet_01v8 w={sink_width(peak_replica + TROUGH_PULL):.2f} l=1 "
          f"({(peak_replica + TROUGH_PULL) * 1e6:.0f} uA with the trough followers' current)")
    print(f"  sink, PMOS replica      nfet_01v8 w={sink_width(trough_replica):.2f} l=1")
    print(f"  trough pull-up          pfet_01v8 w={4.29 * TROUGH_PULL / NBIAS_AMPERE:.2f} l=1 "
          f"against w=4.29 at 5 uA")
    print(f"  coupling                cap_mim_m3_1 w=l={mim_side(COUPLING_FARAD):.1f}")
    print(f"  hold, pd_out and pd_ref cap_mim_m3_1 w=l={mim_side(HOLD_FARAD):.1f}")
    print(f"  hold, trough            cap_mim_m3_1 w=l={mim_side(TROUGH_FARAD):.1f}")
    print(f"  gate resistors          res_high_po w=0.35 l={GATE_OHM / HIGH_PO_OHM_PER_UM - 1:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

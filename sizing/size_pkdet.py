"""Peak-detector sizes from the gm/ID tables."""
import math
import sys

import numpy

from sizing.gmid import CORNERS, load

# tank and plan figures
AMPLITUDE = 0.45            # single-ended peak at the oscillating level, V
HOLD_FARAD = 2e-12
PAD_FARAD = 5e-12
SINK_AMPERE = 20e-6         # detector sink
NBIAS_AMPERE = 5e-6         # lo_bias nbias diode, nfet_01v8 w=1.12 l=1
NBIAS_WIDTH = 1.12
UNIT_WIDTH = 2.0            # LVT follower unit, l=0.15
FOLLOWER_UNITS = 3          # a side
REPLICA_UNITS = 1           # a side
COUPLING_FARAD = 200e-15
GATE_OHM = 50e3
BIAS_RATIO = 0.7
BIAS_OHM = 121e3            # divider, top and bottom together
BIAS_FARAD = 0.5e-12
MIM_FARAD_PER_UM2 = 2e-15
MIM_EDGE_UM = 0.15
HIGH_PO_OHM_PER_UM = 1.0e3  # res_high_po at w=0.35, heads excepted


def mim_side(farad):
    return math.sqrt(farad / MIM_FARAD_PER_UM2) - MIM_EDGE_UM


def curve_at(table, corner, density):
    vgs, current = table.curve("nfet_01v8_lvt", corner, 0.15, "id", 0.9)
    _, gm = table.curve("nfet_01v8_lvt", corner, 0.15, "gm", 0.9)
    _, cgg = table.curve("nfet_01v8_lvt", corner, 0.15, "cgg", 0.9)
    ratio = gm / numpy.maximum(current, 1e-18)
    gate = float(numpy.interp(density, current, vgs))
    weak = float(numpy.max(ratio[vgs > 0.05]))
    return gate, float(numpy.interp(gate, vgs, ratio)), weak, float(numpy.interp(gate, vgs, cgg))


def main():
    table = load()

    # replica sink ratio: peak over average current of a follower in weak inversion
    weak_tt = curve_at(table, "tt", 1e-6)[2]
    k = math.sqrt(2 * math.pi * AMPLITUDE * weak_tt)
    k_ratio = round(k)
    peak = k_ratio * SINK_AMPERE / 2
    follower_width = FOLLOWER_UNITS * UNIT_WIDTH
    density = peak / follower_width
    replica_sink = k_ratio * SINK_AMPERE * REPLICA_UNITS / FOLLOWER_UNITS

    print(f"k = sqrt(2 pi a / n U_T) = {k:.2f} at a = {AMPLITUDE} V (n U_T = {1e3 / weak_tt:.1f} mV), ratio {k_ratio}")
    print(f"follower peak current {peak * 1e6:.0f} uA a side over {FOLLOWER_UNITS} x w={UNIT_WIDTH} l=0.15, "
          f"{density * 1e6:.1f} uA/um")
    print(f"replica {REPLICA_UNITS} x w={UNIT_WIDTH} l=0.15 a side, sink {replica_sink * 1e6:.0f} uA")
    print("corner    VGS(V)  gm/ID  n U_T(mV)  settle tau(ns)  gate ratio")
    for corner in CORNERS:
        gate, ratio, weak, cgg = curve_at(table, corner, density)
        tau = (HOLD_FARAD + PAD_FARAD) / (SINK_AMPERE * weak)
        coupling = COUPLING_FARAD / (COUPLING_FARAD + FOLLOWER_UNITS * UNIT_WIDTH * cgg)
        print(f"{corner:8s} {gate:7.3f} {ratio:6.1f} {1e3 / weak:9.1f} {tau * 1e9:14.1f} {coupling:11.3f}")

    print("sizes")
    print(f"  sink, detector  nfet_01v8 w={NBIAS_WIDTH * SINK_AMPERE / NBIAS_AMPERE:.2f} l=1")
    print(f"  sink, replica   nfet_01v8 w={NBIAS_WIDTH * replica_sink / NBIAS_AMPERE:.2f} l=1")
    print(f"  coupling        cap_mim_m3_1 w=l={mim_side(COUPLING_FARAD):.1f}")
    print(f"  hold            cap_mim_m3_1 w=l={mim_side(HOLD_FARAD):.1f}")
    print(f"  bias decoupling cap_mim_m3_1 w=l={mim_side(BIAS_FARAD):.1f}")
    print(f"  gate resistors  res_high_po w=0.35 l={GATE_OHM / HIGH_PO_OHM_PER_UM - 1:.0f}")
    top = BIAS_OHM * (1 - BIAS_RATIO)
    print(f"  bias divider    res_high_po w=0.35 l={top / HIGH_PO_OHM_PER_UM:.0f} and "
          f"l={(BIAS_OHM - top) / HIGH_PO_OHM_PER_UM:.0f}, {1.8 / BIAS_OHM * 1e6:.1f} uA at 1.8 V")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Bias diodes and mirrors of lo_bias, and the tail mirrors they feed."""

import math

from sizing import gmid
from sizing.size_vco import FINGER, TAIL_CURRENT, TAIL_GM_ID, TAIL_LENGTH, fingers, junctions, mim, mim_side

INPUT_CURRENT = 100e-6
DIODE_CURRENT = 100e-6
SMALL_CURRENT = 5e-6
NMOS_LENGTH = 1.0
NMOS_GM_ID = 10
SMALL_LENGTH = 1.0
SMALL_GM_ID = 10
BUFFER_CURRENT = 10e-3

# pbias_vco filter, a decade below the 1 MHz offset
FILTER_POLE = 100e3
FILTER_FARAD = 2e-12
HIGH_PO_OHM_PER_UM = 1.0e3  # res_high_po at w=0.35, heads excepted

# power-up bypass: the start node holds the switch on for about a microsecond
START_FARAD = 2e-12
START_SECONDS = 1e-6
BYPASS_FINGERS = 2


def main():
    table = gmid.load()

    density = table.id_per_width("nfet_01v8", "tt", NMOS_LENGTH, NMOS_GM_ID)
    count = fingers(INPUT_CURRENT / density)
    print(f"ibias diode and the two {DIODE_CURRENT * 1e6:.0f} uA sinks: nfet_01v8 L={NMOS_LENGTH} nf={count} "
          f"W={count * FINGER:g} (gm/ID {NMOS_GM_ID}, VGS {table.vgs('nfet_01v8', 'tt', NMOS_LENGTH, NMOS_GM_ID):.3f} V at tt) "
          f"{junctions(count)}")

    density = table.id_per_width("pfet_01v8", "tt", TAIL_LENGTH, TAIL_GM_ID)
    count = fingers(DIODE_CURRENT / density)
    print(f"pbias_vco and pbias_buf diodes: pfet_01v8 L={TAIL_LENGTH} nf={count} W={count * FINGER:g} "
          f"at {DIODE_CURRENT * 1e6:.0f} uA ({DIODE_CURRENT / (count * FINGER) * 1e6:.2f} uA/um, gm/ID {TAIL_GM_ID}) "
          f"{junctions(count)}")
    for name, current in (("VCO tail", TAIL_CURRENT), ("buffer tail", BUFFER_CURRENT)):
        print(f"  {name}: {round(current / DIODE_CURRENT)}x, nf={count * round(current / DIODE_CURRENT)}")

    side = mim_side(FILTER_FARAD)
    resistance = 1 / (2 * math.pi * FILTER_POLE * mim(side, side))
    print(f"  pbias_vco filter: res_high_po w=0.35 l={resistance / HIGH_PO_OHM_PER_UM - 1:.0f} "
          f"({resistance / 1e3:.0f} kohm), MIM to vdd w=l={side} ({mim(side, side) * 1e12:.2f} pF), "
          f"pole at {FILTER_POLE / 1e3:.0f} kHz")

    # The bypass discharges the filter MIM with the diode's sink current at most.
    slew = DIODE_CURRENT / mim(side, side)
    side = mim_side(START_FARAD)
    resistance = START_SECONDS / mim(side, side)
    print(f"  power-up bypass: nfet_01v8_lvt L=0.15 nf={BYPASS_FINGERS} W={BYPASS_FINGERS * FINGER:g} "
          f"{junctions(BYPASS_FINGERS)}, filter slews {slew / 1e6:.0f} mV/ns through it")
    print(f"  start node: MIM to vdd w=l={side}, res_high_po w=0.35 l={resistance / HIGH_PO_OHM_PER_UM - 1:.0f} "
          f"to vss ({resistance / 1e3:.0f} kohm, {START_SECONDS * 1e9:.0f} ns)")

    # small branch for nbias: one finger of 1 um, a twentieth of the input diode's density
    width = round(SMALL_CURRENT / table.id_per_width("nfet_01v8", "tt", SMALL_LENGTH, SMALL_GM_ID), 2)
    print(f"nbias branch: nfet_01v8 L={SMALL_LENGTH} W={width} nf=1 sink and diode at {SMALL_CURRENT * 1e6:.0f} uA "
          f"{junctions(1, width)}")
    width = round(SMALL_CURRENT / table.id_per_width("pfet_01v8", "tt", SMALL_LENGTH, SMALL_GM_ID), 2)
    print(f"  turn-around pair: pfet_01v8 L={SMALL_LENGTH} W={width} nf=1 {junctions(1, width)}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())

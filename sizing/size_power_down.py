"""Power-down and enable devices: ready timer, lifted low levels, headers and bias sense."""

import math

from sizing import gmid
from sizing.size_mirrors import HIGH_PO_OHM_PER_UM, INPUT_CURRENT
from sizing.size_vco import FINGER, fingers, junctions, mim, mim_side

SWITCH_LENGTH = 0.15
# On-resistance is VDS / ID at VDS 0.3 V and VGS at the corner's supply, from the tables'
# 0.3 V sweep. A device with less across it has less resistance, so levels and drops are upper bounds.
ON_VDS = 0.3

# ready timer, bias_on to ready, inverter tripping at vdd/2
TIMER_SECONDS = 80e-9
TIMER_FARAD = 0.5e-12

# lo_en_b low level
INVERTER_WIDTH = 2.0
PD_LIFT_LENGTH = 19

# Enable driver's low rail. The per-square values are fitted to the measured tt resistances at
# the drawn lengths (19.9 kohm at w=0.35 l=19, about 0.62 kohm at w=1.41 l=1.6). The heads weigh
# more at short lengths, so w=1.41 l=2 reads 521 ohm per square (0.739 kohm measured). Elsewhere
# w=0.35 takes 1 kohm per um with one um for the heads, which also holds for the l=1 lifts.
OHM_PER_SQUARE = {0.35: 366.6, 1.41: 546.0}
RAIL_LIFT = (0.35, 19)
RAIL_SINK = (1.41, 1.6)
RAIL_FARAD = 2e-12

# bank node on level
BANK_UPPER = 48e3  # l=57 at res-low, from size_vco.py, so the highest on level
BANK_LIFT_LENGTH = 1
BANK_DOWN_WIDTH = 2.2

# headers at ss_cold
HEADER_CORNER = "ss_cold"
CLKIN_CURRENT = 2e-3
CLKIN_FINGERS = 44
CLKIN_DROP = 0.05
VCO_HEADER_FINGERS = 2
BANK_DIVIDERS = 6

# bias sense, a tenth of the input diode
SENSE_RATIO = 10
INPUT_WIDTH = 20.0
SENSE_LENGTH = 1


def high_po(length):
    """res_high_po at w=0.35 from its length, heads included, in ohm."""
    return HIGH_PO_OHM_PER_UM * (length + 1)


def on_resistance(table, device, corner, width):
    """VDS / ID at ON_VDS with the gate at the corner's supply, in ohm."""
    vdd = gmid.CORNERS[corner][1]
    return ON_VDS / (table.id_at_vgs(device, corner, SWITCH_LENGTH, vdd, ON_VDS) * width)


def parallel(first, second):
    return first * second / (first + second)


def per_corner(levels):
    return ", ".join(f"{corner} {level * 1e3:.0f} mV" for corner, level in levels.items())


def main():
    table = gmid.load()
    vdd = {corner: values[1] for corner, values in gmid.CORNERS.items()}

    # ready timer
    side = mim_side(TIMER_FARAD)
    resistance = TIMER_SECONDS / (mim(side, side) * math.log(2))
    length = round(resistance / HIGH_PO_OHM_PER_UM - 1)
    delay = high_po(length) * mim(side, side) * math.log(2)
    print(f"ready timer: xr_timer res_high_po w=0.35 l={length} ({high_po(length) / 1e3:.0f} kohm), "
          f"xc_timer MIM w={side} l={side} ({mim(side, side) * 1e12:.2f} pF), "
          f"{delay * 1e9:.1f} ns at tt to vdd/2")

    # lo_en_b low level
    pull_up = high_po(PD_LIFT_LENGTH)
    level = {}
    for corner in gmid.CORNERS:
        down = on_resistance(table, "nfet_01v8", corner, INVERTER_WIDTH)
        level[corner] = vdd[corner] * down / (down + pull_up)
    print(f"lo_en_b low: xpd_inv_n nfet_01v8 l={SWITCH_LENGTH} w={INVERTER_WIDTH:g} nf=1 "
          f"{junctions(1, INVERTER_WIDTH)} against xpd_lift res_high_po w=0.35 l={PD_LIFT_LENGTH} "
          f"({pull_up / 1e3:.0f} kohm)")
    print(f"  level: {per_corner(level)}")

    # enable driver's low rail
    lift = OHM_PER_SQUARE[RAIL_LIFT[0]] * RAIL_LIFT[1] / RAIL_LIFT[0]
    sink = OHM_PER_SQUARE[RAIL_SINK[0]] * RAIL_SINK[1] / RAIL_SINK[0]
    level = {corner: vdd[corner] * sink / (lift + sink) for corner in gmid.CORNERS}
    side = mim_side(RAIL_FARAD)
    source = parallel(lift, sink)
    print(f"enable_low: xbuf_lift res_high_po w={RAIL_LIFT[0]} l={RAIL_LIFT[1]} ({lift / 1e3:.1f} kohm) "
          f"from enable over xbuf_sink res_high_po w={RAIL_SINK[0]} l={RAIL_SINK[1]} ({sink / 1e3:.2f} kohm)")
    print(f"  level: {per_corner(level)}")
    print(f"  xbuf_low MIM w={side} l={side}: {source * mim(side, side) * 1e9:.2f} ns with {source:.0f} ohm, "
          f"{source * mim(side, side, 'high') * 1e9:.2f} ns at cap-high")

    # bank node on level, the lower divider resistor in parallel
    lift = high_po(BANK_LIFT_LENGTH)
    level = {}
    for corner in gmid.CORNERS:
        down = parallel(on_resistance(table, "nfet_01v8", corner, BANK_DOWN_WIDTH) + lift, BANK_UPPER)
        level[corner] = vdd[corner] * down / (down + BANK_UPPER)
    print(f"bank nodes on: xvco_down nfet_01v8 l={SWITCH_LENGTH} w={BANK_DOWN_WIDTH:g} nf=1 "
          f"{junctions(1, BANK_DOWN_WIDTH)} over xvco_lift res_high_po w=0.35 l={BANK_LIFT_LENGTH} "
          f"({lift / 1e3:.0f} kohm), {BANK_UPPER / 1e3:.0f} kohm above")
    print(f"  level: {per_corner(level)}")

    # headers
    supply = vdd[HEADER_CORNER]
    header = on_resistance(table, "pfet_01v8", HEADER_CORNER, CLKIN_FINGERS * FINGER)
    needed = fingers(on_resistance(table, "pfet_01v8", HEADER_CORNER, 1) * CLKIN_CURRENT / CLKIN_DROP)
    print(f"xp_header: pfet_01v8 l={SWITCH_LENGTH} w={CLKIN_FINGERS * FINGER:g} nf={CLKIN_FINGERS} "
          f"{junctions(CLKIN_FINGERS)}, {header:.1f} ohm, {header * CLKIN_CURRENT * 1e3:.0f} mV at "
          f"{CLKIN_CURRENT * 1e3:.0f} mA at {HEADER_CORNER}")
    print(f"  {CLKIN_DROP * 1e3:.0f} mV needs w={needed * FINGER:g} nf={needed} {junctions(needed)}")
    header = on_resistance(table, "pfet_01v8", HEADER_CORNER, VCO_HEADER_FINGERS * FINGER)
    # code 0: every node on its divider, code 7: every node on its pull-down
    low_side = parallel(on_resistance(table, "nfet_01v8", HEADER_CORNER, BANK_DOWN_WIDTH) + lift, BANK_UPPER)
    currents = {"code 0": BANK_DIVIDERS * supply / (2 * BANK_UPPER),
                "code 7": BANK_DIVIDERS * supply / (BANK_UPPER + low_side)}
    print(f"xvco_header: pfet_01v8 l={SWITCH_LENGTH} w={VCO_HEADER_FINGERS * FINGER:g} nf={VCO_HEADER_FINGERS} "
          f"{junctions(VCO_HEADER_FINGERS)}, {header:.0f} ohm at {HEADER_CORNER}, "
          + ", ".join(f"{header * current * 1e3:.0f} mV at {name} ({current * 1e6:.0f} uA)"
                      for name, current in currents.items()))

    # bias sense
    width = INPUT_WIDTH / SENSE_RATIO
    print(f"bias sense: xn_sense nfet_01v8 l={SENSE_LENGTH} w={width:g} nf=1 {junctions(1, width)}, "
          f"{INPUT_CURRENT / SENSE_RATIO * 1e6:.0f} uA from the {INPUT_CURRENT * 1e6:.0f} uA input diode "
          f"(w={INPUT_WIDTH:g} nf=4)")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())

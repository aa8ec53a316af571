"""Injection-locked buffer sizes."""

import math

import numpy

from sizing import gmid
from sizing import size_vco

# tank budget at tt
FREQUENCY = 2.44e9
INDUCTANCE = 6.5e-9
INDUCTOR_Q = 8
LOAD = 100.0
LOAD_CAPACITANCE = 0.3e-12

# pair on gm at ss_hot, with margin over the 1.6 floor for the switched large signal
TAIL_CURRENT = 10e-3
LOOP_GAIN = 2.0
PAIR_LENGTH = 0.15
PAIR_WIDTH_STEP = 20.0

# injection pair, on its fundamental current from the VCO's swing
LOCK_RANGE = 0.07

# enable switch, sized at ss_cold for this drop
SWITCH_LENGTH = 0.15
SWITCH_DROP = 0.3
# tank level drop once oscillating, from the free-running run
BUFFER_LEVEL_DROP = 0.05

# Parasitic tank load besides the pair and the bench load, differential: injection drains,
# switch and wires. Calibrated on f_free_ghz of band_edges, so that its corners centre on 2.44 GHz.
PARASITIC = 0.180e-12
SHUNT_CAPACITANCE = 4e-12

# Neutralising MIMs, calibrated on pull_mhz of band_edges. They land on the MIM's 1 um minimum.
NEUTRAL_CAPACITANCE = 3e-15

FINGER = size_vco.FINGER


def density_level(table, device, corner, length, density):
    """VGS for a current per um, VDS 0.9 V"""
    vgs, current = table.curve(device, corner, length, "id", 0.9)
    keep = current > 1e-9
    return float(numpy.interp(density, current[keep], vgs[keep]))


def pair_gm(table, corner, width, current):
    """gm of one pair device at balance"""
    level = density_level(table, "nfet_01v8", corner, PAIR_LENGTH, current / width)
    return current * table.gm_id("nfet_01v8", corner, PAIR_LENGTH, level)


def injection_drive(table, corner, level, amplitude):
    """fundamental and mean drain current per um"""
    vgs, current = table.curve("nfet_01v8", corner, size_vco.PAIR_LENGTH, "id", 0.9)
    phase = numpy.linspace(0, 2 * numpy.pi, 256, endpoint=False)
    drain = numpy.interp(level + amplitude * numpy.cos(phase), vgs, current)
    return 2 * float(numpy.mean(drain * numpy.cos(phase))), float(numpy.mean(drain))


def main():
    table = gmid.load()
    omega = 2 * math.pi * FREQUENCY
    parallel = INDUCTOR_Q * omega * INDUCTANCE
    effective = 1 / (1 / parallel + 1 / LOAD)
    quality = effective / (omega * INDUCTANCE)
    print(f"tank: L_buf {INDUCTANCE * 1e9:g} nH, R_p {parallel:.0f} ohm, R_e {effective:.1f} ohm, Q_L {quality:.2f}")

    # injection pair: the VCO pair's finger and length, driven about the VCO's oscillating level
    vco_width = size_vco.TAIL_CURRENT / 2 / table.id_per_width("nfet_01v8", "tt", size_vco.PAIR_LENGTH,
                                                                 size_vco.PAIR_GM_ID)
    vco_width = size_vco.fingers(vco_width) * FINGER
    levels = {corner: density_level(table, "nfet_01v8", corner, size_vco.PAIR_LENGTH,
                                    size_vco.TAIL_CURRENT / 2 / vco_width) - size_vco.LEVEL_DROP
              for corner in gmid.CORNERS}
    drive = {corner: injection_drive(table, corner, levels[corner], size_vco.AMPLITUDE) for corner in gmid.CORNERS}
    oscillation = 2 * TAIL_CURRENT / math.pi
    needed = LOCK_RANGE * 2 * quality * oscillation
    injection_fingers = size_vco.fingers(needed / drive["tt"][0])
    injection_width = injection_fingers * FINGER
    print(f"injection pair: nfet_01v8 L={size_vco.PAIR_LENGTH} nf={injection_fingers} W={injection_width:g} "
          f"({injection_width / vco_width:.2f}x the VCO pair; {needed * 1e3:.2f} mA at the fundamental "
          f"for +-{LOCK_RANGE * 100:g}%) {size_vco.junctions(injection_fingers)}")
    print("  gate level, lock range and mean current: " + ", ".join(
        f"{corner} {levels[corner]:.2f} V +-{injection_width * drive[corner][0] / (2 * quality * oscillation) * 100:.1f}% "
        f"{injection_width * drive[corner][1] * 1e6:.0f} uA" for corner in gmid.CORNERS))
    injection_current = {corner: injection_width * drive[corner][1] for corner in gmid.CORNERS}

    # pair: smallest width on the step that gives the loop gain at ss_hot
    half = (TAIL_CURRENT - 2 * injection_current["ss_hot"]) / 2
    required = 2 * LOOP_GAIN / effective
    width = PAIR_WIDTH_STEP
    while pair_gm(table, "ss_hot", width, half) < required:
        width += PAIR_WIDTH_STEP
    pair_fingers = size_vco.fingers(width)
    width = pair_fingers * FINGER
    print(f"pair: nfet_01v8 L={PAIR_LENGTH} nf={pair_fingers} W={width:g} ({half * 1e3:.2f} mA each, "
          f"gm {required * 1e3:.1f} mS needed for gm R_e / 2 of {LOOP_GAIN} at ss_hot) "
          f"{size_vco.junctions(pair_fingers)}")
    pair_levels = {corner: density_level(table, "nfet_01v8", corner, PAIR_LENGTH, half / width)
                   for corner in gmid.CORNERS}
    print("  gm R_e / 2 and tank level at rest: " + ", ".join(
        f"{corner} {pair_gm(table, corner, width, half) * effective / 2:.2f} {pair_levels[corner]:.2f} V"
        for corner in gmid.CORNERS))

    # tail: the pbias_buf diode is a copy of the pbias_vco diode
    density = table.id_per_width("pfet_01v8", "tt", size_vco.TAIL_LENGTH, size_vco.TAIL_GM_ID)
    diode_fingers = size_vco.fingers(size_vco.DIODE_CURRENT / density)
    ratio = round(TAIL_CURRENT / size_vco.DIODE_CURRENT)
    print(f"tail: pfet_01v8 L={size_vco.TAIL_LENGTH} nf={diode_fingers * ratio} W={diode_fingers * ratio * FINGER:g} "
          f"({ratio}x the pbias_buf diode of nf={diode_fingers} at {size_vco.DIODE_CURRENT * 1e6:.0f} uA) "
          f"{size_vco.junctions(diode_fingers * ratio)}")

    # enable switch: its source sits one drop above the oscillating tank level, so its gate drive is small
    source = pair_levels["ss_cold"] - BUFFER_LEVEL_DROP + SWITCH_DROP
    switch_density = table.id_at_vgs("pfet_01v8", "ss_cold", SWITCH_LENGTH, source, SWITCH_DROP)
    switch_fingers = size_vco.fingers(TAIL_CURRENT / switch_density)
    print(f"enable switch: pfet_01v8 L={SWITCH_LENGTH} nf={switch_fingers} W={switch_fingers * FINGER:g} "
          f"({SWITCH_DROP} V drop at ss_cold, source at {source:.2f} V) {size_vco.junctions(switch_fingers)}")
    gate = switch_fingers * FINGER * table.cgg_per_width("pfet_01v8", "tt", SWITCH_LENGTH, 10)
    print(f"  gate {gate * 1e12:.2f} pF, driven by an inverter of nfet_01v8 nf=1 W={FINGER:g} {size_vco.junctions(1)} "
          f"and pfet_01v8 nf=2 W={2 * FINGER:g} {size_vco.junctions(2)}, L=0.15")

    # tank trim
    tank = 1 / (omega ** 2 * INDUCTANCE)
    pair_capacitance = width * table.cgg_per_width("nfet_01v8", "tt", PAIR_LENGTH, 10)
    trim = tank - LOAD_CAPACITANCE - pair_capacitance - PARASITIC
    side = size_vco.mim_side(2 * trim)
    print(f"trim MIM: w=l={side} each side to vss ({trim * 1e15:.0f} fF differential; tank {tank * 1e15:.0f} fF, "
          f"load {LOAD_CAPACITANCE * 1e15:.0f} fF, pair {pair_capacitance * 1e15:.0f} fF, "
          f"parasitic {PARASITIC * 1e15:.0f} fF)")
    shunt = size_vco.mim_side(SHUNT_CAPACITANCE)
    neutral = size_vco.mim_side(NEUTRAL_CAPACITANCE)
    print(f"neutralising MIM: w=l={neutral} from each VCO node to the buffer node in phase with it "
          f"({NEUTRAL_CAPACITANCE * 1e15:g} fF)")
    print(f"shunt MIM on buf_ct: w=l={shunt} ({SHUNT_CAPACITANCE * 1e12:g} pF, "
          f"{1 / (2 * omega * SHUNT_CAPACITANCE):.1f} ohm at 2 f0)")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())

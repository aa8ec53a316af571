"""VCO sizes: pair, tail, varactor, bank and fixed capacitors from the tank budget."""

import math
import subprocess
import tempfile

import numpy

from sizing import gmid

# tank budget at tt
FREQUENCY = 2.44e9
INDUCTANCE = 4e-9
# band at tt, 2.44 GHz +-11%
# Wide enough that the slow crossing with low passives still reaches 2.365 GHz and the fast one
# with high passives 2.5185 GHz, 15 MHz beyond each edge, on the extracted core too.
F_TOP = 2.708e9
F_BOTTOM = 2.172e9

# The amplitude is voltage limited at code 0, where R_p is largest. 2.5 mA and a narrow pair
# (tank level about 0.65 V) keep the trough near 0.1 V at ff_cold; 3.5 mA drove it to 0.01 V.
TAIL_CURRENT = 2.5e-3
AMPLITUDE = 0.45

# parasitic tank load, differential, besides the varactor and the bank
# (pair, buffer injection gates, clock and detector taps). Calibrated on the schematic without
# wire loads so that code 0 at vctrl low lands near F_TOP in the tuning bench at tt.
PARASITIC = 0.095e-12
# the drawn core's wiring, n-wells and bank-node junctions at code 0, taken off the fixed MIM
# The band is placed on the extracted tuning runs at the locked and crossed corners; this is the
# fixed capacitance that placing it removed (side 12.65 to 12.09 um), not a model of the layout.
EXTRACTED = 0.056e-12

# pair and tail
PAIR_LENGTH = 0.15
PAIR_GM_ID = 9.5
TAIL_LENGTH = 0.5
TAIL_GM_ID = 7
DIODE_CURRENT = 100e-6
FINGER = 5.0

# varactor unit and its bias
VARACTOR_WIDTH = 2.0
VARACTOR_LENGTH = 0.25
VARACTOR_MARGIN = 1.3
OVERLAP = 10e6
# the tank level falls by this much once the oscillation is large (tuning transients)
LEVEL_DROP = 0.13
# Size the varactor at ss_cold, code 7: the tank sits highest there and vctrl stops at 1.42 V, so
# the varactor reaches the least of its change. Tank level and single-ended amplitude at vctrl
# low and high, from the tuning bench at that corner and code.
BINDING_CORNER = "ss_cold"
BINDING_TANK = ((0.786, 0.324), (0.805, 0.290))

# bank: MIM edge grows by 0.245 um at cap-high, so the LSB is checked there
MIM_DENSITY = {"nominal": (2.0e-15, 0.15), "high": (2.23e-15, 0.245)}
SWITCH_LENGTH = 0.15
SWITCH_Q = 40
# An off switch's junctions and overlap stay in series with its MIMs, so a bit steps by only this
# share of its two MIMs in series, and the rest stays on the tank at code 0 (tuning bench at tt).
BANK_SHARE = 0.869

# bank node pull-downs, on with the bit, hold the node within 20 mV of vss against its divider
PULL_LENGTH = 0.15
PULL_DROP = 0.02

# off bank nodes at vdd/2, each from its own unfiltered poly divider
# An off node carries about 0.9 of its side's swing, so the six dividers at code 0 cost the
# tank 6 (0.45)^2 R_p / R of its Q, about 1.2 R_p / R: 24 kohm keeps that under 2%.
BANK_SWING_SHARE = 0.9
BANK_Q_LOSS = 0.02
TANK_RESISTANCE = 400.0
POLY_WIDTH = 0.35

# tail shunt, shorts the tail's noise at 2 f0
SHUNT = 2e-12


def run_deck(deck):
    """Runs an ngspice deck in a temporary folder and returns what it printed."""
    with tempfile.TemporaryDirectory() as folder:
        with open(f"{folder}/.spiceinit", "w") as handle:
            handle.write(gmid.SPICEINIT)
        with open(f"{folder}/run.sp", "w") as handle:
            handle.write(deck)
        run = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    if run.returncode:
        raise RuntimeError(run.stdout + run.stderr)
    return run.stdout


def mim(width, length, corner="nominal"):
    density, grow = MIM_DENSITY[corner]
    return density * (width + grow) * (length + grow)


def mim_side(capacitance):
    """Square MIM side (um, 0.01 grid) for a nominal capacitance."""
    density, grow = MIM_DENSITY["nominal"]
    return round(math.sqrt(capacitance / density) - grow, 2)


def fingers(width, multiple=2):
    """Even finger count of FINGER um for a total width."""
    return max(multiple, multiple * round(width / FINGER / multiple))


def junctions(count, finger=FINGER):
    """ad as pd ps of a multi-finger device with shared inner diffusions, in um."""
    drains = math.ceil(count / 2)
    sources = count // 2 + 1
    ad = drains * finger * 0.29
    source_area = sources * finger * 0.29
    pd = drains * 2 * 0.29 + (2 * finger if count % 2 else 0)
    ps = (sources - 2) * 2 * 0.29 + 2 * (finger + 0.58)
    return f"ad={ad:.4g} as={source_area:.4g} pd={pd:.4g} ps={ps:.4g}"


def varactor_cv():
    """Small-signal C and Q of one varactor unit against v(gate) - v(well), at tt and the binding corner."""
    curves = {}
    for corner in ("tt", BINDING_CORNER):
        section, _, temperature = gmid.CORNERS[corner]
        deck = f"""varactor unit C-V
.lib {gmid.LIBRARY} {section}
.temp {temperature}
xvar g w 0 sky130_fd_pr__cap_var_lvt w={VARACTOR_WIDTH} l={VARACTOR_LENGTH} vm=1
vgate g 0 0
vwell w 0 dc 0 ac 1
.control
foreach voltage {" ".join(f"{value:.2f}" for value in numpy.arange(-1.2, 1.65, 0.05))}
  alter vgate dc = $voltage
  ac lin 1 {FREQUENCY} {FREQUENCY}
  let c = abs(imag(i(vwell)))/(2*pi*{FREQUENCY})
  let q = abs(imag(i(vwell))/real(i(vwell)))
  echo "cv $voltage $&c $&q"
  destroy
end
.endc
.end
"""
        output = run_deck(deck)
        rows = numpy.array([[float(value) for value in line.split()[1:4]]
                            for line in output.splitlines() if line.startswith("cv ")])
        if rows.shape != (57, 3):
            raise RuntimeError(f"varactor C-V at {corner}: {len(rows)} points")
        curves[corner] = (rows[:, 0], rows[:, 1], rows[:, 2])
    return curves


def effective(curve, vctrl, level, amplitude):
    """Describing-function capacitance of the unit with its well swinging about level."""
    voltage, capacitance, _ = curve
    theta = numpy.linspace(0, 2 * numpy.pi, 256, endpoint=False)
    values = numpy.interp(vctrl - level - amplitude * numpy.cos(theta), voltage, capacitance)
    return float(2 * numpy.mean(values * numpy.sin(theta) ** 2))


def main():
    table = gmid.load()

    # pair
    pair_width = TAIL_CURRENT / 2 / table.id_per_width("nfet_01v8", "tt", PAIR_LENGTH, PAIR_GM_ID)
    pair_fingers = fingers(pair_width)
    gm = PAIR_GM_ID * TAIL_CURRENT / 2
    print(f"pair: nfet_01v8 L={PAIR_LENGTH} nf={pair_fingers} W={pair_fingers * FINGER:g} "
          f"({TAIL_CURRENT / 2 * 1e3:.2f} mA each at gm/ID {PAIR_GM_ID}, gm {gm * 1e3:.1f} mS) "
          f"{junctions(pair_fingers)}")
    rest = {corner: _level(table, corner, pair_fingers * FINGER) for corner in gmid.CORNERS}
    print("  tank level at rest (V): " + ", ".join(f"{corner} {value:.3f}" for corner, value in rest.items()))

    # tail and its diode, same finger
    density = table.id_per_width("pfet_01v8", "tt", TAIL_LENGTH, TAIL_GM_ID)
    diode_fingers = fingers(DIODE_CURRENT / density)
    ratio = round(TAIL_CURRENT / DIODE_CURRENT)
    print(f"tail: pfet_01v8 L={TAIL_LENGTH} nf={diode_fingers * ratio} W={diode_fingers * ratio * FINGER:g} "
          f"({ratio}x the pbias_vco diode, gm/ID {TAIL_GM_ID}) {junctions(diode_fingers * ratio)}")
    print(f"  pbias_vco diode: pfet_01v8 L={TAIL_LENGTH} nf={diode_fingers} W={diode_fingers * FINGER:g} "
          f"at {DIODE_CURRENT * 1e6:.0f} uA {junctions(diode_fingers)}")

    # tank capacitance
    c_top = 1 / ((2 * math.pi * F_TOP) ** 2 * INDUCTANCE)
    c_bottom = 1 / ((2 * math.pi * F_BOTTOM) ** 2 * INDUCTANCE)
    span = c_bottom - c_top

    # varactor: swing-averaged change over the vctrl range, per unit, differential
    # (each side's units add half their change across the tank)
    curves = varactor_cv()
    level = rest["tt"] - LEVEL_DROP
    change = (effective(curves["tt"], 1.8 - 0.2, level, AMPLITUDE)
              - effective(curves["tt"], 0.2, level, AMPLITUDE)) / 2
    (low_level, low_amplitude), (high_level, high_amplitude) = BINDING_TANK
    binding_vdd = gmid.CORNERS[BINDING_CORNER][1]
    binding = (effective(curves[BINDING_CORNER], binding_vdd - 0.2, high_level, high_amplitude)
               - effective(curves[BINDING_CORNER], 0.2, low_level, low_amplitude)) / 2

    # span = 7 LSB + varactor change at tt, and at the binding corner the varactor must cover
    # VARACTOR_MARGIN cap-high LSBs, and one cap-high LSB with OVERLAP to spare
    # cap-high ratio of the LSB's MIMs, refined from their side
    high = 1.15
    for _ in range(4):
        # OVERLAP at the binding corner's bottom, where the tank is about high times c_bottom
        overlap_cap = 2 * c_bottom * high * OVERLAP / (F_BOTTOM / math.sqrt(high))
        by_margin = span / (7 + change * VARACTOR_MARGIN * high / binding)
        by_overlap = (span - change * overlap_cap / binding) / (7 + change * high / binding)
        lsb = min(by_margin, by_overlap)
        units = math.ceil((span - 7 * lsb) / change)
        lsb = (span - units * change) / 7
        side = mim_side(2 * lsb / BANK_SHARE)
        high = mim(side, side, "high") / mim(side, side)
    high_lsb = lsb * high
    c_min_var = effective(curves["tt"], 0.2, level, AMPLITUDE) * units / 2
    print(f"varactor: cap_var_lvt w={VARACTOR_WIDTH} l={VARACTOR_LENGTH} m={units} each side "
          f"(swing-averaged change {change * units * 1e15:.0f} fF differential at tt, "
          f"{binding * units * 1e15:.0f} fF at {BINDING_CORNER} code 7, {binding / change:.2f} of that)")
    print(f"  at {BINDING_CORNER} code 7: {binding * units / high_lsb:.2f} cap-high LSBs "
          f"(at least {VARACTOR_MARGIN}), {(binding * units - high_lsb) * 1e15:.0f} fF beyond one "
          f"(at least {overlap_cap * 1e15:.0f} fF for {OVERLAP / 1e6:.0f} MHz of overlap)")
    q_low = min(curves["tt"][2][(curves["tt"][0] > -0.5) & (curves["tt"][0] < 1.0)])
    print(f"  lowest unit Q over the swing at tt: {q_low:.1f}")

    # bank: each bit is two series MIMs, so each MIM is twice the differential step over the share
    print(f"bank LSB {lsb * 1e15:.1f} fF differential at tt, {high_lsb * 1e15:.1f} fF at cap-high "
          f"({BANK_SHARE} of its MIMs in series)")
    switch_density = table.id_at_vgs("nfet_01v8", "tt", SWITCH_LENGTH, 1.8, 0.3) / 0.3
    for bit in range(3):
        series = lsb * 2 ** bit / BANK_SHARE
        side = mim_side(2 * series)
        resistance = 1 / (2 * math.pi * FREQUENCY * series * SWITCH_Q)
        switch_fingers = fingers(1 / (resistance * switch_density))
        print(f"  bit {bit}: MIM w=l={side} each side ({mim(side, side) * 1e15:.0f} fF, "
              f"{mim(side, side, 'high') * 1e15:.0f} fF at cap-high); switch nfet_01v8 L={SWITCH_LENGTH} "
              f"nf={switch_fingers} W={switch_fingers * FINGER:g} (under {resistance:.1f} ohm for Q {SWITCH_Q}) "
              f"{junctions(switch_fingers)}")
    remainder = 7 * lsb * (1 - BANK_SHARE) / BANK_SHARE

    # bank bias: divider resistors at their lowest corner (res low, either temperature end)
    per_um = poly_per_um()
    loss = 6 * (BANK_SWING_SHARE / 2) ** 2 * TANK_RESISTANCE
    thevenin = loss / BANK_Q_LOSS
    bias_length = math.ceil(2 * thevenin / per_um)
    print(f"  bank bias: res_high_po w={POLY_WIDTH} l={bias_length} from vdd and to vss at each bank node "
          f"({bias_length * per_um / 2e3:.1f} kohm Thevenin at res-low, {thevenin / 1e3:.1f} kohm for "
          f"{BANK_Q_LOSS * 100:.0f}% of Q at R_p {TANK_RESISTANCE:.0f} ohm)")
    # pull-down against the upper resistor at ss_cold, where it is weakest
    current = 1.98 / (bias_length * per_um)
    conductance = table.id_at_vgs("nfet_01v8", "ss_cold", PULL_LENGTH, 1.62, 0.3) / 0.3
    pull_width = max(0.42, math.ceil(current / PULL_DROP / conductance * 10) / 10)
    print(f"  bank node pull-downs: nfet_01v8 L={PULL_LENGTH} W={pull_width:g} nf=1 "
          f"({1 / (conductance * pull_width):.0f} ohm on at ss_cold) {junctions(1, pull_width)}")

    side = mim_side(SHUNT)
    print(f"tail shunt MIM: w=l={side} ({mim(side, side) * 1e12:.2f} pF, "
          f"{1 / (2 * math.pi * 2 * FREQUENCY * mim(side, side)):.1f} ohm at 2 f0)")

    # fixed MIM: what the top of the band leaves over, two antiparallel across the tank
    fixed = c_top - PARASITIC - EXTRACTED - remainder - c_min_var
    side = mim_side(fixed / 2)
    print(f"fixed MIM: w=l={side} twice, antiparallel across the tank ({fixed * 1e15:.0f} fF differential; "
          f"tank {c_top * 1e15:.0f} to {c_bottom * 1e15:.0f} fF, parasitic {PARASITIC * 1e15:.0f} fF, extracted {EXTRACTED * 1e15:.0f} fF, "
          f"off bank {remainder * 1e15:.0f} fF, varactor minimum {c_min_var * 1e15:.0f} fF)")
    return 0


def poly_per_um(section="ll", temperatures=(-40, 85)):
    """Lowest resistance a um of res_high_po at POLY_WIDTH over the temperatures, in ohm."""
    sweep = " ".join(str(temperature) for temperature in temperatures)
    deck = f"""res_high_po per um
.lib {gmid.LIBRARY} {section}
xr a 0 0 sky130_fd_pr__res_high_po w={POLY_WIDTH} l=20
va a 0 0.9
.control
foreach temperature {sweep}
  set temp = $temperature
  op
  let r = 0.9/(-i(va))/20
  echo "r $&r"
end
.endc
.end
"""
    values = [float(line.split()[1]) for line in run_deck(deck).splitlines() if line.startswith("r ")]
    if len(values) != len(temperatures):
        raise RuntimeError(f"res_high_po: {len(values)} of {len(temperatures)} points")
    return min(values)


def _level(table, corner, width):
    """Pair VGS that carries half the tail current in the given width."""
    density = TAIL_CURRENT / 2 / width
    vgs, current = table.curve("nfet_01v8", corner, PAIR_LENGTH, "id", 0.9)
    return float(numpy.interp(density, current[current > 1e-9], vgs[current > 1e-9]))


if __name__ == "__main__":
    raise SystemExit(main())

"""Buffer at both band edges and both ends of the tuned range: lock, power, pulling, enable step."""

import os
import pathlib
import sys

import numpy

from benches import ngspice
from benches.macro import NODESET
from benches.ngspice import SimulationError
from measure.lock import lock_time
from measure.waveform import (MeasurementError, crossings, frequency, line_power, uniform_steps,
                              whole_cycles, worst)


# leaf cells that the sign-off netlist must hold
LEAF_CELLS = ("lo_core", "lo_tank", "lo_bias", "lo_clkin", "lo_pkdet", "lo_tspc2")

# band edges, approached from outside
BAND_LOW = 2.380e9
BAND_HIGH = 2.5035e9
BEYOND = 3e6

# search staircase
STEPS = 8
START = 6e-9
DWELL = 3.5e-9
WINDOW = 2.5e-9

# lock runs
ENABLE = 20e-9
SETTLE = 40e-9
CYCLES = 200
STEP = 146e-9
STEP_SETTLE = 5e-9
PULL_CYCLES = 80
STOP = 186e-9
TOLERANCE = 0.1
LOAD = 100.0
LOAD_STEPPED = 50.0

# VCO before enable, settled from its kick at 0.1 ns
BEFORE_ENABLE = (12e-9, 19.9e-9)

# ends of the tuned range, enabled from the start
RANGE_SETTLE = 20e-9
RANGE_CYCLES = 100
RANGE_LOCK_HZ = 100e3

# free-running run
FREE_STOP = 40e-9
FREE_START = 25e-9

# The band-edge circuit takes every step at this maximum away from source corners, so the VCO's
# step error (about 0.03% slow) is the same before and after enable and cancels in the step.
MAX_STEP = 4e-12


def circuit(code, vctrl, enable, load_step, vco_short=None):
    bits = [(code >> bit) & 1 for bit in range(3)]
    lines = [
        *NODESET,
        "vsup vdd 0 {vdd}",
        "iib vdd ibias 100u",
        "rib ibias 0 1meg",
        f"vctrl vctrl_src 0 {vctrl}",
        "rctrl vctrl_src vctrl 10",
    ]
    for bit, value in enumerate(bits):
        lines += [f"vcode{bit} code{bit}_src 0 {{{value}*vdd}}", f"rcode{bit} code{bit}_src code{bit} 1k"]
    lines += [
        f"ven en_src 0 {enable}",
        "ren en_src buf_en 100",
        "rlo_en vdd lo_en 100",
        "xbias vdd 0 ibias lo_en lo_en_b pbias_vco pbias_buf nbias ready lo_bias",
        "xrf vdd 0 vctrl code0 code1 code2 buf_en lo_en lo_en_b ready pbias_vco pbias_buf vco_p vco_n vco_ct lo_p lo_n lo_rf",
        "",
        "* tank loads",
        "xclkin vdd 0 lo_en_b vco_p clk clock_supply lo_clkin",
        "xclkin_dummy vdd 0 lo_en_b vco_n clk_dummy dummy_supply lo_clkin",
        "* the divider's first stage, with its default widths, is the clock input's load",
        "xdiv clock_supply 0 lo_en_b clk div2 lo_tspc2",
        "xpkdet vdd 0 vco_p vco_n vco_ct nbias lo_en lo_en_b pd_out pd_ref lo_pkdet",
        "",
        "* mixer input, stepped from 100 to 50 ohm by a conductance that doubles",
        f"vstep step 0 {load_step}",
        f"bload lo_p lo_n i = v(lo_p, lo_n) * (1 + v(step)) / {LOAD:g}",
        "cload lo_p lo_n 0.3p",
    ]
    if vco_short is None:
        lines += ["", "* start kick, 0.2 mA for 0.3 ns", "ikick vco_p vco_n pulse(0 200u 0.1n 50p 50p 0.3n 1)"]
    else:
        lines += ["", "* VCO held quiet at its oscillating level, with its gates still on the injection pair",
                  "rshort vco_p vco_n 1", f"vhold vco_ct 0 {vco_short:.4f}"]
    return "\n".join(lines)


def simulate(folder, name, body, saves, stop):
    netlist, _ = ngspice.signoff_netlist(LEAF_CELLS)
    return ngspice.transient(folder, "band_edges", name, netlist, body, saves, stop, f"{MAX_STEP:.3g}")


def staircase(folder, code):
    levels = numpy.linspace(0.2, float(os.environ["SIGNOFF_VDD"]) - 0.2, STEPS)
    points = ["0", f"{levels[0]:.4f}"]
    for index, level in enumerate(levels):
        begin = START + index * DWELL
        if index:
            points += [f"{begin:.4g}", f"{levels[index - 1]:.4f}", f"{begin + 50e-12:.4g}", f"{level:.4f}"]
    vctrl = "pwl(" + " ".join(points) + ")"
    stop = START + STEPS * DWELL
    body = circuit(code, vctrl, "{vdd}", "0")
    waves = simulate(folder, f"search_code{code}", body, ["v(vco_p)", "v(vco_n)"], stop)
    time = waves["time"]
    tank = waves["v(vco_p)"] - waves["v(vco_n)"]
    frequencies = []
    for index in range(STEPS):
        end = START + (index + 1) * DWELL
        inside = time <= end
        frequencies.append(frequency(time[inside], tank[inside], end - WINDOW))
    return levels, numpy.array(frequencies)


def vctrl_for(levels, frequencies, target):
    # The staircase is flat and a little uneven where the varactor runs out, so we take only
    # the first step that falls through the target.
    above = numpy.asarray(frequencies) >= target
    steps = numpy.nonzero(above[:-1] & ~above[1:])[0]
    if steps.size == 0:
        raise MeasurementError(f"{target / 1e9:.4f} GHz not crossed between {min(frequencies) / 1e9:.4f} "
                               f"and {max(frequencies) / 1e9:.4f} GHz")
    first = steps[0]
    share = (frequencies[first] - target) / (frequencies[first] - frequencies[first + 1])
    return float(levels[first] + share * (levels[first + 1] - levels[first]))


def predicted_code(lowest, highest, target):
    # capacitance taken as linear in code, between the staircases of codes 0 and 7
    best, margin = None, None
    for code in range(8):
        inverse = lowest ** -2 + code / 7 * (highest ** -2 - lowest ** -2)
        span = inverse ** -0.5
        inside = min(span[0] - target, target - span[-1])
        if margin is None or inside > margin:
            best, margin = code, inside
    return best


def find_edge(folder, stairs, target):
    # one retry at the neighbouring code
    code = predicted_code(stairs[0][1], stairs[7][1], target)
    for _ in range(2):
        if code not in stairs:
            stairs[code] = staircase(folder, code)
        levels, frequencies = stairs[code]
        if numpy.min(frequencies) < target < numpy.max(frequencies):
            return code, vctrl_for(levels, frequencies, target)
        # a higher code lowers the band
        neighbour = code - 1 if target >= numpy.max(frequencies) else code + 1
        if not 0 <= neighbour <= 7:
            break
        code = neighbour
    raise MeasurementError(f"no code reaches {target / 1e9:.4f} GHz, last tried code {code}")


def lock_run(folder, name, code, vctrl):
    enable = f"pwl(0 0 {ENABLE:g} 0 {ENABLE + 100e-12:g} {{vdd}})"
    step = f"pwl(0 0 {STEP:g} 0 {STEP + 200e-12:g} 1)"
    body = circuit(code, f"{vctrl:.4f}", enable, step)
    saves = ["v(vco_p)", "v(vco_n)", "v(lo_p)", "v(lo_n)", "v(buf_en)"]
    waves = simulate(folder, name, body, saves, STOP)
    try:
        return lock_figures(waves, float(os.environ["SIGNOFF_VDD"]))
    except MeasurementError as error:
        raise MeasurementError(f"{name}: {error}") from error


def enabled_run(waves, vdd):
    """Time, tank and output differences, and the one rising edge of buf_en, of a lock run."""
    time = waves["time"]
    tank = waves["v(vco_p)"] - waves["v(vco_n)"]
    output = waves["v(lo_p)"] - waves["v(lo_n)"]
    enabled = crossings(time, waves["v(buf_en)"], vdd / 2, "rise")
    if enabled.size != 1:
        raise MeasurementError(f"buf_en rises {enabled.size} times")
    return time, tank, output, enabled[0]


def lock_figures(waves, vdd):
    """Lock, output power, enable step and pulling of one lock run."""
    time, tank, output, enable = enabled_run(waves, vdd)
    # lock
    before = time < STEP
    locked = lock_time(time[before], tank[before], output[before], enable, TOLERANCE)

    # 200 cycles and output power
    start = enable + SETTLE
    first, last, vco = whole_cycles(time, tank, start, CYCLES)
    buffer = frequency(time, output, start, CYCLES)
    pout, h2, h3 = line_power(time, output, tank, start, CYCLES, LOAD)

    # enable step, over time points that are all one step
    uniform_steps(time, *BEFORE_ENABLE, MAX_STEP)
    uniform_steps(time, first, last, MAX_STEP)
    idle = frequency(time, tank, BEFORE_ENABLE[0], stop=BEFORE_ENABLE[1])

    # load step
    pull_start = STEP - PULL_CYCLES / vco - 1e-9
    unloaded = frequency(time, tank, pull_start, PULL_CYCLES)
    loaded = frequency(time, tank, STEP + STEP_SETTLE, PULL_CYCLES)
    pout_stepped = line_power(time, output, tank, STEP + STEP_SETTLE, PULL_CYCLES, LOAD_STEPPED)[0]
    inside = (time >= first) & (time <= last)
    level = float(numpy.mean(waves["v(vco_p)"][inside] + waves["v(vco_n)"][inside]) / 2)
    return {
        "vco_ghz": vco / 1e9,
        "lock_time_ns": locked * 1e9,
        "freq_error_khz": abs(buffer - vco) / 1e3,
        "pout_dbm": pout,
        "h2_dbc": h2,
        "h3_dbc": h3,
        "pout_50_dbm": pout_stepped,
        "enable_step_mhz": (vco - idle) / 1e6,
        "shift_mhz": (loaded - unloaded) / 1e6,
        "tank_level": level,
    }


def range_run(folder, name, code, vctrl, expected_hz):
    stop = RANGE_SETTLE + 1.02 * RANGE_CYCLES / expected_hz + 2e-9
    body = circuit(code, f"{vctrl:.4f}", "{vdd}", "0")
    waves = simulate(folder, name, body, ["v(vco_p)", "v(vco_n)", "v(lo_p)", "v(lo_n)"], stop)
    try:
        return range_figures(waves)
    except MeasurementError as error:
        raise MeasurementError(f"{name}: {error}") from error


def range_figures(waves):
    """Whether the buffer locks: within RANGE_LOCK_HZ of the VCO over RANGE_CYCLES VCO cycles."""
    time = waves["time"]
    tank = waves["v(vco_p)"] - waves["v(vco_n)"]
    output = waves["v(lo_p)"] - waves["v(lo_n)"]
    first, last, vco = whole_cycles(time, tank, RANGE_SETTLE, RANGE_CYCLES)
    buffer = frequency(time, output, first, stop=last)
    return {
        "vco_ghz": vco / 1e9,
        "buffer_ghz": buffer / 1e9,
        "locked": int(abs(buffer - vco) <= RANGE_LOCK_HZ),
        "pout_dbm": line_power(time, output, tank, RANGE_SETTLE, RANGE_CYCLES, LOAD)[0],
    }


def worse_edge(edges, key, sense):
    if len(edges) != 2:
        raise MeasurementError(f"{len(edges)} edges, two expected")
    try:
        values = [edge[key] for edge in edges.values()]
    except KeyError as error:
        raise MeasurementError(f"an edge has no figure {key}") from error
    return worst(values, sense)


def free_run(folder, level):
    body = circuit(0, "{vdd/2}", "{vdd}", "0", vco_short=level)
    waves = simulate(folder, "free", body, ["v(lo_p)", "v(lo_n)"], FREE_STOP)
    output = waves["v(lo_p)"] - waves["v(lo_n)"]
    return frequency(waves["time"], output, FREE_START)


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)
    ngspice.prepare(folder)

    # search and lock at each edge
    stairs = {0: staircase(folder, 0), 7: staircase(folder, 7)}
    edges = {}
    for name, target in (("low", BAND_LOW - BEYOND), ("high", BAND_HIGH + BEYOND)):
        code, vctrl = find_edge(folder, stairs, target)
        print(f"edge_{name}_code = {code}")
        print(f"edge_{name}_vctrl = {vctrl:.4f}")
        edges[name] = lock_run(folder, f"lock_{name}", code, vctrl)
        inside = BAND_LOW < edges[name]["vco_ghz"] * 1e9 < BAND_HIGH
        if inside:
            raise MeasurementError(f"{name} edge: the VCO runs at {edges[name]['vco_ghz']:.5f} GHz, inside the band")
        for key in ("vco_ghz", "lock_time_ns", "freq_error_khz", "pout_dbm", "h2_dbc", "h3_dbc", "pout_50_dbm",
                    "enable_step_mhz", "shift_mhz"):
            print(f"edge_{name}_{key} = {edges[name][key]:.6g}")

    # ends of the whole tuned range: code 7 at the top of vctrl, code 0 at its bottom
    ends = {"low": (7, -1), "high": (0, 0)}
    for name, (code, index) in ends.items():
        levels, frequencies = stairs[code]
        end = range_run(folder, f"range_{name}", code, levels[index], frequencies[index])
        print(f"range_{name}_vco_ghz = {end['vco_ghz']:.5f}")
        print(f"range_{name}_buffer_ghz = {end['buffer_ghz']:.5f}")
        print(f"locked_range_{name} = {end['locked']}")
        print(f"pout_range_{name}_dbm = {end['pout_dbm']:.6g}")

    # free-running buffer and the worse edge
    level = numpy.mean([edge["tank_level"] for edge in edges.values()])
    print(f"f_free_ghz = {free_run(folder, level) / 1e9:.5f}")
    for edge in edges.values():
        edge["pull_mhz"] = abs(edge["shift_mhz"])
    for key, sense in (("lock_time_ns", "max"), ("freq_error_khz", "max"), ("pout_dbm", "min"),
                       ("h2_dbc", "max"), ("h3_dbc", "max"), ("pout_50_dbm", "min"), ("enable_step_mhz", "abs"),
                       ("pull_mhz", "max")):
        print(f"{key} = {worse_edge(edges, key, sense):.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, MeasurementError, KeyError, OSError) as error:
        print(f"band_edges failed: {error}", file=sys.stderr)
        sys.exit(1)

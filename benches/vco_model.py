"""Verilog-A tank model against the transistor VCO, with its parameters from block runs."""

import math
import os
import pathlib
import re
import sys

import numpy

from benches import macro, ngspice, oscillator
from benches.ngspice import SimulationError
from measure.tank import (PAIR_NAMES, SERIES_NAMES, charge_law_fit, common_mode, cycle_mean, pair_law,
                          pair_law_fit, phasor, printed_values, series_law_fit, sine_capacitance, steep_points,
                          tank_capacitance, tank_fit, worst_error)
from measure.waveform import MeasurementError, amplitude, frequency, read_wrdata

# leaf cells that the sign-off netlist must hold
LEAF_CELLS = ("lo_core", "lo_tank", "lo_bias", "lo_clkin", "lo_pkdet")
OSDI = ngspice.ROOT / "build" / "model" / "lo_vco.osdi"
CODES = range(8)
COMPARED_CODES = (0, 7)

# The buffer stays off in the tank AC run and in every transistor run. Off, it is a passive
# load on the tank, as in a coarse search. On, it runs free wherever it does not lock (code 7
# at high vctrl at three corners), which pulls the VCO and is no part of the model.
ENABLE = "0"

# tank AC run, at the low end of vctrl where the varactor is flattest
AC_VCTRL = 0.2
AC_START = 1.8e9
AC_STOP = 3.2e9
AC_POINTS = 29

# common-mode AC about the second harmonic
CM_START = 4.0e9
CM_STOP = 6.0e9
CM_POINTS = 11

# pair device DC sweep, fitted above its subthreshold region
IV_GATE = 1.4
IV_DRAIN = 1.4
IV_PITCH = 0.05
IV_FIT_GATE = 0.3

# varactor C-V, one varactor a bias point, wells on the rest level
CV_LOW = -1.4
CV_HIGH = 1.8
CV_POINTS = 65
CV_HZ = 2.4e9

# level runs
LEVEL_STOP = 14e-9
LEVEL_START = 6e-9
LEVEL_STEP = 8e-12

# large-signal drive of the core without its inductor
DRIVE_SETTLE = 4e-9
DRIVE_CYCLES = 10
DRIVE_STEP = 4e-12

# compared runs: five points 0.15 V apart around the steepest part of the curve
POINTS = 5
PITCH = 0.15
TRANSISTOR_STOP = 20e-9
WINDOW_START = 10e-9
TRANSISTOR_STEP = 4e-12
HALVING_LIMIT_PCT = 0.05

# model runs
MODEL_STOP = 25e-9
MODEL_WINDOW = 12e-9
MODEL_STEP = 2e-12
CURVE_POINTS = 9
TAIL_RUNS = 16
TAIL_SHARE = 0.6
TAIL_TOLERANCE = 0.003
LEVEL_TOLERANCE = 1.5e-3

PAIR = "@m.xrf.xcore.xvco_pair_p.msky130_fd_pr__nfet_01v8"
TAIL = "@m.xrf.xcore.xvco_tail.msky130_fd_pr__pfet_01v8"


def code_sources(code):
    return [f"{{{(code >> bit) & 1}*vdd}}" for bit in range(3)]


def prepare(folder):
    if not OSDI.exists():
        raise SimulationError(f"{OSDI} is missing, run make model")
    ngspice.prepare(folder)
    with open(pathlib.Path(folder) / ".spiceinit", "a") as handle:
        handle.write(f"osdi '{OSDI}'\n")


def header(name, netlist):
    return [f"* vco_model: {name}", f".include {os.environ['SIGNOFF_HEADER']}", f".include {netlist}",
            f".include {ngspice.ROOT / 'cells' / 'lo_rf.spice'}"]


def device_line(text, name):
    """Instance line of one lo_core device in the sign-off netlist, continuation lines joined."""
    body = re.search(r"^\.subckt\s+lo_core\b.*?^\.ends", text, re.MULTILINE | re.IGNORECASE | re.DOTALL)
    if body is None:
        raise SimulationError("the sign-off netlist has no lo_core")
    joined = re.sub(r"\n\+", " ", body.group(0))
    found = re.findall(rf"^{re.escape(name)}\s+(.*)$", joined, re.MULTILINE | re.IGNORECASE)
    if len(found) != 1:
        raise SimulationError(f"lo_core holds {len(found)} instances {name}, one expected")
    return found[0].split()


def tank_run(folder, netlist):
    """Operating point, differential tank impedance and common-mode node voltages at every code."""
    body = oscillator.circuit(AC_VCTRL, ["{bit0*vdd}", "{bit1*vdd}", "{bit2*vdd}"], ENABLE, kick=False)
    lines = header("tank AC", netlist) + [".param bit0 = 0", ".param bit1 = 0", ".param bit2 = 0", body,
                                          "* 1 A into vco_p and out of vco_n, then 0.5 A into each",
                                          "iac vco_n vco_p dc 0 ac 1",
                                          "icm_p 0 vco_p dc 0 ac 0", "icm_n 0 vco_n dc 0 ac 0",
                                          ".control", "set wr_vecnames", "set wr_singlescale"]
    for code in CODES:
        lines += [f"alterparam bit{bit} = {(code >> bit) & 1}" for bit in range(3)]
        lines += ["reset", "op",
                  f"let gm = {PAIR}[gm]", f"let gds = {PAIR}[gds]", f"let itail = {TAIL}[id]",
                  "let level = (v(vco_p) + v(vco_n)) / 2",
                  f"echo op{code}_gm = $&gm", f"echo op{code}_gds = $&gds", f"echo op{code}_itail = $&itail",
                  f"echo op{code}_level = $&level",
                  f"ac lin {AC_POINTS} {AC_START:g} {AC_STOP:g}",
                  "let zr = real(v(vco_p) - v(vco_n))", "let zi = imag(v(vco_p) - v(vco_n))",
                  f"wrdata tank_ac_{code}.txt zr zi", "destroy all",
                  "alter @iac[acmag] = 0", "alter @icm_p[acmag] = 0.5", "alter @icm_n[acmag] = 0.5",
                  f"ac lin {CM_POINTS} {CM_START:g} {CM_STOP:g}",
                  "let pre = real(v(vco_p))", "let pim = imag(v(vco_p))", "let nre = real(v(vco_n))",
                  "let nim = imag(v(vco_n))", "let cre = real(v(vco_ct))", "let cim = imag(v(vco_ct))",
                  f"wrdata tank_cm_{code}.txt pre pim nre nim cre cim", "destroy all"]
    lines += [".endc", ".end", ""]
    for code in CODES:
        (folder / f"tank_ac_{code}.txt").unlink(missing_ok=True)
        (folder / f"tank_cm_{code}.txt").unlink(missing_ok=True)
    output = ngspice.run(folder, "tank_ac", "\n".join(lines))
    names = [f"op{code}_{key}" for code in CODES for key in ("gm", "gds", "itail", "level")]
    values = printed_values(output, names)
    result = {"gm": values["op0_gm"], "gds": values["op0_gds"], "itail": abs(values["op0_itail"]),
              "rest_level": values["op0_level"], "impedance": {}, "common": {}}
    for code in CODES:
        waves = read_wrdata(folder / f"tank_ac_{code}.txt")
        result["impedance"][code] = (waves["frequency"], waves["zr"] + 1j * waves["zi"])
        waves = read_wrdata(folder / f"tank_cm_{code}.txt")
        result["common"][code] = (waves["frequency"], waves["pre"] + 1j * waves["pim"],
                                  waves["nre"] + 1j * waves["nim"], waves["cre"] + 1j * waves["cim"])
    return result


def inductor_card(name):
    """Subcircuit and parameters of one lo_ind instance in lo_rf, after its three nodes."""
    text = (ngspice.ROOT / "cells" / "lo_rf.spice").read_text()
    found = re.findall(rf"^{name}\s+\S+\s+\S+\s+\S+\s+(lo_ind\b.*)$", text, re.MULTILINE)
    if len(found) != 1:
        raise SimulationError(f"lo_rf holds {len(found)} inductors {name}, one expected")
    return found[0]


def inductor_run(folder):
    """Differential L and series R of the VCO inductor as lo_rf places it, from its AC impedance."""
    lines = ["* vco_model: inductor AC", f".include {ngspice.ROOT / 'models' / 'lo_ind.spice'}",
             f"xind a b ct {inductor_card('xvco_ind')}", "vct ct 0 0", "iac b a dc 0 ac 1",
             ".control", "set wr_vecnames", "set wr_singlescale",
             f"ac lin {AC_POINTS} {AC_START:g} {AC_STOP:g}",
             "let zr = real(v(a) - v(b))", "let zi = imag(v(a) - v(b))",
             "wrdata inductor_ac.txt zr zi", ".endc", ".end", ""]
    (folder / "inductor_ac.txt").unlink(missing_ok=True)
    ngspice.run(folder, "inductor_ac", "\n".join(lines))
    waves = read_wrdata(folder / "inductor_ac.txt")
    omega = 2 * numpy.pi * waves["frequency"]
    ind = float(numpy.sum(omega * waves["zi"]) / numpy.sum(omega ** 2))
    res = float(numpy.mean(waves["zr"]))
    if not (ind > 0 and res > 0):
        raise MeasurementError(f"the inductor reads L = {ind:.3g} H and R = {res:.3g} ohm")
    return ind, res


def pair_run(folder, text):
    """Drain current law of one VCO pair device of lo_core, fitted to its DC sweep."""
    fields = device_line(text, "xvco_pair_p")
    model, parameters = fields[4], " ".join(fields[5:])
    gates = numpy.arange(0, IV_GATE + 1e-9, IV_PITCH)
    drains = numpy.arange(IV_PITCH, IV_DRAIN + 1e-9, IV_PITCH)
    lines = ["* vco_model: pair device DC sweep", f".include {os.environ['SIGNOFF_HEADER']}",
             f"xpair drain gate 0 0 {model} {parameters}", "vgate gate 0 0", "vdrain drain 0 0",
             ".control", "set wr_vecnames", "set wr_singlescale",
             f"dc vgate 0 {IV_GATE:g} {IV_PITCH:g} vdrain {IV_PITCH:g} {IV_DRAIN:g} {IV_PITCH:g}",
             "let id = -i(vdrain)", "wrdata pair_iv.txt id", ".endc", ".end", ""]
    (folder / "pair_iv.txt").unlink(missing_ok=True)
    ngspice.run(folder, "pair_iv", "\n".join(lines))
    waves = read_wrdata(folder / "pair_iv.txt")
    current = waves["id"]
    if current.size != gates.size * drains.size:
        raise MeasurementError(f"pair_iv.txt holds {current.size} points, {gates.size * drains.size} expected")
    gate, drain = (grid.ravel() for grid in numpy.meshgrid(gates, drains))
    if not numpy.allclose(waves["v-sweep"], gate, atol=1e-6):
        raise MeasurementError("pair_iv.txt does not sweep the gate inside the drain")
    inside = gate >= IV_FIT_GATE
    return pair_law_fit(gate[inside], drain[inside], current[inside])


def varactor_run(folder, netlist, text, well_level):
    """Well-side admittance of one varactor of lo_core against gate-to-well voltage, at CV_HZ."""
    fields = device_line(text, "xvco_var_p")
    model, parameters = fields[3], " ".join(fields[4:])
    biases = numpy.linspace(CV_LOW, CV_HIGH, CV_POINTS)
    lines = [f"* vco_model: varactor C-V", f".include {os.environ['SIGNOFF_HEADER']}"]
    for index, bias in enumerate(biases):
        lines += [f"xvar{index} gate{index} well{index} 0 {model} {parameters}",
                  f"vgate{index} gate{index} 0 dc {well_level + bias:.4f}",
                  f"vwell{index} well{index} 0 dc {well_level:.4f} ac 1"]
    columns = " ".join(f"g{index} b{index}" for index in range(CV_POINTS))
    lines += [".control", "set wr_vecnames", "set wr_singlescale", f"ac lin 1 {CV_HZ:g} {CV_HZ:g}"]
    lines += [f"let g{index} = real(-i(vwell{index}))" for index in range(CV_POINTS)]
    lines += [f"let b{index} = imag(-i(vwell{index}))" for index in range(CV_POINTS)]
    lines += [f"wrdata varactor_cv.txt {columns}", ".endc", ".end", ""]
    (folder / "varactor_cv.txt").unlink(missing_ok=True)
    ngspice.run(folder, "varactor_cv", "\n".join(lines))
    waves = read_wrdata(folder / "varactor_cv.txt")
    admittances = numpy.array([waves[f"g{index}"][0] + 1j * waves[f"b{index}"][0] for index in range(CV_POINTS)])
    if not numpy.all(admittances.imag > 0):
        raise MeasurementError("a varactor bias point reads no capacitance")
    return biases, admittances


def oscillator_run(folder, netlist, name, code, vctrl, stop, step):
    body = oscillator.circuit(f"{vctrl:.4f}", code_sources(code), ENABLE)
    waves = ngspice.transient(folder, "vco_model", name, netlist, body, ["v(vco_p)", "v(vco_n)"], stop,
                              f"{step:.3g}")
    return waves["time"], waves["v(vco_p)"], waves["v(vco_n)"]


def level_run(folder, netlist, code, vctrl):
    """Oscillating tank level, centre-tap level and peak differential amplitude of the transistor VCO."""
    body = oscillator.circuit(f"{vctrl:.4f}", code_sources(code), ENABLE)
    waves = ngspice.transient(folder, "vco_model", f"level_{code}", netlist, body,
                              ["v(vco_p)", "v(vco_n)", "v(vco_ct)"], LEVEL_STOP, f"{LEVEL_STEP:.3g}")
    time, positive, negative = waves["time"], waves["v(vco_p)"], waves["v(vco_n)"]
    tank = positive - negative
    level = cycle_mean(time, 0.5 * (positive + negative), tank, LEVEL_START, LEVEL_STOP)
    centre = cycle_mean(time, waves["v(vco_ct)"], tank, LEVEL_START, LEVEL_STOP)
    return level, centre, amplitude(time, tank, LEVEL_START, LEVEL_STOP, interpolate=True)


def drive_run(folder, netlist, code, level, centre, peak, drive_hz):
    """Differential admittance of the VCO's core, tank capacitors and loads under a sine drive.

    The tank nodes are driven at their oscillating level and amplitude with the inductor left
    out, so the pair, its tail and the loads work as they do in oscillation. Returns the
    admittance at the drive's fundamental.
    """
    bits = code_sources(code)
    lines = header(f"large-signal drive at code {code}", netlist)[:3] + [
        f".include {ngspice.ROOT / 'models' / 'lo_ind.spice'}",
        *macro.NODESET,
        "vsup vdd 0 {vdd}", "iib vdd ibias 100u", "rib ibias 0 1meg",
        f"vctrl vctrl 0 {AC_VCTRL}"]
    lines += [f"vcode{bit} code{bit} 0 {value}" for bit, value in enumerate(bits)]
    # as in lo_rf, less the VCO inductor
    lines += [f"ven buf_en 0 {ENABLE}", "vlo_en lo_en 0 {vdd}",
              "xbias vdd 0 ibias lo_en lo_en_b pbias_vco pbias_buf nbias ready lo_bias",
              "xcore vdd 0 vctrl code0 code1 code2 buf_en lo_en lo_en_b ready pbias_vco pbias_buf vco_p vco_n",
              "+ vco_ct bank_p0 bank_n0 bank_p1 bank_n1 bank_p2 bank_n2 lo_p lo_n buf_ct enable_low lo_core",
              "xtank 0 vco_p vco_n vco_ct bank_p0 bank_n0 bank_p1 bank_n1 bank_p2 bank_n2 lo_p lo_n buf_ct",
              "+ enable_low lo_tank",
              f"xbuf_ind lo_p lo_n buf_ct {inductor_card('xbuf_ind')}",
              "xclkin vdd 0 lo_en_b vco_p clk clock_supply lo_clkin",
              "xclkin_dummy vdd 0 lo_en_b vco_n clk_dummy dummy_supply lo_clkin",
              "xpkdet vdd 0 vco_p vco_n vco_ct nbias lo_en lo_en_b pd_out pd_ref lo_pkdet",
              "rload lo_p lo_n 100", "cload lo_p lo_n 0.3p",
              "* drive",
              f"vdrive_p vco_p 0 sin({level:.5f} {peak / 2:.5f} {drive_hz:.6g})",
              f"vdrive_n vco_n 0 sin({level:.5f} {-peak / 2:.5f} {drive_hz:.6g})",
              f"vhold vco_ct 0 {centre:.5f}"]
    stop = DRIVE_SETTLE + DRIVE_CYCLES / drive_hz
    saves = ["i(vdrive_p)", "i(vdrive_n)"]
    name = f"drive_{code}"
    lines += [".control", "set wr_vecnames", "set wr_singlescale", "save " + " ".join(saves),
              f"tran {DRIVE_STEP:g} {stop:g} 0 {DRIVE_STEP:g}", f"wrdata {name}.txt " + " ".join(saves),
              ".endc", ".end", ""]
    (folder / f"{name}.txt").unlink(missing_ok=True)
    ngspice.run(folder, name, "\n".join(lines))
    waves = read_wrdata(folder / f"{name}.txt")
    time = waves["time"]
    if time[-1] < 0.999 * stop:
        raise SimulationError(f"{name}: stopped at {time[-1]:.3g} s of {stop:.3g} s")
    # the sources' currents flow out of the circuit
    current = 0.5 * (waves["i(vdrive_n)"] - waves["i(vdrive_p)"])
    window = (DRIVE_SETTLE, min(stop, time[-1]))
    # a sine source's phasor is -j times its amplitude
    voltage = -1j * peak
    return phasor(time, current, *window, drive_hz) / voltage


def transistor_frequency(folder, netlist, name, code, vctrl, step=TRANSISTOR_STEP):
    time, positive, negative = oscillator_run(folder, netlist, name, code, vctrl, TRANSISTOR_STOP, step)
    return frequency(time, positive - negative, WINDOW_START)


def model_card(name, parameters, code, itail, vt):
    keys = {"ind": parameters["ind"], "rs": parameters["rs"], "cfix": parameters["cfix"][code],
            "gp": parameters["gp"][code], "cside": parameters["cside"][code], "gside": parameters["gside"][code],
            "cct": parameters["cct"][code], "gct": parameters["gct"][code], "cmin": parameters["cmin"],
            "cstep": parameters["cstep"], "vstep": parameters["vstep"], "vwidth": parameters["vwidth"],
            "level": parameters["level"][code], "itail": itail}
    keys.update({name: parameters[name] for name in SERIES_NAMES})
    keys.update({name: parameters["pair"][name] for name in PAIR_NAMES})
    keys["vt"] = vt
    return f".model {name} lo_vco " + " ".join(f"{key}={value:.6g}" for key, value in keys.items())


def model_runs(folder, name, parameters, tanks):
    """Frequency, peak differential amplitude and level offset of the model for each (code, vctrl, itail,
    vt) of tanks.

    Every tank is its own circuit in one transient, which costs less than a run each.
    """
    lines = [f"* vco_model: {name}", f".temp {os.environ['SIGNOFF_TEMP']}"]
    for index, (code, vctrl, itail, vt) in enumerate(tanks):
        # The tank starts at the transistor VCO's swing. Held at its oscillating level, the pair
        # has too little gain to start from rest, as the transistor pair would have there.
        start = parameters["amplitude"][code] / 2
        lines += [model_card(f"tank{index}", parameters, code, itail, vt),
                  f"vctrl{index} ctrl{index} 0 dc {vctrl:.4f}",
                  f"ntank{index} p{index} n{index} ctrl{index} tank{index}",
                  f".ic v(p{index})={start:.4f} v(n{index})={-start:.4f}"]
    differences = [f"d{index}" for index in range(len(tanks))]
    commons = [f"c{index}" for index in range(len(tanks))]
    lines += [".control", "set wr_vecnames", "set wr_singlescale",
              "save " + " ".join(f"v(p{index}) v(n{index})" for index in range(len(tanks))),
              f"tran {MODEL_STEP:g} {MODEL_STOP:g} 0 {MODEL_STEP:g} uic"]
    lines += [f"let d{index} = v(p{index}) - v(n{index})" for index in range(len(tanks))]
    lines += [f"let c{index} = (v(p{index}) + v(n{index})) / 2" for index in range(len(tanks))]
    lines += [f"wrdata {name}.txt " + " ".join(differences + commons), ".endc", ".end", ""]
    (folder / f"{name}.txt").unlink(missing_ok=True)
    output = ngspice.run(folder, name, "\n".join(lines))
    # ngspice ignores a model parameter that the compiled model lacks, and only warns
    if "unrecognized parameter" in output or "unrecognized parameter" in (folder / f"{name}.log").read_text():
        raise SimulationError(f"{name}: the compiled model lacks a parameter, see {folder / (name + '.log')}")
    waves = read_wrdata(folder / f"{name}.txt")
    time = waves["time"]
    if time[-1] < 0.999 * MODEL_STOP:
        raise SimulationError(f"{name}: stopped at {time[-1]:.3g} s of {MODEL_STOP:.3g} s")
    frequencies = numpy.array([frequency(time, waves[key], MODEL_WINDOW) for key in differences])
    amplitudes = numpy.array([amplitude(time, waves[key], MODEL_WINDOW, MODEL_STOP, interpolate=True)
                              for key in differences])
    offsets = numpy.array([cycle_mean(time, waves[common], waves[difference], MODEL_WINDOW, MODEL_STOP)
                           for common, difference in zip(commons, differences)])
    return frequencies, amplitudes, offsets


def calibrate_tails(folder, parameters, vctrls, amplitudes):
    """Tail current and pair threshold of the model at each code that give it the transistor VCO's
    amplitude and oscillating level.

    The pair limits the swing through its tail, so the amplitude follows the tail current nearly
    in proportion, and the level follows the threshold nearly volt for volt. The first guesses
    are the pair law's mean current at the measured level and swing, and the fitted threshold.
    """
    angle = numpy.linspace(0, 2 * math.pi, 360, endpoint=False)
    law = [parameters["pair"][name] for name in PAIR_NAMES]
    tails, thresholds = {}, {}
    for code in CODES:
        swing = 0.5 * amplitudes[code] * numpy.cos(angle)
        tails[code] = 2 * float(numpy.mean(pair_law(parameters["level"][code] - swing,
                                                    parameters["level"][code] + swing, *law)))
        thresholds[code] = parameters["pair"]["vt"]
    for attempt in range(TAIL_RUNS):
        tanks = [(code, vctrls[code], tails[code], thresholds[code]) for code in CODES]
        _, reached, offsets = model_runs(folder, f"tail_{attempt}", parameters, tanks)
        ratios = {code: amplitudes[code] / reached[index] for index, code in enumerate(CODES)}
        if (all(abs(ratio - 1) <= TAIL_TOLERANCE for ratio in ratios.values())
                and max(abs(offset) for offset in offsets) <= LEVEL_TOLERANCE):
            return tails, thresholds
        # The two interact, so each step goes part of the way.
        tails = {code: tails[code] * ratios[code] ** TAIL_SHARE for code in CODES}
        thresholds = {code: thresholds[code] - TAIL_SHARE * offsets[index] for index, code in enumerate(CODES)}
    raise MeasurementError(f"the model's amplitude and level did not settle within {TAIL_TOLERANCE:.1%} and "
                           f"{LEVEL_TOLERANCE * 1e3:g} mV in {TAIL_RUNS} runs")


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)
    prepare(folder)
    vdd = float(os.environ["SIGNOFF_VDD"])
    low, high = 0.2, vdd - 0.2
    netlist, text = ngspice.signoff_netlist(LEAF_CELLS)

    # tank AC, operating point, pair and tail
    tank = tank_run(folder, netlist)
    biases, admittances = varactor_run(folder, netlist, text, tank["rest_level"])
    # The model holds each varactor as its charge law behind a series resistance, both taken
    # from the admittance. Its capacitance as the tank sees it is the admittance's.
    omega = 2 * math.pi * CV_HZ
    capacitances = admittances.imag / omega
    impedances = 1 / admittances
    law = charge_law_fit(biases, -1 / (omega * impedances.imag))
    loss = series_law_fit(biases, impedances.real, law["vstep"], law["vwidth"])
    varactor_ac = float(numpy.interp(AC_VCTRL - tank["rest_level"], biases, capacitances))
    # the inductor alone, then each code's capacitance and loss with it
    ind, res = inductor_run(folder)
    fits = {code: tank_fit(*tank["impedance"][code]) for code in CODES}
    shunts = {code: tank_capacitance(*tank["impedance"][code], ind, res) for code in CODES}

    parameters = {key: law[key] for key in ("cmin", "cstep", "vstep", "vwidth")}
    parameters.update({key: loss[key] for key in SERIES_NAMES})
    parameters["ind"] = ind
    parameters["rs"] = res / 2
    parameters["pair"] = pair_run(folder, text)
    # Each node to ground, less its varactor and the pair, and the centre tap. A common-mode swing
    # moves the gate and the drain of the pair device on a node, so the pair's gm + gds is in it.
    commons = {code: common_mode(*tank["common"][code], ind, res) for code in CODES}
    parameters["cside"] = [commons[code][0] - varactor_ac for code in CODES]
    parameters["gside"] = [commons[code][1] - tank["gm"] - tank["gds"] for code in CODES]
    parameters["cct"] = [commons[code][2] for code in CODES]
    parameters["gct"] = [commons[code][3] for code in CODES]
    if min(parameters["cside"]) <= 0 or min(parameters["cct"]) <= 0:
        raise MeasurementError("a node or the centre tap reads no capacitance in common mode")
    if min(parameters["gside"]) < 0 or min(parameters["gct"]) < 0:
        raise MeasurementError("a node or the centre tap reads a negative loss in common mode")
    # across the tank, less the pair's (gds - gm)/2 and the nodes' loss to ground
    parameters["gp"] = [shunts[code][1] + (tank["gm"] - tank["gds"]) / 2 - parameters["gside"][code] / 2
                        for code in CODES]

    # oscillating level at each code, then again at codes 0 and 7 around their steepest point
    levels, centres, amplitudes, level_vctrl = {}, {}, {}, {}
    for code in CODES:
        level_vctrl[code] = vdd / 2
        levels[code], centres[code], amplitudes[code] = level_run(folder, netlist, code, vdd / 2)
    points = {}
    for code in COMPARED_CODES:
        level_vctrl[code] = min(max(levels[code] + parameters["vstep"], low), high)
        levels[code], centres[code], amplitudes[code] = level_run(folder, netlist, code, level_vctrl[code])
        points[code] = steep_points(levels[code] + parameters["vstep"], low, high, POINTS, PITCH)
    parameters["level"] = [levels[code] for code in CODES]
    parameters["amplitude"] = [amplitudes[code] for code in CODES]

    # fixed capacitance in oscillation, at the tank's own small-signal resonance
    # The nodes' capacitance to ground is in the model on its own, so it leaves the differential
    # capacitance at half its value.
    small_signal = [shunts[code][0] - varactor_ac / 2 - parameters["cside"][code] / 2 for code in CODES]
    sines = {}
    for code in CODES:
        drive_hz = 1 / (2 * math.pi * math.sqrt(ind * shunts[code][0]))
        admittance = drive_run(folder, netlist, code, levels[code], centres[code], amplitudes[code], drive_hz)
        varactor = sine_capacitance(biases, capacitances, AC_VCTRL - levels[code], amplitudes[code] / 2)
        sines[code] = (admittance.imag / (2 * math.pi * drive_hz) - varactor / 2 - parameters["cside"][code] / 2,
                       admittance.real)
    parameters["cfix"] = [sines[code][0] for code in CODES]
    tails, thresholds = calibrate_tails(folder, parameters, level_vctrl, amplitudes)

    # transistor VCO at the compared points
    transistor = {code: numpy.array([transistor_frequency(folder, netlist, f"vco_{code}_{index}", code, vctrl)
                                     for index, vctrl in enumerate(points[code])]) for code in COMPARED_CODES}
    # time-step halving at tt
    if os.environ["SIGNOFF_CORNER"] == "tt":
        moved = []
        for code in COMPARED_CODES:
            index = POINTS // 2
            halved = transistor_frequency(folder, netlist, f"vco_{code}_{index}_halved", code,
                                          points[code][index], TRANSISTOR_STEP / 2)
            moved.append(abs(halved - transistor[code][index]) / halved * 100)
            print(f"halving_c{code}_pct = {moved[-1]:.4f}")
        print(f"halving_pct = {max(moved):.4f}")
        if max(moved) >= HALVING_LIMIT_PCT:
            raise MeasurementError(f"halving the time step moves the frequency by {max(moved):.4f}%")

    # model on the grid and at the compared points
    grid = numpy.linspace(low, high, CURVE_POINTS)
    tanks = [(code, vctrl, tails[code], thresholds[code]) for code in CODES for vctrl in grid]
    tanks += [(code, vctrl, tails[code], thresholds[code]) for code in COMPARED_CODES for vctrl in points[code]]
    frequencies, reached, offsets = model_runs(folder, "model", parameters, tanks)
    curve = {code: frequencies[code * CURVE_POINTS:(code + 1) * CURVE_POINTS] for code in CODES}
    first = len(CODES) * CURVE_POINTS
    compared = {code: frequencies[first + rank * POINTS:first + (rank + 1) * POINTS]
                for rank, code in enumerate(COMPARED_CODES)}
    swing = {code: reached[first + rank * POINTS:first + (rank + 1) * POINTS]
             for rank, code in enumerate(COMPARED_CODES)}

    model_all = numpy.concatenate([compared[code] for code in COMPARED_CODES])
    transistor_all = numpy.concatenate([transistor[code] for code in COMPARED_CODES])
    worst, error = worst_error(model_all, transistor_all)
    print(f"error_pct = {error:.4f}")
    print(f"worst_code = {COMPARED_CODES[worst // POINTS]}")
    print(f"worst_vctrl_v = {points[COMPARED_CODES[worst // POINTS]][worst % POINTS]:.4f}")

    # parameters
    print(f"model_l_nh = {parameters['ind'] * 1e9:.5g}")
    print(f"model_rs_ohm = {parameters['rs']:.5g}")

    for code in CODES:
        print(f"model_cfix{code}_ff = {parameters['cfix'][code] * 1e15:.5g}")
        print(f"small_signal_cfix{code}_ff = {small_signal[code] * 1e15:.5g}")
        print(f"sine_g{code}_ms = {sines[code][1] * 1e3:.5g}")
        print(f"model_cside{code}_ff = {parameters['cside'][code] * 1e15:.5g}")
        print(f"model_cct{code}_pf = {parameters['cct'][code] * 1e12:.5g}")
        print(f"model_gp{code}_ms = {parameters['gp'][code] * 1e3:.5g}")
        print(f"model_gside{code}_ms = {parameters['gside'][code] * 1e3:.5g}")
        print(f"model_gct{code}_ms = {parameters['gct'][code] * 1e3:.5g}")
    for code in CODES:
        print(f"model_level{code}_v = {parameters['level'][code]:.5g}")
        print(f"amplitude{code}_v = {amplitudes[code]:.5g}")
        print(f"model_itail{code}_ma = {tails[code] * 1e3:.5g}")
        print(f"model_vt{code}_v = {thresholds[code]:.5g}")
    print(f"gm_ms = {tank['gm'] * 1e3:.5g}")
    # the pair law's gm at the operating point, against the transistor's
    device = [parameters["pair"][name] for name in PAIR_NAMES]
    rest, delta = tank["rest_level"], 1e-4
    gm_law = float(pair_law(rest + delta, rest, *device) - pair_law(rest - delta, rest, *device)) / (2 * delta)
    print(f"model_gm_ms = {gm_law * 1e3:.5g}")
    print(f"gds_ms = {tank['gds'] * 1e3:.5g}")
    print(f"itail_ma = {tank['itail'] * 1e3:.5g}")
    pair = parameters["pair"]
    print(f"model_kp_ma_per_v2 = {pair['kp'] * 1e3:.5g}")
    print(f"pair_vt_v = {pair['vt']:.5g}")
    print(f"model_vs_mv = {pair['vs'] * 1e3:.5g}")
    print(f"model_alpha = {pair['alpha']:.5g}")
    print(f"model_lambda_per_v = {pair['lambda']:.5g}")
    print(f"model_theta_per_v = {pair['theta']:.5g}")
    print(f"pair_misfit_ua = {pair['rms'] * 1e6:.4g}")
    print(f"model_cmin_ff = {parameters['cmin'] * 1e15:.5g}")
    print(f"model_cstep_ff = {parameters['cstep'] * 1e15:.5g}")
    print(f"model_vstep_v = {parameters['vstep']:.5g}")
    print(f"model_vwidth_v = {parameters['vwidth']:.5g}")
    print(f"cv_misfit_ff = {law['rms'] * 1e15:.4g}")
    print(f"model_rlow_ohm = {loss['rlow']:.5g}")
    print(f"model_rhigh_ohm = {loss['rhigh']:.5g}")
    print(f"model_rpeak_ohm = {loss['rpeak']:.5g}")
    print(f"model_vpeak_v = {loss['vpeak']:.5g}")
    print(f"model_wpeak_v = {loss['wpeak']:.5g}")
    print(f"series_misfit_ohm = {loss['rms']:.4g}")
    print(f"tank_misfit_pct = {max(fit['misfit'] for fit in fits.values()) * 100:.4g}")

    # compared points and the model's curve
    rows = ["code,vctrl,f_model_ghz,f_transistor_ghz"]
    for code in COMPARED_CODES:
        for index, vctrl in enumerate(points[code]):
            print(f"f_transistor_c{code}_p{index}_ghz = {transistor[code][index] / 1e9:.6f}")
            print(f"f_model_c{code}_p{index}_ghz = {compared[code][index] / 1e9:.6f}")
            print(f"amplitude_model_c{code}_p{index}_v = {swing[code][index]:.5g}")
            rows.append(f"{code},{vctrl:.4f},{compared[code][index] / 1e9:.6f},{transistor[code][index] / 1e9:.6f}")
    for code in CODES:
        for index, vctrl in enumerate(grid):
            print(f"model_c{code}_v{index}_ghz = {curve[code][index] / 1e9:.6f}")
            rows.append(f"{code},{vctrl:.4f},{curve[code][index] / 1e9:.6f},")
    (folder / "model_curve.csv").write_text("\n".join(rows) + "\n")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, MeasurementError, KeyError, OSError, ValueError) as error:
        print(f"vco_model failed: {error}", file=sys.stderr)
        sys.exit(1)

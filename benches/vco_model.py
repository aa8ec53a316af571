"""Verilog-A tank model against the transistor VCO, with its parameters from block runs."""

import math
import os
import pathlib
import re
import sys

import numpy

from benches import ngspice, oscillator
from benches.ngspice import SimulationError
from measure.tank import (charge_law_fit, cycle_mean, phasor, printed_values, sine_capacitance, steep_points,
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

# varactor C-V, one varactor a bias point, wells on the rest level
CV_LOW = -1.4
CV_HIGH = 1.6
CV_POINTS = 61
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
LIMIT_RUNS = 4
LIMIT_TOLERANCE = 0.005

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
    """Operating point and differential tank impedance at every code."""
    body = oscillator.circuit(AC_VCTRL, ["{bit0*vdd}", "{bit1*vdd}", "{bit2*vdd}"], ENABLE, kick=False)
    lines = header("tank AC", netlist) + [".param bit0 = 0", ".param bit1 = 0", ".param bit2 = 0", body,
                                          "* 1 A into vco_p and out of vco_n",
                                          "iac vco_n vco_p dc 0 ac 1", ".control", "set wr_vecnames",
                                          "set wr_singlescale"]
    for code in CODES:
        lines += [f"alterparam bit{bit} = {(code >> bit) & 1}" for bit in range(3)]
        lines += ["reset", "op",
                  f"let gm = {PAIR}[gm]", f"let itail = {TAIL}[id]",
                  "let level = (v(vco_p) + v(vco_n)) / 2",
                  f"echo op{code}_gm = $&gm", f"echo op{code}_itail = $&itail", f"echo op{code}_level = $&level",
                  f"ac lin {AC_POINTS} {AC_START:g} {AC_STOP:g}",
                  "let zr = real(v(vco_p) - v(vco_n))", "let zi = imag(v(vco_p) - v(vco_n))",
                  f"wrdata tank_ac_{code}.txt zr zi", "destroy all"]
    lines += [".endc", ".end", ""]
    for code in CODES:
        (folder / f"tank_ac_{code}.txt").unlink(missing_ok=True)
    output = ngspice.run(folder, "tank_ac", "\n".join(lines))
    names = [f"op{code}_{key}" for code in CODES for key in ("gm", "itail", "level")]
    values = printed_values(output, names)
    result = {"gm": values["op0_gm"], "itail": abs(values["op0_itail"]), "rest_level": values["op0_level"]}
    result["impedance"] = {}
    for code in CODES:
        waves = read_wrdata(folder / f"tank_ac_{code}.txt")
        result["impedance"][code] = (waves["frequency"], waves["zr"] + 1j * waves["zi"])
    return result


def inductor_run(folder):
    """Differential L and series R of the VCO inductor as lo_rf places it, from its AC impedance."""
    text = (ngspice.ROOT / "cells" / "lo_rf.spice").read_text()
    found = re.findall(r"^xvco_ind\s+\S+\s+\S+\s+\S+\s+(lo_ind\b.*)$", text, re.MULTILINE)
    if len(found) != 1:
        raise SimulationError(f"lo_rf holds {len(found)} VCO inductors, one expected")
    lines = ["* vco_model: inductor AC", f".include {ngspice.ROOT / 'models' / 'lo_ind.spice'}",
             f"xind a b ct {found[0]}", "vct ct 0 0", "iac b a dc 0 ac 1",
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


def varactor_run(folder, netlist, text, well_level):
    """Well-side capacitance of one varactor of lo_core against gate-to-well voltage."""
    fields = device_line(text, "xvco_var_p")
    model, parameters = fields[3], " ".join(fields[4:])
    biases = numpy.linspace(CV_LOW, CV_HIGH, CV_POINTS)
    lines = [f"* vco_model: varactor C-V", f".include {os.environ['SIGNOFF_HEADER']}"]
    for index, bias in enumerate(biases):
        lines += [f"xvar{index} gate{index} well{index} 0 {model} {parameters}",
                  f"vgate{index} gate{index} 0 dc {well_level + bias:.4f}",
                  f"vwell{index} well{index} 0 dc {well_level:.4f} ac 1"]
    capacitances = " ".join(f"c{index}" for index in range(CV_POINTS))
    lines += [".control", "set wr_vecnames", "set wr_singlescale", f"ac lin 1 {CV_HZ:g} {CV_HZ:g}"]
    lines += [f"let c{index} = imag(-i(vwell{index})) / (2 * pi * {CV_HZ:g})" for index in range(CV_POINTS)]
    lines += [f"wrdata varactor_cv.txt {capacitances}", ".endc", ".end", ""]
    (folder / "varactor_cv.txt").unlink(missing_ok=True)
    ngspice.run(folder, "varactor_cv", "\n".join(lines))
    waves = read_wrdata(folder / "varactor_cv.txt")
    return biases, numpy.array([waves[f"c{index}"][0] for index in range(CV_POINTS)])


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
        "vsup vdd 0 {vdd}", "iib vdd ibias 100u", "rib ibias 0 1meg",
        f"vctrl vctrl 0 {AC_VCTRL}"]
    lines += [f"vcode{bit} code{bit} 0 {value}" for bit, value in enumerate(bits)]
    # as in lo_rf, less the VCO inductor
    lines += [f"ven buf_en 0 {ENABLE}",
              "xbias vdd 0 ibias pbias_vco pbias_buf nbias lo_bias",
              "xcore vdd 0 vctrl code0 code1 code2 buf_en pbias_vco pbias_buf vco_p vco_n vco_ct",
              "+ bank_p0 bank_n0 bank_p1 bank_n1 bank_p2 bank_n2 lo_p lo_n buf_ct lo_core",
              "xtank 0 vco_p vco_n vco_ct bank_p0 bank_n0 bank_p1 bank_n1 bank_p2 bank_n2 lo_p lo_n buf_ct lo_tank",
              "xbuf_ind lo_p lo_n buf_ct lo_ind ind=6.5n q=8 fq=2.44g",
              "xclkin vdd 0 vco_p clk lo_clkin", "xclkin_dummy vdd 0 vco_n clk_dummy lo_clkin",
              "xpkdet vdd 0 vco_p vco_n vco_ct nbias pd_out pd_ref lo_pkdet",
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


def model_card(name, parameters, code, ilimit):
    keys = {"ind": parameters["ind"], "rs": parameters["rs"], "cfix": parameters["cfix"][code],
            "gp": parameters["gp"], "cmin": parameters["cmin"], "cstep": parameters["cstep"],
            "vstep": parameters["vstep"], "vwidth": parameters["vwidth"], "level": parameters["level"][code],
            "gm": parameters["gm"], "ilimit": ilimit}
    return f".model {name} lo_vco " + " ".join(f"{key}={value:.6g}" for key, value in keys.items())


def model_runs(folder, name, parameters, tanks):
    """Frequency and peak differential amplitude of the model for each (code, vctrl, ilimit) of tanks.

    Every tank is its own circuit in one transient, which costs less than a run each.
    """
    lines = [f"* vco_model: {name}", f".temp {os.environ['SIGNOFF_TEMP']}"]
    for index, (code, vctrl, ilimit) in enumerate(tanks):
        lines += [model_card(f"tank{index}", parameters, code, ilimit),
                  f"vctrl{index} ctrl{index} 0 dc {vctrl:.4f}",
                  f"ntank{index} p{index} n{index} ctrl{index} tank{index}",
                  f"ikick{index} p{index} n{index} pulse(0 200u 0.1n 50p 50p 0.3n 1)"]
    differences = [f"d{index}" for index in range(len(tanks))]
    lines += [".control", "set wr_vecnames", "set wr_singlescale",
              "save " + " ".join(f"v(p{index}) v(n{index})" for index in range(len(tanks))),
              f"tran {MODEL_STEP:g} {MODEL_STOP:g} 0 {MODEL_STEP:g}"]
    lines += [f"let d{index} = v(p{index}) - v(n{index})" for index in range(len(tanks))]
    lines += [f"wrdata {name}.txt " + " ".join(differences), ".endc", ".end", ""]
    (folder / f"{name}.txt").unlink(missing_ok=True)
    ngspice.run(folder, name, "\n".join(lines))
    waves = read_wrdata(folder / f"{name}.txt")
    time = waves["time"]
    if time[-1] < 0.999 * MODEL_STOP:
        raise SimulationError(f"{name}: stopped at {time[-1]:.3g} s of {MODEL_STOP:.3g} s")
    frequencies = numpy.array([frequency(time, waves[key], MODEL_WINDOW) for key in differences])
    amplitudes = numpy.array([amplitude(time, waves[key], MODEL_WINDOW, MODEL_STOP, interpolate=True)
                              for key in differences])
    return frequencies, amplitudes


def calibrate_limits(folder, parameters, vctrls, amplitudes):
    """Limit of the pair's law at each code that gives the model the transistor VCO's amplitude.

    The pair's sources are grounded and its tail is decoupled, so its current comes in pulses
    and its fundamental exceeds the 2 I / pi of a tail-limited pair. The amplitude scales nearly
    as the limit, which a few model runs settle.
    """
    limits = {code: parameters["itail"] / 2 for code in CODES}
    for attempt in range(LIMIT_RUNS):
        tanks = [(code, vctrls[code], limits[code]) for code in CODES]
        _, reached = model_runs(folder, f"limit_{attempt}", parameters, tanks)
        ratios = {code: amplitudes[code] / reached[index] for index, code in enumerate(CODES)}
        limits = {code: limits[code] * ratios[code] for code in CODES}
        if all(abs(ratio - 1) <= LIMIT_TOLERANCE for ratio in ratios.values()):
            return limits
    raise MeasurementError(f"the model's amplitude did not settle within {LIMIT_TOLERANCE:.1%} in {LIMIT_RUNS} runs")


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)
    prepare(folder)
    vdd = float(os.environ["SIGNOFF_VDD"])
    low, high = 0.2, vdd - 0.2
    netlist, text = ngspice.signoff_netlist(LEAF_CELLS)

    # tank AC, operating point, pair and tail
    tank = tank_run(folder, netlist)
    biases, capacitances = varactor_run(folder, netlist, text, tank["rest_level"])
    law = charge_law_fit(biases, capacitances)
    varactor_ac = float(numpy.interp(AC_VCTRL - tank["rest_level"], biases, capacitances))
    # the inductor alone, then each code's capacitance and loss with it
    ind, res = inductor_run(folder)
    fits = {code: tank_fit(*tank["impedance"][code]) for code in CODES}
    shunts = {code: tank_capacitance(*tank["impedance"][code], ind, res) for code in CODES}

    parameters = {key: law[key] for key in ("cmin", "cstep", "vstep", "vwidth")}
    parameters["ind"] = ind
    parameters["rs"] = res / 2
    # the pair's -gm/2 is in the AC run's conductance and in the model's limiting law
    parameters["gp"] = float(numpy.mean([shunts[code][1] for code in CODES])) + tank["gm"] / 2
    parameters["cfix"] = [shunts[code][0] - varactor_ac / 2 for code in CODES]
    parameters["gm"] = tank["gm"]
    parameters["itail"] = tank["itail"]
    if parameters["gp"] < 0:
        raise MeasurementError(f"tank loss of {parameters['gp']:.3g} S after the pair is taken out")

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

    # fixed capacitance in oscillation, at the tank's own small-signal resonance
    small_signal = parameters["cfix"]
    drives = {}
    for code in CODES:
        drive_hz = 1 / (2 * math.pi * math.sqrt(ind * shunts[code][0]))
        admittance = drive_run(folder, netlist, code, levels[code], centres[code], amplitudes[code], drive_hz)
        varactor = sine_capacitance(biases, capacitances, AC_VCTRL - levels[code], amplitudes[code] / 2)
        drives[code] = (admittance.imag / (2 * math.pi * drive_hz) - varactor / 2, admittance.real)
    parameters["cfix"] = [drives[code][0] for code in CODES]
    limits = calibrate_limits(folder, parameters, level_vctrl, amplitudes)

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
    tanks = [(code, vctrl, limits[code]) for code in CODES for vctrl in grid]
    tanks += [(code, vctrl, limits[code]) for code in COMPARED_CODES for vctrl in points[code]]
    frequencies, reached = model_runs(folder, "model", parameters, tanks)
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
    print(f"model_gp_ms = {parameters['gp'] * 1e3:.5g}")
    for code in CODES:
        print(f"model_cfix{code}_ff = {parameters['cfix'][code] * 1e15:.5g}")
        print(f"small_signal_cfix{code}_ff = {small_signal[code] * 1e15:.5g}")
        print(f"drive_g{code}_ms = {drives[code][1] * 1e3:.5g}")
    for code in CODES:
        print(f"model_level{code}_v = {parameters['level'][code]:.5g}")
        print(f"amplitude{code}_v = {amplitudes[code]:.5g}")
    print(f"model_gm_ms = {parameters['gm'] * 1e3:.5g}")
    print(f"model_itail_ma = {parameters['itail'] * 1e3:.5g}")
    for code in CODES:
        print(f"model_ilimit{code}_ma = {limits[code] * 1e3:.5g}")
    print(f"model_cmin_ff = {parameters['cmin'] * 1e15:.5g}")
    print(f"model_cstep_ff = {parameters['cstep'] * 1e15:.5g}")
    print(f"model_vstep_v = {parameters['vstep']:.5g}")
    print(f"model_vwidth_v = {parameters['vwidth']:.5g}")
    print(f"cv_misfit_ff = {law['rms'] * 1e15:.4g}")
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

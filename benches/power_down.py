"""Power-down current, and the wake from lo_en or from a late ibias with the buffer's lock.

    python3 -m benches.power_down current    supply current after 5 us with lo_en low
    python3 -m benches.power_down wake       both wake cases, buf_en high in each
"""
import os
import pathlib
import sys

from benches import macro, ngspice
from benches.lo_top import noise_density, noise_pwl
from benches.ngspice import SimulationError
from measure.lock import lock_time
from measure.wake import mean_current, quiet_db, wake_time
from measure.waveform import MeasurementError, crossings, last_of_repeated_times, line_power

# power-down: a supply ramp with lo_en low, tsel 11 and every code bit on, read over the last
# microsecond of 5 us. The circuit is static, so long steps serve.
RAMP = 20e-9
DOWN_STOP = 5e-6
DOWN_WINDOW = (4e-6, 5e-6)
DOWN_STEP = "2n"

# Wake runs start from the operating point of the state before the arrival, which then comes at
# ARRIVAL: lo_en rising with ibias present, or ibias arriving with lo_en already high. The second
# stands for ibias arriving 2 us or more after the supply.
ARRIVAL = 10e-9
EDGE = 200e-12
IBIAS_RISE = 5e-9
WAKE_STOP = 440e-9
FINAL_SPAN = 100e-9
AFTER_BYPASS = 300e-9
MAX_STEP = "4p"

LOAD = 100.0
LOCK_TOLERANCE = 0.1
QUIET_CYCLES = 20
LOCKED_CYCLES = 100
SAVES = ["v(vco_p)", "v(vco_n)", "v(lo_p)", "v(lo_n)", "v(ready)"]
# Noise from the arrival over the bias's settling and the VCO's growth. Every sample is a
# breakpoint, after which ngspice cuts its step to a tenth of the spacing, so the samples are
# 50 ps apart (a 10 GHz band, beyond 2 f0), not lo_top's 20 ps.
NOISE_SPAN = 150e-9
NOISE_STEP = 50e-12


def current(folder, netlist):
    body = macro.circuit("{vdd/2}", ["{vdd}"] * 3, "{vdd}", lo_en="0", tsel=("{vdd}", "{vdd}"),
                         supply=f"pwl(0 0 {RAMP:g} {{vdd}})", start=None)
    waves = ngspice.transient(folder, "power_down", "current", netlist, body, ["i(vsup)"], DOWN_STOP,
                              DOWN_STEP, levels=macro.LEVELS)
    return {"pd_current_ua": mean_current(waves["time"], waves["i(vsup)"], *DOWN_WINDOW) * 1e6}


def wake_case(folder, netlist, name, density, seed):
    """Wake time, lock after the internal enable and the output before it, of one case."""
    step = f"pwl(0 0 {ARRIVAL:g} 0 {ARRIVAL + EDGE:g} {{vdd}})"
    # code 3 at vctrl vdd/2, mid-band at tt
    codes = ["{vdd}", "{vdd}", "0"]
    if name == "lo_en":
        body = macro.oscillator("{vdd/2}", codes, "{vdd}", lo_en=step, start=None, running=False)
    else:
        reference = f"pwl(0 0 {ARRIVAL:g} 0 {ARRIVAL + IBIAS_RISE:g} 100u)"
        body = macro.oscillator("{vdd/2}", codes, "{vdd}", reference=reference, start=None, running=False)
    body += f"\n\n* seeded start-up noise into the tank\ninoise vco_p vco_n pwl(\n+ {noise_pwl(density, seed, ARRIVAL, NOISE_SPAN, NOISE_STEP)})\n"
    waves = last_of_repeated_times(ngspice.transient(folder, "power_down", f"wake_{name}", netlist, body, SAVES,
                                                     WAKE_STOP, MAX_STEP))
    time = waves["time"]
    tank = waves["v(vco_p)"] - waves["v(vco_n)"]
    output = waves["v(lo_p)"] - waves["v(lo_n)"]

    # ready opens the bypass and enables the buffer, buf_en and lo_en being high by then
    ready = crossings(time, waves["v(ready)"], float(os.environ["SIGNOFF_VDD"]) / 2, "rise")
    if ready.size != 1:
        raise MeasurementError(f"ready rises {ready.size} times")
    enable = float(ready[0])
    if WAKE_STOP - enable < AFTER_BYPASS:
        raise MeasurementError(f"ready at {enable * 1e9:.0f} ns leaves less than "
                               f"{AFTER_BYPASS * 1e9:.0f} ns to settle")

    woken = wake_time(time, tank, ARRIVAL, final_span=FINAL_SPAN)
    locked = lock_time(time, tank, output, enable, LOCK_TOLERANCE)
    level = line_power(time, output, tank, WAKE_STOP - FINAL_SPAN, LOCKED_CYCLES, LOAD)[0]
    quiet = quiet_db(time, output, tank, enable, level, cycles=QUIET_CYCLES)
    return {"wake_ns": woken * 1e9, "ready_ns": (enable - ARRIVAL) * 1e9, "lock_ns": locked * 1e9,
            "quiet_db": quiet, "pout_dbm": level}


def main():
    mode = sys.argv[1] if len(sys.argv) == 2 else ""
    if mode not in ("current", "wake"):
        print("usage: python3 -m benches.power_down current|wake", file=sys.stderr)
        return 2
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    folder.mkdir(parents=True, exist_ok=True)
    ngspice.prepare(folder)
    seed = int(os.environ.get("SIGNOFF_SEED") or 1)
    try:
        if mode == "current":
            netlist, _ = ngspice.signoff_netlist(macro.LEAF_CELLS)
            for name, value in current(folder, netlist).items():
                print(f"{name} = {value:.4g}")
            return 0
        netlist, _ = ngspice.signoff_netlist(macro.OSCILLATOR_CELLS)
        density = noise_density(folder, os.environ["SIGNOFF_HEADER"], netlist)
        cases = {name: wake_case(folder, netlist, name, density, seed) for name in ("lo_en", "ibias")}
    except (MeasurementError, SimulationError, KeyError) as error:
        print(f"power_down: {error}", file=sys.stderr)
        return 1
    for name, figures in cases.items():
        for key, value in figures.items():
            print(f"wake_{name}_{key.removeprefix('wake_')} = {value:.4g}")
    print(f"wake_ns = {max(case['wake_ns'] for case in cases.values()):.4g}")
    print(f"wake_lock_ns = {max(case['lock_ns'] for case in cases.values()):.4g}")
    print(f"wake_quiet_db = {min(case['quiet_db'] for case in cases.values()):.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

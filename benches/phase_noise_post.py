"""Leeson estimate of the VCO's phase noise at 1 MHz, from the phase_noise bench."""
import math
import os
import pathlib
import sys

from measure.leeson import phase_noise_dbc
from measure.noise import flicker_and_white, flicker_corner, noise_factor, read_raw
from measure.waveform import MeasurementError, amplitude, frequency, read_lines, read_wrdata

# bench timing (benches/phase_noise.sp)
SETTLED = (15e-9, 30e-9)
OFFSET = 1e6

# the VCO inductor as instantiated in cells/lo_rf.spice
INDUCTANCE = 4e-9
INDUCTOR_Q = 8.0
INDUCTOR_Q_FREQUENCY = 2.44e9

# The tail and the bias chain that feeds its gate set the tail's current. The pair's own flicker
# noise also shows at the centre tap, but it does not flow in the tail's current and is left out.
TAIL_SOURCES = ("xbias.", "xvco_tail")


def read_values(path):
    values = {}
    for line in read_lines(path):
        key, separator, value = line.partition("=")
        if separator:
            values[key.strip()] = value.strip()
    wanted = ("code", "q_loaded", "r_parallel", "f_tank", "tank_level", "temperature_c")
    if any(key not in values for key in wanted):
        raise MeasurementError(f"{path}: needs {', '.join(wanted)}")
    try:
        numbers = {key: float(values[key]) for key in wanted[1:]}
    except ValueError as error:
        raise MeasurementError(f"{path}: {error}") from error
    if not all(math.isfinite(value) for value in numbers.values()):
        raise MeasurementError(f"{path}: values that are not finite")
    return values["code"], numbers


def inductor_conductance(frequency_hz):
    """Parallel conductance of the series-R inductor model at a frequency."""
    series = 2 * math.pi * INDUCTOR_Q_FREQUENCY * INDUCTANCE / INDUCTOR_Q
    reactance = 2 * math.pi * frequency_hz * INDUCTANCE
    return series / (series ** 2 + reactance ** 2)


def figures(folder):
    code, tank = read_values(folder / "pn_tank.txt")

    data = read_wrdata(folder / "pn_tran.txt")
    differential = data["v(vco_p)"] - data["v(vco_n)"]
    swing = amplitude(data["time"], differential, *SETTLED)
    oscillation = frequency(data["time"], differential, start=SETTLED[0])

    data = read_wrdata(folder / "pn_trough.txt")
    window = (data["time"] >= SETTLED[0]) & (data["time"] <= SETTLED[1])
    if window.sum() < 100:
        raise MeasurementError("pn_trough.txt does not cover the settled window")
    trough = float(min(data["v(vco_p)"][window].min(), data["v(vco_n)"][window].min()))

    share = inductor_conductance(tank["f_tank"]) * tank["r_parallel"]
    factor = noise_factor(read_raw(folder / "pn_noise_f0.raw"), ["xvco_ind"], ["xvco_bank"], share)

    # flicker corner of the tail's current, every device that sets it included
    spectrum = read_raw(folder / "pn_noise_tail.raw")
    if "frequency" not in spectrum:
        raise MeasurementError("pn_noise_tail.raw has no frequency")
    corner = flicker_corner(spectrum["frequency"], *flicker_and_white(spectrum, TAIL_SOURCES))

    estimate = phase_noise_dbc(oscillation, OFFSET, tank["q_loaded"], factor, swing, tank["r_parallel"],
                               corner, tank["temperature_c"] + 273.15)
    print(f"lowest-Q code {code}, oscillating at {oscillation / 1e9:.4f} GHz, tank level {tank['tank_level']:.3f} V, "
          f"inductor share of the tank loss {share:.2f}")
    return {"pn_1mhz_dbc": estimate, "noise_factor": factor, "q_loaded": tank["q_loaded"],
            "amplitude_v": swing, "flicker_corner_khz": corner / 1e3, "r_parallel_ohm": tank["r_parallel"],
            "trough_v": trough}


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        values = figures(folder)
    except MeasurementError as error:
        print(f"phase_noise: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

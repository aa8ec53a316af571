"""Wake-up from power-down: VCO settling, buffer output before its enable, supply current."""
import math

import numpy as np

from measure.settling import last_outside, settling_time
from measure.waveform import MeasurementError, _check, crossings, cycle_swings, line_power


def wake_time(t, tank, start, final_span=100e-9, amplitude_share=0.05, tolerance_hz=1e6, cycles=10,
              max_step=4e-12):
    """Time from start until the VCO's amplitude and frequency stay at their final values.

    start is the last of the supply, ibias and lo_en to arrive, and tank the differential tank
    voltage. The amplitude is each whole cycle's half peak-to-peak, and it must stay within
    amplitude_share of its final value. The frequency is the mean over each run of cycles whole
    cycles, sliding one cycle, and it must stay within tolerance_hz of its final value. Each
    window counts at its end. The final values are the means over the last final_span seconds.

    A record that is still moving within its final span (windows spread by more than a fifth of
    the tolerance or of the amplitude share), that never settles, or that has no cycles after
    start is an error. So is a time step after start above max_step, since at 12 ps the
    integration error alone moves the frequency by about 7 MHz.
    """
    t, tank = _check(t, tank)
    if not (amplitude_share > 0 and tolerance_hz > 0 and final_span > 0 and max_step > 0):
        raise MeasurementError("amplitude share, tolerance, final span and step must be positive")
    if not (math.isfinite(start) and t[0] <= start):
        raise MeasurementError(f"start {start:g} s lies outside the record")
    final_begins = t[-1] - final_span
    if final_begins <= start:
        raise MeasurementError("the final span begins before start")
    steps = np.diff(t[t >= start])
    if steps.size and steps.max() > 1.01 * max_step:
        raise MeasurementError(f"time steps up to {steps.max():.3g} s after start, at most {max_step:g} s allowed")

    # frequency
    frequency_time, _ = settling_time(t, tank, start, tolerance_hz, final_span, cycles)

    # amplitude
    edges, swings = cycle_swings(t, tank, start)
    begins, ends = edges[:-1], edges[1:]
    final_swings = swings[begins >= final_begins]
    if final_swings.size < 2:
        raise MeasurementError("fewer than two cycles in the final span")
    settled = float(np.mean(final_swings))
    last = last_outside(begins, ends, swings, settled, amplitude_share * settled, final_begins,
                        "amplitude", (1e-3, "mV"))
    amplitude_time = 0.0 if last is None else last - start
    return max(frequency_time, amplitude_time)


def quiet_db(t, out, tank, stop, locked_level_dbm, cycles=20, load_ohm=100.0):
    """How far the buffer output's fundamental at the VCO frequency lies below its locked level.

    The window is the last cycles whole cycles of tank before stop, the buffer's internal enable.
    locked_level_dbm is the locked output into load_ohm. Returns dB, positive when quieter.

    The window is kept short on purpose: over 20 cycles an output running free 3% away from the
    VCO still reads about 6 dB below its own level, so a buffer that runs before its enable fails
    the row, where a long window would read it as quiet. An output with no component at the VCO
    frequency at all is a dead probe, which is an error.
    """
    t, tank = _check(t, tank)
    t, out = _check(t, out)
    if not math.isfinite(locked_level_dbm):
        raise MeasurementError("locked level must be finite")
    if not (math.isfinite(stop) and t[0] < stop <= t[-1]):
        raise MeasurementError(f"stop {stop:g} s lies outside the record")
    if cycles < 1:
        raise MeasurementError("cycles must be at least 1")
    edges = crossings(t, tank, 0.0, "rise")
    edges = edges[edges <= stop]
    if edges.size < cycles + 1:
        raise MeasurementError(f"{max(edges.size - 1, 0)} whole tank cycles before {stop:g} s, {cycles} needed")
    window = edges[-cycles - 1:]
    periods = np.diff(window)
    # noise crossings before the VCO runs would make a window of no particular frequency
    if np.ptp(periods) > 0.05 * np.mean(periods):
        raise MeasurementError(f"tank periods before {stop:g} s vary by {np.ptp(periods) / np.mean(periods):.0%}")
    level, _, _ = line_power(t, out, tank, window[0], cycles, load_ohm)
    return float(locked_level_dbm - level)


def mean_current(t, current, start, stop):
    """Mean supply current delivered from start to stop, by the trapezoid rule.

    current is ngspice's i(vsource), which flows into the source's positive terminal and so is
    negative while the source delivers current. The result is the delivered current, positive
    for a supply that feeds the circuit. The window must hold at least two time points, and its
    ends are interpolated between points.
    """
    t, current = _check(t, current)
    if not (math.isfinite(start) and math.isfinite(stop) and stop > start):
        raise MeasurementError("stop must follow start")
    if start < t[0] or stop > t[-1]:
        raise MeasurementError(f"window {start:g} to {stop:g} s lies outside the record")
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasurementError(f"fewer than two time points between {start:g} and {stop:g} s")
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.concatenate(([np.interp(start, t, current)], current[inside], [np.interp(stop, t, current)]))
    charge = np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(times))
    return float(-charge / (stop - start))

"""Frequency settling after a step."""
import numpy as np

from measure.waveform import MeasurementError, crossings


def window_frequencies(t, v, start, cycles):
    """Mean frequency over each run of cycles whole cycles after start, sliding one cycle.

    Returns the end time of each window and its frequency.
    """
    if cycles < 1:
        raise MeasurementError("cycles must be at least 1")
    edges = crossings(t, v, 0.0, "rise")
    edges = edges[edges >= start]
    if edges.size < cycles + 1:
        raise MeasurementError(f"{edges.size} rising edges after {start:g} s, {cycles + 1} needed")
    ends = edges[cycles:]
    return ends, cycles / (ends - edges[:-cycles])


def settling_time(t, v, step, tolerance, final, cycles=8):
    """Time after step until the windowed frequency stays within tolerance of its final value.

    The final value is the mean frequency over the last final seconds of the record, and a
    window counts at its end. A record that is still outside the tolerance when the final span
    begins, or whose windows spread by more than a fifth of it within that span, has not
    settled, which is an error. Returns the time and the final frequency.
    """
    if not tolerance > 0 or not final > 0:
        raise MeasurementError("tolerance and final span must be positive")
    t = np.asarray(t, dtype=float)
    stop = t[-1] if t.size else 0.0
    if stop - final <= step:
        raise MeasurementError("the final span begins before the step")
    ends, values = window_frequencies(t, v, step, cycles)
    edges = crossings(t, v, 0.0, "rise")
    edges = edges[edges >= stop - final]
    if edges.size < 2:
        raise MeasurementError("fewer than two cycles in the final span")
    settled = (edges.size - 1) / (edges[-1] - edges[0])
    last_windows = values[ends - cycles / settled >= stop - final]
    if last_windows.size and np.ptp(last_windows) > tolerance / 5:
        raise MeasurementError(f"frequency still drifting by {np.ptp(last_windows) / 1e6:.2f} MHz "
                               "within the final span")
    outside = np.nonzero(np.abs(values - settled) > tolerance)[0]
    if outside.size == 0:
        return 0.0, float(settled)
    last = ends[outside[-1]]
    if last >= stop - final:
        raise MeasurementError(f"still {abs(values[outside[-1]] - settled) / 1e6:.2f} MHz from the final "
                               f"frequency at {last:g} s, within the final span")
    return float(last - step), float(settled)

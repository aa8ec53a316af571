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
    last = last_outside(ends - cycles / settled, ends, values, settled, tolerance, stop - final)
    return (0.0 if last is None else last - step), float(settled)


def last_outside(begins, ends, values, settled, tolerance, final_begins, quantity="frequency",
                 unit=(1e6, "MHz")):
    """End of the last window whose value lies beyond tolerance of settled, or None.

    Windows that begin at or after final_begins must spread by at most a fifth of the tolerance,
    and the last window outside it must end before final_begins; otherwise the record has not
    settled, which is an error. unit is the scale and name that messages print values in.
    """
    scale, name = unit
    values = np.asarray(values, dtype=float)
    last_windows = values[np.asarray(begins) >= final_begins]
    if last_windows.size and np.ptp(last_windows) > tolerance / 5:
        raise MeasurementError(f"{quantity} still drifting by {np.ptp(last_windows) / scale:.2f} {name} "
                               "within the final span")
    outside = np.nonzero(np.abs(values - settled) > tolerance)[0]
    if outside.size == 0:
        return None
    last = ends[outside[-1]]
    if last >= final_begins:
        raise MeasurementError(f"still {abs(values[outside[-1]] - settled) / scale:.2f} {name} from the final "
                               f"{quantity} at {last:g} s, within the final span")
    return float(last)

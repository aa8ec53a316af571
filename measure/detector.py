"""Window averages and the peak-detector reading."""
import math

import numpy as np

from measure.waveform import MeasurementError, _check, crossings


def window_mean(t, v, start, stop):
    """Time average of v between start and stop (trapezoidal)."""
    t, v = _check(t, v)
    if not stop > start:
        raise MeasurementError("stop must follow start")
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 10:
        raise MeasurementError(f"fewer than 10 points between {start:g} and {stop:g} s")
    span = t[inside][-1] - t[inside][0]
    return float(np.trapezoid(v[inside], t[inside]) / span)


def detector_reading(pd_out, pd_ref, gain):
    """Differential peak amplitude read from the detector: 2 (pd_out - pd_ref) / gain."""
    values = (pd_out, pd_ref, gain)
    if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
        raise MeasurementError("detector levels and gain must be finite numbers")
    if gain <= 0:
        raise MeasurementError("gain must be positive")
    if pd_out <= pd_ref:
        raise MeasurementError(f"pd_out {pd_out:g} V is not above pd_ref {pd_ref:g} V")
    return 2 * (pd_out - pd_ref) / gain


def signed_error_pct(read, actual):
    """(read - actual) / actual in percent."""
    if not (math.isfinite(read) and math.isfinite(actual)) or actual <= 0:
        raise MeasurementError("the actual amplitude must be positive and both finite")
    return (read - actual) / actual * 100


def error_pct(read, actual):
    """|read - actual| / actual in percent."""
    return abs(signed_error_pct(read, actual))


def _vertex(t, v, index):
    """Extreme of the parabola through a sample and its two neighbours, or the sample itself."""
    if index == 0 or index == len(v) - 1:
        return float(v[index])
    x = t[index - 1:index + 2] - t[index]
    y = v[index - 1:index + 2]
    a, b, c = np.polyfit(x / x[-1], y, 2)
    if a == 0:
        return float(v[index])
    vertex = -b / (2 * a)
    # a vertex beyond the neighbours means a kink, not a smooth extreme
    if not x[0] / x[-1] <= vertex <= 1:
        return float(v[index])
    return float(c - b * b / (4 * a))


def interpolated_amplitude(t, v, start, stop):
    """Mean half peak-to-peak over the whole cycles between start and stop.

    Each cycle's maximum and minimum are placed by a parabola through the extreme sample and its
    neighbours, so that a 20 ps time step reads a 2.4 GHz swing within 0.1%.
    """
    t, v = _check(t, v)
    if not stop > start:
        raise MeasurementError("stop must follow start")
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 10:
        raise MeasurementError(f"fewer than 10 points between {start:g} and {stop:g} s")
    middle = 0.5 * (np.max(v[inside]) + np.min(v[inside]))
    edges = crossings(t, v, middle, "rise")
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < 2:
        raise MeasurementError(f"fewer than two cycles between {start:g} and {stop:g} s")
    halves = []
    for first, last in zip(edges[:-1], edges[1:]):
        cycle = np.nonzero((t >= first) & (t <= last))[0]
        if cycle.size < 4:
            raise MeasurementError("too few points a cycle to find its peaks")
        high = _vertex(t, v, cycle[np.argmax(v[cycle])])
        low = _vertex(t, v, cycle[np.argmin(v[cycle])])
        halves.append(0.5 * (high - low))
    return float(np.mean(halves))


def settle_points(first_pct, second_pct):
    """Disagreement in points between two signed errors of the same reading."""
    values = (first_pct, second_pct)
    if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
        raise MeasurementError("errors must be finite numbers")
    return abs(second_pct - first_pct)

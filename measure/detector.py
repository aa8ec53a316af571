"""Window averages and the peak-detector reading."""
import math

import numpy as np

from measure.waveform import MeasurementError, _check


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


def settle_points(first_pct, second_pct):
    """Disagreement in points between two signed errors of the same reading."""
    values = (first_pct, second_pct)
    if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
        raise MeasurementError("errors must be finite numbers")
    return abs(second_pct - first_pct)

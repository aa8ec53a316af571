"""Detector reading helpers against known answers."""
import numpy as np
import pytest

from measure.detector import detector_reading, error_pct, window_mean
from measure.waveform import MeasurementError


def test_window_mean_of_a_ramp():
    t = np.linspace(0, 1e-6, 1001)
    assert window_mean(t, 2 * t / 1e-6, 0.2e-6, 0.6e-6) == pytest.approx(0.8, rel=0.01)


def test_window_mean_ignores_outside():
    t = np.linspace(0, 2e-6, 2001)
    v = np.where(t < 1e-6, 0.3, 0.9)
    assert window_mean(t, v, 1.2e-6, 1.8e-6) == pytest.approx(0.9)
    assert window_mean(t, v, 0.2e-6, 0.8e-6) == pytest.approx(0.3)


def test_window_mean_bad_input():
    t = np.linspace(0, 1e-6, 101)
    with pytest.raises(MeasurementError):
        window_mean(t, t[:-1], 0, 1e-6)
    with pytest.raises(MeasurementError):
        window_mean(t, np.full_like(t, np.nan), 0, 1e-6)
    with pytest.raises(MeasurementError):
        window_mean(t, t, 0.6e-6, 0.5e-6)
    with pytest.raises(MeasurementError):
        window_mean(t, t, 2e-6, 3e-6)
    with pytest.raises(MeasurementError):
        window_mean(t[::-1], t, 0, 1e-6)


def test_reading_known_answer_and_sign():
    assert detector_reading(0.9, 0.5, 0.8) == pytest.approx(1.0)
    with pytest.raises(MeasurementError):
        detector_reading(0.5, 0.9, 0.8)


def test_reading_bad_input():
    with pytest.raises(MeasurementError):
        detector_reading(0.9, 0.5, 0.0)
    with pytest.raises(MeasurementError):
        detector_reading(float("nan"), 0.5, 0.8)
    with pytest.raises(MeasurementError):
        detector_reading("0.9", 0.5, 0.8)


def test_error_both_sides():
    assert error_pct(1.1, 1.0) == pytest.approx(10.0)
    assert error_pct(0.9, 1.0) == pytest.approx(10.0)
    assert error_pct(1.0, 0.5) == pytest.approx(100.0)
    with pytest.raises(MeasurementError):
        error_pct(1.0, 0.0)

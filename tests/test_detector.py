"""Detector reading helpers against known answers."""
import numpy as np
import pytest

from measure.detector import (detector_reading, error_pct, settle_points,
                              signed_error_pct, window_mean)
from measure.waveform import MeasurementError, amplitude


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


def tank_wave(step, amplitude=0.45, frequency=2.4e9, offset=0.3e-12):
    t = np.arange(0, 20e-9, step) + offset
    return t, amplitude * np.sin(2 * np.pi * frequency * t) + 0.6


def test_interpolated_amplitude_on_a_coarse_step():
    for step in (10e-12, 20e-12):
        t, v = tank_wave(step)
        assert amplitude(t, v, 2e-9, 18e-9, interpolate=True) == pytest.approx(0.45, rel=1e-3)


def test_interpolated_amplitude_beats_the_samples():
    # every peak falls midway between two samples
    t, v = tank_wave(20e-12, frequency=2.5e9, offset=10e-12)
    assert amplitude(t, v, 2e-9, 18e-9) < 0.45 * 0.99
    assert amplitude(t, v, 2e-9, 18e-9, interpolate=True) == pytest.approx(0.45, rel=1e-3)


def test_interpolated_amplitude_half_not_full_swing():
    t, v = tank_wave(10e-12, amplitude=0.2)
    assert amplitude(t, v, 2e-9, 18e-9, interpolate=True) == pytest.approx(0.2, rel=1e-3)


def test_interpolated_amplitude_bad_input():
    t, v = tank_wave(10e-12)
    with pytest.raises(MeasurementError):
        amplitude(t, v, 18e-9, 2e-9, interpolate=True)
    with pytest.raises(MeasurementError):
        amplitude(t, np.full_like(t, 0.6), 2e-9, 18e-9, interpolate=True)
    with pytest.raises(MeasurementError):
        amplitude(t, v, 30e-9, 40e-9, interpolate=True)
    with pytest.raises(MeasurementError):
        amplitude(t[:-1], v, 2e-9, 18e-9, interpolate=True)
    garbled = v.copy()
    garbled[500] = np.nan
    with pytest.raises(MeasurementError):
        amplitude(t, garbled, 2e-9, 18e-9, interpolate=True)


def test_signed_error_keeps_the_sign():
    assert signed_error_pct(1.05, 1.0) == pytest.approx(5.0)
    assert signed_error_pct(0.95, 1.0) == pytest.approx(-5.0)
    with pytest.raises(MeasurementError):
        signed_error_pct(1.0, -1.0)


def test_settle_points_both_orders_and_signs():
    assert settle_points(0.3, 0.5) == pytest.approx(0.2)
    assert settle_points(0.5, 0.3) == pytest.approx(0.2)
    assert settle_points(-0.05, 0.05) == pytest.approx(0.1)
    with pytest.raises(MeasurementError):
        settle_points(float("nan"), 0.1)
    with pytest.raises(MeasurementError):
        settle_points("0.1", 0.1)

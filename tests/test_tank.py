"""Tank, varactor and model-comparison figures against known answers."""
import math

import numpy as np
import pytest

from measure.tank import (SERIES_NAMES, capacitance_law, charge_law, charge_law_fit, common_mode, cycle_mean,
                          pair_law, pair_law_fit, phasor, printed_values, series_law, series_law_fit,
                          sine_capacitance, steep_points, tank_capacitance, tank_fit, worst_error)
from measure.waveform import MeasurementError


def tank_impedance(f, ind, res, cap, cond):
    omega = 2 * np.pi * f
    return 1 / (cond + 1j * omega * cap + 1 / (res + 1j * omega * ind))


# tank fit
def test_tank_fit_known():
    f = np.linspace(1.8e9, 3.2e9, 29)
    fit = tank_fit(f, tank_impedance(f, 4e-9, 7.66, 874e-15, -5.3e-3))
    assert fit["ind"] == pytest.approx(4e-9, rel=1e-6)
    assert fit["res"] == pytest.approx(7.66, rel=1e-5)
    assert fit["cap"] == pytest.approx(874e-15, rel=1e-6)
    assert fit["cond"] == pytest.approx(-5.3e-3, rel=1e-5)
    assert fit["misfit"] < 1e-6


def test_tank_fit_positive_loss():
    f = np.linspace(2.0e9, 3.0e9, 11)
    fit = tank_fit(f, tank_impedance(f, 2e-9, 3.0, 2e-12, 1e-3))
    assert fit["cap"] == pytest.approx(2e-12, rel=1e-6)
    assert fit["cond"] == pytest.approx(1e-3, rel=1e-5)


def test_tank_fit_bad_input():
    f = np.linspace(2e9, 3e9, 5)
    with pytest.raises(MeasurementError):
        tank_fit(f, tank_impedance(f, 4e-9, 7, 1e-12, 0)[:4])
    with pytest.raises(MeasurementError):
        tank_fit(f, np.full(5, np.nan + 0j))
    # a resistor is no tank
    with pytest.raises(MeasurementError):
        tank_fit(f, np.full(5, 50 + 0j))


def test_tank_capacitance_known():
    f = np.linspace(2.0e9, 3.0e9, 11)
    cap, cond = tank_capacitance(f, tank_impedance(f, 4e-9, 7.66, 1.19e-12, 2e-3), 4e-9, 7.66)
    assert cap == pytest.approx(1.19e-12, rel=1e-9)
    assert cond == pytest.approx(2e-3, rel=1e-9)
    with pytest.raises(MeasurementError):
        tank_capacitance(f, tank_impedance(f, 4e-9, 7.66, 1e-12, 0), -4e-9, 7.66)
    with pytest.raises(MeasurementError):
        tank_capacitance(f[:1], tank_impedance(f, 4e-9, 7.66, 1e-12, 0)[:1], 4e-9, 7.66)


# charge law
def test_charge_is_integral_of_capacitance():
    v = np.linspace(-1.5, 1.5, 30001)
    law = (115e-15, 220e-15, 0.3, 0.18)
    c = capacitance_law(v, *law)
    numeric = np.concatenate(([0], np.cumsum(0.5 * (c[1:] + c[:-1]) * np.diff(v))))
    numeric -= np.interp(0, v, numeric)
    assert charge_law(v, *law) == pytest.approx(numeric, abs=1e-20)
    assert charge_law(0.0, *law) == pytest.approx(0.0, abs=1e-25)
    # far beyond the step, where cosh would overflow
    assert np.isfinite(charge_law(50.0, 1e-15, 1e-15, 0.3, 0.01))


def test_charge_law_fit_known():
    v = np.linspace(-1.4, 1.6, 61)
    c = capacitance_law(v, 115e-15, 220e-15, 0.285, 0.186)
    fit = charge_law_fit(v, c)
    assert fit["cmin"] == pytest.approx(115e-15, rel=2e-3)
    assert fit["cstep"] == pytest.approx(220e-15, rel=2e-3)
    assert fit["vstep"] == pytest.approx(0.285, abs=2e-3)
    assert fit["vwidth"] == pytest.approx(0.186, rel=1e-2)
    assert fit["rms"] < 0.5e-15


def test_charge_law_fit_falling_curve_fails():
    # C falling with v would need a negative step
    v = np.linspace(-1, 1, 21)
    with pytest.raises(MeasurementError):
        charge_law_fit(v, capacitance_law(-v, 100e-15, 200e-15, 0.2, 0.2))


def test_charge_law_fit_bad_input():
    v = np.linspace(-1, 1, 21)
    c = capacitance_law(v, 100e-15, 200e-15, 0.2, 0.2)
    with pytest.raises(MeasurementError):
        charge_law_fit(v[:5], c[:5])
    with pytest.raises(MeasurementError):
        charge_law_fit(v[::-1], c)
    with pytest.raises(MeasurementError):
        charge_law_fit(v, np.where(v > 0, np.nan, c))


# level over whole cycles
def test_cycle_mean_known():
    f = 2.5e9
    t = np.sort(np.concatenate((np.linspace(0, 10e-9, 4001), np.linspace(3e-9, 4e-9, 777))))
    t = np.unique(t)
    reference = np.sin(2 * np.pi * f * t)
    # level 0.7 with a second harmonic, which whole cycles average out
    v = 0.7 + 0.05 * np.cos(4 * np.pi * f * t) + 0.4 * reference
    assert cycle_mean(t, v, reference, 1e-9, 9e-9) == pytest.approx(0.7, abs=2e-5)


def test_cycle_mean_needs_cycles():
    t = np.linspace(0, 1e-9, 200)
    reference = np.sin(2 * np.pi * 2.5e9 * t)
    with pytest.raises(MeasurementError):
        cycle_mean(t, reference, reference, 0.5e-9, 0.7e-9)
    with pytest.raises(MeasurementError):
        cycle_mean(t, reference[:-1], reference, 0, 1e-9)


# worst point
def test_worst_error_both_orders():
    model = [2.45e9, 2.40e9]
    reference = [2.44e9, 2.41e9]
    index, error = worst_error(model, reference)
    assert index == 1
    assert error == pytest.approx(0.01e9 / 2.41e9 * 100)
    index, error = worst_error(model[::-1], reference[::-1])
    assert index == 0
    assert error == pytest.approx(0.01e9 / 2.41e9 * 100)


def test_worst_error_sign_does_not_matter():
    assert worst_error([2.0, 3.3], [2.1, 3.0])[0] == 1
    assert worst_error([2.2, 2.9], [2.0, 3.0])[0] == 0


def test_worst_error_bad_input():
    with pytest.raises(MeasurementError):
        worst_error([], [])
    with pytest.raises(MeasurementError):
        worst_error([1.0, 2.0], [1.0])
    with pytest.raises(MeasurementError):
        worst_error([1.0], [0.0])
    with pytest.raises(MeasurementError):
        worst_error([float("nan")], [1.0])


# compared points
def test_steep_points_centred_and_clipped():
    assert steep_points(1.0, 0.2, 1.6, 5, 0.15) == pytest.approx([0.7, 0.85, 1.0, 1.15, 1.3])
    assert steep_points(0.3, 0.2, 1.6, 5, 0.15) == pytest.approx([0.2, 0.35, 0.5, 0.65, 0.8])
    assert steep_points(1.55, 0.2, 1.6, 5, 0.15) == pytest.approx([1.0, 1.15, 1.3, 1.45, 1.6])
    with pytest.raises(MeasurementError):
        steep_points(1.0, 0.2, 0.5, 5, 0.15)
    with pytest.raises(MeasurementError):
        steep_points(math.nan, 0.2, 1.6, 5, 0.15)


# printed figures
def test_printed_values():
    text = "noise\nop0_gm = 1.161578e-02\n op0_level = 0.8506\nop1_gm = -2.5E-3\n"
    values = printed_values(text, ["op0_gm", "op0_level", "op1_gm"])
    assert values == {"op0_gm": pytest.approx(0.01161578), "op0_level": 0.8506, "op1_gm": -2.5e-3}


def test_printed_values_missing_garbled_or_twice():
    with pytest.raises(MeasurementError):
        printed_values("op0_gm = 1e-3\n", ["op0_level"])
    with pytest.raises(MeasurementError):
        printed_values("op0_gm = nan\n", ["op0_gm"])
    with pytest.raises(MeasurementError):
        printed_values("op0_gm = 1e-3\nop0_gm = 2e-3\n", ["op0_gm"])


# phasor and sine-driven capacitance
def test_phasor_known_with_uneven_points():
    f = 2.5e9
    t = np.unique(np.concatenate((np.linspace(0, 10e-9, 3001), np.linspace(4e-9, 5e-9, 501))))
    v = 0.1 + 0.3 * np.cos(2 * np.pi * f * t + 0.7) + 0.05 * np.cos(4 * np.pi * f * t)
    assert phasor(t, v, 2e-9, 6e-9, f) == pytest.approx(0.3 * np.exp(0.7j), abs=1e-4)
    # a sine source's phasor is -j times its amplitude
    assert phasor(t, 0.2 * np.sin(2 * np.pi * f * t), 2e-9, 6e-9, f) == pytest.approx(-0.2j, abs=1e-4)


def test_phasor_needs_whole_cycles():
    f = 2.5e9
    t = np.linspace(0, 10e-9, 3001)
    v = np.cos(2 * np.pi * f * t)
    with pytest.raises(MeasurementError):
        phasor(t, v, 2e-9, 6.1e-9, f)
    with pytest.raises(MeasurementError):
        phasor(t, v, 2e-9, 12e-9, f)
    with pytest.raises(MeasurementError):
        phasor(t, v, 2e-9, 6e-9, -f)


def test_sine_capacitance_known():
    v = np.linspace(-2, 2, 401)
    # a linear C-V gives its value at the bias
    assert sine_capacitance(v, 1 + 0.5 * v, 0.2, 0.5) == pytest.approx(1.1, rel=1e-6)
    # a step at the bias gives its middle, by symmetry
    step = np.where(v < 0, 1.0, 3.0)
    assert sine_capacitance(v, step, 0.0, 1.0) == pytest.approx(2.0, rel=1e-2)
    # below the step the swing reaches it for a third of each cycle
    assert sine_capacitance(v, step, -0.5, 1.0) == pytest.approx(
        1 + 2 / math.pi * (math.pi / 3 - math.sqrt(3) / 4), rel=1e-2)
    with pytest.raises(MeasurementError):
        sine_capacitance(v, 1 + 0 * v, 1.5, 1.0)


# common mode
def test_common_mode_known():
    f = np.linspace(4e9, 6e9, 5)
    omega = 2 * np.pi * f
    ind, res, side_c, side_g, tap_c, tap_g = 4e-9, 7.66, 150e-15, 12e-3, 2.1e-12, 0.2e-3
    # both halves in parallel to the centre tap, which has its own admittance to ground
    node = side_g + 1j * omega * side_c
    tap = tap_g + 1j * omega * tap_c
    halves = 2 / (0.5 * res + 0.5j * omega * ind)
    # node voltage v, centre voltage vc: 2 * 0.5 = 2 v node + (v - vc) halves, (v - vc) halves = vc tap
    centre_share = halves / (halves + tap)
    v = 1.0 / (2 * node + halves * (1 - centre_share))
    vc = v * centre_share
    result = common_mode(f, v, v, vc, ind, res)
    assert result[0] == pytest.approx(side_c, rel=1e-9)
    assert result[1] == pytest.approx(side_g, rel=1e-9)
    assert result[2] == pytest.approx(tap_c, rel=1e-9)
    assert result[3] == pytest.approx(tap_g, rel=1e-9)


def test_common_mode_bad_input():
    f = np.linspace(4e9, 6e9, 3)
    v = np.ones(3, dtype=complex)
    with pytest.raises(MeasurementError):
        common_mode(f, v, v, v[:2], 4e-9, 7.66)
    with pytest.raises(MeasurementError):
        common_mode(f, v, v, np.zeros(3, dtype=complex), 4e-9, 7.66)
    with pytest.raises(MeasurementError):
        common_mode(f, v, v, v, -4e-9, 7.66)


# pair law
def test_pair_law_fit_known():
    gate, drain = (grid.ravel() for grid in np.meshgrid(np.linspace(0.3, 1.3, 26), np.linspace(0.1, 1.3, 13)))
    truth = (0.09, 0.74, 0.044, 1.34, 0.4, 6.2)
    fit = pair_law_fit(gate, drain, pair_law(gate, drain, *truth))
    for name, value in zip(("kp", "vt", "vs", "alpha", "lambda", "theta"), truth):
        assert fit[name] == pytest.approx(value, rel=1e-3)
    assert fit["rms"] < 1e-9


def test_pair_law_saturates_and_rectifies():
    # no current without drain voltage, little below threshold, and more with more drain voltage
    law = (0.09, 0.74, 0.044, 1.34, 0.4, 6.2)
    assert pair_law(1.0, 0.0, *law) == pytest.approx(0.0, abs=1e-12)
    assert pair_law(0.3, 1.0, *law) < 1e-3 * pair_law(1.2, 1.0, *law)
    assert pair_law(1.0, 0.2, *law) < pair_law(1.0, 0.8, *law)


def test_pair_law_fit_bad_input():
    gate = np.linspace(0.3, 1.3, 20)
    with pytest.raises(MeasurementError):
        pair_law_fit(gate, gate, np.zeros(20))
    with pytest.raises(MeasurementError):
        pair_law_fit(gate[:5], gate[:5], gate[:5])
    with pytest.raises(MeasurementError):
        pair_law_fit(gate, gate, np.where(gate > 1, np.nan, gate))


# varactor series resistance
def test_series_law_fit_known():
    v = np.linspace(-1.4, 1.8, 65)
    truth = (6.5, 11.0, 32.0, 0.42, 0.18)
    fit = series_law_fit(v, series_law(v, *truth, 0.39, 0.18), 0.39, 0.18)
    for name, value in zip(SERIES_NAMES, truth):
        assert fit[name] == pytest.approx(value, rel=1e-3)
    assert fit["rms"] < 1e-6


def test_series_law_shape():
    law = (6.5, 11.0, 32.0, 0.42, 0.18, 0.39, 0.18)
    assert series_law(-1.0, *law) == pytest.approx(6.5, rel=1e-3)
    assert series_law(1.8, *law) == pytest.approx(11.0, rel=1e-3)
    assert series_law(0.42, *law) > 32.0


def test_series_law_fit_bad_input():
    v = np.linspace(-1, 1, 21)
    with pytest.raises(MeasurementError):
        series_law_fit(v, np.where(v > 0, -1.0, 6.0), 0.3, 0.2)
    with pytest.raises(MeasurementError):
        series_law_fit(v[:5], np.ones(5), 0.3, 0.2)
    with pytest.raises(MeasurementError):
        series_law_fit(v[::-1], np.ones(21), 0.3, 0.2)

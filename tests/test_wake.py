"""Wake-up measurements against signals with known answers."""
import math

import numpy as np
import pytest

from measure.waveform import MeasurementError, power_dbm
from measure.wake import mean_current, quiet_db, wake_time

F0 = 2.44e9
CYCLE = 1 / F0
STEP = 4e-12
START = 10e-9


def tank_signal(envelope, frequency, stop=300e-9):
    """Differential tank voltage, silent before START, from an envelope and a frequency in time."""
    t = np.arange(0, stop, STEP)
    after = np.clip(t - START, 0, None)
    phase = np.cumsum(frequency(after)) * STEP
    phase -= phase[np.searchsorted(t, START)]
    return t, np.where(t < START, 0.0, envelope(after) * np.sin(2 * np.pi * phase))


def steady(after):
    return np.full_like(after, F0)


def frequency_step(size, at):
    return lambda after: np.where(after < at, F0 + size, F0)


def growing(tau):
    return lambda after: 0.8 * (1 - np.exp(-after / tau))


def full(after):
    return np.full_like(after, 0.8)


# wake time
def test_wake_time_amplitude_known():
    # within 5% after tau ln 20, on records long enough for the final swing to be reached
    for tau in (20e-9, 40e-9):
        t, v = tank_signal(growing(tau), steady, stop=10 * tau + 110e-9)
        assert wake_time(t, v, START) == pytest.approx(tau * math.log(20), abs=CYCLE)


def test_wake_time_amplitude_from_above():
    # an overshoot of half the final swing is within 5% after tau ln 10
    t, v = tank_signal(lambda after: 0.8 * (1 + 0.5 * np.exp(-after / 20e-9)), steady)
    assert wake_time(t, v, START) == pytest.approx(20e-9 * math.log(10), abs=CYCLE)


def test_wake_time_amplitude_share():
    t, v = tank_signal(growing(20e-9), steady)
    assert wake_time(t, v, START, amplitude_share=0.1) == pytest.approx(20e-9 * math.log(10), abs=CYCLE)


def test_wake_time_frequency_step_both_directions():
    # a 10-cycle window is off by more than 1 MHz while it holds more than 2 cycles of a 5 MHz
    # step, or more than 8 of a 1.25 MHz step
    for sign in (1, -1):
        t, v = tank_signal(full, frequency_step(sign * 5e6, 60e-9))
        assert wake_time(t, v, START) == pytest.approx(60e-9 + 8 * CYCLE, abs=CYCLE)
        t, v = tank_signal(full, frequency_step(sign * 1.25e6, 60e-9))
        assert wake_time(t, v, START) == pytest.approx(60e-9 + 2 * CYCLE, abs=CYCLE)
    t, v = tank_signal(full, frequency_step(5e6, 60e-9))
    assert wake_time(t, v, START, cycles=20) == pytest.approx(60e-9 + 16 * CYCLE, abs=CYCLE)
    assert wake_time(t, v, START, tolerance_hz=2.5e6) == pytest.approx(60e-9 + 5 * CYCLE, abs=CYCLE)
    assert wake_time(t, v, START, tolerance_hz=6e6) == 0.0


def test_wake_time_later_of_amplitude_and_frequency():
    # amplitude at 59.9 ns, frequency at 100 ns plus 8 cycles, and the other way round
    t, v = tank_signal(growing(20e-9), frequency_step(5e6, 100e-9))
    assert wake_time(t, v, START) == pytest.approx(100e-9 + 8 * CYCLE, abs=CYCLE)
    t, v = tank_signal(growing(40e-9), frequency_step(5e6, 30e-9), stop=500e-9)
    assert wake_time(t, v, START) == pytest.approx(40e-9 * math.log(20), abs=CYCLE)


def test_wake_time_counts_from_start():
    t, v = tank_signal(growing(20e-9), steady)
    assert wake_time(t, v, START - 5e-9) == pytest.approx(5e-9 + 20e-9 * math.log(20), abs=CYCLE)


def drift(size):
    return lambda after: F0 + size * np.clip(after - 190e-9, 0, None) / 100e-9


def droop(share):
    return lambda after: 0.8 * (1 - share * np.clip(after - 190e-9, 0, None) / 100e-9)


def test_wake_time_still_moving_fails():
    # drift over the last 100 ns of 0.3 MHz or 1.5% of the swing is over a fifth of the tolerance
    t, v = tank_signal(full, drift(0.3e6))
    with pytest.raises(MeasurementError, match="frequency still drifting"):
        wake_time(t, v, START)
    t, v = tank_signal(droop(0.015), steady)
    with pytest.raises(MeasurementError, match="amplitude still drifting"):
        wake_time(t, v, START)
    # half as much is not
    t, v = tank_signal(full, drift(0.15e6))
    assert wake_time(t, v, START) < 5e-9
    t, v = tank_signal(droop(0.0075), steady)
    assert wake_time(t, v, START) < 5e-9


def test_wake_time_never_settles_fails():
    t, v = tank_signal(growing(80e-9), steady)
    with pytest.raises(MeasurementError):
        wake_time(t, v, START)
    # the last window off by 1 MHz ends inside the final span
    t, v = tank_signal(full, frequency_step(5e6, 189e-9))
    with pytest.raises(MeasurementError):
        wake_time(t, v, START)


def test_wake_time_bad_input_fails():
    t, v = tank_signal(growing(20e-9), steady)
    with pytest.raises(MeasurementError):
        wake_time(t, np.zeros_like(t), START)
    with pytest.raises(MeasurementError):
        wake_time(t, v, 250e-9)
    with pytest.raises(MeasurementError):
        wake_time(t, v, -1e-9)
    with pytest.raises(MeasurementError):
        wake_time(t, v, float("nan"))
    with pytest.raises(MeasurementError):
        wake_time(t, v[:-1], START)
    with pytest.raises(MeasurementError):
        wake_time(t, v, START, tolerance_hz=0)
    garbled = v.copy()
    garbled[50000] = np.nan
    with pytest.raises(MeasurementError):
        wake_time(t, garbled, START)
    with pytest.raises(MeasurementError, match="time steps"):
        wake_time(t[::3], v[::3], START)


# buffer output before its enable
def buffer_output(t, levels, changes, enable, frequency=F0, locked=0.5):
    """Output at the VCO frequency, levels[i] dB below the locked swing from changes[i], locked from enable."""
    peak = np.full_like(t, locked * 10 ** (-levels[0] / 20))
    for level, change in zip(levels[1:], changes):
        peak[t >= change] = locked * 10 ** (-level / 20)
    peak[t >= enable] = locked
    return peak * np.sin(2 * np.pi * frequency * t + 0.7)


def test_quiet_db_known_last_window():
    t = np.arange(0, 100e-9, STEP)
    tank = 0.8 * np.sin(2 * np.pi * F0 * t)
    locked = power_dbm(0.5, 100.0)
    # 10 dB down, then 30 dB down from 40 ns, then locked at 60 ns, and the other way round
    out = buffer_output(t, (10, 30), (40e-9,), 60e-9)
    assert quiet_db(t, out, tank, 60e-9, locked) == pytest.approx(30.0, abs=0.05)
    out = buffer_output(t, (30, 10), (40e-9,), 60e-9)
    assert quiet_db(t, out, tank, 60e-9, locked) == pytest.approx(10.0, abs=0.05)
    # louder than locked reads negative
    out = buffer_output(t, (-3,), (), 60e-9)
    assert quiet_db(t, out, tank, 60e-9, locked) == pytest.approx(-3.0, abs=0.05)


def test_quiet_db_free_running_not_quiet():
    # the buffer running free at full swing 3% below the VCO reads about 6 dB down over 20 cycles
    t = np.arange(0, 100e-9, STEP)
    tank = 0.8 * np.sin(2 * np.pi * F0 * t)
    out = buffer_output(t, (0,), (), 60e-9, frequency=0.97 * F0)
    assert 3 < quiet_db(t, out, tank, 60e-9, power_dbm(0.5, 100.0)) < 10


def test_quiet_db_bad_input_fails():
    t = np.arange(0, 100e-9, STEP)
    tank = 0.8 * np.sin(2 * np.pi * F0 * t)
    out = buffer_output(t, (30,), (), 60e-9)
    locked = power_dbm(0.5, 100.0)
    # too few cycles before stop
    with pytest.raises(MeasurementError):
        quiet_db(t, out, tank, 5e-9, locked)
    with pytest.raises(MeasurementError):
        quiet_db(t, out, np.where(t < 55e-9, 0.0, tank), 60e-9, locked)
    # the window reaching into noise before the VCO runs
    noisy = np.where(t < 52e-9, 1e-3 * np.sin(2 * np.pi * 7.3e9 * t), tank)
    with pytest.raises(MeasurementError):
        quiet_db(t, out, noisy, 60e-9, locked)
    with pytest.raises(MeasurementError):
        quiet_db(t, np.zeros_like(t), tank, 60e-9, locked)
    with pytest.raises(MeasurementError):
        quiet_db(t, out, tank, 60e-9, float("nan"))
    with pytest.raises(MeasurementError):
        quiet_db(t, out, tank, 120e-9, locked)
    with pytest.raises(MeasurementError):
        quiet_db(t, out[:-1], tank, 60e-9, locked)
    garbled = out.copy()
    garbled[12000] = np.nan
    with pytest.raises(MeasurementError):
        quiet_db(t, garbled, tank, 60e-9, locked)


# supply current
def test_mean_current_known_sign():
    # the source delivers 1 uA rising to 3 uA over 5 us on uneven steps: 2.5 uA mean from 2.5 to 5 us
    t = np.concatenate((np.linspace(0, 1e-6, 7), np.linspace(1.3e-6, 5e-6, 11)))
    source = -(1e-6 + 2e-6 * t / 5e-6)
    assert mean_current(t, source, 2.5e-6, 5e-6) == pytest.approx(2.5e-6, rel=1e-9)
    assert mean_current(t, source, 0.0, 5e-6) == pytest.approx(2e-6, rel=1e-9)
    assert mean_current(t, -source, 2.5e-6, 5e-6) == pytest.approx(-2.5e-6, rel=1e-9)


def test_mean_current_weighs_by_time():
    # 10 uA for the first tenth of the window and 1 uA after, on points bunched at the start
    t = np.concatenate((np.linspace(0, 0.1e-6, 50), np.linspace(0.1e-6 + 1e-12, 1e-6, 4)))
    source = -np.where(t <= 0.1e-6, 10e-6, 1e-6)
    assert mean_current(t, source, 0.0, 1e-6) == pytest.approx(1.9e-6, rel=1e-3)


def test_mean_current_bad_input_fails():
    t = np.linspace(0, 5e-6, 11)
    source = np.full_like(t, -1e-6)
    with pytest.raises(MeasurementError):
        mean_current(t, source, 4.1e-6, 4.4e-6)
    with pytest.raises(MeasurementError):
        mean_current(t, source, 4e-6, 6e-6)
    with pytest.raises(MeasurementError):
        mean_current(t, source, 4e-6, 3e-6)
    with pytest.raises(MeasurementError):
        mean_current(t, source[:-1], 1e-6, 4e-6)
    source[5] = np.nan
    with pytest.raises(MeasurementError):
        mean_current(t, source, 1e-6, 4e-6)

"""Measurement code against signals with known answers."""
import math

import numpy as np
import pytest

from measure.leeson import phase_noise_dbc
from measure.lock import lock_time
from measure.waveform import (MeasurementError, amplitude, crossings, cycle_swings, frequency, growth_time,
                              harmonics, last_of_repeated_times, line_power, power_dbm, read_raw, read_wrdata, uniform_steps, whole_cycles, worst)


def sine(frequency_hz, peak, duration, points_per_cycle=64, phase=0.0):
    t = np.arange(0, duration, 1 / (frequency_hz * points_per_cycle))
    return t, peak * np.sin(2 * np.pi * frequency_hz * t + phase)


# crossings
def test_crossings_rise_and_fall_differ():
    t, v = sine(1e9, 1.0, 3e-9, phase=0.0)
    rise = crossings(t, v, 0.0, "rise")
    fall = crossings(t, v, 0.0, "fall")
    assert rise == pytest.approx([1e-9, 2e-9], abs=1e-13)
    assert fall == pytest.approx([0.5e-9, 1.5e-9, 2.5e-9], abs=1e-13)


def test_crossings_level():
    t = np.linspace(0, 1, 11)
    assert crossings(t, t, 0.25, "rise") == pytest.approx([0.25])


def test_crossings_bad_input():
    with pytest.raises(MeasurementError):
        crossings([0, 1, 2], [0, 1], 0.0)
    with pytest.raises(MeasurementError):
        crossings([0, 1, 2], [0, 1, 2], 0.0, "up")
    with pytest.raises(MeasurementError):
        crossings([0, 2, 1], [0, 1, 2], 0.0)
    with pytest.raises(MeasurementError):
        crossings([0, 1, 2], [0, float("nan"), 2], 0.0)


# frequency
def test_frequency_known():
    t, v = sine(2.44e9, 0.5, 100e-9)
    assert frequency(t, v, 10e-9, 200) == pytest.approx(2.44e9, rel=1e-6)


def test_frequency_window():
    # 1 GHz, then 1.25 GHz from 20 ns on
    t = np.arange(0, 40e-9, 1 / (1.25e9 * 64))
    phase = np.where(t < 20e-9, 1e9 * t, 20 + 1.25e9 * (t - 20e-9))
    v = np.sin(2 * np.pi * phase)
    assert frequency(t, v, 2e-9, stop=19e-9) == pytest.approx(1e9, rel=1e-5)
    assert frequency(t, v, 21e-9, stop=39e-9) == pytest.approx(1.25e9, rel=1e-5)
    with pytest.raises(MeasurementError):
        frequency(t, v, 21e-9, stop=20e-9)


def test_frequency_counts_cycles():
    t, v = sine(1e9, 1.0, 10.5e-9)
    with pytest.raises(MeasurementError):
        frequency(t, v, 0.0, 20)


def test_frequency_needs_edges():
    t = np.linspace(0, 1e-9, 100)
    with pytest.raises(MeasurementError):
        frequency(t, np.zeros_like(t))


# amplitude and power
def test_amplitude_known():
    t, v = sine(1e9, 0.45, 20e-9)
    assert amplitude(t, v + 0.55, 2e-9, 18e-9) == pytest.approx(0.45, rel=1e-3)


def test_amplitude_window():
    t, v = sine(1e9, 1.0, 20e-9)
    v = np.where(t < 10e-9, 0.2 * v, v)
    assert amplitude(t, v, 11e-9, 19e-9) == pytest.approx(1.0, rel=1e-3)
    assert amplitude(t, v, 1e-9, 9e-9) == pytest.approx(0.2, rel=1e-3)


def test_amplitude_bad_window():
    t, v = sine(1e9, 1.0, 20e-9)
    with pytest.raises(MeasurementError):
        amplitude(t, v, 5e-9, 4e-9)


def test_power_dbm():
    # 0.2 V peak into 100 ohm is 0.2 mW, -6.99 dBm
    assert power_dbm(0.2, 100.0) == pytest.approx(10 * math.log10(0.2), abs=1e-9)
    assert power_dbm(0.5, 100.0) == pytest.approx(0.969, abs=1e-3)
    with pytest.raises(MeasurementError):
        power_dbm(0.0, 100.0)


# harmonics and line power
def uneven_times(duration, seed=3):
    """Time points 1 to 7 ps apart, as a simulator with its own step control writes them."""
    steps = np.random.default_rng(seed).uniform(1e-12, 7e-12, int(duration / 2e-12))
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return t[t <= duration]


def buffer_output(t, f0, peak, second, third, offset=0.0):
    w = 2 * np.pi * f0 * t
    return offset + peak * np.sin(w + 0.4) + second * np.sin(2 * w + 1.1) + third * np.sin(3 * w - 0.7)


def test_harmonics_known_on_uneven_points():
    t = uneven_times(40e-9)
    v = buffer_output(t, 2.4e9, 0.5, 0.02, 0.1, offset=0.3)
    first, second, third = harmonics(t, v, 5e-9, 5e-9 + 60 / 2.4e9, 2.4e9)
    assert first == pytest.approx(0.5, rel=2e-3)
    assert second == pytest.approx(0.02, rel=2e-2)
    assert third == pytest.approx(0.1, rel=5e-3)


def test_harmonics_bad_input():
    t = uneven_times(20e-9)
    v = np.sin(2 * np.pi * 2.4e9 * t)
    with pytest.raises(MeasurementError):
        harmonics(t, v, 5e-9, 30e-9, 2.4e9)
    with pytest.raises(MeasurementError):
        harmonics(t, v, 5e-9, 4e-9, 2.4e9)
    with pytest.raises(MeasurementError):
        harmonics(t, v, 5e-9, 15e-9, 0.0)
    with pytest.raises(MeasurementError):
        harmonics(t, v, 5e-9, 15e-9, 2.4e9, orders=(0, 1))
    coarse = np.arange(0, 20e-9, 50e-12)
    with pytest.raises(MeasurementError):
        harmonics(coarse, np.sin(2 * np.pi * 2.4e9 * coarse), 5e-9, 15e-9, 2.4e9)


def test_whole_cycles_known():
    t, v = sine(2.4e9, 0.3, 100e-9)
    first, last, hz = whole_cycles(t, v, 10.1e-9, 200)
    assert hz == pytest.approx(2.4e9, rel=1e-6)
    assert last - first == pytest.approx(200 / 2.4e9, rel=1e-6)
    assert first == pytest.approx(25 / 2.4e9, abs=1e-13)
    with pytest.raises(MeasurementError):
        whole_cycles(t, v, 50e-9, 200)


def test_line_power_locked():
    # 0.5 V peak into 100 ohm is 0.969 dBm; H2 0.02 V is -27.96 dBc, H3 0.1 V is -13.98 dBc
    t = uneven_times(120e-9)
    reference = 0.4 * np.sin(2 * np.pi * 2.4e9 * t - 2.0)
    output = buffer_output(t, 2.4e9, 0.5, 0.02, 0.1)
    pout, h2, h3 = line_power(t, output, reference, 20e-9, 200, 100.0)
    assert pout == pytest.approx(0.969, abs=0.02)
    assert h2 == pytest.approx(-27.96, abs=0.2)
    assert h3 == pytest.approx(-13.98, abs=0.05)
    # into half the load, twice the power
    assert line_power(t, output, reference, 20e-9, 200, 50.0)[0] == pytest.approx(pout + 3.01, abs=0.01)


def test_line_power_free_running_reads_low():
    # the buffer at 2.362 GHz and the VCO at 2.149 GHz: the peak reads 0 dBm, the line far less
    t = uneven_times(120e-9)
    reference = np.sin(2 * np.pi * 2.149e9 * t)
    free = buffer_output(t, 2.362e9, 0.45, 0.01, 0.05)
    assert power_dbm(amplitude(t, free, 20e-9, 110e-9), 100.0) > 0
    assert line_power(t, free, reference, 20e-9, 200, 100.0)[0] < -25
    # with a 0.15 V component pulled to the VCO's frequency, that component alone is read
    pulled = free + 0.15 * np.sin(2 * np.pi * 2.149e9 * t)
    assert line_power(t, pulled, reference, 20e-9, 200, 100.0)[0] == pytest.approx(power_dbm(0.15, 100.0),
                                                                                    abs=0.3)


def test_line_power_bad_input():
    t = uneven_times(120e-9)
    reference = np.sin(2 * np.pi * 2.4e9 * t)
    with pytest.raises(MeasurementError):
        line_power(t, np.zeros_like(t), reference, 20e-9, 200, 100.0)
    with pytest.raises(MeasurementError):
        line_power(t, reference, np.zeros_like(t), 20e-9, 200, 100.0)
    with pytest.raises(MeasurementError):
        line_power(t, reference, reference, 20e-9, 400, 100.0)
    with pytest.raises(MeasurementError):
        line_power(t, reference[:-1], reference, 20e-9, 200, 100.0)
    with pytest.raises(MeasurementError):
        line_power(t, reference, reference, 20e-9, 200, 0.0)


# time steps
def test_uniform_steps():
    t = np.concatenate((np.arange(0, 10e-9, 4e-12), 10e-9 + np.arange(0, 10e-9, 1e-12)))
    uniform_steps(t, 1e-9, 9e-9, 4e-12)
    uniform_steps(t, 11e-9, 19e-9, 1e-12)
    with pytest.raises(MeasurementError):
        uniform_steps(t, 1e-9, 19e-9, 4e-12)
    with pytest.raises(MeasurementError):
        uniform_steps(t, 11e-9, 19e-9, 2e-12)
    with pytest.raises(MeasurementError):
        uniform_steps(t, 30e-9, 40e-9, 1e-12)


# growth
def test_growth_time_known():
    # envelope 1 - exp(-t / 10 ns) reaches 0.9 at 23 ns
    t, v = sine(1e9, 1.0, 100e-9)
    v = v * (1 - np.exp(-t / 10e-9))
    assert growth_time(t, v, 1.0) == pytest.approx(10e-9 * math.log(10), abs=1.1e-9)
    assert growth_time(t, v, 0.5, share=0.9) == pytest.approx(-10e-9 * math.log(1 - 0.45), abs=1.1e-9)


def test_cycle_swings_known():
    # 0.5 V then 0.2 V from 5 ns, on a 0.1 V offset, so that a peak is not read as the swing
    t, v = sine(1e9, 1.0, 10e-9)
    v = np.where(t < 5e-9, 0.5, 0.2) * v + 0.1 * np.where(t < 5e-9, 1, 0.4)
    edges, swings = cycle_swings(t, v)
    assert edges.size == swings.size + 1
    assert swings[:3] == pytest.approx(0.5, rel=1e-3)
    assert swings[-3:] == pytest.approx(0.2, rel=1e-3)
    edges, swings = cycle_swings(t, v, start=5.5e-9)
    assert edges[0] > 5.5e-9
    assert swings == pytest.approx(0.2, rel=1e-3)
    with pytest.raises(MeasurementError):
        cycle_swings(t, v[:-1])


def test_growth_time_never():
    t, v = sine(1e9, 0.2, 50e-9)
    with pytest.raises(MeasurementError):
        growth_time(t, v, 1.0)
    with pytest.raises(MeasurementError):
        growth_time(t, v, 0.0)


# worst
def test_worst_both_orders():
    assert worst([3.0, 5.0], "max") == 5.0
    assert worst([5.0, 3.0], "max") == 5.0
    assert worst([3.0, 5.0], "min") == 3.0
    assert worst([5.0, 3.0], "min") == 3.0
    assert worst([0.8, -1.2], "abs") == -1.2
    assert worst([-1.2, 0.8], "abs") == -1.2
    assert worst([1.2, -0.8], "abs") == 1.2


def test_worst_bad_input():
    with pytest.raises(MeasurementError):
        worst([], "max")
    with pytest.raises(MeasurementError):
        worst([1.0, float("nan")], "max")
    with pytest.raises(MeasurementError):
        worst([1.0], "mean")


# lock time
def locking_pair(enable, tau, duration=120e-9, frequency_hz=2.4e9, start_phase=2.0):
    t = np.arange(0, duration, 1 / (frequency_hz * 50))
    ref = np.sin(2 * np.pi * frequency_hz * t)
    after = np.clip(t - enable, 0, None)
    phase = start_phase * np.exp(-after / tau)
    envelope = np.where(t < enable, 0.0, 1.0 - np.exp(-after / (tau / 3)))
    out = envelope * np.sin(2 * np.pi * frequency_hz * t + phase)
    return t, ref, out


def test_lock_time_known():
    # phase error 2 rad decaying with 5 ns: within 0.1 rad after 5 ln 20 = 15 ns
    t, ref, out = locking_pair(20e-9, 5e-9)
    assert lock_time(t, ref, out, 20e-9, 0.1) == pytest.approx(5e-9 * math.log(20), abs=0.5e-9)


def test_lock_time_scales_with_tau():
    t, ref, out = locking_pair(20e-9, 10e-9, duration=200e-9)
    assert lock_time(t, ref, out, 20e-9, 0.1) == pytest.approx(10e-9 * math.log(20), abs=0.5e-9)


def test_lock_time_sign_of_phase():
    t, ref, out = locking_pair(20e-9, 5e-9, start_phase=-2.0)
    assert lock_time(t, ref, out, 20e-9, 0.1) == pytest.approx(5e-9 * math.log(20), abs=0.5e-9)


def test_lock_time_unlocked_fails():
    t = np.arange(0, 120e-9, 1 / (2.4e9 * 50))
    ref = np.sin(2 * np.pi * 2.4e9 * t)
    out = np.sin(2 * np.pi * 2.41e9 * t)
    with pytest.raises(MeasurementError):
        lock_time(t, ref, out, 20e-9, 0.1)


def test_lock_time_no_reference():
    t = np.arange(0, 120e-9, 1 / (2.4e9 * 50))
    with pytest.raises(MeasurementError):
        lock_time(t, np.zeros_like(t), np.sin(2 * np.pi * 2.4e9 * t), 20e-9, 0.1)


# Leeson estimate
def test_leeson_plan_example():
    # V 0.9 V, R_p 400 ohm, F 3, Q_L 6.5, f_c 300 kHz at 2.44 GHz: -119.5 dBc/Hz at 1 MHz
    value = phase_noise_dbc(2.44e9, 1e6, 6.5, 3.0, 0.9, 400.0, 300e3, 300.0)
    assert value == pytest.approx(-119.5, abs=0.1)


def test_leeson_trends():
    base = phase_noise_dbc(2.44e9, 1e6, 6.5, 3.0, 0.9, 400.0, 0.0, 300.0)
    assert phase_noise_dbc(2.44e9, 1e6, 13.0, 3.0, 0.9, 400.0, 0.0, 300.0) == pytest.approx(base - 6.02, abs=0.05)
    assert phase_noise_dbc(2.44e9, 1e6, 6.5, 6.0, 0.9, 400.0, 0.0, 300.0) == pytest.approx(base + 3.01, abs=0.01)
    assert phase_noise_dbc(2.44e9, 1e6, 6.5, 3.0, 1.8, 400.0, 0.0, 300.0) == pytest.approx(base - 6.02, abs=0.01)


def test_leeson_bad_input():
    with pytest.raises(MeasurementError):
        phase_noise_dbc(2.44e9, 1e6, 6.5, 0.5, 0.9, 400.0, 0.0, 300.0)
    with pytest.raises(MeasurementError):
        phase_noise_dbc(2.44e9, 1e6, float("nan"), 3.0, 0.9, 400.0, 0.0, 300.0)
    with pytest.raises(MeasurementError):
        phase_noise_dbc(2.44e9, 1e6, 6.5, 3.0, -0.9, 400.0, 0.0, 300.0)


# wrdata
def test_read_wrdata(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" time v(a) v(b)\n 0 1 2\n 1e-9 3 4\n")
    data = read_wrdata(path)
    assert data["v(b)"] == pytest.approx([2, 4])
    assert data["time"] == pytest.approx([0, 1e-9])


def test_read_wrdata_repeated_last_row(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" time v(a)\n 0 1\n 1e-9 3\n 1e-9 3\n")
    assert read_wrdata(path)["time"] == pytest.approx([0, 1e-9])
    # the repeat may differ in its last printed digit
    path.write_text(" time v(a)\n 0 1\n 1e-9 7.40475891e-01\n 1e-9 7.40475892e-01\n")
    assert read_wrdata(path)["v(a)"] == pytest.approx([1, 0.740475891], abs=1e-12)
    # a repeated time with another value is kept, and refused by the measurements
    path.write_text(" time v(a)\n 0 1\n 1e-9 3\n 1e-9 4\n")
    data = read_wrdata(path)
    assert data["v(a)"] == pytest.approx([1, 3, 4])
    with pytest.raises(MeasurementError):
        crossings(data["time"], data["v(a)"], 2.0)


def test_read_wrdata_garbled(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" time v(a)\n 0 1\n 1e-9\n")
    with pytest.raises(MeasurementError):
        read_wrdata(path)
    path.write_text(" time v(a)\n 0 x\n")
    with pytest.raises(MeasurementError):
        read_wrdata(path)
    with pytest.raises(MeasurementError):
        read_wrdata(tmp_path / "missing.txt")


def write_raw(path, names, rows, flags="real", points=None):
    header = ["Title: test", "Plotname: Transient Analysis", f"Flags: {flags}",
              f"No. Variables: {len(names)}", f"No. Points: {len(rows) if points is None else points}",
              "Variables:"] + [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    body = np.asarray(rows, dtype="<f8").tobytes()
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + body)


def test_read_raw_known_columns(tmp_path):
    path = tmp_path / "run.raw"
    write_raw(path, ["time", "v(XLO.A)", "v(b)"], [[0, 1.5, -2], [1e-9, 0.25, 3]])
    data = read_raw(path)
    assert data["time"] == pytest.approx([0, 1e-9])
    assert data["v(xlo.a)"] == pytest.approx([1.5, 0.25])
    assert data["v(b)"] == pytest.approx([-2, 3])


def test_read_raw_bad_files_fail(tmp_path):
    path = tmp_path / "run.raw"
    with pytest.raises(MeasurementError):
        read_raw(path)
    write_raw(path, ["time", "v(a)"], [[0, 1], [1e-9, 2]], points=3)
    with pytest.raises(MeasurementError):
        read_raw(path)
    write_raw(path, ["time", "v(a)"], [[0, 1], [1e-9, 2]], flags="complex")
    with pytest.raises(MeasurementError):
        read_raw(path)
    path.write_bytes(b"Title: test\nNo. Variables: 2\n")
    with pytest.raises(MeasurementError):
        read_raw(path)


def test_last_of_repeated_times():
    waves = {"time": np.array([0.0, 1e-9, 1e-9, 1e-9, 2e-9]), "v(a)": np.array([0.0, 1.0, 2.0, 3.0, 4.0])}
    cut = last_of_repeated_times(waves)
    assert cut["time"] == pytest.approx([0.0, 1e-9, 2e-9])
    assert cut["v(a)"] == pytest.approx([0.0, 3.0, 4.0])
    # a repeated last point keeps the last
    cut = last_of_repeated_times({"time": np.array([0.0, 1e-9, 1e-9]), "v(a)": np.array([5.0, 6.0, 7.0])})
    assert cut["v(a)"] == pytest.approx([5.0, 7.0])
    with pytest.raises(MeasurementError):
        last_of_repeated_times({"time": np.array([0.0, 2e-9, 1e-9]), "v(a)": np.zeros(3)})
    with pytest.raises(MeasurementError):
        last_of_repeated_times({"time": np.array([0.0]), "v(a)": np.zeros(1)})

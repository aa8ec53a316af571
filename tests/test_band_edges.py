import math

import numpy
import pytest

from benches import band_edges
from benches.band_edges import predicted_code, vctrl_for, worse_edge
from measure.waveform import MeasurementError


# worse edge
def test_worse_edge_both_orders():
    low_worse = {"low": {"pout_dbm": -2.0, "pull_mhz": 0.7}, "high": {"pout_dbm": 1.0, "pull_mhz": 0.2}}
    high_worse = {"low": {"pout_dbm": 1.0, "pull_mhz": 0.2}, "high": {"pout_dbm": -2.0, "pull_mhz": 0.7}}
    for edges in (low_worse, high_worse):
        assert worse_edge(edges, "pout_dbm", "min") == -2.0
        assert worse_edge(edges, "pull_mhz", "max") == 0.7
    steps = ({"low": {"enable_step_mhz": 1.2}, "high": {"enable_step_mhz": -1.4}},
             {"low": {"enable_step_mhz": -1.4}, "high": {"enable_step_mhz": 1.2}})
    for edges in steps:
        assert worse_edge(edges, "enable_step_mhz", "abs") == -1.4


def test_worse_edge_bad_input():
    with pytest.raises(MeasurementError):
        worse_edge({"low": {"pull_mhz": 0.1}}, "pull_mhz", "max")
    with pytest.raises(MeasurementError):
        worse_edge({"low": {"pull_mhz": 0.1}, "high": {}}, "pull_mhz", "max")
    with pytest.raises(MeasurementError):
        worse_edge({"low": {"pull_mhz": 0.1}, "high": {"pull_mhz": math.nan}}, "pull_mhz", "max")


# vctrl search
LEVELS = numpy.linspace(0.2, 1.6, 8)


def test_vctrl_for_known():
    frequencies = 2.5e9 - 0.1e9 * LEVELS
    assert vctrl_for(LEVELS, frequencies, 2.4e9) == pytest.approx(1.0, abs=1e-6)
    assert vctrl_for(LEVELS, frequencies, 2.47e9) == pytest.approx(0.3, abs=1e-6)


def test_vctrl_for_uneven_flat_end():
    frequencies = numpy.array([2.5530, 2.5531, 2.5515, 2.5449, 2.5313, 2.5116, 2.4876, 2.4655]) * 1e9
    assert vctrl_for(LEVELS, frequencies, 2.52145e9) == pytest.approx(1.1, abs=1e-6)


def test_vctrl_for_bad_input():
    frequencies = 2.5e9 - 0.1e9 * LEVELS
    with pytest.raises(MeasurementError):
        vctrl_for(LEVELS, frequencies, 2.6e9)
    with pytest.raises(MeasurementError):
        vctrl_for(LEVELS, frequencies[::-1], 2.45e9)


# code prediction
def staircases():
    """Codes 0 and 7 of a tank whose capacitance rises by one step a code."""
    inductance, fixed, step = 4e-9, 0.9e-12, 45e-15
    varactor = numpy.linspace(0, 80e-15, 8)

    def code(number):
        return 1 / (2 * numpy.pi * numpy.sqrt(inductance * (fixed + number * step + varactor)))

    return code(0), code(3), code(7)


def test_predicted_code_known():
    lowest, middle, highest = staircases()
    assert predicted_code(lowest, highest, middle[4]) == 3
    assert predicted_code(lowest, highest, lowest[2]) == 0
    assert predicted_code(lowest, highest, highest[6]) == 7


# lock and range runs on made-up waveforms
def run_waves(f_idle, step_hz, pull_hz, swing, swing_stepped, duration=band_edges.STOP, dt=4e-12, buffer_hz=None):
    """VCO that moves by step_hz at enable and pull_hz at the load step; the buffer locks or runs free."""
    time = numpy.arange(0, duration, dt)
    vco_hz = f_idle + numpy.where(time >= band_edges.ENABLE, step_hz, 0.0)
    vco_hz = vco_hz + numpy.where(time >= band_edges.STEP, pull_hz, 0.0)
    phase = 2 * numpy.pi * numpy.concatenate(([0.0], numpy.cumsum(vco_hz[:-1] * dt)))
    tank = 0.8 * numpy.sin(phase)
    if buffer_hz is not None:
        phase = 2 * numpy.pi * buffer_hz * time
    after = numpy.clip(time - band_edges.ENABLE, 0, None)
    envelope = numpy.where(time < band_edges.ENABLE, 0.0, 1 - numpy.exp(-after / 1e-9))
    envelope = envelope * numpy.where(time >= band_edges.STEP, swing_stepped, swing)
    output = envelope * (numpy.sin(phase - 1.5 * numpy.exp(-after / 3e-9)) + 0.1 * numpy.sin(3 * phase))
    enable = numpy.where(time >= band_edges.ENABLE, 1.8, 0.0)
    return {"time": time, "v(vco_p)": 0.7 + tank / 2, "v(vco_n)": 0.7 - tank / 2, "v(lo_p)": 0.9 + output / 2,
            "v(lo_n)": 0.9 - output / 2, "v(buf_en)": enable}


def test_lock_figures_known():
    waves = run_waves(2.377e9, 1.2e6, -0.3e6, 0.5, 0.2)
    result = band_edges.lock_figures(waves, 1.8)
    assert result["vco_ghz"] == pytest.approx(2.3782, abs=2e-6)
    assert result["enable_step_mhz"] == pytest.approx(1.2, abs=0.02)
    assert result["shift_mhz"] == pytest.approx(-0.3, abs=0.02)
    assert result["freq_error_khz"] < 1
    # 0.5 V into 100 ohm and 0.2 V into 50 ohm
    assert result["pout_dbm"] == pytest.approx(0.969, abs=0.02)
    assert result["pout_50_dbm"] == pytest.approx(-4.0, abs=0.02)
    assert result["h3_dbc"] == pytest.approx(-20.0, abs=0.05)
    assert result["h2_dbc"] < -60
    assert 5e0 < result["lock_time_ns"] < 20


def test_lock_figures_uneven_steps_fail():
    waves = run_waves(2.377e9, 1.2e6, -0.3e6, 0.5, 0.2)
    # every other point dropped before 16 ns: 8 ps steps before enable, 4 ps after
    keep = (waves["time"] >= 16e-9) | (numpy.arange(waves["time"].size) % 2 == 0)
    uneven = {name: values[keep] for name, values in waves.items()}
    with pytest.raises(MeasurementError):
        band_edges.lock_figures(uneven, 1.8)


def test_lock_figures_no_enable():
    waves = run_waves(2.377e9, 1.2e6, -0.3e6, 0.5, 0.2)
    waves["v(buf_en)"] = numpy.zeros_like(waves["time"])
    with pytest.raises(MeasurementError):
        band_edges.lock_figures(waves, 1.8)


def range_waves(vco_hz, buffer_hz, swing=0.5, duration=140e-9, dt=4e-12):
    time = numpy.arange(0, duration, dt)
    tank = 0.8 * numpy.sin(2 * numpy.pi * vco_hz * time)
    output = swing * numpy.sin(2 * numpy.pi * buffer_hz * time + 1.0)
    return {"time": time, "v(vco_p)": 0.7 + tank / 2, "v(vco_n)": 0.7 - tank / 2, "v(lo_p)": 0.9 + output / 2,
            "v(lo_n)": 0.9 - output / 2}


def test_range_figures_locked_and_free():
    locked = band_edges.range_figures(range_waves(2.149e9, 2.149e9))
    assert locked["locked"] == 1
    assert locked["pout_dbm"] == pytest.approx(0.969, abs=0.02)
    free = band_edges.range_figures(range_waves(2.149e9, 2.362e9))
    assert free["locked"] == 0
    assert free["buffer_ghz"] == pytest.approx(2.362, abs=1e-3)
    assert free["pout_dbm"] < -25


def test_range_figures_threshold_both_sides():
    assert band_edges.range_figures(range_waves(2.8e9, 2.8e9 + 60e3))["locked"] == 1
    assert band_edges.range_figures(range_waves(2.8e9, 2.8e9 - 60e3))["locked"] == 1
    assert band_edges.range_figures(range_waves(2.8e9, 2.8e9 + 300e3))["locked"] == 0
    assert band_edges.range_figures(range_waves(2.8e9, 2.8e9 - 300e3))["locked"] == 0


def test_range_figures_dead_buffer():
    with pytest.raises(MeasurementError):
        band_edges.range_figures(range_waves(2.149e9, 2.149e9, swing=0.0))

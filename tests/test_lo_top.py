"""lo_top figures from made-up waveforms."""
import numpy as np
import pytest

from benches.lo_top_post import figures, internal_enable
from measure.waveform import MeasurementError


def step(t, at, level=1.8):
    return np.where(t < at, 0.0, level)


def whole_circuit(buffer_hz=2.4e9, swing=0.5, f_vco=2.4e9, dt=12e-12, buf_en=100e-9, ready=150e-9):
    t = np.arange(0, 370e-9, dt)
    growth = 1 - np.exp(-np.clip(t - 40e-9, 0, None) / 5e-9)
    vco = 0.8 * growth * np.sin(2 * np.pi * f_vco * t)
    enabled = np.where(t < max(buf_en, ready), 0.0, 1.0)
    phase = 2 * np.pi * buffer_hz * t
    out = enabled * swing * (np.sin(phase) + 0.1 * np.sin(3 * phase + 0.5))
    div = np.where(np.sin(2 * np.pi * f_vco / 64 * t) >= 0, 1.8, 0.0)
    return {"time": t, "v(xlo.vco_p)": 0.7 + vco / 2, "v(xlo.vco_n)": 0.7 - vco / 2,
            "v(lo_p)": 0.9 + out / 2, "v(lo_n)": 0.9 - out / 2, "v(div_out)": div, "v(tpad)": div,
            "v(buf_en)": step(t, buf_en), "v(xlo.ready)": step(t, ready),
            "i(vsup)": np.full_like(t, -12e-3), "v(vdd)": np.full_like(t, 1.8),
            "v(count_value)": np.full_like(t, round(f_vco / 64 * 80e-9)), "v(count_done)": np.ones_like(t)}


def test_locked_output_power():
    result, checks, errors = figures(whole_circuit())
    assert not errors
    # 0.5 V peak into 100 ohm, H3 at a tenth
    assert result["pout_dbm"] == pytest.approx(0.969, abs=0.03)
    assert result["h3_dbc"] == pytest.approx(-20.0, abs=0.3)
    assert result["h2_dbc"] < -50
    assert result["power_mw"] == pytest.approx(21.6, rel=1e-6)
    assert all(checks.values())
    assert "enable_step_mhz" not in result


def test_free_running_buffer_reads_low():
    result, checks, errors = figures(whole_circuit(buffer_hz=2.6e9))
    assert result["pout_dbm"] < -20
    assert not checks["pout -6 dBm"]
    assert not checks["buffer within 100 kHz"]


def test_weak_buffer_fails_power():
    result, checks, errors = figures(whole_circuit(swing=0.2))
    assert result["pout_dbm"] == pytest.approx(-6.99, abs=0.03)
    assert not checks["pout -6 dBm"]


def test_missing_column_fails():
    data = whole_circuit()
    del data["v(lo_n)"]
    with pytest.raises(KeyError):
        figures(data)


def test_internal_enable_is_the_later_edge():
    for buf_en, ready in ((100e-9, 150e-9), (150e-9, 100e-9)):
        data = whole_circuit(buf_en=buf_en, ready=ready)
        assert internal_enable(data["time"], data, 1.8) == pytest.approx(150e-9, abs=13e-12)
        result, checks, errors = figures(data)
        assert result["enable_ns"] == pytest.approx(150.0, abs=0.02)
        assert not errors and all(checks.values())


def test_late_enable_moves_the_windows():
    result, checks, errors = figures(whole_circuit(ready=180e-9))
    assert result["enable_ns"] == pytest.approx(180.0, abs=0.02)
    assert not errors and all(checks.values())


def test_ready_that_never_rises_fails():
    data = whole_circuit()
    data["v(xlo.ready)"] = np.zeros_like(data["time"])
    with pytest.raises(MeasurementError):
        figures(data)

"""Readers behind the datasheet's plots."""
import numpy as np
import pytest

from doc import plots
from doc.runs import RunError
from measure.waveform import MeasurementError


def step(time, at, level=1.8):
    return np.where(time >= at, level, 0.0)


def lo_top_waves(offset_degrees, buf_en=100e-9, ready=117e-9):
    """VCO at 2.4 GHz; the buffer starts at the later of buf_en and ready with a phase that decays to
    offset_degrees."""
    time = np.arange(80e-9, 230e-9, 10e-12)
    enable = max(buf_en, ready)
    vco = 0.8 * np.sin(2 * np.pi * 2.4e9 * time)
    after = np.clip(time - enable, 0, None)
    phase = np.radians(offset_degrees) + np.radians(-90) * np.exp(-after / 5e-9)
    buffer = np.where(time >= enable, 0.5 * np.sin(2 * np.pi * 2.4e9 * time + phase), 0.0)
    divided = step(time, 0.0) * (np.sin(2 * np.pi * 37.5e6 * time) > 0)
    return {"time": time, "v(xlo.vco_p)": 0.6 + vco / 2, "v(xlo.vco_n)": 0.6 - vco / 2,
            "v(lo_p)": 0.9 + buffer / 2, "v(lo_n)": 0.9 - buffer / 2, "v(vdd)": np.full(time.size, 1.8),
            "v(buf_en)": step(time, buf_en), "v(xlo.ready)": step(time, ready),
            "v(div_out)": divided, "v(tpad)": divided * step(time, plots.TSEL, 1.0)}


def test_enable_is_the_later_edge():
    assert plots.enable_time(lo_top_waves(0.0, 100e-9, 117e-9)) == pytest.approx(117e-9, abs=20e-12)
    assert plots.enable_time(lo_top_waves(0.0, 120e-9, 95e-9)) == pytest.approx(120e-9, abs=20e-12)


def test_enable_missing_or_garbled():
    waves = lo_top_waves(0.0)
    del waves["v(xlo.ready)"]
    with pytest.raises(RunError):
        plots.enable_time(waves)
    # ready rising twice
    waves = lo_top_waves(0.0)
    waves["v(xlo.ready)"] = step(waves["time"], 110e-9) - step(waves["time"], 112e-9) + step(waves["time"], 117e-9)
    with pytest.raises(MeasurementError):
        plots.enable_time(waves)


def test_lock_phase_settles():
    for offset, buf_en, ready in ((-30.0, 100e-9, 117e-9), (30.0, 120e-9, 95e-9)):
        waves = lo_top_waves(offset, buf_en, ready)
        enable = plots.enable_time(waves)
        edges, phase = plots.lock_phase(waves, enable)
        assert edges[0] >= enable
        settled = phase[edges > enable + 40e-9]
        # a later buffer edge sits at a smaller phase within the VCO cycle, so the phase reads negated
        assert np.ptp(settled) < 1.0
        assert np.mean(settled) % 360 == pytest.approx(-offset % 360, abs=1.0)
        # 90 degrees behind at enable, decaying in 5 ns: about 74 degrees over the first 2 ns
        early = phase[edges < enable + 2e-9]
        assert np.mean(early) - np.mean(settled) == pytest.approx(90 * np.exp(-1 / 5), abs=8.0)


def test_lock_window_outside_record():
    waves = lo_top_waves(0.0, 100e-9, 117e-9)
    with pytest.raises(RunError):
        plots.lock_phase(waves, 200e-9)


def test_lo_top_plots_drawn(tmp_path, monkeypatch):
    monkeypatch.setattr(plots, "OUT", tmp_path)
    waves = lo_top_waves(10.0)
    plots.lo_top(waves, "extracted core")
    plots.lock(waves, "extracted core")
    assert (tmp_path / "lo_top_tt.png").stat().st_size > 0 and (tmp_path / "lock_tt.png").stat().st_size > 0


def test_model_curves_absent_and_garbled(tmp_path):
    with pytest.raises(RunError):
        plots.model_curves(tmp_path)
    header = "code,vctrl,f_model_ghz,f_transistor_ghz\n"
    for corner in plots.CORNERS:
        folder = tmp_path / "spec" / "vco_model" / corner
        folder.mkdir(parents=True)
        (folder / "model_curve.csv").write_text(header + "0,0.5,2.6,\n")
    assert set(plots.model_curves(tmp_path)) == set(plots.CORNERS)
    (tmp_path / "spec" / "vco_model" / "tt" / "model_curve.csv").write_text("code,vctrl\n0,0.5\n")
    with pytest.raises(RunError):
        plots.model_curves(tmp_path)

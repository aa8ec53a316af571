"""Readers behind the datasheet's plots."""
import numpy as np
import pytest

from doc import plots
from doc.runs import RunError


def lo_top_waves(offset_degrees):
    """VCO at 2.4 GHz; the buffer starts at enable with a phase that decays to offset_degrees."""
    time = np.arange(130e-9, 230e-9, 10e-12)
    vco = 0.8 * np.sin(2 * np.pi * 2.4e9 * time)
    after = np.clip(time - plots.ENABLE, 0, None)
    phase = np.radians(offset_degrees) + np.radians(-90) * np.exp(-after / 5e-9)
    buffer = np.where(time >= plots.ENABLE, 0.5 * np.sin(2 * np.pi * 2.4e9 * time + phase), 0.0)
    return {"time": time, "v(xlo.vco_p)": 0.6 + vco / 2, "v(xlo.vco_n)": 0.6 - vco / 2,
            "v(lo_p)": 0.9 + buffer / 2, "v(lo_n)": 0.9 - buffer / 2}


def test_lock_phase_settles():
    for offset in (-30.0, 30.0):
        edges, phase = plots.lock_phase(lo_top_waves(offset))
        assert edges[0] >= plots.ENABLE
        settled = phase[edges > plots.ENABLE + 40e-9]
        # a later buffer edge sits at a smaller phase within the VCO cycle, so the phase reads negated
        assert np.ptp(settled) < 1.0
        assert np.mean(settled) % 360 == pytest.approx(-offset % 360, abs=1.0)
        # 90 degrees behind at enable, decaying in 5 ns: about 74 degrees over the first 2 ns
        early = phase[edges < plots.ENABLE + 2e-9]
        assert np.mean(early) - np.mean(settled) == pytest.approx(90 * np.exp(-1 / 5), abs=8.0)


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

"""Lock-range and detector-code sweeps on made-up waveforms."""
import re

import numpy as np
import pytest

from benches import lock_range
from benches.peak_detector_post import G_PD
from measure.waveform import MeasurementError

LIMIT_KHZ = 100.0


def lock_waves(vco_hz, buffer_hz, swing=0.5, dt=4e-12, enables=1):
    time = np.arange(0, lock_range.STOP, dt)
    enable = np.where(time >= lock_range.ENABLE, 1.8, 0.0)
    if enables == 2:
        enable = np.where((time >= 30e-9) & (time < 35e-9), 0.0, enable)
    vco = 0.8 * np.sin(2 * np.pi * vco_hz * time)
    out = swing * np.sin(2 * np.pi * buffer_hz * time + 0.3)
    return {"time": time, "v(vco_p)": 0.6 + vco / 2, "v(vco_n)": 0.6 - vco / 2,
            "v(lo_p)": 0.9 + out / 2, "v(lo_n)": 0.9 - out / 2, "v(buf_en)": enable}


def test_locked_point():
    figures = lock_range.point_figures(lock_waves(2.4e9, 2.4e9 + 40e3), 1.8, LIMIT_KHZ)
    assert figures["vco_ghz"] == pytest.approx(2.4, abs=1e-6)
    assert figures["error_khz"] == pytest.approx(40, abs=5)
    assert figures["locked"] == 1
    # 0.5 V peak differential into 100 ohm
    assert figures["pout_dbm"] == pytest.approx(0.969, abs=0.05)


def test_free_point_either_side():
    for offset in (+160e3, -160e3):
        figures = lock_range.point_figures(lock_waves(2.4e9, 2.4e9 + offset), 1.8, LIMIT_KHZ)
        assert figures["error_khz"] == pytest.approx(160, abs=5)
        assert figures["buffer_ghz"] == pytest.approx(2.4 + offset / 1e9, abs=5e-6)
        assert figures["locked"] == 0
    # a buffer far off reads low at the VCO's frequency
    far = lock_range.point_figures(lock_waves(2.6e9, 2.37e9), 1.8, LIMIT_KHZ)
    assert far["locked"] == 0 and far["pout_dbm"] < -10


def test_point_bad_waves():
    with pytest.raises(MeasurementError):
        lock_range.point_figures(lock_waves(2.4e9, 2.4e9, enables=2), 1.8, LIMIT_KHZ)
    waves = lock_waves(2.4e9, 2.4e9)
    waves["v(lo_p)"] = np.full_like(waves["time"], 0.9)
    waves["v(lo_n)"] = np.full_like(waves["time"], 0.9)
    with pytest.raises(MeasurementError):
        lock_range.point_figures(waves, 1.8, LIMIT_KHZ)


def test_lock_limit_is_the_rows():
    assert lock_range.lock_limit_khz() == 100.0


def test_locked_span():
    points = [{"vco_ghz": 2.61, "locked": 0}, {"vco_ghz": 2.2, "locked": 1}, {"vco_ghz": 2.55, "locked": 1}]
    assert lock_range.locked_span(points) == (2.2, 2.55)
    assert lock_range.locked_span(list(reversed(points))) == (2.2, 2.55)
    assert lock_range.locked_span([{"vco_ghz": 2.2, "locked": 0}]) is None


# detector codes
CODES = (0, 1, 7)


def detector_waves(errors):
    """Pad levels that read each code's tank amplitude with a given signed error."""
    dt = 20e-12
    stop = lock_range.FIRST_SEGMENT + (len(CODES) - 1) * lock_range.SEGMENT + lock_range.READ_REF[1] + 1e-9
    time = np.arange(0, stop, dt)
    tank, pad = np.zeros_like(time), np.zeros_like(time)
    for index, (code, error) in enumerate(zip(CODES, errors)):
        step = lock_range.FIRST_SEGMENT + index * lock_range.SEGMENT
        amplitude = 0.9 - 0.03 * code
        segment = (time >= step) & (time < step + lock_range.SEGMENT)
        tank[segment] = amplitude * np.sin(2 * np.pi * 2.4e9 * time[segment])
        pd_ref = 0.5 + 0.01 * code
        pd_out = pd_ref + G_PD * amplitude * (1 + error / 100) / 2
        pad[(time >= step + lock_range.READ_OUT[0]) & (time <= step + lock_range.READ_OUT[1])] = pd_out
        pad[(time >= step + lock_range.READ_REF[0]) & (time <= step + lock_range.READ_REF[1])] = pd_ref
    return {"time": time, "v(vco_p)": 0.55 + tank / 2, "v(vco_n)": 0.55 - tank / 2, "v(tpad)": pad}


def test_detector_figures_known():
    rows = lock_range.detector_figures(detector_waves((2.0, -3.0, 0.5)), CODES)
    assert [row["code"] for row in rows] == list(CODES)
    assert [row["error_pct"] for row in rows] == pytest.approx([2.0, -3.0, 0.5], abs=0.05)
    assert rows[2]["a_tank_v"] == pytest.approx(0.69, rel=2e-3)
    assert rows[1]["pd_ref_v"] == pytest.approx(0.51, abs=1e-6)
    assert all(row["settle_pts"] < 0.01 for row in rows)


def test_detector_figures_short_run():
    waves = detector_waves((0, 0, 0))
    cut = waves["time"] < waves["time"][-1] - 20e-9
    with pytest.raises(MeasurementError):
        lock_range.detector_figures({name: wave[cut] for name, wave in waves.items()}, CODES)


def test_detector_deck_times_rise():
    deck = lock_range.detector_deck("header.spice", "cells.spice", tuple(range(8)))
    for source in re.findall(r"pwl\(([^)]*)\)", deck):
        times = [float(point[:-1]) if point.endswith("n") else float(point)
                 for point in source.split()[0::2]]
        assert all(later > earlier for earlier, later in zip(times, times[1:]))
    assert "tran 20p 1751.0n" in deck


def test_read_rows(tmp_path):
    good = tmp_path / "points.csv"
    good.write_text("code,vctrl_v,vco_ghz,buffer_ghz,error_khz,locked,pout_dbm\n0,0.2,2.66,2.66,87.8,1,0.3\n")
    assert lock_range.read_rows(good, lock_range.LOCK_FIELDS[1:])[0]["error_khz"] == 87.8
    for name, text in (("columns", "code,vctrl_v\n0,0.2\n"),
                       ("number", "code,vctrl_v,vco_ghz,buffer_ghz,error_khz,locked,pout_dbm\n0,0.2,x,2,1,1,0\n"),
                       ("empty", "code,vctrl_v,vco_ghz,buffer_ghz,error_khz,locked,pout_dbm\n")):
        path = tmp_path / f"{name}.csv"
        path.write_text(text)
        with pytest.raises(MeasurementError):
            lock_range.read_rows(path, lock_range.LOCK_FIELDS[1:])

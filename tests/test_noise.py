"""Noise measurements against known answers."""
import numpy as np
import pytest

from measure.noise import device_powers, flicker_and_white, flicker_corner, noise_factor, read_raw
from measure.waveform import MeasurementError

RAW = """Title: test
Date: today
Plotname: Noise Spectral Density Curves
Flags: real
No. Variables: 5
No. Points: 2
Variables:
\t0\tfrequency\tfrequency
\t1\tonoise_spectrum\tvoltage-density
\t2\tonoise.m.x1.mn\tvoltage-density
\t3\tonoise.m.x1.mn.1overf\tvoltage-density
\t4\tonoise_r.x2.ra\tvoltage-density
Values:
 0\t1.0e+03
\t5.0e-09
\t4.0e-09
\t3.0e-09
\t3.0e-09
 1\t1.0e+04
\t2.0e-09
\t1.0e-09
\t0.5e-09
\t1.0e-09
"""


def write(tmp_path, text):
    path = tmp_path / "noise.raw"
    path.write_text(text)
    return path


def test_read_raw_columns(tmp_path):
    vectors = read_raw(write(tmp_path, RAW))
    assert vectors["frequency"] == pytest.approx([1e3, 1e4])
    assert vectors["onoise.m.x1.mn"] == pytest.approx([4e-9, 1e-9])
    assert vectors["onoise_r.x2.ra"] == pytest.approx([3e-9, 1e-9])


def test_read_raw_cut_short_raises(tmp_path):
    with pytest.raises(MeasurementError):
        read_raw(write(tmp_path, RAW[:-20]))


def test_read_raw_missing_raises(tmp_path):
    with pytest.raises(MeasurementError):
        read_raw(tmp_path / "absent.raw")


def test_device_powers_skips_parts_and_total():
    powers = device_powers(read_raw_dict())
    assert set(powers) == {"m.x1.mn", "r.x2.ra"}
    assert powers["m.x1.mn"] == pytest.approx([16e-18])


def read_raw_dict():
    return {"frequency": np.array([1e9]), "onoise_spectrum": np.array([5e-9]),
            "onoise.m.x1.mn": np.array([4e-9]), "onoise.m.x1.mn.id": np.array([4e-9]),
            "onoise_r.x2.ra": np.array([3e-9]), "onoise_r.x2.ra_thermal": np.array([3e-9])}


def test_noise_factor_known():
    # loss 9, device 16: F = (16 + 9) / 9
    assert noise_factor(read_raw_dict(), ["x2.ra"], [], 1.0) == pytest.approx(25 / 9)


def test_noise_factor_share_scales_the_loss():
    # the reference is half the loss: loss 18, added 16
    assert noise_factor(read_raw_dict(), ["x2.ra"], [], 0.5) == pytest.approx(34 / 18)


def test_noise_factor_covered_device_is_loss():
    assert noise_factor(read_raw_dict(), ["x2.ra"], ["x1.mn"], 1.0) == pytest.approx(1.0)


def test_noise_factor_without_reference_raises():
    with pytest.raises(MeasurementError):
        noise_factor(read_raw_dict(), ["xvco_ind"], [], 1.0)
    with pytest.raises(MeasurementError):
        noise_factor(read_raw_dict(), ["x2.ra"], [], 0.0)


def test_flicker_corner_known():
    frequency = np.logspace(3, 8, 51)
    thermal = np.full_like(frequency, 1e-9)
    flicker = 1e-9 * np.sqrt(3e5 / frequency)
    assert flicker_corner(frequency, flicker, thermal) == pytest.approx(3e5, rel=1e-3)


def test_flicker_corner_swapped_inputs_raise():
    frequency = np.logspace(3, 8, 51)
    thermal = np.full_like(frequency, 1e-9)
    flicker = 1e-9 * np.sqrt(3e5 / frequency)
    with pytest.raises(MeasurementError):
        flicker_corner(frequency, thermal, flicker)


def test_flicker_corner_out_of_range_raises():
    frequency = np.logspace(3, 5, 21)
    with pytest.raises(MeasurementError):
        flicker_corner(frequency, 1e-9 * np.sqrt(3e5 / frequency), np.full_like(frequency, 1e-9))
    with pytest.raises(MeasurementError):
        flicker_corner(frequency[:1], frequency[:1], frequency[:1])


def three_device_spectrum():
    # a transistor with flicker and white parts, a kit resistor with white noise alone, and a
    # second transistor that stands outside the chosen sources
    frequency = np.logspace(3, 8, 51)
    transistor_flicker = 2e-9 * np.sqrt(1e6 / frequency)
    transistor_white = np.full_like(frequency, 2e-9)
    resistor = np.full_like(frequency, 2e-9)
    outsider_flicker = 8e-9 * np.sqrt(1e6 / frequency)
    transistor = np.hypot(transistor_flicker, transistor_white)
    return {
        "frequency": frequency,
        "onoise_spectrum": np.sqrt(transistor ** 2 + resistor ** 2 + outsider_flicker ** 2),
        "onoise.m.xbias.xn.mn": transistor,
        "onoise.m.xbias.xn.mn.1overf": transistor_flicker,
        "onoise.m.xbias.xn.mn.id": transistor_white,
        "onoise_r.xbias.xr.rbody": resistor,
        "onoise_r.xbias.xr.rbody_1overf": np.zeros_like(frequency),
        "onoise_r.xbias.xr.rbody_thermal": resistor,
        "onoise.m.xpair.mn": outsider_flicker,
        "onoise.m.xpair.mn.1overf": outsider_flicker,
    }


def test_flicker_corner_counts_every_source_device():
    # the transistor alone has its corner at 1 MHz; the resistor's white noise halves it
    vectors = three_device_spectrum()
    flicker, white = flicker_and_white(vectors, ["xbias."])
    assert flicker_corner(vectors["frequency"], flicker, white) == pytest.approx(5e5, rel=1e-3)
    alone = flicker_corner(vectors["frequency"], vectors["onoise.m.xbias.xn.mn.1overf"],
                           vectors["onoise.m.xbias.xn.mn.id"])
    assert alone == pytest.approx(1e6, rel=1e-3)


def test_flicker_and_white_leaves_other_devices_out():
    vectors = three_device_spectrum()
    flicker, white = flicker_and_white(vectors, ["xbias."])
    assert flicker[0] ** 2 == pytest.approx(4e-18 * 1e3)
    assert white[-1] ** 2 == pytest.approx(8e-18)


def test_flicker_and_white_without_parts_raises():
    vectors = three_device_spectrum()
    del vectors["onoise.m.xbias.xn.mn.1overf"]
    del vectors["onoise.m.xbias.xn.mn.id"]
    with pytest.raises(MeasurementError):
        flicker_and_white(vectors, ["xbias."])
    vectors = three_device_spectrum()
    del vectors["onoise_r.xbias.xr.rbody_1overf"]
    del vectors["onoise_r.xbias.xr.rbody_thermal"]
    with pytest.raises(MeasurementError):
        flicker_and_white(vectors, ["xbias."])


def test_flicker_and_white_with_missing_device_raises():
    vectors = three_device_spectrum()
    del vectors["onoise_r.xbias.xr.rbody"]
    with pytest.raises(MeasurementError):
        flicker_and_white(vectors, ["xbias."])
    vectors = three_device_spectrum()
    del vectors["onoise_spectrum"]
    with pytest.raises(MeasurementError):
        flicker_and_white(vectors, ["xbias."])
    with pytest.raises(MeasurementError):
        flicker_and_white(three_device_spectrum(), ["xnothing"])

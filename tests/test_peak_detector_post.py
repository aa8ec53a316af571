"""Peak-detector bench readings on synthetic pad and tank waveforms."""
import numpy as np
import pytest

from benches.peak_detector_post import CODE0_PAIRS, CODE7_PAIR, G_PD, code0, code7
from measure.waveform import MeasurementError

AMPLITUDE = 0.9


def waveforms(levels):
    """Pad at each (start, stop, volts) and a 2.4 GHz tank of known amplitude."""
    time = np.arange(0, 700e-9, 10e-12)
    pad = np.zeros_like(time)
    for start, stop, volts in levels:
        pad[(time >= start) & (time <= stop)] = volts
    tank = AMPLITUDE * np.sin(2 * np.pi * 2.4e9 * time)
    return time, pad, tank


def pair_levels(pair, error_pct, pd_ref=0.4):
    """Pad levels that read the tank with the given signed error."""
    (out_start, out_stop), (ref_start, ref_stop) = pair
    pd_out = pd_ref + G_PD * AMPLITUDE * (1 + error_pct / 100) / 2
    return [(out_start, out_stop, pd_out), (ref_start, ref_stop, pd_ref)]


def test_code0_takes_the_worse_order_either_way():
    for first, second in ((2.0, -3.0), (-3.0, 2.0)):
        levels = pair_levels(CODE0_PAIRS[0], first) + pair_levels(CODE0_PAIRS[1], second)
        (signed, a_read, a_tank, _, _), settle = code0(*waveforms(levels))
        assert signed == pytest.approx(-3.0, abs=0.02)
        assert a_tank == pytest.approx(AMPLITUDE, rel=1e-3)
        assert a_read == pytest.approx(0.97 * AMPLITUDE, rel=1e-3)
        assert settle == pytest.approx(5.0, abs=0.02)


def test_code7_reads_and_checks_its_halves():
    (out_start, out_stop), ref = CODE7_PAIR
    middle = 0.5 * (out_start + out_stop)
    levels = pair_levels(CODE7_PAIR, 1.0)
    # the second half of pd_out reads 0.4 point higher than the first
    step = G_PD * AMPLITUDE * 0.004 / 2
    levels.append((middle, out_stop, levels[0][2] + step))
    (signed, _, _, _, _), settle = code7(*waveforms(levels))
    assert signed == pytest.approx(1.2, abs=0.03)
    assert settle == pytest.approx(0.4, abs=0.03)


def test_reading_fails_with_pd_ref_above_pd_out():
    levels = pair_levels(CODE0_PAIRS[0], 0.0) + pair_levels(CODE0_PAIRS[1], 0.0)
    levels.append((*CODE0_PAIRS[1][0], 0.1))
    with pytest.raises(MeasurementError):
        code0(*waveforms(levels))


def test_reading_fails_without_a_tank():
    time, pad, tank = waveforms(pair_levels(CODE7_PAIR, 0.0))
    with pytest.raises(MeasurementError):
        code7(time, pad, np.zeros_like(tank))

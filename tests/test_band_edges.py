import math

import numpy
import pytest

from benches.band_edges import predicted_code, vctrl_for, worse_edge
from measure.waveform import MeasurementError


# worse edge
def test_worse_edge_both_orders():
    low_worse = {"low": {"pout_dbm": -2.0, "pull_mhz": 0.7}, "high": {"pout_dbm": 1.0, "pull_mhz": 0.2}}
    high_worse = {"low": {"pout_dbm": 1.0, "pull_mhz": 0.2}, "high": {"pout_dbm": -2.0, "pull_mhz": 0.7}}
    for edges in (low_worse, high_worse):
        assert worse_edge(edges, "pout_dbm", "min") == -2.0
        assert worse_edge(edges, "pull_mhz", "max") == 0.7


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

"""The vco_model bench's reading of the sign-off netlist."""
import pathlib

import pytest

from benches.ngspice import SimulationError
from benches.vco_model import device_line

CASES = pathlib.Path(__file__).parent / "cases"


def test_device_line_joins_continuations_inside_lo_core():
    text = (CASES / "vco_model_netlist.spice").read_text()
    fields = device_line(text, "xvco_pair_p")
    assert fields[:5] == ["vco_p", "vco_n", "vss", "vss", "sky130_fd_pr__nfet_01v8"]
    assert "as=7.05" in fields and "nf=8" in fields
    assert device_line(text, "xvco_var_p")[:4] == ["vctrl", "vco_p", "vss", "sky130_fd_pr__cap_var_lvt"]


def test_device_line_missing_or_twice():
    text = (CASES / "vco_model_netlist.spice").read_text()
    with pytest.raises(SimulationError):
        device_line(text, "xvco_tail")
    with pytest.raises(SimulationError):
        device_line(text.replace("xvco_var_n", "xvco_var_p"), "xvco_var_p")
    with pytest.raises(SimulationError):
        device_line(text.replace(".subckt lo_core", ".subckt lo_other"), "xvco_pair_p")

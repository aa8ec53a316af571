"""Datasheet rows from made-up runs."""
import subprocess
import sys
import types

import pytest

from doc import datasheet, runs
from doc.runs import RunError


def test_number_rounds_as_printed():
    assert datasheet.number("{:.3f}", 0.7835) == "0.784"
    assert datasheet.number("{:+.2f}", 0.358214) == "+0.36"
    assert datasheet.number("{:+.2f}", -1.2345) == "-1.23"
    assert datasheet.number("{:.0f}", -66.9933) == "-67"
    assert datasheet.number("{:.1f}", -19.463) == "-19.5"
    assert datasheet.number("{:g}", 1.0) == "1"


def fake_sheet(tmp_path, pout, statuses=None, model_ran=False):
    """A sheet of one run with the pout row at two corners and cells files as signoff writes them."""
    run = tmp_path / "bodkin_lo"
    for corner in ("tt", "ss_cold"):
        cells = run / "spec" / "band_edges" / corner / "cells.spice"
        cells.parent.mkdir(parents=True, exist_ok=True)
        cells.write_text("* The cells of bench band_edges\n* lo_core, extracted by the project\n")
    if model_ran:
        (run / "spec" / "vco_model" / "tt").mkdir(parents=True)
    worst = min(pout.values())
    report = {"name": "bodkin_lo", "figures": {"spec.pout": worst},
              "checks": {"spec": {"items": [{"name": "pout", "status": (statuses or {}).get("pout", "pass"),
                                             "text": ""}]}}}
    values = [{"row": "pout", "where": corner, "value": value, "unit": "dBm", "netlist": "schematic"}
              for corner, value in pout.items()]
    configuration = {"rows": {"pout": {"name": "pout", "figure": "band_edges.pout_dbm", "min": -6, "unit": "dBm"},
                              "model_agreement": {"name": "model_agreement", "figure": "vco_model.error_pct",
                                                  "max": 0.5, "unit": "%"}},
                     "benches": {"band_edges": {}}, "corners": []}
    return types.SimpleNamespace(runs={"bodkin_lo": run}, reports={"bodkin_lo": report},
                                 values={"bodkin_lo": values}, configurations={"bodkin_lo": configuration})


def test_result_row_worst_either_order(tmp_path):
    for order, pout in enumerate(({"tt": 1.08, "ss_cold": 0.358}, {"ss_cold": 0.358, "tt": 1.08})):
        sheet = fake_sheet(tmp_path / str(order), pout)
        row = datasheet.result_row(sheet, "Buffer output", "bodkin_lo", ("pout",), "{:g}", "{:+.2f}")
        assert row == ["Buffer output", "-6 dBm min", "+0.36 dBm", "ss_cold", "extracted core", "bodkin_lo"]


def test_result_row_missed(tmp_path):
    sheet = fake_sheet(tmp_path / "a", {"tt": -7.0, "ss_cold": 0.4}, {"pout": "fail"})
    row = datasheet.result_row(sheet, "Buffer output", "bodkin_lo", ("pout",), "{:g}", "{:+.2f}")
    assert row[2:4] == ["-7.00 dBm, missed", "tt"]


def test_result_row_bad_input(tmp_path):
    # a model bench that never ran
    sheet = fake_sheet(tmp_path / "c", {"tt": 1.0})
    with pytest.raises(RunError):
        datasheet.result_row(sheet, "Model", "bodkin_lo", ("model_agreement",), "{:g}", "{:.2f}")
    # a model bench that ran but whose row has no value
    sheet = fake_sheet(tmp_path / "a", {"tt": 1.0}, model_ran=True)
    with pytest.raises(RunError):
        datasheet.result_row(sheet, "Model", "bodkin_lo", ("model_agreement",), "{:g}", "{:.2f}")
    with pytest.raises(RunError):
        datasheet.result_row(sheet, "Power", "bodkin_lo", ("power",), "{:g}", "{:.1f}")
    # a report whose figure differs from its values
    sheet = fake_sheet(tmp_path / "b", {"tt": 1.0, "ss_cold": 0.5})
    sheet.reports["bodkin_lo"]["figures"]["spec.pout"] = 1.0
    with pytest.raises(RunError):
        datasheet.result_row(sheet, "Buffer output", "bodkin_lo", ("pout",), "{:g}", "{:+.2f}")


def test_missing_run_folder_fails(tmp_path):
    with pytest.raises(RunError):
        datasheet.Sheet(tmp_path)
    before = (datasheet.DOC / "datasheet.rst").read_bytes()
    result = subprocess.run([sys.executable, "-m", "doc.datasheet", str(tmp_path)], cwd=runs.ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 1 and "not written" in result.stderr
    assert (datasheet.DOC / "datasheet.rst").read_bytes() == before


def test_list_table_checks_cells():
    assert datasheet.list_table(("A", "B"), [["1", "2"]])[-3:] == ["   * - 1", "     - 2", ""]
    with pytest.raises(RunError):
        datasheet.list_table(("A", "B"), [["1"]])


def test_paragraph_keeps_the_minus():
    for padding in range(30):
        text = "word " * padding + "vctrl from 0.2 V to vdd - 0.2 V at every corner."
        lines = datasheet.paragraph(text)
        assert not any(line.startswith("-") or line.endswith("-") for line in lines)
        assert " ".join(lines).split() == text.split()

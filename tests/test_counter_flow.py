"""Counter flow reader on short hand-written reports with known figures."""
import pathlib
import shutil

import pytest

from benches import counter_flow
from benches.counter_flow import ReportError, figures

CASES = pathlib.Path(__file__).parent / "cases" / "counter_flow"
TREE = ("sky130hd", "lo_fcount", "base")


def work_tree(tmp_path, finish="finish.rpt", edit=None, drop=None):
    """A flow work folder holding the case files where the flow writes them"""
    reports = tmp_path.joinpath("reports", *TREE)
    logs = tmp_path.joinpath("logs", *TREE)
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    targets = {
        finish: reports / "6_finish.rpt",
        "route.log": logs / "5_2_route.log",
        "report.log": logs / "6_report.log",
        "metrics.json": logs / "6_report.json",
    }
    for case, target in targets.items():
        if case == drop:
            continue
        text = (CASES / case).read_text()
        if edit and case in edit:
            old, new = edit[case]
            assert old in text
            text = text.replace(old, new)
        target.write_text(text)
    return tmp_path


def test_known_figures(tmp_path):
    result = figures(work_tree(tmp_path))
    assert result["setup_slack_ns"] == pytest.approx(3.25)
    assert result["setup_corner"] == "slow"
    assert result["hold_slack_ns"] == pytest.approx(-0.13)
    assert result["hold_corner"] == "fast"
    assert result["drc_violations"] == 3
    assert result["antenna_violations"] == 2
    assert result["violations"] == 5
    assert result["power_mw"] == pytest.approx(0.40)
    assert result["power_slow_mw"] == pytest.approx(0.25)
    assert result["cells"] == 80
    assert result["core_area_um2"] == pytest.approx(1775.0)


def test_worst_in_the_other_order(tmp_path):
    result = figures(work_tree(tmp_path, finish="finish_reversed.rpt"))
    assert result["setup_slack_ns"] == pytest.approx(3.25)
    assert result["setup_corner"] == "fast"
    assert result["hold_slack_ns"] == pytest.approx(-0.13)
    assert result["hold_corner"] == "slow"
    assert result["power_mw"] == pytest.approx(0.40)
    assert result["power_slow_mw"] == pytest.approx(0.40)
    assert result["power_fast_mw"] == pytest.approx(0.25)


def test_worst_slack_picks_the_least_either_way():
    lines = ["Startpoint: a", "Corner: slow", "   0.30   slack (MET)",
             "Startpoint: b", "Corner: fast", "  -0.20   slack (VIOLATED)"]
    reordered = lines[3:] + lines[:3]
    assert counter_flow.worst_slack(lines, "hold") == (-0.20, "fast")
    assert counter_flow.worst_slack(reordered, "hold") == (-0.20, "fast")


@pytest.mark.parametrize("title", [
    "finish report_checks -path_delay min",
    "finish report_checks -path_delay max",
    "finish report_power",
])
def test_missing_section_fails(tmp_path, title):
    with pytest.raises(ReportError):
        figures(work_tree(tmp_path, edit={"finish.rpt": (title + "\n", "finish something else\n")}))


@pytest.mark.parametrize("drop", ["finish.rpt", "route.log", "report.log", "metrics.json"])
def test_missing_file_fails(tmp_path, drop):
    with pytest.raises(ReportError):
        figures(work_tree(tmp_path, drop=drop))


@pytest.mark.parametrize("case, old, new", [
    ("finish.rpt", "3.25   slack (MET)", "3.2#   slack (MET)"),
    ("finish.rpt", "Corner: slow\n\nFanout", "Corner: tt\n\nFanout"),
    ("finish.rpt", "Corner: fast\nGroup", "Corner: typical\nGroup"),
    ("finish.rpt", "Total                  2.00e-04   5.00e-05   2.00e-06   4.00e-04",
     "Total                  2.00e-04   5.00e-05   2.00e-06   n/a"),
    ("route.log", "Number of violations", "Number of errors"),
    ("route.log", "Found 5 net violations.\n[INFO ANT-0001] Found 9 pin violations.\n"
     "[INFO ANT-0002] Found 2 net violations.", "nothing"),
    ("report.log", "  Total                                   200", "  Total                                   201"),
    ("report.log", "  Tap cell ", "  Well cell "),
    ("metrics.json", "finish__design__core__area", "finish__design__die__other"),
])
def test_garbled_input_fails(tmp_path, case, old, new):
    with pytest.raises(ReportError):
        figures(work_tree(tmp_path, edit={case: (old, new)}))


def test_path_without_slack_fails(tmp_path):
    cut = "                                  0.42   slack (MET)\n"
    with pytest.raises(ReportError):
        figures(work_tree(tmp_path, edit={"finish.rpt": (cut, "")}))


def test_command_exits_non_zero_on_a_missing_report(tmp_path, capsys):
    assert counter_flow.main(["counter_flow", str(tmp_path)]) == 1
    assert counter_flow.main(["counter_flow", str(work_tree(tmp_path))]) == 0
    printed = capsys.readouterr().out
    assert "setup_slack_ns = 3.25" in printed
    assert "hold_slack_ns = -0.13" in printed
    assert "violations = 5" in printed

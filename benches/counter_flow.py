"""Counter figures from the stock ORFS flow's final reports and logs: python3 -m benches.counter_flow WORK"""
import json
import pathlib
import re
import sys

PLATFORM = "sky130hd"
DESIGN = "lo_fcount"
VARIANT = "base"
CORNERS = ("slow", "fast")

RULE = "=" * 74
SLACK_LINE = re.compile(r"^\s*(-?\d+\.\d+)\s+slack \((MET|VIOLATED)\)\s*$")
CORNER_LINE = re.compile(r"^Corner: (\S+)\s*$")
NUMBER = r"(-?\d+\.\d+(?:e[-+]\d+)?)"
POWER_TOTAL = re.compile(r"^Total\s+" + r"\s+".join([NUMBER] * 4) + r"\s+100\.0%\s*$")
CELL_ROW = re.compile(r"^\s+(\S.*?)\s+(\d+)\s+(\d+\.\d+)\s*$")
DRC_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
ANTENNA_NETS = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.")


class ReportError(Exception):
    """A report or log that is missing, incomplete or not as the flow writes it"""


def read_text(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise ReportError(f"missing report {path}")
    return path.read_text()


def sections(text):
    """Titled sections of a report_metrics report, as lists of lines"""
    lines = text.splitlines()
    found = {}
    index = 0
    while index < len(lines):
        if lines[index].strip() == RULE and index + 2 < len(lines) and lines[index + 2].startswith("-" * 20):
            title = lines[index + 1].strip()
            body = []
            index += 3
            while index < len(lines) and lines[index].strip() != RULE:
                body.append(lines[index])
                index += 1
            found[title] = body
        else:
            index += 1
    return found


def section(found, title):
    if title not in found:
        raise ReportError(f"no section '{title}'")
    return found[title]


def path_slacks(lines, title):
    """(corner, slack) of each path in a report_checks section"""
    slacks = []
    corner = None
    starts = 0
    for line in lines:
        if line.startswith("Startpoint:"):
            starts += 1
            corner = None
        match = CORNER_LINE.match(line)
        if match:
            corner = match.group(1)
            if corner not in CORNERS:
                raise ReportError(f"'{title}' names corner {corner}, not one of {CORNERS}")
        if "slack (" in line:
            match = SLACK_LINE.match(line)
            if not match:
                raise ReportError(f"unread slack line in '{title}': {line.strip()}")
            if corner is None:
                raise ReportError(f"a path in '{title}' has no corner")
            slacks.append((corner, float(match.group(1))))
            corner = None
    if not slacks:
        raise ReportError(f"no path in '{title}'")
    if starts != len(slacks):
        raise ReportError(f"'{title}' has {starts} paths but {len(slacks)} slacks")
    return slacks


def worst_slack(lines, title):
    """Least slack over every path group and corner, with its corner"""
    corner, slack = min(path_slacks(lines, title), key=lambda item: item[1])
    return slack, corner


def corner_power(lines):
    """Total power in W at each corner, from the report_power section"""
    power = {}
    corner = None
    for line in lines:
        match = CORNER_LINE.match(line)
        if match:
            corner = match.group(1)
            if corner in power or corner not in CORNERS:
                raise ReportError(f"report_power: unexpected corner {corner}")
            continue
        if line.startswith("Total"):
            match = POWER_TOTAL.match(line)
            if not match or corner is None:
                raise ReportError(f"report_power: unread total line: {line.strip()}")
            power[corner] = float(match.group(4))
            corner = None
    missing = [name for name in CORNERS if name not in power]
    if missing:
        raise ReportError(f"report_power has no total for {', '.join(missing)}")
    return power


def cell_usage(text):
    """Counts by cell type from report_cell_usage, checked against its total"""
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines) if line.startswith("Cell type report:")]
    if not starts:
        raise ReportError("no cell type report")
    counts = {}
    for line in lines[starts[-1] + 1:]:
        match = CELL_ROW.match(line)
        if not match:
            break
        counts[match.group(1)] = int(match.group(2))
    total = counts.pop("Total", None)
    if total is None or not counts:
        raise ReportError("cell type report has no total")
    if sum(counts.values()) != total:
        raise ReportError(f"cell type report adds up to {sum(counts.values())}, not its total {total}")
    return counts


def logic_cells(counts):
    """Cells less fill and taps, which carry no logic"""
    for kind in ("Fill cell", "Tap cell"):
        if kind not in counts:
            raise ReportError(f"cell type report has no '{kind}' row")
    return sum(count for kind, count in counts.items() if kind not in ("Fill cell", "Tap cell"))


def last_count(pattern, text, what):
    matches = pattern.findall(text)
    if not matches:
        raise ReportError(f"route log has no {what}")
    return int(matches[-1])


def route_violations(text):
    """DRC violations after the last routing pass, and nets over the antenna rule"""
    return last_count(DRC_COUNT, text, "DRC count"), last_count(ANTENNA_NETS, text, "antenna check")


def core_area(metrics_text):
    try:
        value = json.loads(metrics_text)["finish__design__core__area"]
    except (ValueError, KeyError, TypeError) as error:
        raise ReportError(f"final metrics have no core area ({error})")
    if not isinstance(value, (int, float)) or value <= 0:
        raise ReportError(f"final metrics give core area {value!r}")
    return float(value)


def figures(work):
    """Every figure of the bench, from the flow's folders under WORK"""
    work = pathlib.Path(work)
    reports = work / "reports" / PLATFORM / DESIGN / VARIANT
    logs = work / "logs" / PLATFORM / DESIGN / VARIANT
    final = sections(read_text(reports / "6_finish.rpt"))
    setup, setup_corner = worst_slack(section(final, "finish report_checks -path_delay max"), "setup")
    hold, hold_corner = worst_slack(section(final, "finish report_checks -path_delay min"), "hold")
    power = corner_power(section(final, "finish report_power"))
    drc, antenna = route_violations(read_text(logs / "5_2_route.log"))
    return {
        "setup_slack_ns": setup,
        "setup_corner": setup_corner,
        "hold_slack_ns": hold,
        "hold_corner": hold_corner,
        "violations": drc + antenna,
        "drc_violations": drc,
        "antenna_violations": antenna,
        "power_mw": max(power.values()) * 1e3,
        "power_slow_mw": power["slow"] * 1e3,
        "power_fast_mw": power["fast"] * 1e3,
        "cells": logic_cells(cell_usage(read_text(logs / "6_report.log"))),
        "core_area_um2": core_area(read_text(logs / "6_report.json")),
    }


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m benches.counter_flow WORK", file=sys.stderr)
        return 2
    try:
        result = figures(argv[1])
    except ReportError as error:
        print(f"counter_flow: {error}", file=sys.stderr)
        return 1
    print(f"# worst setup at {result['setup_corner']}, worst hold at {result['hold_corner']}")
    for name in ("setup_slack_ns", "hold_slack_ns", "violations", "drc_violations", "antenna_violations"):
        print(f"{name} = {result[name]}")
    for name in ("power_mw", "power_slow_mw", "power_fast_mw"):
        print(f"{name} = {result[name]:.4f}")
    print(f"cells = {result['cells']}")
    print(f"core_area_um2 = {result['core_area_um2']:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

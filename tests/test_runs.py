"""Readers of sign-off run folders and results files, on small made-up runs."""
import json
import math

import pytest

from doc import runs
from doc.runs import RunError

RTL = (runs.ROOT / "rtl" / "lo_fcount.sv").read_text()


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


# bench logs
def test_log_figures_known(tmp_path):
    log = write(tmp_path / "command.log", "code 0: 2.5 to 2.6 GHz\nf_low_ghz = 2.1762\npout_dbm = -0.5\n")
    assert runs.log_figures(log) == {"f_low_ghz": 2.1762, "pout_dbm": -0.5}


def test_log_figures_garbled_or_missing(tmp_path):
    with pytest.raises(RunError):
        runs.log_figures(write(tmp_path / "a.log", "f_low_ghz = nan\n"))
    with pytest.raises(RunError):
        runs.log_figures(write(tmp_path / "b.log", "f_low_ghz = 2.1x\n"))
    with pytest.raises(RunError):
        runs.log_figures(tmp_path / "none.log")


def test_figure_missing_line():
    with pytest.raises(RunError):
        runs.figure({"a": 1.0}, "b", "somewhere")


def test_bench_log_command_or_post(tmp_path):
    write(tmp_path / "spec" / "tuning" / "tt" / "post.log", "x = 1\n")
    write(tmp_path / "spec" / "lo_top" / "tt" / "command.log", "y = 2\n")
    assert runs.corner_figures(tmp_path, "tuning", "tt") == {"x": 1.0}
    assert runs.corner_figures(tmp_path, "lo_top", "tt") == {"y": 2.0}
    with pytest.raises(RunError):
        runs.bench_log(tmp_path, "lo_top", "ss_cold")


def test_source(tmp_path):
    folder = tmp_path / "spec"
    write(folder / "a" / "tt" / "cells.spice", "* The cells of bench a\n* lo_core, extracted by the project\n"
                                               ".subckt lo_core vdd\n.ends\n")
    write(folder / "b" / "tt" / "cells.spice", "* The cells of bench b\n.subckt lo_core vdd\n.ends\n")
    write(folder / "c" / "tt" / "cells.spice", "* The cells of bench c\n")
    write(folder / "d" / "tt" / "cells.spice", "garbage\n")
    assert runs.source(tmp_path, "a", "tt") == "extracted core"
    assert runs.source(tmp_path, "b", "tt") == "schematic"
    assert runs.source(tmp_path, "c", "tt") == "no cells"
    with pytest.raises(RunError):
        runs.source(tmp_path, "d", "tt")
    with pytest.raises(RunError):
        runs.source(tmp_path, "e", "tt")


# bank_bias's device voltages, as the bench prints them
BANK_BIAS = """code 0, vctrl 0.20 V: 1.9012 V across xpkdet.xcpp in lo_pkdet, between xpkdet.gate_p and 0
buffer enable: 1.9521 V across xrf.xcore.xbuf_inv_p in lo_core, between vdd and xrf.xcore.buf_en_b
power-down and wake: 1.9433 V across xlo.xbias.xp_sense in lo_bias, between xlo.xbias.sense and vdd
worst: 1.9521 V across xrf.xcore.xbuf_inv_p in lo_core, between vdd and xrf.xcore.buf_en_b, in buffer enable
step from code 7 to 0 at vctrl 0.2 V: 2.7895 GHz after 24.2 ns (budget 100 ns)
max_device_v = 1.9521
lo_core: 1.9521 V across xrf.xcore.xbuf_inv_p, between vdd and xrf.xcore.buf_en_b, in buffer enable
lo_bias: 1.9433 V across xlo.xbias.xp_sense, between xlo.xbias.sense and vdd, in power-down and wake
lo_pkdet: 1.9012 V across xpkdet.xcpp, between xpkdet.gate_p and 0, in code 0, vctrl 0.20 V
device_v_lo_core = 1.9521
device_v_lo_bias = 1.9433
device_v_lo_pkdet = 1.9012
bank_device_v = 1.3800
"""


def test_device_voltages_known(tmp_path):
    found = runs.device_voltages(write(tmp_path / "command.log", BANK_BIAS))
    assert found["worst"] == {"volts": 1.9521, "device": "xrf.xcore.xbuf_inv_p", "block": "lo_core",
                              "nodes": ("vdd", "xrf.xcore.buf_en_b"), "run": "buffer enable"}
    assert set(found["blocks"]) == {"lo_core", "lo_bias", "lo_pkdet"}
    assert found["blocks"]["lo_bias"]["volts"] == 1.9433
    assert found["blocks"]["lo_bias"]["nodes"] == ("xlo.xbias.sense", "vdd")
    # a run whose name holds commas
    assert found["blocks"]["lo_pkdet"]["run"] == "code 0, vctrl 0.20 V"


def test_device_voltages_worst_either_order(tmp_path):
    # the detector the worst instead, its lines first
    text = BANK_BIAS.replace("1.9012", "1.9900").replace("max_device_v = 1.9521", "max_device_v = 1.9900")
    text = text.replace("worst: 1.9521 V across xrf.xcore.xbuf_inv_p in lo_core, between vdd and xrf.xcore.buf_en_b,"
                        " in buffer enable",
                        "worst: 1.9900 V across xpkdet.xcpp in lo_pkdet, between xpkdet.gate_p and 0, in code 0,"
                        " vctrl 0.20 V")
    lines = text.splitlines()
    blocks = [line for line in lines if line.startswith("lo_")]
    text = "\n".join([line for line in lines if not line.startswith("lo_")] + list(reversed(blocks))) + "\n"
    found = runs.device_voltages(write(tmp_path / "command.log", text))
    assert found["worst"]["block"] == "lo_pkdet" and found["worst"]["volts"] == 1.99
    assert found["worst"]["run"] == "code 0, vctrl 0.20 V"


def test_device_voltages_garbled_or_missing(tmp_path):
    cases = {
        # the old format, with no block
        "no_block": BANK_BIAS.replace("xrf.xcore.xbuf_inv_p in lo_core, between vdd and xrf.xcore.buf_en_b, in buffer"
                                      " enable", "xrf.xcore.xbuf_inv_p, between vdd and xrf.xcore.buf_en_b"),
        "number": BANK_BIAS.replace("worst: 1.9521 V", "worst: 1.95x1 V"),
        "no_worst": "\n".join(line for line in BANK_BIAS.splitlines() if not line.startswith("worst:")),
        "two_worst": BANK_BIAS + "worst: 1.9521 V across a in lo_core, between b and c, in buffer enable\n",
        "no_run": BANK_BIAS.replace(", in power-down and wake\n", "\n"),
        "block_line_missing": "\n".join(line for line in BANK_BIAS.splitlines() if not line.startswith("lo_bias:")),
        "figure_missing": BANK_BIAS.replace("device_v_lo_bias = 1.9433\n", ""),
        "max_missing": BANK_BIAS.replace("max_device_v = 1.9521\n", ""),
        "worst_disagrees": BANK_BIAS.replace("max_device_v = 1.9521", "max_device_v = 1.9621"),
        "block_disagrees": BANK_BIAS.replace("device_v_lo_bias = 1.9433", "device_v_lo_bias = 1.9333"),
        "not_largest": BANK_BIAS.replace("1.9433", "1.9700"),
    }
    for name, text in cases.items():
        with pytest.raises(RunError):
            runs.device_voltages(write(tmp_path / f"{name}.log", text))
    with pytest.raises(RunError):
        runs.device_voltages(tmp_path / "none.log")


# report.json and values.csv
VALUES = ("row,where,value,unit,netlist\n"
          "pout,tt,1.08,dBm,schematic\npout,ss_cold,0.358,dBm,schematic\npout,ff_cold,1.28,dBm,schematic\n"
          "pulling,tt,0.107,MHz,schematic\npulling,ff_cold,0.278,MHz,schematic\npulling,ss_hot,0.244,MHz,schematic\n")


def test_values_and_worst_both_senses(tmp_path):
    entries = runs.values(write(tmp_path / "spec" / "values.csv", VALUES).parent.parent)
    assert runs.worst_value(entries, {"name": "pout", "min": -6})[:2] == (0.358, "ss_cold")
    assert runs.worst_value(entries, {"name": "pulling", "max": 1})[:2] == (0.278, "ff_cold")
    # the same figures in the other order
    reordered = list(reversed(entries))
    assert runs.worst_value(reordered, {"name": "pout", "min": -6})[:2] == (0.358, "ss_cold")
    assert runs.worst_value(reordered, {"name": "pulling", "max": 1})[:2] == (0.278, "ff_cold")
    with pytest.raises(RunError):
        runs.worst_value(entries, {"name": "power", "max": 38})
    with pytest.raises(RunError):
        runs.sense({"name": "odd", "min": 0, "max": 1})


def test_values_garbled(tmp_path):
    for number, text in enumerate(("row,where,value\npout,tt,1\n", "row,where,value,unit,netlist\npout,tt,x,dBm,s\n",
                                   "row,where,value,unit,netlist\npout,tt,1,dBm\n",
                                   "row,where,value,unit,netlist\n")):
        folder = tmp_path / str(number)
        write(folder / "spec" / "values.csv", text)
        with pytest.raises(RunError):
            runs.values(folder)
    with pytest.raises(RunError):
        runs.values(tmp_path / "missing")


def report_data(**figures):
    return {"name": "bodkin_lo", "version": "1.6c", "verdict": "OPEN", "inputs": {},
            "figures": {f"spec.{name}": value for name, value in figures.items()},
            "checks": {"spec": {"items": [{"name": name, "status": "pass", "text": ""} for name in figures]}}}


def test_report_and_row_figure(tmp_path):
    write(tmp_path / "report.json", json.dumps(report_data(pout=0.358, pulling=0.278)))
    data = runs.report(tmp_path)
    entries = runs.values(write(tmp_path / "spec" / "values.csv", VALUES).parent.parent)
    assert runs.row_figure(data, entries, {"name": "pout", "min": -6})[:2] == (0.358, "ss_cold")
    assert set(runs.check_items(data, "spec")) == {"pout", "pulling"}
    # a report that disagrees with its values
    data["figures"]["spec.pulling"] = 0.139
    with pytest.raises(RunError):
        runs.row_figure(data, entries, {"name": "pulling", "max": 1})
    del data["figures"]["spec.pulling"]
    with pytest.raises(RunError):
        runs.row_figure(data, entries, {"name": "pulling", "max": 1})


def test_report_garbled(tmp_path):
    write(tmp_path / "a" / "report.json", "{not json")
    with pytest.raises(RunError):
        runs.report(tmp_path / "a")
    broken = report_data(pout=1.0)
    del broken["checks"]
    write(tmp_path / "b" / "report.json", json.dumps(broken))
    with pytest.raises(RunError):
        runs.report(tmp_path / "b")
    with pytest.raises(RunError):
        runs.report(tmp_path / "c")
    with pytest.raises(RunError):
        runs.check_items(report_data(pout=1.0), "drc")


# results files of the sweeps
STAMP = "# generated by `make lock-range` at revision e05fd05 on 2026-12-20 15:30 UTC\n"
LOCK_HEADER = "corner,code,vctrl_v,vco_ghz,buffer_ghz,error_khz,locked,pout_dbm\n"


def lock_file(tmp_path, points):
    lines = [f"{corner},{code},0.2,{ghz},{ghz},{'20' if locked else '900'},{locked},0.5"
             for corner, code, ghz, locked in points]
    return write(tmp_path / "lock_range.csv", STAMP + LOCK_HEADER + "\n".join(lines) + "\n")


def test_lock_range_known(tmp_path):
    points = [("tt", 7, 2.176, 0), ("tt", 6, 2.21, 1), ("tt", 4, 2.37, 1), ("tt", 3, 2.44, 1), ("tt", 1, 2.51, 1),
              ("tt", 0, 2.631, 0), ("tt", 0, 2.661, 1),
              ("ff_cold", 7, 2.273, 1), ("ff_cold", 3, 2.45, 1), ("ff_cold", 2, 2.49, 0), ("ff_cold", 0, 2.79, 0)]
    generated, rows = runs.lock_range(lock_file(tmp_path, points))
    assert generated == {"command": "make lock-range", "revision": "e05fd05", "date": "2026-12-20 15:30 UTC"}
    spans = runs.lock_spans(rows, (2.380, 2.5035))
    assert spans["tt"]["lowest"] == 2.21 and spans["tt"]["highest"] == 2.661
    assert spans["tt"]["span"] == (2.21, 2.51) and spans["tt"]["inside"]
    assert spans["tt"]["locked"] == 5 and spans["tt"]["points"] == 7
    # an unlocked point inside the band
    assert spans["ff_cold"]["span"] == (2.273, 2.45) and not spans["ff_cold"]["inside"]


def test_lock_range_none_locked(tmp_path):
    _, rows = runs.lock_range(lock_file(tmp_path, [("tt", 0, 2.6, 0), ("tt", 7, 2.2, 0)]))
    span = runs.lock_spans(rows, (2.380, 2.5035))["tt"]
    assert span["lowest"] is None and not span["inside"]


def test_results_file_garbled(tmp_path):
    body = LOCK_HEADER + "tt,0,0.2,2.6,2.6,20,1,0.5\n"
    cases = {
        "no_stamp": body,
        "columns": STAMP + "corner,code,vctrl_v\ntt,0,0.2\n",
        "number": STAMP + LOCK_HEADER + "tt,0,0.2,fast,2.6,20,1,0.5\n",
        "short": STAMP + LOCK_HEADER + "tt,0,0.2,2.6\n",
        "locked": STAMP + LOCK_HEADER + "tt,0,0.2,2.6,2.6,20,2,0.5\n",
        "empty": STAMP + LOCK_HEADER,
    }
    for name, text in cases.items():
        with pytest.raises(RunError):
            runs.lock_range(write(tmp_path / f"{name}.csv", text))
    with pytest.raises(RunError):
        runs.lock_range(tmp_path / "missing.csv")


def test_model_curve(tmp_path):
    path = write(tmp_path / "model_curve.csv", "code,vctrl,f_model_ghz,f_transistor_ghz\n0,0.5,2.61,2.60\n")
    assert runs.model_curve(path) == [{"code": 0, "vctrl": 0.5, "f_model_ghz": 2.61, "f_transistor_ghz": 2.60}]
    # the transistor column is empty off the compared points
    rows = runs.model_curve(write(tmp_path / "curve.csv", "code,vctrl,f_model_ghz,f_transistor_ghz\n7,1.1,2.2,\n"))
    assert rows[0]["f_model_ghz"] == 2.2 and math.isnan(rows[0]["f_transistor_ghz"])
    with pytest.raises(RunError):
        runs.model_curve(write(tmp_path / "bad.csv", "code,vctrl,f_ghz\n0,0.5,2.6\n"))
    with pytest.raises(RunError):
        runs.model_curve(write(tmp_path / "empty_model.csv", "code,vctrl,f_model_ghz,f_transistor_ghz\n7,1.1,,2.2\n"))


# model and flow benches
def test_model_and_flow_figures(tmp_path):
    corners = ("tt", "ss_cold")
    for corner, inductance in (("tt", 2.0e-9), ("ss_cold", 2.1e-9)):
        write(tmp_path / "spec" / "vco_model" / corner / "command.log",
              f"model_l_nh = {inductance * 1e9}\nmodel_rp_ohm = 490\nmodel_c0_v3_ghz = 2.5\nerror_pct = 0.3\n")
    # curve points are left out of the parameters
    assert runs.model_parameters(tmp_path, corners) == {"tt": {"l_nh": 2.0, "rp_ohm": 490.0},
                                                        "ss_cold": {"l_nh": 2.1, "rp_ohm": 490.0}}
    write(tmp_path / "spec" / "counter_flow" / "tt" / "command.log",
          "setup_slack_ns = 12.5\nhold_slack_ns = 0.11\nviolations = 0\npower_mw = 0.4\npower_slow_mw = 0.27\n"
          "power_fast_mw = 0.4\ncells = 269\ncore_area_um2 = 7369.6\n")
    assert runs.counter_flow(tmp_path) == {"setup_slack_ns": 12.5, "hold_slack_ns": 0.11, "violations": 0,
                                           "power_mw": 0.4, "power_slow_mw": 0.27, "power_fast_mw": 0.4,
                                           "cells": 269, "core_area_um2": 7369.6}


def test_model_and_flow_missing(tmp_path):
    with pytest.raises(RunError):
        runs.model_parameters(tmp_path, ("tt",))
    with pytest.raises(RunError):
        runs.counter_flow(tmp_path)
    write(tmp_path / "spec" / "vco_model" / "tt" / "command.log", "error_pct = 0.3\n")
    with pytest.raises(RunError):
        runs.model_parameters(tmp_path, ("tt",))
    with pytest.raises(RunError):
        runs.model_parameters(tmp_path, ("tt", "ss_cold"))
    write(tmp_path / "spec" / "counter_flow" / "tt" / "command.log", "setup_slack_ns = 12.5\n")
    with pytest.raises(RunError):
        runs.counter_flow(tmp_path)
    (tmp_path / "spec" / "empty").mkdir()
    with pytest.raises(RunError):
        runs.bench_corners(tmp_path, "empty")


# the counter's RTL
def test_counter_rtl_known():
    assert runs.gate_lengths(RTL) == {0: 4, 1: 16, 2: 64, 3: 256}
    assert runs.timeout_cycles(RTL) == 64
    ports = runs.ports(RTL)
    assert ("input", 2, "gate_sel") in ports and ("output", 16, "count") in ports
    assert ("output", 1, "cnt_done") in ports and len(ports) == 7


def test_counter_rtl_garbled():
    # a missing case falls to the default, as in the RTL
    assert runs.gate_lengths(RTL.replace("2'd1:    gate_last = 8'd15;", ""))[1] == 256
    assert runs.gate_lengths(RTL.replace("8'd15;", "8'd31;"))[1] == 32
    with pytest.raises(RunError):
        runs.gate_lengths(RTL.replace("default: gate_last = 8'd255;", ""))
    with pytest.raises(RunError):
        runs.timeout_cycles(RTL.replace("TIMEOUT_LAST", "LAST"))
    with pytest.raises(RunError):
        runs.ports("module other (input logic a);")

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


def test_result_rows_named_in_configurations():
    for label, name, row_names, _, _ in datasheet.RESULTS:
        rows = runs.configuration(name)["rows"]
        assert all(row in rows for row in row_names), label
    named = {(name, row) for _, name, row_names, _, _ in datasheet.RESULTS for row in row_names}
    for row in ("pd_current", "wake", "wake_lock", "wake_quiet", "max_device_v"):
        assert ("bodkin_lo", row) in named
    assert ("bodkin_lo_crossed", "pd_current") in named


# a run of the power-down, wake, lo_top and bank_bias benches at the four corners
CORNERS = datasheet.CORNERS
WAKE = {  # lo_en, ibias, ready after each, lock, quiet
    "tt": (60.1, 50.2, 110.4, 112.0, 22.1, 55.0),
    "ss_cold": (67.17, 52.55, 128.2, 132.6, 24.67, 57.04),
    "ss_hot": (80.2, 70.4, 125.0, 127.5, 26.3, 52.3),
    "ff_cold": (45.3, 40.1, 96.3, 98.8, 20.5, 60.1),
}
ENABLE = {"tt": 110.2, "ss_cold": 117.324, "ss_hot": 121.0, "ff_cold": 100.2}
MUX = (runs.ROOT / "cells" / "lo_testmux.spice").read_text()


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


def bank_bias_log(blocks, bank=1.38):
    """bank_bias's lines for {block: (volts, device, one, other, run)}, the worst first among equals."""
    worst_block = max(blocks, key=lambda block: blocks[block][0])
    volts, device, one, other, run = blocks[worst_block]
    lines = [f"{run}: {volts:.4f} V across {device} in {worst_block}, between {one} and {other}",
             f"worst: {volts:.4f} V across {device} in {worst_block}, between {one} and {other}, in {run}",
             f"max_device_v = {volts:.4f}"]
    lines += [f"{block}: {entry[0]:.4f} V across {entry[1]}, between {entry[2]} and {entry[3]}, in {entry[4]}"
              for block, entry in blocks.items()]
    lines += [f"device_v_{block} = {entry[0]:.4f}" for block, entry in blocks.items()]
    return "\n".join(lines + [f"bank_device_v = {bank:.4f}", "step_settle_ns = 24.20"]) + "\n"


def device_blocks(corner_index, detector=1.90):
    blocks = {block: (1.5 + 0.01 * index + 0.001 * corner_index, f"x{block}.xm1", "vdd", f"x{block}.a",
                      "buffer enable") for index, block in enumerate(datasheet.LEAF_CELLS)}
    blocks["lo_pkdet"] = (detector, "xpkdet.xcpp", "xpkdet.gate_p", "0", "code 0, vctrl 0.20 V")
    return blocks


def corner_sheet(tmp_path, currents, leak=0.081, mux=MUX, device=None, drop=None):
    """A sheet whose main run holds the four benches at every corner and whose crossed run holds pd_current.

    device gives the detector's largest device voltage at each corner, which is then the worst of all;
    drop names (bench, corner, line) to leave out of a log.
    """
    device = device or {corner: 1.90 for corner in CORNERS}
    main, crossed = tmp_path / "bodkin_lo", tmp_path / "bodkin_lo_crossed"
    cells = "* The cells of bench {}\n* lo_core, extracted by the project\n.subckt lo_core vdd vss\n.ends\n" + mux
    for index, corner in enumerate(CORNERS):
        wake = WAKE[corner]
        logs = {
            "power_down": f"pd_current_ua = {currents[corner]:.4g}\n",
            "wake": "".join(f"{name} = {value:.4g}\n" for name, value in zip(
                ("wake_lo_en_ns", "wake_ibias_ns", "wake_lo_en_ready_ns", "wake_ibias_ready_ns", "wake_lock_ns",
                 "wake_quiet_db"), wake)) + f"wake_ns = {max(wake[:2]):.4g}\n",
            "lo_top": f"enable_ns = {ENABLE[corner]:g}\npower_mw = 20.1\nworks = 1\n",
            "bank_bias": bank_bias_log(device_blocks(index, device[corner])),
        }
        for bench, text in logs.items():
            if drop and drop[:2] == (bench, corner):
                text = "".join(line + "\n" for line in text.splitlines() if not line.startswith(drop[2]))
            write(main / "spec" / bench / corner / "command.log", text)
            write(main / "spec" / bench / corner / "cells.spice", cells.format(bench))
    write(crossed / "spec" / "power_down" / "ff_1v98_hot_low" / "cells.spice", cells.format("power_down"))
    write(crossed / "spec" / "power_down" / "ff_1v98_hot_low" / "command.log", f"pd_current_ua = {leak:.4g}\n")

    worst = max(device.values())
    sheet = datasheet.Sheet.__new__(datasheet.Sheet)
    sheet.folder, sheet.main = tmp_path, main
    sheet.runs = {"bodkin_lo": main, "bodkin_lo_crossed": crossed}
    sheet.configurations = {name: runs.configuration(name) for name in sheet.runs}
    sheet.reports = {
        "bodkin_lo": {"name": "bodkin_lo", "figures": {"spec.max_device_v": worst},
                      "checks": {"spec": {"items": [{"name": "max_device_v", "status": "pass", "text": ""}]}}},
        "bodkin_lo_crossed": {"name": "bodkin_lo_crossed", "figures": {"spec.pd_current": leak},
                              "checks": {"spec": {"items": [{"name": "pd_current", "status": "pass", "text": ""}]}}}}
    sheet.values = {
        "bodkin_lo": [{"row": "max_device_v", "where": corner, "value": device[corner], "unit": "V",
                       "netlist": "extracted"} for corner in CORNERS],
        "bodkin_lo_crossed": [{"row": "pd_current", "where": "ff_1v98_hot_low", "value": leak, "unit": "uA",
                               "netlist": "extracted"}]}
    sheet.corner_logs, sheet.sources = {}, {}
    return sheet


def table_row(lines, label):
    """The cells after a row's label in a list-table."""
    start = lines.index(f"   * - {label}")
    cells = []
    for line in lines[start + 1:]:
        if not line.startswith("     - "):
            break
        cells.append(line[len("     - "):])
    return cells


CURRENTS = {"tt": 0.004, "ss_cold": 0.0011, "ss_hot": 0.012, "ff_cold": 0.02408}


def test_power_down_section(tmp_path):
    lines = datasheet.power_down(corner_sheet(tmp_path, CURRENTS))
    text = " ".join(lines)
    assert "Power-down and start-up" in lines[0]
    assert "at most 0.0241 uA at ff_cold in bodkin_lo (extracted core)" in text
    assert "0.0810 uA at ff with low passives, 1.98 V and 85 C in bodkin_lo_crossed (extracted core)" in text
    assert "ready rises 96 to 133 ns after the arrival" in text
    assert table_row(lines, "Supply current with lo_en low, uA") == [
        "0.0040", "0.0011", "0.0120", "0.0241", "power_down", "extracted core"]
    assert table_row(lines, "Wake after lo_en, ns") == ["60.1", "67.2", "80.2", "45.3", "wake", "extracted core"]
    assert table_row(lines, "Ready after ibias, ns")[:4] == ["112.0", "132.6", "127.5", "98.8"]
    assert table_row(lines, "Buffer lock after ready, worse case, ns")[:4] == ["22.1", "24.7", "26.3", "20.5"]
    assert table_row(lines, "Buffer output before ready, below its locked level, worse case, dB")[:4] == [
        "55.0", "57.0", "52.3", "60.1"]
    assert "forces its decoder to 00" in text


def test_power_down_worst_current_either_corner(tmp_path):
    currents = dict(CURRENTS, tt=0.0315)
    text = " ".join(datasheet.power_down(corner_sheet(tmp_path, currents)))
    assert "at most 0.0315 uA at tt in bodkin_lo" in text


def test_power_down_missing_figure_or_run(tmp_path):
    for index, drop in enumerate((("wake", "ss_hot", "wake_ibias_ready_ns"), ("power_down", "tt", "pd_current_ua"),
                                  ("wake", "ff_cold", "wake_quiet_db"))):
        sheet = corner_sheet(tmp_path / str(index), CURRENTS, drop=drop)
        with pytest.raises(RunError):
            datasheet.power_down(sheet)
    sheet = corner_sheet(tmp_path / "gone", CURRENTS)
    (sheet.main / "spec" / "wake" / "ss_cold" / "command.log").unlink()
    with pytest.raises(RunError):
        datasheet.power_down(sheet)
    # no crossed run of pd_current
    sheet = corner_sheet(tmp_path / "crossed", CURRENTS)
    sheet.values["bodkin_lo_crossed"] = [dict(sheet.values["bodkin_lo_crossed"][0], row="band_low")]
    with pytest.raises(RunError):
        datasheet.power_down(sheet)


def test_per_corner_new_figures(tmp_path):
    sheet = corner_sheet(tmp_path, CURRENTS)
    entries = [entry for entry in datasheet.PER_CORNER
               if entry[0].startswith("Largest device voltage,") or "internal enable" in entry[0]]
    assert len(entries) == len(datasheet.LEAF_CELLS) + 1
    lines = datasheet.corner_table(sheet, entries)
    assert table_row(lines, "Buffer's internal enable in lo_top (buf_en at 100 ns), ns") == [
        "110.2", "117.3", "121.0", "100.2", "lo_top", "extracted core"]
    assert table_row(lines, "Largest device voltage, lo_pkdet, V")[:4] == ["1.900"] * 4
    assert table_row(lines, "Largest device voltage, lo_core, V")[:4] == ["1.500", "1.501", "1.502", "1.503"]
    assert table_row(lines, "Largest device voltage, lo_testmux, V")[:4] == ["1.560", "1.561", "1.562", "1.563"]
    # a block's line missing, or garbled
    sheet = corner_sheet(tmp_path / "missing", CURRENTS, drop=("bank_bias", "ss_hot", "lo_tank:"))
    with pytest.raises(RunError):
        datasheet.corner_table(sheet, entries)
    sheet = corner_sheet(tmp_path / "garbled", CURRENTS)
    log = sheet.main / "spec" / "bank_bias" / "tt" / "command.log"
    log.write_text(log.read_text().replace("lo_bias: 1.5200 V across xlo_bias.xm1,",
                                           "lo_bias: 1.5200 V at xlo_bias.xm1,"))
    with pytest.raises(RunError):
        datasheet.corner_table(sheet, entries)


def test_device_voltage_names_block_and_run(tmp_path):
    for order, device in enumerate(({"tt": 1.95, "ss_cold": 1.93, "ss_hot": 1.94, "ff_cold": 2.5011},
                                    {"tt": 2.5011, "ss_cold": 1.93, "ss_hot": 1.94, "ff_cold": 1.95})):
        sheet = corner_sheet(tmp_path / str(order), CURRENTS, device=device)
        text = " ".join(datasheet.device_voltage(sheet))
        where = "ff_cold" if order == 0 else "tt"
        assert (f"missed by 521.1 mV at {where}, 2.5011 V across xpkdet.xcpp in lo_pkdet, between xpkdet.gate_p"
                " and 0, in bank_bias's run \"code 0, vctrl 0.20 V\"") in text
        assert "see at most 1.38 V" in text
    sheet = corner_sheet(tmp_path / "met", CURRENTS, device={corner: 1.9 for corner in CORNERS})
    assert "row is met at tt, 1.9000 V across xpkdet.xcpp" in " ".join(datasheet.device_voltage(sheet))


def test_device_voltage_old_or_missing_line_fails(tmp_path):
    device = {"tt": 1.95, "ss_cold": 1.93, "ss_hot": 1.94, "ff_cold": 2.5011}
    sheet = corner_sheet(tmp_path / "old", CURRENTS, device=device)
    log = sheet.main / "spec" / "bank_bias" / "ff_cold" / "command.log"
    # the format before the blocks were named
    old = "worst: 2.5011 V across xpkdet.xcpp in lo_pkdet, between xpkdet.gate_p and 0, in code 0, vctrl 0.20 V"
    log.write_text(log.read_text().replace(old, "worst: 2.5011 V across xpkdet.xcpp, between xpkdet.gate_p and 0"))
    with pytest.raises(RunError):
        datasheet.device_voltage(sheet)
    sheet = corner_sheet(tmp_path / "none", CURRENTS, device=device, drop=("bank_bias", "ff_cold", "worst:"))
    with pytest.raises(RunError):
        datasheet.device_voltage(sheet)
    # a row whose worst differs from the log's
    sheet = corner_sheet(tmp_path / "differs", CURRENTS, device=device)
    sheet.values["bodkin_lo"][3]["value"] = sheet.reports["bodkin_lo"]["figures"]["spec.max_device_v"] = 2.6
    with pytest.raises(RunError):
        datasheet.device_voltage(sheet)


def test_ports_name_lo_en():
    lines = datasheet.pins()
    assert "   * - lo_en" in lines
    assert lines.index("   * - lo_en") < lines.index("   * - buf_en")


def test_plot_caption_takes_the_enable(tmp_path):
    text = " ".join(datasheet.plots(corner_sheet(tmp_path, CURRENTS)))
    assert "internal enable (the later of buf_en and ready) at 110 ns" in text

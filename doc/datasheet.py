"""Writes doc/datasheet.rst from the run folders of a sign-off run and the sweeps' results files.

python3 -m doc.datasheet RUNFOLDER   (RUNFOLDER holds bodkin_lo, bodkin_lo_crossed and lo_core)
"""
import pathlib
import re
import subprocess
import sys
from decimal import ROUND_HALF_UP, Decimal

import gdstk

from benches.macro import LEAF_CELLS
from doc import runs
from doc.runs import RunError, figure

ROOT = runs.ROOT
DOC = ROOT / "doc"
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold")
BAND = (2.380, 2.5035)
MAIN, CROSSED, CORE = "bodkin_lo", "bodkin_lo_crossed", "lo_core"

# Results rows: label, configuration, rows, limit format, worst format. Rows named together are
# judged together, and their worst is the worst of all.
RESULTS = (
    ("Whole circuit works (tt, all corners, 8 mismatch samples)", MAIN,
     ("function_typ", "function", "function_mismatch"), "{:g}", "{:g}"),
    ("Start-up from a 20 ns supply ramp", MAIN, ("startup",), "{:g}", "{:.1f}"),
    ("Supply power", MAIN, ("power",), "{:g}", "{:.1f}"),
    ("Lowest frequency of any code", MAIN, ("band_low",), "{:.3f}", "{:.3f}"),
    ("Highest frequency of any code", MAIN, ("band_high",), "{:.4f}", "{:.3f}"),
    ("Least overlap of adjacent codes", MAIN, ("code_overlap",), "{:g}", "{:.1f}"),
    ("Phase noise at 1 MHz (estimate)", MAIN, ("phase_noise",), "{:g}", "{:.1f}"),
    ("Buffer output, worse band edge (fundamental)", MAIN, ("pout",), "{:g}", "{:+.2f}"),
    ("Buffer output, mismatch (fundamental, lo_top)", MAIN, ("pout_mismatch",), "{:g}", "{:+.2f}"),
    ("Buffer against VCO over 200 cycles", MAIN, ("lock_error",), "{:g}", "{:.1f}"),
    ("Lock time after buf_en", MAIN, ("lock_time",), "{:g}", "{:.1f}"),
    ("Pulling, load 100 to 50 ohm", MAIN, ("pulling",), "{:g}", "{:.3f}"),
    ("Peak-detector reading error, codes 0 and 7", MAIN, ("pd_error",), "{:g}", "{:.2f}"),
    ("Peak-detector error, 10 samples at ss_hot and at ff_cold", MAIN, ("pd_error_mismatch",), "{:g}", "{:.2f}"),
    ("Largest voltage across two terminals of a device of any block (project row)", MAIN, ("max_device_v",),
     "{:g}", "{:.4f}"),
    ("Supply current with lo_en low (project row)", MAIN, ("pd_current",), "{:g}", "{:.4f}"),
    ("Supply current with lo_en low, leakiest corner (signoff/bodkin_lo_crossed.toml)", CROSSED, ("pd_current",),
     "{:g}", "{:.4f}"),
    ("Wake from the later of ibias and lo_en, worse case (project row)", MAIN, ("wake",), "{:g}", "{:.1f}"),
    ("Buffer lock after its internal enable, wake runs (project row)", MAIN, ("wake_lock",), "{:g}", "{:.1f}"),
    ("Buffer output before its internal enable, below its locked level (project row)", MAIN, ("wake_quiet",),
     "{:g}", "{:.1f}"),
    ("Core alone into 100 ohm and 0.3 pF, code 3 (signoff/lo_core.toml)", CORE, ("core_pout",), "{:g}", "{:+.2f}"),
    ("Counter bench failures, unknown outputs after reset", MAIN, ("counter_bench", "counter_reset"), "{:g}", "{:g}"),
    ("Model frequency against vctrl at codes 0 and 7, five points 0.15 V apart around the steepest part, "
     "worst point", MAIN, ("model_agreement",), "{:g}", "{:.2f}"),
    ("Counter worst setup slack, slow and fast corners", MAIN, ("counter_setup_slack",), "{:g}", "{:.3f}"),
    ("Counter worst hold slack, slow and fast corners", MAIN, ("counter_hold_slack",), "{:g}", "{:.3f}"),
    ("Counter routing and DRC violations", MAIN, ("counter_route",), "{:g}", "{:g}"),
)

def number(form, value):
    """A figure in a format such as "{:+.2f}", rounded half away from zero as the logs print it.

    Python's own rounding works on the binary value, so 0.7835 would print as 0.783.
    """
    spec = re.fullmatch(r"\{:(\+?)\.(\d+)f\}", form)
    if not spec:
        return form.format(value)
    rounded = Decimal(repr(float(value))).quantize(Decimal(1).scaleb(-int(spec.group(2))), rounding=ROUND_HALF_UP)
    return format(rounded, f"{spec.group(1)}.{spec.group(2)}f")


# Figures at each corner: label, bench, how to read them from the bench's figures.
def _plain(name, form):
    return lambda figures, where: number(form, figure(figures, name, where))


def _locks(flag, frequency):
    def read(figures, where):
        locked = figure(figures, flag, where)
        if locked not in (0, 1):
            raise RunError(f"{where}: {flag} is {locked:g}")
        return f"{'yes' if locked else 'no'} ({number('{:.3f}', figure(figures, frequency, where))})"
    return read


def _harmonics(figures, where):
    second = number("{:.0f}", figure(figures, "h2_dbc", where))
    return f"{second} / {number('{:.1f}', figure(figures, 'h3_dbc', where))}"


def _lowest_bank_node(figures, where):
    names = [f"bank_{side}{bit}_min_v" for bit in range(3) for side in "pn"]
    return number("{:.2f}", min(figure(figures, name, where) for name in names))


def _device_voltage(block):
    """A block's largest device voltage, read from its line in bank_bias's log and checked."""
    def read(figures, where):
        blocks = runs.device_voltages(where)["blocks"]
        if block not in blocks:
            raise RunError(f"{where}: no line device_v_{block} = ...")
        return number("{:.3f}", blocks[block]["volts"])
    return read


PER_CORNER = (
    ("Phase-noise estimate at 1 MHz, dBc/Hz", "phase_noise", _plain("pn_1mhz_dbc", "{:.1f}")),
    ("Noise factor F (.noise)", "phase_noise", _plain("noise_factor", "{:.2f}")),
    ("Loaded Q at the worst code", "phase_noise", _plain("q_loaded", "{:.2f}")),
    ("VCO amplitude, V peak differential", "phase_noise", _plain("amplitude_v", "{:.3f}")),
    ("Flicker corner of the tail's current, kHz", "phase_noise", _plain("flicker_corner_khz", "{:.1f}")),
    ("Lowest node voltage at code 0, vctrl 0.2 V", "phase_noise", _plain("trough_v", "{:.3f}")),
    ("Buffer free-running frequency, GHz", "band_edges", _plain("f_free_ghz", "{:.3f}")),
    ("Buffer H2 / H3, dBc", "band_edges", _harmonics),
    ("Buffer output after the step to 50 ohm, dBm", "band_edges", _plain("pout_50_dbm", "{:.2f}")),
    ("Locks at code 7, vctrl vdd - 0.2 V (VCO, GHz)", "band_edges", _locks("locked_range_low", "range_low_vco_ghz")),
    ("Locks at code 0, vctrl 0.2 V (VCO, GHz)", "band_edges", _locks("locked_range_high", "range_high_vco_ghz")),
    ("VCO step at buffer enable, worse band edge, MHz", "band_edges", _plain("enable_step_mhz", "{:+.2f}")),
    ("Code step 7 to 0 with the buffer off, settling within 1 MHz, ns", "bank_bias",
     _plain("step_settle_ns", "{:.1f}")),
    ("Lowest bank node after the code step, V", "bank_bias", _lowest_bank_node),
    ("Largest bank transistor voltage, V", "bank_bias", _plain("bank_device_v", "{:.2f}")),
) + tuple((f"Largest device voltage, {block}, V", "bank_bias", _device_voltage(block)) for block in LEAF_CELLS) + (
    ("Supply power (lo_top), mW", "lo_top", _plain("power_mw", "{:.1f}")),
    ("Buffer's internal enable in lo_top (buf_en at 100 ns), ns", "lo_top", _plain("enable_ns", "{:.1f}")),
)

# power-down and wake figures at each corner
POWER_DOWN = (
    ("Supply current with lo_en low, uA", "power_down", _plain("pd_current_ua", "{:.4f}")),
    ("Wake after lo_en, ns", "wake", _plain("wake_lo_en_ns", "{:.1f}")),
    ("Wake after ibias, ns", "wake", _plain("wake_ibias_ns", "{:.1f}")),
    ("Ready after lo_en, ns", "wake", _plain("wake_lo_en_ready_ns", "{:.1f}")),
    ("Ready after ibias, ns", "wake", _plain("wake_ibias_ready_ns", "{:.1f}")),
    ("Buffer lock after ready, worse case, ns", "wake", _plain("wake_lock_ns", "{:.1f}")),
    ("Buffer output before ready, below its locked level, worse case, dB", "wake",
     _plain("wake_quiet_db", "{:.1f}")),
)


def list_table(header, rows, widths=None):
    """An RST list-table; every cell must be text, and an empty one is written as an empty cell."""
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append("   :widths: " + " ".join(str(width) for width in widths))
    lines.append("")
    for row in [header] + rows:
        if len(row) != len(header):
            raise RunError(f"table row {row} has {len(row)} cells, {len(header)} expected")
        for index, cell in enumerate(row):
            lines.append(("   * - " if index == 0 else "     - ") + str(cell))
    return lines + [""]


def heading(text, rule="-"):
    return [text, rule * len(text), ""]


def paragraph(*sentences):
    """Sentences joined and wrapped at 100 characters, never at the minus of "vdd - 0.2 V"."""
    words = [word.replace("\u00a0", " ") for word in " ".join(sentences).replace(" - ", "\u00a0-\u00a0").split(" ")
             if word]
    lines, line = [], ""
    for word in words:
        if line and len(line) + 1 + len(word) > 100:
            lines.append(line)
            line = word
        else:
            line = f"{line} {word}" if line else word
    if line:
        lines.append(line)
    return lines + [""]


def listing(items):
    """Words joined as in a sentence: a, b and c."""
    items = list(items)
    if not items:
        raise RunError("an empty list in a sentence")
    return items[0] if len(items) == 1 else ", ".join(items[:-1]) + " and " + items[-1]


def revision():
    found = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True, text=True)
    if found.returncode or not found.stdout.strip():
        raise RunError("git describe failed: " + found.stderr.strip())
    return found.stdout.strip()


class Sheet:
    """The runs that the datasheet reads, loaded once."""

    def __init__(self, folder):
        self.folder = pathlib.Path(folder)
        self.runs, self.reports, self.values, self.configurations = {}, {}, {}, {}
        for name in (MAIN, CROSSED, CORE):
            run = self.folder / name
            if not run.is_dir():
                raise RunError(f"no run folder {run}")
            self.runs[name] = run
            self.reports[name] = runs.report(run)
            if self.reports[name]["name"] != name:
                raise RunError(f"{run}/report.json is of {self.reports[name]['name']}, not {name}")
            self.values[name] = runs.values(run)
            self.configurations[name] = runs.configuration(name)
        self.main = self.runs[MAIN]
        self.corner_logs, self.sources = {}, {}

    def figures(self, bench, corner):
        """Figures of a bench's log at one corner, and the log's path."""
        key = (bench, corner)
        if key not in self.corner_logs:
            log = runs.bench_log(self.main, bench, corner)
            self.corner_logs[key] = runs.log_figures(log), log
        return self.corner_logs[key]

    def value(self, bench, corner, name):
        figures, where = self.figures(bench, corner)
        return figure(figures, name, where)

    def source(self, bench, corner, name=MAIN):
        """What a bench simulated at a corner of a run, from its cells file."""
        key = (name, bench, corner)
        if key not in self.sources:
            self.sources[key] = runs.source(self.runs[name], bench, corner)
        return self.sources[key]


# sections
def design():
    return heading("bodkin-lo datasheet", "=") + paragraph(
        "bodkin-lo is a 2.4 GHz local oscillator for SKY130. An NMOS cross-coupled LC VCO with a PMOS tail",
        "sets the frequency through a 3-bit MIM bank and MOS varactors. An injection-locked buffer, whose",
        "small injection pair sits on the VCO tank, drives the 100 ohm differential input of the mixer and",
        "PA driver. A clock input, a TSPC divide-by-64, a peak detector, a test mux and a frequency counter",
        "let a tester check the oscillator through one pad. lo_en powers the whole macro down.")


def provenance(sheet, described):
    main = sheet.reports[MAIN]
    lines = paragraph(
        f"Every figure on this page comes from the sign-off run ``signoff run signoff/{MAIN}.toml``",
        f"(signoff {main['version']}, verdict {main['verdict']}), unless a line says otherwise. In it lo_core,",
        "the drawn core, is simulated from its extracted netlist (capacitance only, parallel fingers merged),",
        "and the other blocks from their schematics. The source column says which, as each bench's cells",
        "file records it. The phase noise is a Leeson estimate, not a simulated spectrum.")
    changed = {}
    for name, report in sheet.reports.items():
        for path in runs.input_changes(report):
            changed.setdefault(path, []).append(name)
    if changed:
        match = "match the input hashes that the runs record, except " + listing(
            f"{path} (in {listing(names)})" for path, names in changed.items())
    else:
        match = "match every input hash that the runs record"
    lines += paragraph(
        "The run column names the configuration whose run made the figure, each in its folder of",
        f"``{sheet.folder}``. A run's report.json records signoff's version, the verdict and the hash of",
        f"each input file, but not the project's revision. This page was generated at revision {described},",
        f"and that working copy's files {match}.")
    return lines


def pins():
    rows = [
        ("vdd, vss", "supply", "1.62 to 1.98 V, -40 to 85 C"),
        ("ibias", "input", "100 uA from a source on vdd, sunk into the bias diode; the pin opens in power-down"),
        ("vctrl", "input", "varactor control, 0.2 V to vdd - 0.2 V; the frequency falls as vctrl rises"),
        ("code[2:0]", "input", "coarse bank code; code 0 is the highest band"),
        ("lo_en", "input", "macro enable, high is on; low powers every block down and keeps the buffer off"),
        ("buf_en", "input", "buffer enable, high is on; the buffer runs once lo_en and the internal ready are high"),
        ("lo_p, lo_n", "output", "buffer output, DC coupled, for 100 ohm in parallel with 0.3 pF differential"),
        ("div_out", "output", "VCO frequency / 64, CMOS"),
        ("tsel[1:0]", "input", "test pad source: 00 none (pad pulled low), 01 pd_out, 10 pd_ref, 11 div_out"),
        ("tpad", "output", "test pad, specified into 5 pF in parallel with 1 Mohm"),
        ("ref_clk, rst_n, cnt_start, gate_sel[1:0]", "input",
         "counter reference (up to 50 MHz), asynchronous reset, start, gate of 4, 16, 64 or 256 reference cycles"),
        ("count[15:0], cnt_done", "output",
         "divided-clock edges counted in the gate, saturating; 0 with cnt_done when the divided clock is absent"),
    ]
    return heading("Ports") + list_table(("Pin", "Direction", "Description"), [list(row) for row in rows])


def conditions(sheet):
    corners = sheet.configurations[MAIN]["corners"]
    names = [corner["name"] for corner in corners]
    if names != list(CORNERS):
        raise RunError(f"the sign-off corners are {names}, not {list(CORNERS)}")
    rows = []
    for corner in corners:
        passives = f"{corner['res']} resistors, {corner['cap']} capacitors" if "res" in corner else "typical"
        rows.append([corner["name"], corner["process"], f"{corner['vdd']:.2f} V", f"{corner['temp']} C", passives])
    lines = heading("Operating conditions") + paragraph(
        "The macro runs from 1.62 to 1.98 V and -40 to 85 C, with 100 uA into ibias, vctrl from 0.2 V to",
        "vdd - 0.2 V, the buffer loaded by 100 ohm in parallel with 0.3 pF differential and the test pad by",
        "5 pF in parallel with 1 Mohm. The counter's reference runs at up to 50 MHz. Every row is judged at",
        "the four corners below; slow transistors are paired with high passives and fast ones with low.")
    return lines + list_table(("Corner", "Transistors", "Supply", "Temperature", "Resistors and capacitors"), rows)


def unit_text(value_text, unit):
    if not unit:
        return value_text
    return f"{value_text}{unit}" if unit == "%" else f"{value_text} {unit}"


def result_row(sheet, label, name, row_names, limit_form, worst_form):
    """Label, limit, worst, corner, source and run of one results row."""
    configuration = sheet.configurations[name]
    rows = []
    for row_name in row_names:
        if row_name not in configuration["rows"]:
            raise RunError(f"signoff/{name}.toml has no row {row_name}")
        rows.append(configuration["rows"][row_name])
    senses = {runs.sense(row) for row in rows}
    limits = {row.get("max", row.get("min")) for row in rows}
    units = {row.get("unit", "") for row in rows}
    if len(senses) != 1 or len(limits) != 1 or len(units) != 1:
        raise RunError(f"rows {', '.join(row_names)} differ in limit or unit")
    sense, limit, unit = senses.pop(), limits.pop(), units.pop()
    benches = {row["figure"].split(".")[0] for row in rows}
    if len(benches) != 1:
        raise RunError(f"rows {', '.join(row_names)} come from more than one bench")
    bench = benches.pop()
    limit_text = unit_text(number(limit_form, limit), unit)
    # a pass count or a failure count reads as a bare number
    if unit or limit not in (0, 1):
        limit_text += " max" if sense == "max" else " min"

    report = sheet.reports[name]
    items = runs.check_items(report, "spec")
    figures, places, statuses = [], [], []
    for row in rows:
        value, where, found = runs.row_figure(report, sheet.values[name], row)
        if row["name"] not in items:
            raise RunError(f"report of {name} has no spec item {row['name']}")
        figures.append(value)
        places.append((where, found))
        statuses.append(items[row["name"]]["status"])
    index = figures.index(max(figures) if sense == "max" else min(figures))
    where, found = places[index]
    corners = {entry["where"].split(" sample")[0] for _, entries in places for entry in entries}
    if bench == "counter_flow":
        place = "slow, fast"
    elif "no_corners" in configuration["benches"].get(bench, {}):
        place = "RTL"
    elif len(row_names) > 1 and len(set(figures)) == 1 and len(corners) > 1:
        place = "all"
    else:
        place = where.replace(" sample ", ", sample ")
    worst = unit_text(number(worst_form, figures[index]), unit)
    if any(status != "pass" for status in statuses):
        worst += ", missed"
    if bench == "counter_rtl":
        origin = "Icarus"
    elif bench == "vco_model":
        origin = "model against extracted core"
    elif bench == "counter_flow":
        origin = "flow"
    else:
        origin = runs.source(sheet.runs[name], bench, where.replace(" ", "_"))
    return [label, limit_text, worst, place, origin, name]


def results(sheet):
    rows = [result_row(sheet, *entry) for entry in RESULTS]
    lines = heading("Results") + list_table(("Row", "Limit", "Worst", "Corner", "Source", "Run"), rows)

    report = sheet.reports[MAIN]
    stretch = sheet.configurations[MAIN]["rows"]["phase_noise_stretch"]
    value, where, _ = runs.row_figure(report, sheet.values[MAIN], stretch)
    met = "met" if value <= stretch["max"] else "missed"
    stretch_text = (f"The stretch row of {stretch['max']:g} dBc/Hz at {where} is {met} by the estimate"
                    f" ({number('{:.1f}', value)} dBc/Hz).")
    return lines + paragraph(stretch_text, *device_voltage(sheet))


def device_voltage(sheet):
    """Sentences on the device-voltage row: its margin, and the device, block and run of its worst."""
    device = sheet.configurations[MAIN]["rows"]["max_device_v"]
    value, where, _ = runs.row_figure(sheet.reports[MAIN], sheet.values[MAIN], device)
    log = sheet.figures("bank_bias", where)[1]
    worst = runs.device_voltages(log)["worst"]
    if abs(worst["volts"] - value) > 0.6e-4:
        raise RunError(f"{log}: the worst line's {worst['volts']:.4f} V differs from the row's {value:g} V")
    across = (f"{number('{:.4f}', value)} V across {worst['device']} in {worst['block']}, between"
              f" {worst['nodes'][0]} and {worst['nodes'][1]}, in bank_bias's run \"{worst['run']}\"")
    if value > device["max"]:
        margin = number("{:.1f}", (value - device["max"]) * 1e3)
        verdict = f"The device-voltage row is missed by {margin} mV at {where}, {across}."
    else:
        verdict = f"The device-voltage row is met at {where}, {across}."
    bank = max(sheet.value("bank_bias", corner, "bank_device_v") for corner in CORNERS)
    return [verdict, "The figures at each corner give each block's largest. The transistors on the bank nodes see"
                     f" at most {number('{:.2f}', bank)} V."]


def crossed(sheet):
    report = sheet.reports[CROSSED]
    configuration = sheet.configurations[CROSSED]
    corners = {corner["name"]: corner for corner in configuration["corners"]}
    items = runs.check_items(report, "spec")
    parts = []
    for name, words, form, unit in (("band_low", "band_low is", "{:.3f}", "GHz"),
                                    ("band_high", "band_high", "{:.3f}", "GHz"),
                                    ("code_overlap", "the least overlap", "{:.1f}", "MHz")):
        row = configuration["rows"][name]
        value, where, _ = runs.row_figure(report, sheet.values[CROSSED], row)
        if where not in corners:
            raise RunError(f"crossed corner {where} is not in signoff/{CROSSED}.toml")
        corner = corners[where]
        status = items[name]["status"]
        text = f"{words} {number(form, value)} {unit} at {corner['process']} with {corner['res']} passives, " \
               f"{corner['vdd']:.2f} V and {corner['temp']} C"
        parts.append(text + ("" if status == "pass" else ", missed"))
    verdict = "met" if all(items[name]["status"] == "pass" for name in ("band_low", "band_high", "code_overlap")) \
        else "not all met"
    return paragraph(
        f"At the crossed corners of signoff/{CROSSED}.toml (verdict {report['verdict']}) the band rows are",
        f"{verdict} on the {runs.source(sheet.runs[CROSSED], 'tuning', next(iter(corners)))}: {listing(parts)}.",
        "doc/crossed_corners.rst has every short bench at four crossed corners.")


def corner_table(sheet, entries):
    """A figure a row at the four corners, with its bench and what that bench simulated."""
    rows = []
    for label, bench, read in entries:
        cells = [label]
        for corner in CORNERS:
            figures, where = sheet.figures(bench, corner)
            cells.append(read(figures, where))
        sources = {sheet.source(bench, corner) for corner in CORNERS}
        if len(sources) != 1:
            raise RunError(f"{bench} simulated {listing(sorted(sources))} at different corners")
        rows.append(cells + [bench, sources.pop()])
    return list_table(("Figure",) + CORNERS + ("Bench", "Source"), rows)


def per_corner(sheet):
    lines = heading("Figures at each corner") + paragraph(
        f"These come from the same run ({MAIN}), from the log of each bench at each corner. The VCO figures of",
        "phase_noise are taken at the lowest-Q code (7), where the phase-noise estimate is made. The buffer",
        "figures of band_edges are the worse band edge. A block's largest device voltage is the largest over",
        "every run of bank_bias: codes 0 and 7 at both vctrl ends, the code step, the buffer enable and a",
        "power-down and wake of the whole macro.")
    lines += corner_table(sheet, PER_CORNER)

    lock_errors = [entry for entry in sheet.values[MAIN] if entry["row"] == "lock_error"]
    limit = sheet.configurations[MAIN]["rows"]["lock_error"]["max"]
    unlocked = sorted({entry["where"] for entry in lock_errors if entry["value"] > limit})
    sentences = ["The buffer locks at both band edges at every corner." if not unlocked else
                 f"The buffer does not lock at a band edge at {listing(unlocked)}."]
    low_free, high_free = [], []
    for corner in CORNERS:
        figures, where = sheet.figures("band_edges", corner)
        if not figure(figures, "locked_range_low", where):
            low_free.append(corner)
        if not figure(figures, "locked_range_high", where):
            high_free.append((corner, figure(figures, "range_high_vco_ghz", where)))
    if low_free or high_free:
        clauses = []
        if low_free:
            clauses.append(f"at code 7 with vctrl at vdd - 0.2 V it does not lock at {listing(low_free)}")
        if high_free:
            clauses.append(("nor " if low_free else "") + "at code 0 with vctrl at 0.2 V at "
                           + listing(f"{corner} ({number('{:.3f}', ghz)} GHz)" for corner, ghz in high_free))
        sentences.append("Beyond the band it may run free: " + ", ".join(clauses) +
                         ", so buf_en is kept low while a coarse search runs outside the band.")
    sentences += [
        "When the core was first extracted its buffer ran free 55 to 65 MHz lower than on the schematic,",
        "because its output nodes carry more wiring than the schematic's estimate (design notes).",
        "H2 comes from the drawn core's small asymmetry (lo_n carries about 4 fF more than lo_p).",
        "The tester reads the pad only after it has settled: switching the pad to pd_out pulls the VCO by",
        "about 0.6 MHz for 30 ns (measured at design)."]
    return lines + paragraph(*sentences)


def power_down(sheet):
    pad = ["lo_testmux forces its decoder to 00, so the pad is pulled low whatever tsel is."]
    lines = heading("Power-down and start-up") + paragraph(
        "lo_en high runs the macro, and buf_en then enables the buffer. lo_en low turns every block off.",
        "lo_bias opens the ibias pin with a transmission gate and holds pbias_vco and pbias_buf at vdd and",
        "nbias at vss, so both tails and the detector's sinks stop. A header in lo_core opens the bank-node",
        "dividers. The clock input and its dummy each sit under a header, the divider under the clock input's,",
        "and their nodes are clamped low so that none floats over a long power-down.", *pad)

    currents = {corner: sheet.value("power_down", corner, "pd_current_ua") for corner in CORNERS}
    top = max(currents, key=currents.get)
    row = sheet.configurations[CROSSED]["rows"]["pd_current"]
    leak, where, _ = runs.row_figure(sheet.reports[CROSSED], sheet.values[CROSSED], row)
    corners = {corner["name"]: corner for corner in sheet.configurations[CROSSED]["corners"]}
    if where not in corners:
        raise RunError(f"crossed corner {where} is not in signoff/{CROSSED}.toml")
    corner = corners[where]
    lines += paragraph(
        "The bias source sees an open pin in power-down, so its current collapses instead of being sunk. The",
        "benches feed ibias from a PMOS mirror on the macro's own supply, so whatever still leaks through the",
        "switch counts in the supply current with lo_en low. That current is at most",
        f"{number('{:.4f}', currents[top])} uA at {top} in {MAIN} ({sheet.source('power_down', top)}) and",
        f"{number('{:.4f}', leak)} uA at {corner['process']} with {corner['res']} passives, {corner['vdd']:.2f} V and",
        f"{corner['temp']} C in {CROSSED} ({sheet.source('power_down', where, CROSSED)}), both from power_down.")

    readies = [sheet.value("wake", corner, f"wake_{case}_ready_ns")
               for corner in CORNERS for case in ("lo_en", "ibias")]
    lines += paragraph(
        "Once the supply is up, ibias and lo_en may arrive in any order. lo_bias senses a tenth of the ibias",
        "current and forms bias_on from it and lo_en, so bias_on rises with the later of the two. bias_on closes",
        "the bypass of pbias_vco's filter and starts the ready timer, and ready opens the bypass again. The",
        "buffer's internal enable is buf_en and lo_en and ready, so the buffer turns on only once the VCO runs,",
        "whether buf_en rose before or after. A power-down empties the timer, so every wake starts it from zero.",
        f"In the wake runs ready rises {number('{:.0f}', min(readies))} to {number('{:.0f}', max(readies))} ns after",
        "the arrival. A supply that arrives last and ramps more slowly than the ready timer fails the wake",
        "figure. The sense then fires partway up the ramp, ready opens the bypass before the tail's bias has",
        "settled, and the VCO reaches its amplitude only as the pbias_vco filter settles, microseconds later.")

    lines += paragraph(
        "The wake bench runs two cases with buf_en high, code 3 and vctrl at vdd/2: lo_en rising with ibias",
        "present, and ibias arriving with lo_en already high, which stands for ibias arriving 2 us or more after",
        "the supply. Wake is the time from the arrival until the VCO's amplitude stays within 5% and its",
        "frequency within 1 MHz of their final values. The buffer's lock and its output before ready are read",
        "from ready, its internal enable in these runs. The power_down bench reads the supply current over the",
        "last microsecond of 5 us with lo_en low, tsel 11 and every code bit on. The table comes from the run",
        f"of {MAIN}.")
    return lines + corner_table(sheet, POWER_DOWN)


def lock_range(sheet):
    path = DOC / "lock_range.csv"
    generated, rows = runs.lock_range(path)
    spans = runs.lock_spans(rows, BAND)
    if list(spans) != list(CORNERS):
        raise RunError(f"{path} holds corners {list(spans)}, not {list(CORNERS)}")
    table = []
    for corner, span in spans.items():
        if span["lowest"] is None:
            table.append([corner, "none", "none", "none", "no", f"0 of {span['points']}"])
            continue
        around = f"{span['span'][0]:.3f} to {span['span'][1]:.3f}" if span["span"] else "none"
        table.append([corner, f"{span['lowest']:.3f}", f"{span['highest']:.3f}", around,
                      "yes" if span["inside"] else "no", f"{span['locked']} of {span['points']}"])
    codes = sorted({int(row["code"]) for row in rows})
    levels = sorted({row["vctrl_v"] for row in rows if row["corner"] == "tt"})
    lines = heading("Lock range") + paragraph(
        f"doc/lock_range.csv holds the buffer's lock at codes {codes[0]} to {codes[-1]}, each at {len(levels)} vctrl",
        "points from 0.2 V to vdd - 0.2 V, with the buffer enabled at 20 ns. A point is locked when the buffer's",
        "frequency is within the lock_error row's limit of the VCO's over 200 VCO cycles from 40 ns after",
        f"enable, as that row judges a band edge. The file was generated by ``{generated['command']}`` at",
        f"revision {generated['revision']} on {generated['date']}, on the extracted core. The span around",
        "the band is the run of locked points, in order of VCO frequency over every code, that holds the",
        "band's middle; the band (2.380 to 2.5035 GHz) is inside when that span reaches both its edges.")
    lines += list_table(("Corner", "Lowest locked, GHz", "Highest locked, GHz", "Span around the band, GHz",
                         "Band inside", "Points locked"), table)
    gaps = []
    for corner, span in spans.items():
        if span["lowest"] is None:
            continue
        inner = sorted(row["vco_ghz"] for row in rows if row["corner"] == corner and not row["locked"]
                       and span["lowest"] < row["vco_ghz"] < span["highest"])
        if inner:
            gaps.append(f"at {corner} it fails to lock at {listing(f'{ghz:.3f}' for ghz in inner)} GHz")
    in_band = [row for row in rows if not row["locked"] and BAND[0] <= row["vco_ghz"] <= BAND[1]]
    if gaps and in_band:
        raise RunError(f"{path}: unlocked points inside the band, which the text does not describe")
    if gaps:
        lines += paragraph("Some points between the lowest and highest locked frequency do not lock: "
                           + "; ".join(gaps) + ". Each point is one run, and why these points do not lock",
                           "while points on either side do has not been examined. None of them lies in the band.")
    return lines


def harmonics(sheet):
    rows = []
    for corner in CORNERS:
        figures, where = sheet.figures("band_edges", corner)
        rows.append([corner] + [number("{:.1f}", figure(figures, f"edge_{edge}_{name}", where))
                                for edge in ("low", "high") for name in ("h2_dbc", "h3_dbc")])
    figures, where = sheet.figures("lo_top", "tt")
    lines = heading("Output harmonics") + paragraph(
        "H2 and H3 of the buffer's differential output against its fundamental, in dBc, at the band edges",
        "of band_edges. The buffer's tank has a Q near 1, so H3 passes at about -20 dBc. In lo_top at tt",
        f"they are {number('{:.1f}', figure(figures, 'h2_dbc', where))} and"
        f" {number('{:.1f}', figure(figures, 'h3_dbc', where))} dBc.")
    return lines + list_table(("Corner", "H2, low edge", "H3, low edge", "H2, high edge", "H3, high edge"), rows)


def detector(sheet):
    gains = set()
    for corner in CORNERS:
        figures, where = sheet.figures("peak_detector", corner)
        gains.add(figure(figures, "g_pd", where))
    if len(gains) != 1:
        raise RunError(f"peak_detector prints gains {sorted(gains)} across the corners")
    gain = gains.pop()
    path = DOC / "detector_codes.csv"
    generated, rows = runs.detector_codes(path)
    table = []
    for corner in CORNERS:
        points = [row for row in rows if row["corner"] == corner]
        if len(points) != 8:
            raise RunError(f"{path} holds {len(points)} codes at {corner}, 8 expected")
        worst_row = max(points, key=lambda row: abs(row["error_pct"]))
        table.append([corner, f"{min(row['a_tank_v'] for row in points):.3f} to "
                              f"{max(row['a_tank_v'] for row in points):.3f}",
                      f"{worst_row['error_pct']:+.2f}", f"{int(worst_row['code'])}",
                      f"{max(row['settle_pts'] for row in points):.3f}"])
    lines = heading("Peak detector") + paragraph(
        "The detector holds the tank's peak on pd_out and its trough, shifted by a replica, on pd_ref.",
        f"The tester reads A = 2 (pd_out - pd_ref) / G_pd with G_pd = {gain:g}, chosen once at design and",
        "printed by every peak_detector run. It reads pd_out at tsel 01 and pd_ref at tsel 10, each reached",
        "from 00, once the pad has settled.",
        f"doc/detector_codes.csv has the reading at every code with vctrl at vdd/2 (generated by",
        f"``{generated['command']}`` at revision {generated['revision']} on {generated['date']}); the table gives",
        "the span of tank amplitude over the codes and the worst reading error.")
    return lines + list_table(("Corner", "Tank amplitude, V peak differential", "Worst error, %", "At code",
                               "Settling, points"), table)


def counter(sheet):
    text = (ROOT / "rtl" / "lo_fcount.sv").read_text()
    ports = runs.ports(text)
    lengths = runs.gate_lengths(text)
    timeout = runs.timeout_cycles(text)
    described = {
        "ref_clk": "reference clock, up to 50 MHz",
        "rst_n": "asynchronous reset, low active, released synchronously in each domain",
        "cnt_start": "a rising edge, seen through a synchroniser, starts a measurement",
        "gate_sel": "gate length, sampled while the gate runs",
        "div_clk": "divided VCO clock (div_out)",
        "count": "divided-clock rising edges in the gate, saturating at 65535; 0 after a timeout",
        "cnt_done": "high once count holds a measurement, until the next start",
    }
    rows = []
    for direction, width, name in ports:
        if name not in described:
            raise RunError(f"lo_fcount has a port {name} that the datasheet does not describe")
        rows.append([f"{name}[{width - 1}:0]" if width > 1 else name, direction, described[name]])
    lines = heading("Frequency counter") + paragraph(
        "lo_fcount counts the divided clock's rising edges over a gate of reference cycles. cnt_start opens",
        "the gate in the reference domain; it crosses into the divided-clock domain through a two-flop",
        "synchroniser. When it closes the divided domain freezes its count and returns an acknowledge, and the",
        "reference domain copies the count into its register and raises cnt_done, so count is stable whenever",
        f"cnt_done is high. With no divided clock no acknowledge returns, and after {timeout} reference cycles",
        "cnt_done rises with count at 0. A new cnt_start clears cnt_done. The VCO frequency is",
        "64 f_ref count / N for a gate of N reference cycles.")
    lines += list_table(("Port", "Direction", "Description"), rows)
    lines += list_table(("gate_sel", "Gate, reference cycles"),
                        [[f"{code:02b}", str(lengths[code])] for code in sorted(lengths)])
    flow = runs.counter_flow(sheet.main)
    lines += paragraph("The counter's flow (counter_flow: the stock OpenROAD flow on sky130hd, slow and fast Liberty,",
                       "both clocks at 50 MHz, 5% derate) gives these figures. The power is the flow's estimate at its",
                       "default switching activity, not a simulation.")
    rows = [["Worst setup slack, slow and fast", f"{flow['setup_slack_ns']:.2f} ns"],
            ["Worst hold slack, slow and fast", f"{flow['hold_slack_ns']:.2f} ns"],
            ["Routing DRC and antenna violations", f"{flow['violations']:g}"],
            ["Power, slow and fast corner", f"{flow['power_slow_mw']:.2f} and {flow['power_fast_mw']:.2f} mW"],
            ["Standard cells, without fill and taps", f"{flow['cells']:g}"],
            ["Core area", f"{flow['core_area_um2']:,.0f} um2"]]
    return lines + list_table(("Flow figure", "Value"), rows)


# parameters of the model that do not change with code, with their labels
MODEL_SHARED = (
    ("l_nh", "Inductance L, nH"),
    ("rs_ohm", "Series loss of each half, ohm"),
    ("gm_ms", "Pair law's gm at rest, mS"),
    ("kp_ma_per_v2", "Pair law's k, mA/V2"),
    ("alpha", "Pair law's drain factor alpha"),
    ("lambda_per_v", "Pair law's lambda, 1/V"),
    ("theta_per_v", "Pair law's theta, 1/V"),
    ("vs_mv", "Pair law's subthreshold slope voltage, mV"),
    ("cmin_ff", "Varactor C below the step, fF"),
    ("cstep_ff", "Varactor C step, fF"),
    ("vstep_v", "Varactor step voltage (gate to well), V"),
    ("vwidth_v", "Varactor step width, V"),
    ("rlow_ohm", "Varactor series R below the step, ohm"),
    ("rhigh_ohm", "Varactor series R above the step, ohm"),
    ("rpeak_ohm", "Varactor series R peak at the step, ohm"),
)

# parameters of each code, with their labels
MODEL_CODES = (
    ("cfix{}_ff", "Fixed capacitance, differential, fF"),
    ("level{}_v", "Oscillating tank level, V"),
    ("itail{}_ma", "Tail current, mA"),
)


def model(sheet):
    table = runs.model_parameters(sheet.main, CORNERS)
    lines = heading("Model")
    lines += paragraph(
        "model/lo_vco.va is a differential tank: two inductor halves with their series loss to a centre tap fed",
        "by the tail current, a fixed capacitance and loss for each code, a capacitance and loss from each node to",
        "ground, each varactor's charge law (a tanh step in C) behind its series resistance, and the pair as two",
        "devices with a drain-current law. The vco_model bench takes every parameter from block runs at the",
        "run's corner: the inductor's AC impedance, the varactor's C-V, a DC sweep of the pair device, a sine",
        "drive of the core at each code's level and swing, and the level and amplitude of short transistor",
        "transients. None is fitted to the frequency curve it is compared with. The model is compared with the",
        "transistors at codes 0 and 7, at five vctrl points 0.15 V apart around the steepest part of each curve.",
        "The rest of the curves is not compared. The tables give the main parameters at each corner; each run's",
        "log has the rest.")
    missing = [name for name, _ in MODEL_SHARED if name not in table[CORNERS[0]]]
    missing += [form.format(code) for form, _ in MODEL_CODES for code in range(8)
                if form.format(code) not in table[CORNERS[0]]]
    if missing:
        raise RunError(f"vco_model prints no {', '.join(missing)}")
    lines += list_table(("Parameter",) + CORNERS,
                        [[label] + [f"{table[corner][name]:.4g}" for corner in CORNERS]
                         for name, label in MODEL_SHARED])
    for form, label in MODEL_CODES:
        lines += paragraph(f"{label}, by code:")
        lines += list_table(("Code",) + CORNERS,
                            [[str(code)] + [f"{table[corner][form.format(code)]:.4g}" for corner in CORNERS]
                             for code in range(8)])
    return lines


VERBS = {"pass": "passes", "fail": "fails", "open": "is open"}


def layout(sheet):
    gds = sheet.runs[CORE] / "drc" / "checked.gds"
    if not gds.exists():
        raise RunError(f"no {gds}")
    cells = gdstk.read_gds(str(gds)).top_level()
    if len(cells) != 1:
        raise RunError(f"{gds} has {len(cells)} top cells")
    (left, bottom), (right, top) = cells[0].bounding_box()
    report = sheet.reports[CORE]
    lvs = runs.check_items(report, "lvs")
    pex = runs.check_items(report, "pex")
    drc = runs.check_items(report, "drc")
    if "lo_core" not in lvs or "lo_core" not in pex:
        raise RunError("lo_core's report has no LVS or extraction item")
    open_items = [f"{name} ({item['text'].split(':')[0]})" for name, item in drc.items() if item["status"] != "pass"]
    sentences = [
        "lo_core is drawn by layout/lo_core.py from the sizes in its schematic,"
        f" {right - left:.1f} by {top - bottom:.1f} um.",
        "The VCO pair, injection pair, buffer pair and the two varactor halves are common-centroid, every",
        "transistor row ends in dummies tied to its supply, and the ports sit on metal 3 at the top and",
        f"bottom edges. In the run of signoff/{CORE}.toml (verdict {report['verdict']})",
        f"LVS {VERBS[lvs['lo_core']['status']]}",
        f"({lvs['lo_core']['text']}) and the extraction {VERBS[pex['lo_core']['status']]}"
        f" ({pex['lo_core']['text'].split(' in ')[0]}).",
    ]
    if open_items:
        sentences.append(f"DRC is open on {listing(open_items)}: Magic's full rules flag licon.16 on every varactor"
                         " gate, as they also do on Magic's own varactor cell, while the kit's KLayout deck is clean.")
    else:
        sentences.append("DRC is clean.")
    lines = heading("Layout") + paragraph(*sentences) + [".. image:: lo_core_layout.png", ""]
    if not (DOC / "lo_core_layout.png").exists():
        raise RunError("no doc/lo_core_layout.png")
    if not (DOC / "counter_layout.png").exists():
        raise RunError("no doc/counter_layout.png")
    lines += paragraph("The counter after the stock flow, drawn by doc/counter_plot.py from its routed GDS:")
    return lines + [".. image:: counter_layout.png", ""]


PLOTS = (
    ("lo_top_tt.png", "The whole circuit at tt: start-up from the supply ramp on seeded noise, buf_en at 100 ns, the "
                      "buffer's internal enable (the later of buf_en and ready) at {enable} ns, the pad switched to "
                      "div_out at 150 ns and the counter read at 365 ns."),
    ("lock_tt.png", "The lock after the buffer's internal enable in lo_top at tt: the swings, and where each buffer "
                    "edge falls in the VCO's cycle, against its final place."),
    ("tuning.png", "The range of each code from vctrl 0.2 V to vdd - 0.2 V at the four corners, against the band."),
    ("frequency_vctrl.png", "Frequency against vctrl for every code at each corner, from doc/lock_range.csv "
                            "(transistors, buffer locked or not) and from the vco_model bench where it has run."),
    ("detector_codes.png", "The detector's reading against the tank amplitude at every code and corner, from "
                           "doc/detector_codes.csv."),
)


def plots(sheet):
    lines = heading("Plots") + paragraph(
        f"``python3 -m doc.plots {sheet.folder}`` makes these plots from the run folders of a sign-off run and the",
        "sweeps' results files; the committed ones come from the runs named above.")
    enable = number("{:.0f}", sheet.value("lo_top", "tt", "enable_ns"))
    for name, caption in PLOTS:
        if not (DOC / name).exists():
            raise RunError(f"no doc/{name}; run doc.plots first")
        lines += [f".. image:: {name}", ""] + paragraph(caption.format(enable=enable))
    return lines


def datasheet(folder, described):
    sheet = Sheet(folder)
    lines = [f".. generated by `python3 -m doc.datasheet {folder}` at revision {described}; edit doc/datasheet.py,"
             " not this file", ""]
    lines += design() + provenance(sheet, described) + pins() + conditions(sheet) + results(sheet)
    lines += crossed(sheet) + per_corner(sheet) + power_down(sheet) + lock_range(sheet) + harmonics(sheet)
    lines += detector(sheet)
    lines += counter(sheet) + model(sheet) + layout(sheet) + plots(sheet)
    while lines and not lines[-1]:
        lines.pop()
    return "\n".join(lines) + "\n"


def main():
    if len(sys.argv) != 2:
        print("usage: python3 -m doc.datasheet RUNFOLDER", file=sys.stderr)
        return 2
    try:
        text = datasheet(pathlib.Path(sys.argv[1]), revision())
    except (RunError, KeyError, OSError) as error:
        print(f"datasheet not written: {error}", file=sys.stderr)
        return 1
    (DOC / "datasheet.rst").write_text(text)
    print(f"wrote {DOC / 'datasheet.rst'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

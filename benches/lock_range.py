"""Buffer lock across the whole tuned range, and the detector reading at every code, at the locked corners.

python3 -m benches.lock_range        writes build/lock_range/lock_range.toml, runs `signoff sim` for
                                     each bench and corner, then doc/lock_range.csv and
                                     doc/detector_codes.csv
python3 -m benches.lock_range sweep  the lock bench, as signoff runs it at one corner
python3 -m benches.lock_range codes  the detector bench, as signoff runs it at one corner

A lock point is judged as the lock_error row judges a band edge: the buffer enabled at 20 ns, then
its frequency against the VCO's over 200 VCO cycles from 40 ns later, within the row's limit.
"""
import argparse
import concurrent.futures
import csv
import datetime
import io
import os
import pathlib
import re
import subprocess
import sys
import time
import tomllib

import numpy

from benches import band_edges, ngspice
from benches.crossed_corners import simulate, table, value
from benches.macro import NODESET
from benches.ngspice import SimulationError
from benches.peak_detector_post import G_PD, read_pair
from measure.detector import settle_points
from measure.waveform import (MeasurementError, frequency, line_power, read_wrdata,
                              whole_cycles)

ROOT = pathlib.Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "lock_range"
DOC = ROOT / "doc"
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold")
CODES = tuple(range(8))
POINTS = 6
BAND = (2.380, 2.5035)

# lock runs, timed as band_edges' lock runs
ENABLE = band_edges.ENABLE
SETTLE = band_edges.SETTLE
CYCLES = band_edges.CYCLES
# room for 200 cycles of a buffer running free down to 1.95 GHz
STOP = ENABLE + SETTLE + CYCLES / 1.95e9 + 2e-9
LOCK_CELLS = band_edges.LEAF_CELLS

# detector runs: one deck a corner, codes 0 to 7 in turn with vctrl at vdd/2
DETECTOR_CELLS = ("lo_core", "lo_tank", "lo_bias", "lo_clkin", "lo_pkdet", "lo_testmux")
FIRST_SEGMENT = 40e-9
SEGMENT = 214e-9
# Select and reading times after each code step, as the peak_detector bench has them for code 7:
# 01 from 00 at 17 ns, pd_out read over 112 to 122 ns, 00 at 122 ns and 10 at 123 ns, pd_ref read
# over 208 to 213 ns, and 00 again 1 ns before the next code step.
SELECT_OUT = 17e-9
READ_OUT = (112e-9, 122e-9)
SELECT_REF = 123e-9
READ_REF = (208e-9, 213e-9)
DETECTOR_STEP = "20p"

LOCK_FIELDS = ("corner", "code", "vctrl_v", "vco_ghz", "buffer_ghz", "error_khz", "locked", "pout_dbm")
# the last line that each bench prints when every point has run
SUMMARY = {"lock_range": "locked_points", "detector_codes": "settle_pts"}
DETECTOR_FIELDS = ("corner", "code", "a_tank_v", "a_read_v", "pd_out_v", "pd_ref_v", "error_pct", "settle_pts")


def lock_limit_khz():
    """The lock_error row's limit, from the specification's limits file."""
    limits = tomllib.loads((ROOT / "signoff" / "bodkin_lo.limits.toml").read_text())
    for row in limits.get("spec", []):
        if row["name"] == "lock_error":
            return float(row["max"])
    raise MeasurementError("the limits file has no lock_error row")


# lock bench
def point_figures(waves, vdd, limit_khz):
    """VCO and buffer frequency, lock and output power of one point, as the lock_error row judges them."""
    time_s, tank, output, enable = band_edges.enabled_run(waves, vdd)
    start = enable + SETTLE
    _, _, vco = whole_cycles(time_s, tank, start, CYCLES)
    buffer = frequency(time_s, output, start, CYCLES)
    error_khz = abs(buffer - vco) / 1e3
    return {
        "vco_ghz": vco / 1e9,
        "buffer_ghz": buffer / 1e9,
        "error_khz": error_khz,
        "locked": int(error_khz <= limit_khz),
        "pout_dbm": line_power(time_s, output, tank, start, CYCLES, band_edges.LOAD)[0],
    }


def lock_point(folder, code, vctrl, vdd, limit_khz):
    netlist, _ = ngspice.signoff_netlist(LOCK_CELLS)
    enable = f"pwl(0 0 {ENABLE:g} 0 {ENABLE + 100e-12:g} {{vdd}})"
    body = band_edges.circuit(code, f"{vctrl:.4f}", enable, "0")
    name = f"code{code}_vctrl{vctrl:.3f}"
    saves = ["v(vco_p)", "v(vco_n)", "v(lo_p)", "v(lo_n)", "v(buf_en)"]
    waves = ngspice.transient(folder, "lock_range", name, netlist, body, saves, STOP,
                              f"{band_edges.MAX_STEP:.3g}")
    try:
        return point_figures(waves, vdd, limit_khz)
    finally:
        # waveforms of a point are not kept: 200 points would fill the disc
        (pathlib.Path(folder) / f"{name}.txt").unlink(missing_ok=True)


def locked_span(points):
    """Lowest and highest locked VCO frequency in GHz, or None when no point locks."""
    locked = [point["vco_ghz"] for point in points if point["locked"]]
    if not locked:
        return None
    return min(locked), max(locked)


def levels(vdd, count):
    return numpy.linspace(0.2, vdd - 0.2, count)


def sweep(codes, count):
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)
    ngspice.prepare(folder)
    vdd = float(os.environ["SIGNOFF_VDD"])
    limit = lock_limit_khz()
    rows, failures = [], []
    for code in codes:
        for vctrl in levels(vdd, count):
            try:
                figures = lock_point(folder, code, vctrl, vdd, limit)
            except (SimulationError, MeasurementError) as error:
                # the other points still run, so that one bad point costs one rerun
                failures.append(f"code {code}, vctrl {vctrl:.3f} V: {error}")
                print(f"point code={code} vctrl={vctrl:.4f} failed: {error}", flush=True)
                continue
            rows.append(dict(code=code, vctrl_v=vctrl, **figures))
            print(f"point code={code} vctrl={vctrl:.4f} vco_ghz={figures['vco_ghz']:.5f} "
                  f"buffer_ghz={figures['buffer_ghz']:.5f} error_khz={figures['error_khz']:.3f} "
                  f"locked={figures['locked']} pout_dbm={figures['pout_dbm']:.3f}", flush=True)
    with open(folder / "points.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=LOCK_FIELDS[1:])
        writer.writeheader()
        for row in rows:
            writer.writerow({key: f"{row[key]:.6g}" for key in LOCK_FIELDS[1:]})
    if failures:
        print("lock_range failed at " + "; ".join(failures), file=sys.stderr)
        return 1
    span = locked_span(rows)
    print(f"points = {len(rows)}")
    print(f"locked_points = {sum(row['locked'] for row in rows)}")
    if span:
        print(f"lowest_locked_ghz = {span[0]:.5f}")
        print(f"highest_locked_ghz = {span[1]:.5f}")
    return 0


# detector bench
def detector_deck(header, netlist, codes):
    """One run over codes in turn, with the peak_detector bench's pad, mux and select timing."""
    steps = [FIRST_SEGMENT + index * SEGMENT for index in range(len(codes))]
    stop = steps[-1] + READ_REF[1]
    bit_sources = []
    for bit in range(3):
        points = [f"0 {{{(codes[0] >> bit) & 1}*vdd}}"]
        for index in range(1, len(codes)):
            before, after = (codes[index - 1] >> bit) & 1, (codes[index] >> bit) & 1
            points.append(f"{steps[index] * 1e9:.1f}n {{{before}*vdd}} {steps[index] * 1e9 + 0.2:.1f}n {{{after}*vdd}}")
        bit_sources += [f"vcode{bit} code{bit}_src 0 pwl(" + " ".join(points) + ")",
                        f"rcode{bit} code{bit}_src code{bit} 1k"]
    select0, select1 = ["0 0"], ["0 0"]
    for step in steps:
        ns = step * 1e9
        on_out, off_out, on_ref = ns + SELECT_OUT * 1e9, ns + READ_OUT[1] * 1e9, ns + SELECT_REF * 1e9
        off_ref = ns + SEGMENT * 1e9 - 1
        select0.append(f"{on_out:.1f}n 0 {on_out + 0.2:.1f}n {{vdd}} {off_out:.1f}n {{vdd}} {off_out + 0.2:.1f}n 0")
        select1.append(f"{on_ref:.1f}n 0 {on_ref + 0.2:.1f}n {{vdd}} {off_ref:.1f}n {{vdd}} {off_ref + 0.2:.1f}n 0")
    code_lines = "\n".join(bit_sources)
    return f"""* detector_codes: detector reading at the test pad at codes {', '.join(map(str, codes))}
.include {header}
.include {netlist}
.include {ROOT / 'cells' / 'lo_rf.spice'}
{chr(10).join(NODESET)}
vsup vdd 0 {{vdd}}
iib vdd ibias 100u
vctrl vctrl_src 0 {{vdd/2}}
rctrl vctrl_src vctrl 10
{code_lines}
ren vdd buf_en 100
rlo_en vdd lo_en 100
ikick vco_p vco_n pwl(0 0 1n 0 1.1n 1m 1.3n 1m 1.4n 0)
xbias vdd 0 ibias lo_en lo_en_b pbias_vco pbias_buf nbias ready lo_bias
xrf vdd 0 vctrl code0 code1 code2 buf_en lo_en lo_en_b ready pbias_vco pbias_buf vco_p vco_n vco_ct lo_p lo_n lo_rf
rload lo_p lo_n 100
cload lo_p lo_n 0.3p
* clock inputs loaded by a divider stage's clock charge, as in the peak_detector bench
xclkin vdd 0 lo_en_b vco_p clk clock_supply lo_clkin
xclkin_dummy vdd 0 lo_en_b vco_n clk_dummy dummy_supply lo_clkin
cclock_load clk 0 7f
cdummy_load clk_dummy 0 7f
vdiv div_src 0 pulse(0 {{vdd}} 3n 0.3n 0.3n 12.2n 25n)
rdiv div_src div_out 100
xpkdet vdd 0 vco_p vco_n vco_ct nbias lo_en lo_en_b pd_out pd_ref lo_pkdet
xmux vdd 0 lo_en tsel0 tsel1 pd_out pd_ref div_out tpad lo_testmux
cpad tpad 0 5p
rpad tpad 0 1meg
vtsel0 tsel0_src 0 pwl({' '.join(select0)})
vtsel1 tsel1_src 0 pwl({' '.join(select1)})
rtsel0 tsel0_src tsel0 100
rtsel1 tsel1_src tsel1 100
.control
set wr_vecnames
set wr_singlescale
* wrdata's default 9 digits repeat a time where the steps shrink at a breakpoint late in the run
set numdgt=12
save v(vco_p) v(vco_n) v(tpad)
tran {DETECTOR_STEP} {stop * 1e9:.1f}n 0 {DETECTOR_STEP}
wrdata detector_codes.txt v(vco_p) v(vco_n) v(tpad)
.endc
.end
"""


def detector_figures(data, codes):
    """Reading, tank amplitude, levels and error at each code, from one run."""
    time_s = data["time"]
    if time_s[-1] < FIRST_SEGMENT + (len(codes) - 1) * SEGMENT + READ_REF[1]:
        raise MeasurementError(f"the run stops at {time_s[-1]:g} s, before the last reading")
    tank = data["v(vco_p)"] - data["v(vco_n)"]
    pad = data["v(tpad)"]
    rows = []
    for index, code in enumerate(codes):
        step = FIRST_SEGMENT + index * SEGMENT
        out = (step + READ_OUT[0], step + READ_OUT[1])
        ref = (step + READ_REF[0], step + READ_REF[1])
        signed, a_read, a_tank, pd_out, pd_ref = read_pair(time_s, pad, tank, (out, ref))
        middle = 0.5 * (out[0] + out[1])
        halves = [read_pair(time_s, pad, tank, (window, ref))[0] for window in ((out[0], middle), (middle, out[1]))]
        rows.append({"code": code, "a_tank_v": a_tank, "a_read_v": a_read, "pd_out_v": pd_out, "pd_ref_v": pd_ref,
                     "error_pct": signed, "settle_pts": settle_points(*halves)})
    return rows


def detector(codes):
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)
    ngspice.prepare(folder)
    netlist, _ = ngspice.signoff_netlist(DETECTOR_CELLS)
    try:
        output = folder / "detector_codes.txt"
        output.unlink(missing_ok=True)
        ngspice.run(folder, "detector_codes", detector_deck(os.environ["SIGNOFF_HEADER"], netlist, codes))
        rows = detector_figures(read_wrdata(output), codes)
    except (SimulationError, MeasurementError) as error:
        print(f"detector_codes: {error}", file=sys.stderr)
        return 1
    with open(folder / "codes.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=DETECTOR_FIELDS[1:])
        writer.writeheader()
        for row in rows:
            writer.writerow({key: f"{row[key]:.6g}" for key in DETECTOR_FIELDS[1:]})
    for row in rows:
        print(f"code {row['code']}: a_tank {row['a_tank_v']:.4f} V, a_read {row['a_read_v']:.4f} V, "
              f"error {row['error_pct']:+.3f} %, settle {row['settle_pts']:.3f} points")
    print(f"g_pd = {G_PD}")
    print(f"error_pct = {max(abs(row['error_pct']) for row in rows):.3f}")
    print(f"settle_pts = {max(row['settle_pts'] for row in rows):.3f}")
    return 0


# the make target
def configuration(codes, count):
    """The sweep's configuration: the locked corners and the project's cells, with the two benches."""
    project = tomllib.loads((ROOT / "signoff" / "bodkin_lo.toml").read_text())
    limits = tomllib.loads((ROOT / "signoff" / "bodkin_lo.limits.toml").read_text())
    corners = [corner for corner in limits["corner"] if corner["name"] in CORNERS]
    if [corner["name"] for corner in corners] != list(CORNERS):
        raise SystemExit(f"the limits file's corners are not {', '.join(CORNERS)}")
    library = dict(project["library"], bench="lock_range",
                   reason="analog blocks with no Liberty view; this configuration only sweeps them")
    reason = "the detector and the mux are read at every code by the detector_codes bench"
    cells = [dict(cell, bench="detector_codes", reason=reason) if "bench" in cell else dict(cell)
             for cell in project.get("cell", [])]
    code_list = ",".join(map(str, codes))
    benches = [
        {"name": "lock_range", "command": f"python3 -m benches.lock_range sweep --codes {code_list} --points {count}",
         "cell": list(LOCK_CELLS), "minutes": 90},
        {"name": "detector_codes", "command": f"python3 -m benches.lock_range codes --codes {code_list}",
         "cell": list(DETECTOR_CELLS), "minutes": 60},
    ]
    lines = ["# generated by benches/lock_range.py", 'kind = "models"', 'kit = "sky130"', "",
             "[models]", f"no_liberty = {value(limits['models']['no_liberty'])}", ""]
    lines += table("corner", corners)
    lines += ["[library]"] + [f"{key} = {value(item)}" for key, item in library.items()] + [""]
    lines += table("cell", cells)
    lines += table("bench", benches)
    return "\n".join(lines)


def run(bench, corner):
    result, seconds = simulate(OUT / "lock_range.toml", OUT, bench, corner)
    return bench, corner, result.returncode, seconds


def run_folder(bench, corner):
    """The bench's own folder inside signoff's output, found by the file the bench writes."""
    name = {"lock_range": "points.csv", "detector_codes": "codes.csv"}[bench]
    found = sorted((OUT / corner / bench).rglob(name))
    if len(found) != 1:
        raise MeasurementError(f"{len(found)} files {name} under {OUT / corner / bench}, one expected")
    return found[0]


def read_rows(path, fields):
    """Rows of a bench's CSV, every field a number."""
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if tuple(reader.fieldnames or ()) != fields:
            raise MeasurementError(f"{path}: columns {reader.fieldnames}, expected {list(fields)}")
        rows = []
        for number, row in enumerate(reader, start=2):
            try:
                rows.append({key: float(row[key]) for key in fields})
            except (TypeError, ValueError) as error:
                raise MeasurementError(f"{path}:{number}: {error}") from error
    if not rows:
        raise MeasurementError(f"{path}: no rows")
    return rows


def revision():
    described = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True, text=True)
    if described.returncode or not described.stdout.strip():
        raise SystemExit("git describe failed: " + described.stderr.strip())
    return described.stdout.strip()


def write_results(path, fields, rows, command, described):
    stamp = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    text = io.StringIO()
    text.write(f"# generated by `{command}` at revision {described} on {stamp}\n")
    writer = csv.writer(text, lineterminator="\n")
    writer.writerow(fields)
    for row in rows:
        writer.writerow([row[field] for field in fields])
    path.write_text(text.getvalue())


def main_target(arguments):
    codes = tuple(int(code) for code in arguments.codes.split(","))
    corners = tuple(corner for corner in arguments.corners.split(",") if corner)
    unknown = set(corners) - set(CORNERS) | set(arguments.benches) - {"lock_range", "detector_codes"}
    if unknown:
        raise SystemExit(f"unknown corner or bench: {', '.join(sorted(unknown))}")
    described = revision()
    OUT.mkdir(parents=True, exist_ok=True)
    (OUT / "lock_range.toml").write_text(configuration(codes, arguments.points))
    check = subprocess.run(["signoff", "validate", str(OUT / "lock_range.toml")], cwd=ROOT,
                           capture_output=True, text=True)
    if check.returncode:
        print(check.stdout + check.stderr, file=sys.stderr)
        return 1

    # lock sweeps first, being the longer
    order = [(bench, corner) for bench in ("lock_range", "detector_codes") if bench in arguments.benches
             for corner in corners]
    if not arguments.collect:
        started = time.time()
        with concurrent.futures.ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
            for bench, corner, code, seconds in pool.map(lambda pair: run(*pair), order):
                print(f"{corner} {bench}: exit {code} in {seconds:.0f} s", flush=True)
        print(f"all runs in {time.time() - started:.0f} s", flush=True)

    # a results file is written only when every corner's run is complete
    status = 0
    command = "make lock-range"
    for bench, fields, path in (("lock_range", LOCK_FIELDS, DOC / "lock_range.csv"),
                                ("detector_codes", DETECTOR_FIELDS, DOC / "detector_codes.csv")):
        if bench not in arguments.benches:
            continue
        rows = []
        try:
            for corner in corners:
                found = run_folder(bench, corner)
                log = (found.parent / "command.log").read_text()
                if "failed" in log or re.search(rf"^{SUMMARY[bench]} = ", log, re.M) is None:
                    raise MeasurementError(f"{corner} {bench} did not complete, see {found.parent / 'command.log'}")
                rows += [dict(row, corner=corner) for row in read_rows(found, fields[1:])]
        except (MeasurementError, OSError) as error:
            print(f"{path.name} not written: {error}", file=sys.stderr)
            status = 1
            continue
        for row in rows:
            row["code"] = int(row["code"])
            if "locked" in row:
                row["locked"] = int(row["locked"])
        write_results(path, fields, rows, command, described)
        print(f"wrote {path}")
    return status


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("mode", nargs="?", default="target", choices=("target", "sweep", "codes"))
    parser.add_argument("--codes", default=",".join(map(str, CODES)))
    parser.add_argument("--points", type=int, default=POINTS, help="vctrl points from 0.2 V to vdd - 0.2 V")
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--benches", type=lambda text: text.split(","), default=["lock_range", "detector_codes"])
    parser.add_argument("-j", "--jobs", type=int, default=2, help="parallel runs, one core each")
    parser.add_argument("--collect", action="store_true", help="only write the results files from the last runs")
    arguments = parser.parse_args()
    codes = tuple(int(code) for code in arguments.codes.split(","))
    if arguments.mode == "sweep":
        return sweep(codes, arguments.points)
    if arguments.mode == "codes":
        return detector(codes)
    return main_target(arguments)


if __name__ == "__main__":
    sys.exit(main())

"""Makes the datasheet's plots from the run folders of a signoff run and the sweeps' results files.

python3 -m doc.plots build/signoff   (the folder that holds bodkin_lo) writes doc/lo_top_tt.png,
doc/lock_tt.png, doc/tuning.png, doc/frequency_vctrl.png and doc/detector_codes.png
"""
import pathlib
import sys

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.lines import Line2D  # noqa: E402

from benches.lo_top_post import COUNT_READ, internal_enable  # noqa: E402
from benches.tuning_post import band  # noqa: E402
from doc import runs  # noqa: E402
from measure.lock import cycle_phases  # noqa: E402
from measure.waveform import MeasurementError, crossings, read_wrdata  # noqa: E402

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold")
BAND = (2.380, 2.5035)
OUT = pathlib.Path(__file__).parent
LOCK_RANGE = OUT / "lock_range.csv"
DETECTOR_CODES = OUT / "detector_codes.csv"
DPI = 90

# lo_top's timing (benches/lo_top_stimulus.sp), and the lock window around the buffer's internal enable
TSEL = 150e-9
LOCK_SPAN = (-10e-9, 70e-9)


def envelope(t, v, width=1e-9):
    """Largest and smallest value in each slot of width, for plotting a carrier."""
    slots = np.floor(t / width).astype(int)
    edges = np.r_[0, np.nonzero(np.diff(slots))[0] + 1, t.size]
    middle = np.array([t[a:b].mean() for a, b in zip(edges[:-1], edges[1:])])
    top = np.array([v[a:b].max() for a, b in zip(edges[:-1], edges[1:])])
    bottom = np.array([v[a:b].min() for a, b in zip(edges[:-1], edges[1:])])
    return middle, top, bottom


def save(figure, name):
    figure.tight_layout()
    figure.savefig(OUT / name, dpi=DPI)
    plt.close(figure)


def lo_top_waves(run):
    return read_wrdata(run / "spec" / "lo_top" / "tt" / "lo_top.txt")


def enable_time(data):
    """The buffer's internal enable in lo_top, the later of buf_en and ready, as the bench reads it."""
    missing = [name for name in ("time", "v(vdd)", "v(buf_en)", "v(xlo.ready)") if name not in data]
    if missing:
        raise runs.RunError(f"lo_top's waveforms have no {', '.join(missing)}")
    return internal_enable(data["time"], data, float(data["v(vdd)"][-1]))


def lo_top(data, source):
    t = data["time"]
    enable = enable_time(data)
    buf_en = float(crossings(t, data["v(buf_en)"], float(data["v(vdd)"][-1]) / 2, "rise")[0])
    figure, axes = plt.subplots(3, 1, figsize=(7, 6), sharex=True)
    for axis, (name, wave) in zip(axes[:2], (
            ("VCO, V", data["v(xlo.vco_p)"] - data["v(xlo.vco_n)"]),
            ("buffer, V", data["v(lo_p)"] - data["v(lo_n)"]))):
        middle, top, bottom = envelope(t, wave)
        axis.fill_between(middle * 1e9, bottom, top, linewidth=0)
        axis.set_ylabel(name)
    axes[2].plot(t * 1e9, data["v(div_out)"], label="div_out", linewidth=0.8)
    axes[2].plot(t * 1e9, data["v(tpad)"], label="tpad", linewidth=0.8)
    axes[2].plot(t * 1e9, data["v(buf_en)"], "--", label="buf_en", linewidth=0.8)
    axes[2].plot(t * 1e9, data["v(xlo.ready)"], ":", label="ready", linewidth=0.8)
    axes[2].set_ylabel("V")
    axes[2].legend(loc="upper left", fontsize=7, ncol=4)
    axes[2].set_xlabel("time, ns")
    for axis in axes:
        axis.axvline(enable * 1e9, color="0.5", linewidth=0.8)
    for moment in (TSEL, COUNT_READ):
        axes[2].axvline(moment * 1e9, color="0.7", linewidth=0.8, linestyle="--")
    axes[0].set_title(f"lo_top at tt, {source}: buf_en at {buf_en * 1e9:.0f} ns, internal enable at "
                      f"{enable * 1e9:.0f} ns,\ntsel 11 at {TSEL * 1e9:.0f} ns, count read at "
                      f"{COUNT_READ * 1e9:.0f} ns", fontsize=9)
    save(figure, "lo_top_tt.png")


def lock_phase(data, enable):
    """Buffer edges after enable and their phase against the VCO's cycles, unwrapped, in degrees."""
    t = data["time"]
    first, last = enable + LOCK_SPAN[0], enable + LOCK_SPAN[1]
    if first < t[0] or last > t[-1]:
        raise runs.RunError(f"the lock window {first * 1e9:.0f} to {last * 1e9:.0f} ns lies outside the record")
    inside = (t >= first) & (t <= last)
    vco = (data["v(xlo.vco_p)"] - data["v(xlo.vco_n)"])[inside]
    buffer = (data["v(lo_p)"] - data["v(lo_n)"])[inside]
    # edges of a buffer still too small to switch are noise, so the phase starts at a tenth of its swing
    swing = np.max(np.abs(buffer[t[inside] >= last - 10e-9]))
    start = t[inside][np.argmax((t[inside] > enable) & (np.abs(buffer) >= 0.1 * swing))]
    edges, phase = cycle_phases(t[inside], vco, buffer, start)
    return edges, np.degrees(np.unwrap(phase))


def lock(data, source):
    t = data["time"]
    enable = enable_time(data)
    inside = (t >= enable + LOCK_SPAN[0]) & (t <= enable + LOCK_SPAN[1])
    figure, axes = plt.subplots(2, 1, figsize=(7, 4.5), sharex=True)
    for name, wave in (("VCO", data["v(xlo.vco_p)"] - data["v(xlo.vco_n)"]),
                       ("buffer", data["v(lo_p)"] - data["v(lo_n)"])):
        middle, top, bottom = envelope(t[inside], wave[inside], 0.5e-9)
        axes[0].fill_between(middle * 1e9, bottom, top, linewidth=0, alpha=0.6, label=name)
    axes[0].set_ylabel("differential, V")
    axes[0].legend(loc="upper left", fontsize=8)
    edges, phase = lock_phase(data, enable)
    axes[1].plot(edges * 1e9, phase - phase[-1], ".", markersize=2)
    axes[1].set_ylabel("buffer edge in VCO cycle, degrees")
    axes[1].set_xlabel("time, ns")
    for axis in axes:
        axis.axvline(enable * 1e9, color="0.5", linewidth=0.8)
    axes[0].set_title(f"lo_top at tt, {source}: buffer lock after its internal enable at {enable * 1e9:.0f} ns",
                      fontsize=9)
    save(figure, "lock_tt.png")


def tuning(run):
    figure, axis = plt.subplots(figsize=(7, 4))
    for offset, corner in enumerate(CORNERS):
        ranges = band(run / "spec" / "tuning" / corner)
        for code, (top, bottom) in ranges.items():
            axis.plot([code + 0.18 * (offset - 1.5)] * 2, [bottom / 1e9, top / 1e9], linewidth=4,
                      color=f"C{offset}", label=corner if code == 0 else None)
    axis.axhspan(*BAND, color="0.85", zorder=0, label="band")
    axis.set_xlabel("code")
    axis.set_ylabel("frequency, GHz")
    axis.set_title("VCO range of each code, vctrl 0.2 V to vdd - 0.2 V, extracted core")
    axis.legend(ncol=5, fontsize=8)
    save(figure, "tuning.png")


def model_curves(run):
    """The vco_model bench's curves at each corner."""
    found = runs.bench_corners(run, "vco_model")
    missing = [corner for corner in CORNERS if corner not in found]
    if missing:
        raise runs.RunError(f"vco_model has no run at {', '.join(missing)}")
    return {corner: runs.model_curve(run / "spec" / "vco_model" / corner / "model_curve.csv") for corner in CORNERS}


def frequency_vctrl(run):
    generated, rows = runs.lock_range(LOCK_RANGE)
    models = model_curves(run)
    figure, axes = plt.subplots(2, 2, figsize=(8, 6), sharex=True, sharey=True)
    for axis, corner in zip(axes.flat, CORNERS):
        points = [row for row in rows if row["corner"] == corner]
        if not points:
            raise runs.RunError(f"{LOCK_RANGE} has no points at {corner}")
        for code in sorted({int(row["code"]) for row in points}):
            line = sorted((row for row in points if row["code"] == code), key=lambda row: row["vctrl_v"])
            vctrl = np.array([row["vctrl_v"] for row in line])
            ghz = np.array([row["vco_ghz"] for row in line])
            locked = np.array([row["locked"] == 1 for row in line])
            color = f"C{code}"
            axis.plot(vctrl, ghz, color=color, linewidth=1)
            axis.plot(vctrl[locked], ghz[locked], "o", color=color, markersize=4)
            axis.plot(vctrl[~locked], ghz[~locked], "o", color=color, markersize=4, markerfacecolor="none")
            if corner in models:
                curve = sorted((row for row in models[corner] if int(row["code"]) == code),
                               key=lambda row: row["vctrl"])
                axis.plot([row["vctrl"] for row in curve], [row["f_model_ghz"] for row in curve], "--",
                          color=color, linewidth=1)
                compared = [row for row in curve if np.isfinite(row["f_transistor_ghz"])]
                axis.plot([row["vctrl"] for row in compared], [row["f_transistor_ghz"] for row in compared], "x",
                          color=color, markersize=4)
        axis.axhspan(*BAND, color="0.88", zorder=0)
        axis.set_title(corner, fontsize=9)
    for axis in axes[1]:
        axis.set_xlabel("vctrl, V")
    for axis in axes[:, 0]:
        axis.set_ylabel("VCO frequency, GHz")
    handles = [Line2D([], [], color="0.3", marker="o", label="transistors, buffer locked (lock_range.csv)"),
               Line2D([], [], color="0.3", marker="o", markerfacecolor="none", label="transistors, buffer free")]
    handles += [Line2D([], [], color="0.3", linestyle="--", label="model (vco_model)"),
                Line2D([], [], color="0.3", marker="x", linestyle="none", label="transistors, buffer off (vco_model)")]
    handles += [Line2D([], [], color=f"C{code}", label=f"code {code}") for code in range(8)]
    figure.legend(handles=handles, loc="lower center", ncol=4, fontsize=7, frameon=False)
    figure.suptitle(f"Frequency against vctrl, extracted core (lock sweep at revision {generated['revision']})",
                    fontsize=10)
    figure.tight_layout(rect=(0, 0.1, 1, 1))
    figure.savefig(OUT / "frequency_vctrl.png", dpi=DPI)
    plt.close(figure)


def detector_codes():
    generated, rows = runs.detector_codes(DETECTOR_CODES)
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.6))
    for index, corner in enumerate(CORNERS):
        points = sorted((row for row in rows if row["corner"] == corner), key=lambda row: row["code"])
        if not points:
            raise runs.RunError(f"{DETECTOR_CODES} has no codes at {corner}")
        tank = [row["a_tank_v"] for row in points]
        axes[0].plot(tank, [row["a_read_v"] for row in points], "o-", color=f"C{index}", markersize=3,
                     linewidth=0.8, label=corner)
        axes[1].plot(tank, [row["error_pct"] for row in points], "o-", color=f"C{index}", markersize=3,
                     linewidth=0.8, label=corner)
        for row in points:
            if index == 0:
                axes[1].annotate(f"{int(row['code'])}", (row["a_tank_v"], row["error_pct"]), fontsize=7,
                                 textcoords="offset points", xytext=(0, 4), ha="center")
    low, high = axes[0].get_xlim()
    axes[0].plot([low, high], [low, high], color="0.6", linewidth=0.8, label="reading = amplitude")
    axes[0].set_xlabel("tank amplitude, V peak differential")
    axes[0].set_ylabel("reading A, V")
    axes[0].legend(fontsize=7)
    axes[1].axhline(0, color="0.6", linewidth=0.8)
    axes[1].set_xlabel("tank amplitude, V peak differential")
    axes[1].set_ylabel("reading error, %")
    figure.suptitle("Peak detector at the test pad, codes 0 to 7 (marked at tt), vctrl vdd/2, extracted core",
                    fontsize=10)
    save(figure, "detector_codes.png")


def main():
    if len(sys.argv) != 2:
        print("usage: python3 -m doc.plots RUNFOLDER", file=sys.stderr)
        return 2
    run = pathlib.Path(sys.argv[1]) / "bodkin_lo"
    try:
        if not run.is_dir():
            raise runs.RunError(f"no run folder {run}")
        data = lo_top_waves(run)
        source = runs.source(run, "lo_top", "tt")
        lo_top(data, source)
        lock(data, source)
        tuning(run)
        frequency_vctrl(run)
        detector_codes()
    except (runs.RunError, MeasurementError, KeyError, OSError) as error:
        print(f"plots not made: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

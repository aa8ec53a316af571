"""Makes the datasheet's plots from the run folders of a signoff run.

python3 -m doc.plots build/signoff/bodkin_lo   writes doc/lo_top_tt.png and doc/tuning.png
"""
import pathlib
import sys

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from benches.tuning_post import band  # noqa: E402
from measure.waveform import read_wrdata  # noqa: E402

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold")
OUT = pathlib.Path(__file__).parent


def envelope(t, v, width=1e-9):
    """Largest and smallest value in each slot of width, for plotting a carrier."""
    slots = np.floor(t / width).astype(int)
    edges = np.r_[0, np.nonzero(np.diff(slots))[0] + 1, t.size]
    middle = np.array([t[a:b].mean() for a, b in zip(edges[:-1], edges[1:])])
    top = np.array([v[a:b].max() for a, b in zip(edges[:-1], edges[1:])])
    bottom = np.array([v[a:b].min() for a, b in zip(edges[:-1], edges[1:])])
    return middle, top, bottom


def lo_top(run):
    data = read_wrdata(run / "spec" / "lo_top" / "tt" / "lo_top.txt")
    t = data["time"]
    figure, axes = plt.subplots(3, 1, figsize=(7, 6), sharex=True)
    for axis, (name, wave) in zip(axes[:2], (
            ("VCO, V", data["v(xlo.vco_p)"] - data["v(xlo.vco_n)"]),
            ("buffer, V", data["v(lo_p)"] - data["v(lo_n)"]))):
        middle, top, bottom = envelope(t, wave)
        axis.fill_between(middle * 1e9, bottom, top, linewidth=0)
        axis.set_ylabel(name)
    axes[2].plot(t * 1e9, data["v(div_out)"], label="div_out", linewidth=0.8)
    axes[2].plot(t * 1e9, data["v(tpad)"], label="tpad", linewidth=0.8)
    axes[2].set_ylabel("V")
    axes[2].legend(loc="upper left")
    axes[2].set_xlabel("time, ns")
    axes[0].set_title("lo_top at tt, extracted core: start-up, buffer enable at 150 ns, tsel 11 at 300 ns")
    figure.tight_layout()
    figure.savefig(OUT / "lo_top_tt.png", dpi=90)


def tuning(run):
    figure, axis = plt.subplots(figsize=(7, 4))
    for offset, corner in enumerate(CORNERS):
        ranges = band(run / "spec" / "tuning" / corner)
        for code, (top, bottom) in ranges.items():
            axis.plot([code + 0.18 * (offset - 1.5)] * 2, [bottom / 1e9, top / 1e9], linewidth=4,
                      color=f"C{offset}", label=corner if code == 0 else None)
    axis.axhspan(2.380, 2.5035, color="0.85", zorder=0, label="band")
    axis.set_xlabel("code")
    axis.set_ylabel("frequency, GHz")
    axis.set_title("VCO range of each code, vctrl 0.2 V to vdd - 0.2 V, extracted core")
    axis.legend(ncol=5, fontsize=8)
    figure.tight_layout()
    figure.savefig(OUT / "tuning.png", dpi=90)


if __name__ == "__main__":
    folder = pathlib.Path(sys.argv[1])
    lo_top(folder)
    tuning(folder)

"""Plot of lo_core's drawn layout: doc/lo_core_layout.png from build/gds/lo_core.gds.

    python3 doc/lo_core_plot.py      (after make layout)

Draws well, diffusion, poly and the three metals, labels each device block from the outlines
that layout/lo_core.py writes beside the GDS, and names the ports on the edges."""
import collections
import json
import os

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = os.path.join(ROOT, "build", "gds", "lo_core.gds")
BLOCKS = os.path.join(ROOT, "build", "gds", "lo_core_blocks.json")
PNG = os.path.join(ROOT, "doc", "lo_core_layout.png")

# (layer, datatype): colour, alpha, drawing order
STYLE = [
    ((64, 20), "#f2e6a0", 0.5),   # nwell
    ((86, 20), "#d9c2f0", 0.5),   # poly resistor marker
    ((65, 20), "#4caf50", 0.8),   # diff
    ((65, 44), "#2e7d32", 0.8),   # tap
    ((66, 20), "#e53935", 0.8),   # poly
    ((68, 20), "#1e88e5", 0.35),  # met1
    ((69, 20), "#8e24aa", 0.35),  # met2
    ((70, 20), "#fb8c00", 0.45),  # met3
]

# block label: device segments by name prefix
GROUPS = [
    ("bank", "bank\nswitches"), ("VCO pair", "VCO\npair"), ("injection", "inj."),
    ("buffer pair", "buffer pair"), ("varactor", "varactors (A B / B A)"),
    ("VCO tail", "VCO tail"), ("enable switch", "enable switch"), ("buffer tail", "buffer tail"),
    ("divider", "divider resistors"), ("pull-downs", "pull-downs"), ("inverter n", "inv n"),
    ("inverter p", "inv p"),
]


def main():
    lib = gdstk.read_gds(GDS)
    top = lib.top_level()[0]
    polys = collections.defaultdict(list)
    for p in top.get_polygons():
        polys[(p.layer, p.datatype)].append(p.points)
    fig, ax = plt.subplots(figsize=(9, 7.6), dpi=90)
    for key, colour, alpha in STYLE:
        if polys[key]:
            ax.add_collection(PolyCollection(polys[key], facecolors=colour, edgecolors="none", alpha=alpha))
    boxes = collections.OrderedDict()
    if os.path.exists(BLOCKS):
        for name, x0, y0, x1, y1 in json.load(open(BLOCKS)):
            for prefix, label in GROUPS:
                if name.startswith(prefix):
                    b = boxes.get(label)
                    boxes[label] = (min(b[0], x0), min(b[1], y0), max(b[2], x1), max(b[3], y1)) if b else (x0, y0, x1, y1)
    for label, (x0, y0, x1, y1) in boxes.items():
        ax.add_patch(plt.Rectangle((x0, y0), x1 - x0, y1 - y0, fill=False, ec="black", lw=0.8, ls="--"))
        ax.text((x0 + x1) / 2, (y0 + y1) / 2, label, ha="center", va="center", fontsize=7.5,
                weight="bold", bbox=dict(fc="white", ec="none", alpha=0.75, pad=1))
    (bx0, by0), (bx1, by1) = top.bounding_box()
    for lab in top.labels:
        if lab.texttype == 16:
            x, y = lab.origin
            at_top = y > (by0 + by1) / 2
            ax.text(x, by1 + 0.8 if at_top else by0 - 0.8, lab.text, rotation=90, fontsize=6,
                    ha="center", va="bottom" if at_top else "top")
    ax.set_xlim(bx0 - 2, bx1 + 2)
    ax.set_ylim(by0 - 9, by1 + 9)
    ax.set_aspect("equal")
    ax.set_xlabel("x (um)")
    ax.set_ylabel("y (um)")
    ax.set_title("lo_core, %.1f x %.1f um (nwell, diff, poly, met1, met2, met3)" % (bx1 - bx0, by1 - by0), fontsize=9)
    fig.tight_layout()
    fig.savefig(PNG, dpi=90)
    print("wrote %s (%d kB)" % (PNG, os.path.getsize(PNG) // 1024))


if __name__ == "__main__":
    main()

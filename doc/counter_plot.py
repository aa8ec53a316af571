"""Plot the routed counter from the flow's GDS: python3 doc/counter_plot.py [WORK], after `make flow`.

Draws each standard cell's outline, shaded by kind, the routing on met1 to met5 and the port names.
"""
import collections
import os
import sys

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402
from PIL import Image  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS_TAIL = os.path.join("results", "sky130hd", "lo_fcount", "base", "6_final.gds")
PNG_PATH = os.path.join(ROOT, "doc", "counter_layout.png")
PREFIX = "sky130_fd_sc_hd__"

# cell shading by kind
CELL_STYLES = [
    ("filler and tap", ("fill_", "decap_", "tapvpwrvgnd_"), "#eeeeee"),
    ("registers", ("df", "edf", "sdf"), "#9fc5e8"),
    ("clock tree", ("clkbuf_", "clkinv_"), "#f4b183"),
    ("logic and buffers", ("",), "#c9e4b4"),
]

# routing layers in drawing order
WIRE_STYLES = [
    ((68, 20), "met1", "#1e88e5", 0.45),
    ((69, 20), "met2", "#8e24aa", 0.45),
    ((70, 20), "met3", "#fb8c00", 0.45),
    ((71, 20), "met4", "#2e7d32", 0.35),
    ((72, 20), "met5", "#6d4c41", 0.25),
]
PIN_TEXTS = {(69, 5), (70, 5), (71, 5), (72, 5)}


def cell_kind(name):
    base = name[len(PREFIX):]
    for kind, starts, _ in CELL_STYLES:
        if base.startswith(starts):
            return kind
    return CELL_STYLES[-1][0]


def main(argv):
    work = argv[1] if len(argv) > 1 else os.path.join(ROOT, "build", "flow")
    gds_path = os.path.join(work, GDS_TAIL)
    if not os.path.isfile(gds_path):
        sys.exit(f"missing {gds_path}: run `make flow` first")
    top = gdstk.read_gds(gds_path).top_level()
    if len(top) != 1:
        sys.exit(f"{gds_path} has {len(top)} top cells")
    cell = top[0]

    outlines = collections.defaultdict(list)
    for reference in cell.references:
        name = reference.cell.name if isinstance(reference.cell, gdstk.Cell) else reference.cell
        if name.startswith(PREFIX):
            (x0, y0), (x1, y1) = reference.bounding_box()
            outlines[cell_kind(name)].append([(x0, y0), (x1, y0), (x1, y1), (x0, y1)])
    if not outlines:
        sys.exit(f"{gds_path} places no {PREFIX}* cells")
    wires = collections.defaultdict(list)
    for polygon in cell.get_polygons(depth=0):
        wires[(polygon.layer, polygon.datatype)].append(polygon.points)

    figure, axes = plt.subplots(figsize=(6.4, 6.0), dpi=100)
    handles = []
    # cells
    for kind, _, colour in CELL_STYLES:
        if outlines[kind]:
            axes.add_collection(PolyCollection(outlines[kind], facecolors=colour, edgecolors="#999999",
                                               linewidths=0.2))
            handles.append(plt.Rectangle((0, 0), 1, 1, fc=colour, ec="#999999",
                                         label=f"{kind} ({len(outlines[kind])})"))
    # routing
    for layer, label, colour, alpha in WIRE_STYLES:
        if wires[layer]:
            axes.add_collection(PolyCollection(wires[layer], facecolors=colour, edgecolors="none", alpha=alpha))
            handles.append(plt.Rectangle((0, 0), 1, 1, fc=colour, alpha=alpha, label=label))
    # ports
    (left, bottom), (right, top_edge) = cell.bounding_box()
    for label in cell.labels:
        if (label.layer, label.texttype) in PIN_TEXTS and label.text not in ("VDD", "VSS"):
            x, y = label.origin
            axes.annotate(label.text, (x, y), fontsize=5.5, ha="center", va="center",
                          bbox=dict(fc="white", ec="none", alpha=0.7, pad=0.5))
    axes.add_patch(plt.Rectangle((left, bottom), right - left, top_edge - bottom, fill=False, ec="black", lw=0.8))
    axes.set_xlim(left - 3, right + 3)
    axes.set_ylim(bottom - 3, top_edge + 3)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(f"lo_fcount on sky130hd, routed ({right - left:.1f} x {top_edge - bottom:.1f} um)", fontsize=10)
    axes.legend(handles=handles, fontsize=6.5, loc="upper left", bbox_to_anchor=(1.01, 1.0), frameon=False)
    figure.tight_layout()
    figure.savefig(PNG_PATH)
    plt.close(figure)
    # Quantise to a palette, which keeps the plot well under 100 kB.
    Image.open(PNG_PATH).convert("RGB").quantize(colors=64).save(PNG_PATH, optimize=True)
    print(f"wrote {PNG_PATH} ({os.path.getsize(PNG_PATH) // 1024} kB)")


if __name__ == "__main__":
    main(sys.argv)

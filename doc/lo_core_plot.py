"""Plot lo_core's drawn layout from its GDS, after `make layout`.

Draws the well, diffusion, poly and three metals, outlines each device block from the outlines
that the layout script writes beside the GDS, and names the ports on the edges.
"""
import collections
import json
import os

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS_PATH = os.path.join(ROOT, "build", "gds", "lo_core.gds")
BLOCKS_PATH = os.path.join(ROOT, "build", "gds", "lo_core_blocks.json")
PNG_PATH = os.path.join(ROOT, "doc", "lo_core_layout.png")

# layer styles in drawing order
LAYER_STYLES = [
    ((64, 20), "#f2e6a0", 0.5),   # nwell
    ((86, 20), "#d9c2f0", 0.5),   # poly resistor marker
    ((65, 20), "#4caf50", 0.8),   # diff
    ((65, 44), "#2e7d32", 0.8),   # tap
    ((66, 20), "#e53935", 0.8),   # poly
    ((68, 20), "#1e88e5", 0.35),  # met1
    ((69, 20), "#8e24aa", 0.35),  # met2
    ((70, 20), "#fb8c00", 0.45),  # met3
]

# block labels by segment name prefix
BLOCK_GROUPS = [
    ("bank", "bank\nswitches"), ("VCO pair", "VCO\npair"), ("injection", "inj."),
    ("buffer pair", "buffer pair"), ("varactor", "varactors (A B / B A)"),
    ("VCO tail", "VCO tail"), ("enable switch", "enable switch"), ("buffer tail", "buffer tail"),
    ("divider", "divider and lift resistors"), ("pull-down", "pull-downs"), ("header", "header"),
    ("inverter n", "inv n"), ("inverter p", "inv p"), ("NAND n", "NAND\nand n"), ("AND n", "NAND\nand n"),
    ("NAND p", "NAND and p"), ("AND p", "NAND and p"), ("enable resistors", "lift and sink"),
]


def block_boxes():
    """Bounding box of each labelled block, from the outlines beside the GDS"""
    boxes = collections.OrderedDict()
    if not os.path.exists(BLOCKS_PATH):
        return boxes
    with open(BLOCKS_PATH) as outlines:
        for name, x0, y0, x1, y1 in json.load(outlines):
            for prefix, label in BLOCK_GROUPS:
                if name.startswith(prefix):
                    box = boxes.get(label)
                    if box:
                        boxes[label] = (min(box[0], x0), min(box[1], y0), max(box[2], x1), max(box[3], y1))
                    else:
                        boxes[label] = (x0, y0, x1, y1)
    return boxes


def main():
    cell = gdstk.read_gds(GDS_PATH).top_level()[0]
    polygons = collections.defaultdict(list)
    for polygon in cell.get_polygons():
        polygons[(polygon.layer, polygon.datatype)].append(polygon.points)
    figure, axes = plt.subplots(figsize=(9, 7.6), dpi=90)
    # layers
    for layer, colour, alpha in LAYER_STYLES:
        if polygons[layer]:
            axes.add_collection(PolyCollection(polygons[layer], facecolors=colour, edgecolors="none", alpha=alpha))
    # blocks
    for label, (x0, y0, x1, y1) in block_boxes().items():
        axes.add_patch(plt.Rectangle((x0, y0), x1 - x0, y1 - y0, fill=False, ec="black", lw=0.8, ls="--"))
        axes.text((x0 + x1) / 2, (y0 + y1) / 2, label, ha="center", va="center", fontsize=7.5,
                  weight="bold", bbox=dict(fc="white", ec="none", alpha=0.75, pad=1))
    # ports
    (left, bottom), (right, top) = cell.bounding_box()
    for label in cell.labels:
        if label.texttype == 16:
            x, y = label.origin
            at_top = y > (bottom + top) / 2
            axes.text(x, top + 0.8 if at_top else bottom - 0.8, label.text, rotation=90, fontsize=6,
                      ha="center", va="bottom" if at_top else "top")
    axes.set_xlim(left - 2, right + 2)
    axes.set_ylim(bottom - 9, top + 9)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title("lo_core, %.1f x %.1f um (nwell, diff, poly, met1, met2, met3)"
                   % (right - left, top - bottom), fontsize=9)
    figure.tight_layout()
    figure.savefig(PNG_PATH, dpi=90)
    print("wrote %s (%d kB)" % (PNG_PATH, os.path.getsize(PNG_PATH) // 1024))


if __name__ == "__main__":
    main()

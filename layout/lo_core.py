"""Draw lo_core, the VCO and injection-locked buffer core, on sky130A with gdstk.

Every device's size comes from the lo_core schematic, so a resized schematic is redrawn by
running `python3 -m layout.lo_core` again. Each device is drawn as vertical fingers whose nets
reach horizontal met2 tracks above and below it, and met3 columns join the tracks across rows
and carry every port to the cell's top or bottom edge. Pairs are common-centroid, and every
transistor has a dummy finger at each end, following the layout notes. All coordinates are
integer nanometres on the 5 nm grid.
"""
import datetime
import json
import math
import os

import gdstk

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCHEMATIC = os.path.join(ROOT, "cells", "lo_core.spice")
GDS_PATH = os.path.join(ROOT, "build", "gds", "lo_core.gds")

# GDS layers as (layer, datatype)
NWELL, DIFF, TAP, POLY, LICON = (64, 20), (65, 20), (65, 44), (66, 20), (66, 44)
LI1, MCON, MET1, VIA, MET2, VIA2, MET3 = (67, 20), (67, 44), (68, 20), (68, 44), (69, 20), (69, 44), (70, 20)
NSDM, PSDM, NPC = (93, 44), (94, 20), (95, 20)
RPM, POLY_RESISTOR = (86, 20), (66, 13)
PIN_LAYER = {MET1: (68, 16), MET2: (69, 16), MET3: (70, 16)}

GRID = 5


def snap(value):
    """Nearest grid point in nm"""
    return int(round(value / GRID)) * GRID


def nanometres(microns):
    """Micrometres to integer nm on the grid"""
    return snap(microns * 1000)


# schematic
def read_devices(path=SCHEMATIC):
    """Instances of the lo_core subcircuit by name, each with model, nets, w, l, nf and m."""
    lines, current = [], ""
    with open(path) as schematic:
        for raw in schematic:
            line = raw.rstrip("\n")
            if line.startswith("+"):
                current += " " + line[1:]
                continue
            if current:
                lines.append(current)
            current = line
    lines.append(current)
    devices = {}
    for line in lines:
        line = line.split("$")[0].strip()
        if not line or line.startswith("*") or line.startswith("."):
            continue
        if line[0].lower() != "x":
            continue
        words = line.split()
        parameters = dict(word.split("=", 1) for word in words if "=" in word)
        positional = [word for word in words if "=" not in word]
        device = {"model": positional[-1].replace("sky130_fd_pr__", ""), "nets": positional[1:-1]}
        device["w"] = float(parameters.get("w", 0))
        device["l"] = float(parameters.get("l", 0))
        device["nf"] = int(float(parameters.get("nf", 1)))
        device["m"] = int(float(parameters.get("m", parameters.get("vm", 1))))
        devices[positional[0].lower()] = device
    return devices


# drawing helpers
class Canvas:
    """The cell being drawn, with its tracks, columns and device outlines so far."""

    def __init__(self, name):
        self.cell = gdstk.Cell(name)
        self.tracks = []      # met2 tracks (net, x0, x1, y centre, width)
        self.columns = []     # met3 columns (net, x0, x1, y0, y1)
        self.blocks = []      # outlines for the plot (name, x0, y0, x1, y1)

    def rect(self, layer, x0, y0, x1, y1):
        """Rectangle on the grid, skipped when empty"""
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        if x1 <= x0 or y1 <= y0:
            return
        self.cell.add(gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000),
                                      layer=layer[0], datatype=layer[1]))

    def via1(self, x, y):
        """Via with its met1 and met2 enclosures, 0.085 on the y sides"""
        self.rect(VIA, x - 75, y - 75, x + 75, y + 75)
        self.rect(MET1, x - 130, y - 160, x + 130, y + 160)
        self.rect(MET2, x - 160, y - 130, x + 160, y + 130)

    def via2_array(self, x0, x1, y0, y1):
        """Via2 cuts of 0.2 at 0.2 spacing filling the overlap of a met2 track and a met3 column"""
        # Keep every cut 0.085 inside, which meets met2's 0.085 end rule and met3's 0.065.
        cut_x0, cut_x1 = x0 + 85, x1 - 85
        cut_y0, cut_y1 = y0 + 85, y1 - 85
        count_x = max(0, (cut_x1 - cut_x0 + 200) // 400)
        count_y = max(0, (cut_y1 - cut_y0 + 200) // 400)
        if count_x == 0 or count_y == 0:
            raise ValueError("via2 does not fit %s" % ((x0, x1, y0, y1),))
        start_x = cut_x0 + ((cut_x1 - cut_x0) - (count_x * 400 - 200)) // 2
        start_y = cut_y0 + ((cut_y1 - cut_y0) - (count_y * 400 - 200)) // 2
        for column in range(count_x):
            for row in range(count_y):
                x, y = start_x + 400 * column, start_y + 400 * row
                self.rect(VIA2, x, y, x + 200, y + 200)

    def label(self, layer, net, x0, y0, x1, y1):
        """Pin shape with the net's label at its centre"""
        pin = PIN_LAYER[layer]
        self.rect(pin, x0, y0, x1, y1)
        self.cell.add(gdstk.Label(net, (snap((x0 + x1) / 2) / 1000, snap((y0 + y1) / 2) / 1000),
                                  layer=pin[0], texttype=pin[1]))


# finger rows
LICON_WIDTH, LICON_SPACING = 170, 170
MCON_WIDTH, MCON_SPACING = 170, 190
DIFF_SPACING = 270


def cut_centres(low, high, width, spacing, margin):
    """Centres of a line of cuts between low + margin and high - margin"""
    span = high - low - 2 * margin
    count = max(1, (span - width) // (width + spacing) + 1)
    used = count * width + (count - 1) * spacing
    start = snap(low + margin + (span - used) // 2)
    return [start + index * (width + spacing) + width // 2 for index in range(count)]


class Segment:
    """One device, or an interleaved pair, drawn as a line of fingers.

    Contacts are the nets of the source and drain columns, gates the nets of the fingers between
    them. The gates of the top and bottom nets are joined by a poly bar above or below the
    fingers. A segment with dummies gets a dummy finger at each end on its own diffusion, with
    gate, drain and source on the row's supply, so that it loads no signal net. LVS and
    layout.merge drop it. Top and bottom may also be tuples, for a segment of several gates that
    each take their own bar."""

    def __init__(self, name, length, contacts, gates, top=None, bottom=None, dummy=True,
                 finger_width=None, split=False):
        self.name, self.length = name, nanometres(length)
        self.finger_width = nanometres(finger_width) if finger_width else None
        self.contacts, self.gates = list(contacts), list(gates)
        # bars each gate reaches
        # Swap the bars in the second half of a split pair, so that each net has half its gates
        # on each side and both nodes of the pair see the same wiring.
        count = len(self.gates)
        tops = set(top) if isinstance(top, tuple) else {top}
        bottoms = set(bottom) if isinstance(bottom, tuple) else {bottom}
        self.sides = []
        for index, net in enumerate(self.gates):
            sides = set()
            if net in tops:
                sides.add("top")
            if net in bottoms:
                sides.add("bottom")
            if split and index >= count // 2 and top != bottom:
                sides = {"bottom" if side == "top" else "top" for side in sides}
            self.sides.append(sides)
        self.dummy = dummy
        self.top, self.bottom = top, bottom


class Row:
    """Segments side by side on one diffusion height, of kind "n", "p" or "var".

    Up and down are the nets of the met2 tracks above and below, innermost first. The last down
    net is the row's supply, vss for "n" and "var" and vdd for "p", and its track lies over the
    row's tap strip. With fixed set, each up net takes its own lane in list order, empty or not,
    so that two rows of the same finger width and up nets have their upper tracks level."""

    SEGMENT_GAP = 1200     # diffusion spacing, bars and dummy pads

    def __init__(self, kind, finger_width, segments, up, down, track_widths=None, extend=None, name="",
                 fixed=False):
        self.kind, self.finger_width, self.segments = kind, nanometres(finger_width), segments
        self.up, self.down = list(up), list(down)
        self.track_widths = track_widths or {}
        self.extend = extend or {}
        self.name = name
        self.fixed = fixed
        varactor = kind == "var"
        # licon plus gate clearance
        self.gate_clearance = 250 if varactor else 55
        self.column_width = LICON_WIDTH + 2 * self.gate_clearance
        self.diffusion_end = 120 if varactor else 60     # diffusion or tap past the outer licon
        self.lines = []   # met1 lines to tracks (net, x, side, endpoint, finger width)
        self.plan()

    # placement
    def plan(self):
        """Places the fingers, the met1 lines and the lanes of tracks"""
        x = 0
        self.placed = []     # (segment, column x, gate x)
        # column gap between diffusions
        self.island_gap = 2 * (LICON_WIDTH // 2 + self.diffusion_end) + DIFF_SPACING
        self.dummies = []    # (segment, left column x, right column x, gate x, outer column x)
        for segment in self.segments:
            pitch = segment.length + self.column_width
            first = x + 300 + self.diffusion_end + LICON_WIDTH // 2    # room for the dummy's gate pad
            if segment.dummy:
                self.dummies.append((segment, first, first + pitch,
                                     first + LICON_WIDTH // 2 + self.gate_clearance, first))
                first += pitch + self.island_gap
            column_x = [first + index * pitch for index in range(len(segment.contacts))]
            gate_x = [column_x[index] + LICON_WIDTH // 2 + self.gate_clearance
                      for index in range(len(segment.gates))]
            self.placed.append((segment, column_x, gate_x))
            end = column_x[-1]
            if segment.dummy:
                left = column_x[-1] + self.island_gap
                self.dummies.append((segment, left, left + pitch,
                                     left + LICON_WIDTH // 2 + self.gate_clearance, left + pitch))
                end = left + pitch
            x = end + LICON_WIDTH // 2 + self.diffusion_end + 300 + self.SEGMENT_GAP
        self.width = x - self.SEGMENT_GAP
        self.supply = self.down[-1]
        # met1 lines and gate taps
        lines = []
        for segment, column_x, gate_x in self.placed:
            if segment.finger_width is None:
                segment.finger_width = self.finger_width
            for net, column in zip(segment.contacts, column_x):
                side = "up" if net in self.up else "down"
                lines.append((net, column, side, "contact", segment.finger_width))
            for side, net, start, end in self.bars(segment, gate_x):
                if side == "top" and net in self.up:
                    for contact, column in zip(segment.contacts, column_x):
                        if contact not in self.up and start + 165 <= column - 85 and column + 85 <= end - 165:
                            lines.append((net, column, "up", "top gate", segment.finger_width))
                if side == "bottom" and net in self.down:
                    for contact, column in zip(segment.contacts, column_x):
                        if contact in self.up and start + 165 <= column - 85 and column + 85 <= end - 165:
                            lines.append((net, column, "down", "bottom gate", segment.finger_width))
        # dummies to the supply track
        for segment, _, _, _, outer in self.dummies:
            lines.append((self.supply, outer, "down", "contact", segment.finger_width))
        self.lines = lines
        # lanes packed per side, innermost first
        self.lanes = {}
        for side, nets in (("up", self.up), ("down", self.down)):
            lanes = []      # each a list of (x0, x1, net)
            for net in nets:
                positions = [x for line_net, x, line_side, _, _ in lines if line_net == net and line_side == side]
                if net in self.extend:
                    positions += list(self.extend[net])
                supply = side == "down" and net == self.down[-1]
                if supply:
                    positions += [0, self.width]          # the whole tap strip
                if not positions:
                    if self.fixed and side == "up":
                        lanes.append([])
                    continue
                start, end = min(positions) - 300, max(positions) + 300
                if supply or (self.fixed and side == "up"):
                    lanes.append([(start, end, net)])
                    continue
                for lane in lanes:
                    if all(end + 400 < other_start or start > other_end + 400
                           for other_start, other_end, _ in lane):
                        lane.append((start, end, net))
                        break
                else:
                    lanes.append([(start, end, net)])
            self.lanes[side] = lanes
        # heights from the diffusion bottom
        self.top_bar = self.finger_width + 340     # top bar's bottom edge
        self.bottom_bar = -340 - 330               # bottom bar's bottom edge
        y = self.top_bar + 330 + 250
        self.lane_y = {"up": [], "down": []}      # (centre, width) of each lane
        for lane in self.lanes["up"]:
            width = max([self.track_width(net) for _, _, net in lane] or [500])
            self.lane_y["up"].append((y + width // 2, width))
            y += width + 300
        self.top = y - 300 + 100
        y = self.bottom_bar - 250
        for index, lane in enumerate(self.lanes["down"]):
            width = max(self.track_width(net) for _, _, net in lane)
            if index == len(self.lanes["down"]) - 1:
                y -= 150     # supply lane further out
            self.lane_y["down"].append((y - width // 2, width))
            y -= width + 300
        self.bottom = y + 300 - 150 - 100

    def track_width(self, net):
        return self.track_widths.get(net, 500)

    @staticmethod
    def bars(segment, gate_x):
        """Poly bars (side, net, x0, x1), one per net and side over the gates that reach it"""
        bars = []
        for side in ("top", "bottom"):
            spans = {}
            for net, x, sides in zip(segment.gates, gate_x, segment.sides):
                if side in sides:
                    start, end = spans.get(net, (x, x + segment.length))
                    spans[net] = (min(start, x), max(end, x + segment.length))
            ordered = sorted((start, end, net) for net, (start, end) in spans.items())
            for (_, left_end, left_net), (right_start, _, right_net) in zip(ordered, ordered[1:]):
                assert right_start >= left_end + 210, "bars of %s overlap in %s" % ((left_net, right_net),
                                                                                   segment.name)
            bars += [(side, net, start, end) for start, end, net in ordered]
        return bars

    def track_of(self, net, side):
        """Centre, width and extent of a net's track on one side"""
        for (centre, width), lane in zip(self.lane_y[side], self.lanes[side]):
            for start, end, lane_net in lane:
                if lane_net == net:
                    return centre, width, start, end
        raise KeyError((self.name, net, side))

    # drawing
    def island(self, canvas, origin_x, origin_y, layer, column_x, finger_width, margin, metal=None):
        """Diffusion or tap with contact columns, mcons only on the columns in metal (default all)"""
        x0 = column_x[0] - LICON_WIDTH // 2 - self.diffusion_end
        x1 = column_x[-1] + LICON_WIDTH // 2 + self.diffusion_end
        canvas.rect(layer, origin_x + x0, origin_y, origin_x + x1, origin_y + finger_width)
        licons = cut_centres(0, finger_width, LICON_WIDTH, LICON_SPACING, margin)
        mcons = cut_centres(0, finger_width, MCON_WIDTH, MCON_SPACING, 60)
        for x in column_x:
            for y in licons:
                canvas.rect(LICON, origin_x + x - 85, origin_y + y - 85, origin_x + x + 85, origin_y + y + 85)
            li_bottom = min(licons[0] - 165, mcons[0] - 85)
            li_top = max(licons[-1] + 165, mcons[-1] + 85)
            canvas.rect(LI1, origin_x + x - 85, origin_y + li_bottom, origin_x + x + 85, origin_y + li_top)
            if metal is None or x in metal:
                for y in mcons:
                    canvas.rect(MCON, origin_x + x - 85, origin_y + y - 85, origin_x + x + 85, origin_y + y + 85)

    def draw(self, canvas, origin_x, origin_y):
        """Draws the row with its left end at origin_x and the diffusion bottom at origin_y"""
        varactor = self.kind == "var"
        active = TAP if varactor else DIFF
        implant = PSDM if self.kind == "p" else NSDM
        margin = 120 if varactor else 60
        top_bar, bottom_bar = self.top_bar, self.bottom_bar
        for segment, column_x, gate_x in self.placed:
            length = segment.length
            finger_width = segment.finger_width
            licons = cut_centres(0, finger_width, LICON_WIDTH, LICON_SPACING, margin)
            x0 = column_x[0] - LICON_WIDTH // 2 - self.diffusion_end
            x1 = column_x[-1] + LICON_WIDTH // 2 + self.diffusion_end
            self.island(canvas, origin_x, origin_y, active, column_x, finger_width, margin)
            canvas.blocks.append((segment.name, origin_x + x0, origin_y, origin_x + x1, origin_y + finger_width))
            # implant over device and dummies
            dummies = [dummy for dummy in self.dummies if dummy[0] is segment]
            implant_x0 = min([x0] + [dummy[1] - LICON_WIDTH // 2 - self.diffusion_end for dummy in dummies])
            implant_x1 = max([x1] + [dummy[2] + LICON_WIDTH // 2 + self.diffusion_end for dummy in dummies])
            canvas.rect(implant, origin_x + implant_x0 - 125, origin_y - 125,
                        origin_x + implant_x1 + 125, origin_y + finger_width + 125)
            # gates and bars
            bars = self.bars(segment, gate_x)
            for net, x, sides in zip(segment.gates, gate_x, segment.sides):
                y0, y1 = -130, finger_width + 130
                if "top" in sides:
                    y1 = top_bar + 330
                if "bottom" in sides:
                    y0 = bottom_bar
                canvas.rect(POLY, origin_x + x, origin_y + y0, origin_x + x + length, origin_y + y1)
            for side, net, start, end in bars:
                bar_y = top_bar if side == "top" else bottom_bar
                canvas.rect(POLY, origin_x + start, origin_y + bar_y, origin_x + end, origin_y + bar_y + 330)
            # dummies
            # Turn each dummy's gate pad outward at the top bar's height, and join the pad and
            # both columns on li1 above the diffusion.
            for _, left, right, x, outer in dummies:
                self.island(canvas, origin_x, origin_y, active, [left, right], finger_width, margin, metal=[outer])
                canvas.rect(POLY, origin_x + x, origin_y - 130, origin_x + x + length, origin_y + top_bar + 330)
                if outer == left:
                    pad_x0, pad_x1 = min(x, x + length - 330), x + length
                else:
                    pad_x0, pad_x1 = x, max(x + length, x + 330)
                canvas.rect(POLY, origin_x + pad_x0, origin_y + top_bar, origin_x + pad_x1, origin_y + top_bar + 330)
                pad_centre = snap((pad_x0 + pad_x1) // 2)
                canvas.rect(LICON, origin_x + pad_centre - 85, origin_y + top_bar + 80,
                            origin_x + pad_centre + 85, origin_y + top_bar + 250)
                canvas.rect(LI1, origin_x + left - 85, origin_y + top_bar,
                            origin_x + right + 85, origin_y + top_bar + 330)
                for column in (left, right):
                    canvas.rect(LI1, origin_x + column - 85, origin_y + licons[-1],
                                origin_x + column + 85, origin_y + top_bar + 330)
            # npc over the bars
            gates = gate_x + [dummy[3] for dummy in dummies]
            npc_x0 = min(gates) - 330 - 100
            npc_x1 = max(gates) + length + 330 + 100
            canvas.rect(NPC, origin_x + npc_x0, origin_y + top_bar - 20, origin_x + npc_x1, origin_y + top_bar + 350)
            bottom_bars = [(start, end) for side, _, start, end in bars if side == "bottom"]
            if bottom_bars:
                canvas.rect(NPC, origin_x + min(start for start, _ in bottom_bars) - 100, origin_y + bottom_bar - 20,
                            origin_x + max(end for _, end in bottom_bars) + 100, origin_y + bottom_bar + 350)
        # met1 lines and gate taps
        for net, x, side, endpoint, finger_width in self.lines:
            mcons = cut_centres(0, finger_width, MCON_WIDTH, MCON_SPACING, 60)
            centre, _, _, _ = self.track_of(net, side)
            if endpoint == "contact":
                line_bottom, line_top = mcons[0] - 85 - 60, mcons[-1] + 85 + 60
            else:
                base = top_bar if endpoint == "top gate" else bottom_bar
                canvas.rect(LICON, origin_x + x - 85, origin_y + base + 80, origin_x + x + 85, origin_y + base + 250)
                canvas.rect(LI1, origin_x + x - 85, origin_y + base - 10, origin_x + x + 85, origin_y + base + 340)
                canvas.rect(MCON, origin_x + x - 85, origin_y + base + 80, origin_x + x + 85, origin_y + base + 250)
                line_bottom, line_top = base + 20, base + 310
            if side == "up":
                canvas.rect(MET1, origin_x + x - 115, origin_y + line_bottom,
                            origin_x + x + 115, origin_y + centre + 160)
            else:
                canvas.rect(MET1, origin_x + x - 115, origin_y + centre - 160, origin_x + x + 115, origin_y + line_top)
            canvas.via1(origin_x + x, origin_y + centre)
        # tracks
        for side in ("up", "down"):
            for (centre, _), lane in zip(self.lane_y[side], self.lanes[side]):
                for start, end, net in lane:
                    width = self.track_width(net)
                    canvas.rect(MET2, origin_x + start, origin_y + centre - width // 2,
                                origin_x + end, origin_y + centre + width // 2)
                    canvas.tracks.append((net, origin_x + start, origin_x + end, origin_y + centre, width))
        # tap strip under the supply track
        centre, _ = self.lane_y["down"][-1]
        net = self.down[-1]
        tap_x0, tap_x1 = 0, self.width
        canvas.rect(TAP, origin_x + tap_x0, origin_y + centre - 205, origin_x + tap_x1, origin_y + centre + 205)
        tap_implant = NSDM if self.kind == "p" else PSDM
        canvas.rect(tap_implant, origin_x + tap_x0 - 125, origin_y + centre - 330,
                    origin_x + tap_x1 + 125, origin_y + centre + 330)
        for x in cut_centres(tap_x0, tap_x1, LICON_WIDTH, LICON_SPACING, 120):
            canvas.rect(LICON, origin_x + x - 85, origin_y + centre - 85, origin_x + x + 85, origin_y + centre + 85)
        canvas.rect(LI1, origin_x + tap_x0 + 40, origin_y + centre - 85, origin_x + tap_x1 - 40, origin_y + centre + 85)
        for x in cut_centres(tap_x0, tap_x1, MCON_WIDTH, MCON_SPACING, 100):
            canvas.rect(MCON, origin_x + x - 85, origin_y + centre - 85, origin_x + x + 85, origin_y + centre + 85)
        canvas.rect(MET1, origin_x + tap_x0 + 40, origin_y + centre - 160,
                    origin_x + tap_x1 - 40, origin_y + centre + 160)
        used = [x for line_net, x, line_side, _, _ in self.lines if line_net == net and line_side == "down"]
        for x in range(tap_x0 + 400, tap_x1 - 300, 1000):
            if all(abs(x - other) > 500 for other in used):
                canvas.via1(origin_x + x, origin_y + centre)
        # wells
        if self.kind == "p":
            canvas.rect(NWELL, origin_x - 300, origin_y + self.bottom - 100,
                        origin_x + self.width + 300, origin_y + self.top)
        if varactor:
            # Expect licon.16 from Magic's full deck on every varactor gate, as on the kit's own
            # cap_var_lvt cell. The KLayout deck passes them.
            for segment, column_x, gate_x in self.placed:
                x0 = column_x[0] - LICON_WIDTH // 2 - self.diffusion_end
                x1 = column_x[-1] + LICON_WIDTH // 2 + self.diffusion_end
                canvas.rect(NWELL, origin_x + min(x0, gate_x[0] - 330) - 180, origin_y - 180 - 130,
                            origin_x + max(x1, gate_x[-1] + segment.length + 330) + 180,
                            origin_y + top_bar + 330 + 180)


# device patterns
def pair_pattern(fingers, drain_a, drain_b, source, gate_a, gate_b):
    """Common-centroid ABBA in 2-finger units (S g D g S) with shared sources.

    Fingers is each device's count, even. Returns the contact and gate nets."""
    units = fingers // 2
    order = []
    count_a = count_b = 0
    for unit in "ABBA" * ((2 * units + 3) // 4):
        if unit == "A" and count_a < units:
            order.append("A")
            count_a += 1
        elif unit == "B" and count_b < units:
            order.append("B")
            count_b += 1
    contacts, gates = [source], []
    for unit in order:
        drain, gate = (drain_a, gate_a) if unit == "A" else (drain_b, gate_b)
        contacts += [drain, source]
        gates += [gate, gate]
    return contacts, gates


def single_pattern(fingers, drain, source, gate):
    """Fingers in a line, with sources at both ends when the count is even"""
    contacts = [source if index % 2 == 0 else drain for index in range(fingers + 1)]
    return contacts, [gate] * fingers


def split_rows(fingers, rows):
    """Even finger counts for each row, adding up to an even total"""
    base = (fingers // rows) // 2 * 2
    counts = [base] * rows
    rest = fingers - base * rows
    index = 0
    while rest > 0:
        counts[index % rows] += 2
        rest -= 2
        index += 1
    return counts


# resistors
RESISTOR_SPACING = 480     # poly resistor to poly


def resistor_height(resistors):
    """Height of a block of resistors (name, left net, right net, length, width) in nm"""
    return sum(nanometres(resistor[4]) for resistor in resistors) + RESISTOR_SPACING * (len(resistors) - 1)


def draw_resistors(canvas, origin_x, origin_y, resistors, block="divider resistors", align="centre"):
    """res_high_po drawn horizontally one above the other, 0.48 apart.

    Each head has 2 um slot licons across its width, as the kit's own cell draws it, one for
    w = 0.35 and more at 0.71 pitch for wider ones. Resistors are (name, left net, right net,
    length, width) in um, and their bodies are centred or aligned left. Returns the head
    positions by (name, side)."""
    heads = {}
    longest = max(nanometres(resistor[3]) for resistor in resistors)
    head = 2080
    x0, x1 = origin_x, origin_x + longest + 2 * head
    y = origin_y
    for name, _, _, length, width in resistors:
        width = nanometres(width)
        centre = y + width // 2
        body = nanometres(length)
        body_x0 = origin_x + head + ((longest - body) // 2 if align == "centre" else 0)
        body_x1 = body_x0 + body
        canvas.rect(POLY, body_x0 - head, y, body_x1 + head, y + width)
        canvas.rect(POLY_RESISTOR, body_x0, y, body_x1, y + width)
        canvas.rect(NPC, body_x0 - head - 95, y - 95, body_x1 + head + 95, y + width + 95)
        # slot licons 0.19 x 2.0, 0.08 inside the poly
        slots = cut_centres(y, y + width, 190, 520, 80)
        for side, (head_x0, head_x1) in (("left", (body_x0 - head, body_x0)), ("right", (body_x1, body_x1 + head))):
            if side == "left":
                slot_x0, slot_x1 = head_x0 + 80, head_x0 + 2080
            else:
                slot_x0, slot_x1 = head_x1 - 2080, head_x1 - 80
            for slot in slots:
                canvas.rect(LICON, slot_x0, slot - 95, slot_x1, slot + 95)
                for x in cut_centres(slot_x0, slot_x1, MCON_WIDTH, MCON_SPACING, 0):
                    canvas.rect(MCON, x - 85, slot - 85, x + 85, slot + 85)
            canvas.rect(LI1, slot_x0 - 80, slots[0] - 175, slot_x1 + 80, slots[-1] + 175)
            canvas.rect(MET1, slot_x0 - 55, slots[0] - 145, slot_x1 + 55, slots[-1] + 145)
            heads[(name, side)] = ((slot_x0 + 200) if side == "left" else (slot_x1 - 200), centre)
        y += width + RESISTOR_SPACING
    top = y - RESISTOR_SPACING
    canvas.rect(PSDM, x0 - 110, origin_y - 110, x1 + 110, top + 110)
    canvas.rect(RPM, x0 - 460, origin_y - 460, x1 + 460, top + 460)
    canvas.blocks.append((block, x0, origin_y, x1, top))
    return heads


# the cell
def fingers_of(device, even=False):
    """Drawn finger count and width of a device.

    A lone finger is drawn as two halves, because it has no gate contact between its bars, and
    with even set every odd count is doubled, so that the drawn fingers end on the same net."""
    fingers, finger_width = device["nf"], device["w"] / device["nf"]
    if fingers == 1 or (even and fingers % 2):
        fingers, finger_width = fingers * 2, finger_width / 2
    return fingers, finger_width


def segments_of(devices):
    """Every device of the schematic as drawn segments, by block"""
    segments = {}
    # VCO pair
    pair = devices["xvco_pair_p"]
    contacts, gates = pair_pattern(pair["nf"], "vco_p", "vco_n", "vss", "vco_n", "vco_p")
    segments["vco_pair"] = Segment("VCO pair", pair["l"], contacts, gates, top="vco_n", bottom="vco_p",
                                   finger_width=pair["w"] / pair["nf"], split=pair["nf"] >= 8)
    # injection pair
    # Split the fingers narrower below 4 a device, because an ABBA of 2-finger units needs 4.
    inject = devices["xbuf_inject_p"]
    fingers, finger_width = inject["nf"], inject["w"] / inject["nf"]
    while fingers < 4:
        fingers, finger_width = fingers * 2, finger_width / 2
    contacts, gates = pair_pattern(fingers, "lo_p", "lo_n", "vss", "vco_n", "vco_p")
    segments["inject"] = Segment("injection pair", inject["l"], contacts, gates, top="vco_n", bottom="vco_p",
                                 finger_width=finger_width, split=fingers >= 8)
    # buffer pair
    pair = devices["xbuf_pair_p"]
    contacts, gates = pair_pattern(pair["nf"], "lo_p", "lo_n", "vss", "lo_n", "lo_p")
    segments["buffer_pair"] = Segment("buffer pair", pair["l"], contacts, gates, top="lo_n", bottom="lo_p",
                                      finger_width=pair["w"] / pair["nf"], split=pair["nf"] >= 8)
    # bank switches
    for bit in range(3):
        switch = devices["xvco_bank%d" % bit]
        contacts, gates = single_pattern(switch["nf"], "bank_p%d" % bit, "bank_n%d" % bit, "code%d" % bit)
        segments["bank%d" % bit] = Segment("bank%d" % bit, switch["l"], contacts, gates, top="code%d" % bit,
                                           bottom="code%d" % bit, finger_width=switch["w"] / switch["nf"])
    # bank-node pull-downs, each on its own lift resistor
    for bit in range(3):
        for side in "pn":
            device = devices["xvco_down_%s%d" % (side, bit)]
            fingers, finger_width = fingers_of(device)
            contacts, gates = single_pattern(fingers, "lift_%s%d" % (side, bit), "bank_%s%d" % (side, bit),
                                             "code%d" % bit)
            segments["pulldown_%s%d" % (side, bit)] = Segment("pull-down %s%d" % (side, bit), device["l"], contacts,
                                                               gates, top="code%d" % bit, finger_width=finger_width)
    # divider header
    header = devices["xvco_header"]
    fingers, finger_width = fingers_of(header)
    contacts, gates = single_pattern(fingers, "vdd", "vdd_bank", "lo_en_b")
    segments["header"] = Segment("header", header["l"], contacts, gates, top="lo_en_b", finger_width=finger_width)
    # switch gate driver
    # End on drains, so that a source column lies inside the bar for the gate contact.
    for polarity, device, source in (("n", devices["xbuf_inv_n"], "enable_low"), ("p", devices["xbuf_inv_p"], "vdd")):
        fingers, finger_width = fingers_of(device)
        contacts, gates = single_pattern(fingers, source, "buf_en_b", "enable")
        segments["inverter_" + polarity] = Segment("inverter " + polarity, device["l"], contacts, gates, top="enable",
                                                   finger_width=finger_width)
    # enable NAND, pull-ups in parallel on one diffusion, a bar for each input
    inputs = ("buf_en", "lo_en", "ready")
    pull_ups = [devices["xbuf_nand_p" + letter] for letter in "abc"]
    contacts, gates, widths = ["enable_b"], [], set()
    for device, net in zip(pull_ups, inputs):
        fingers, finger_width = fingers_of(device, even=True)
        widths.add(finger_width)
        for index in range(fingers):
            contacts.append("vdd" if index % 2 == 0 else "enable_b")
            gates.append(net)
    assert len(widths) == 1 and len({device["l"] for device in pull_ups}) == 1, "NAND pull-ups of different sizes"
    segments["nand_p"] = Segment("NAND p", pull_ups[0]["l"], contacts, gates, top=inputs, finger_width=widths.pop())
    # NAND stack, enable_b - buf_en - nand_a - lo_en - nand_b - ready - vss
    # The last two share nand_b. The first sits apart, since an even finger count cannot end a
    # diffusion on nand_a twice.
    first, second, third = (devices["xbuf_nand_n" + letter] for letter in "abc")
    fingers, finger_width = fingers_of(first, even=True)
    contacts, gates = single_pattern(fingers, "nand_a", "enable_b", "buf_en")
    segments["nand_n"] = Segment("NAND n", first["l"], contacts, gates, top="buf_en", finger_width=finger_width)
    fingers, finger_width = fingers_of(second, even=True)
    assert (fingers, finger_width, second["l"]) == fingers_of(third, even=True) + (third["l"],), \
        "NAND stack devices of different sizes"
    contacts = (single_pattern(fingers, "nand_a", "nand_b", "lo_en")[0]
                + single_pattern(fingers, "vss", "nand_b", "ready")[0][1:])
    gates = ["lo_en"] * fingers + ["ready"] * fingers
    segments["nand_n_foot"] = Segment("NAND n foot", second["l"], contacts, gates, top=("lo_en", "ready"),
                                      finger_width=finger_width)
    # inverter to enable
    for polarity, source in (("n", "vss"), ("p", "vdd")):
        device = devices["xbuf_and_" + polarity]
        fingers, finger_width = fingers_of(device, even=True)
        contacts, gates = single_pattern(fingers, source, "enable", "enable_b")
        segments["and_" + polarity] = Segment("AND " + polarity, device["l"], contacts, gates, top="enable_b",
                                              finger_width=finger_width)
    # varactor halves, two wells each
    # Leave the varactors without dummies, because LVS does not drop a shorted varactor.
    for side, name in (("p", "xvco_var_p"), ("n", "xvco_var_n")):
        varactor = devices[name]
        units = varactor["m"] * varactor["nf"]
        halves = [units - units // 2, units // 2]
        for index, count in enumerate(halves):
            net = "vco_" + side
            segments["varactor_%s%d" % (side, index)] = Segment(
                "varactor %s" % net, varactor["l"], [net] * (count + 1), ["vctrl"] * count, top="vctrl",
                finger_width=varactor["w"], dummy=False)
    return segments


def split_segments(fingers, length, drain, source, gate, per_row, name, finger_width):
    """A large device as segments of about per_row fingers, one for each row"""
    segments = []
    for index, count in enumerate(split_rows(fingers, max(1, math.ceil(fingers / per_row)))):
        contacts, gates = single_pattern(count, drain, source, gate)
        segments.append(Segment("%s %d" % (name, index), length, contacts, gates, top=gate, bottom=gate,
                                finger_width=finger_width))
    return segments


# Magic couples parallel edges up to 8 um apart, so keep the bank nodes' columns as far apart as
# their switch allows.
BANK_PITCH = 1.8


def place_columns(places):
    """Met3 columns (net, x, width, rows, edge) in um, placed from the x ranges of the rows.

    A column joins its net's tracks in the rows it lists, and a port's column runs on to the
    top or bottom edge. The places follow the drawn rows, so that a resized device moves its
    columns with it. A column that comes within 0.5 um of another net's in the same rows is moved
    right in 0.2 um steps, and a lift node's within 1 um, since it runs beside the bank nodes."""
    planned = []

    def middle(name):
        return (places[name][0] + places[name][1]) / 2

    # bank nodes and codes
    for bit in range(3):
        x0, x1 = places["bank%d" % bit]
        centre, half = (x0 + x1) / 2, max(BANK_PITCH, (x1 - x0) / 4)
        planned += [("bank_p%d" % bit, centre - half, 0.5, ["top", "pulldown", "resistors"], "top"),
                    ("code%d" % bit, centre, 0.5, ["top", "pulldown"], "top"),
                    ("bank_n%d" % bit, centre + half, 0.5, ["top", "pulldown", "resistors"], "top")]
    # lift nodes over their pull-down sources, down to the lift resistors
    for net, x in places["lift"]:
        planned.append((net, x, 0.5, ["pulldown", "resistors"], None))
    # Join the pull-downs' vss to varactor_b's, which the main vss column reaches, so that their
    # track stops short of the header beside them.
    planned.append(("vss", places["pulldown_width"] + 0.8, 0.5, ["varactor_b", "pulldown"], None))
    # divider header
    left_width = places["left_width"]
    planned += [("vdd_bank", left_width - 6.25, 0.5, ["header", "resistors"], None),
                ("lo_en_b", left_width - 5.25, 0.5, ["header"], "bottom")]
    # tank, vctrl and pbias_buf
    pair_centre = middle("VCO pair")
    planned += [("vco_p", pair_centre - 3.0, 1.0, ["top", "varactor_a", "varactor_b"], "top"),
                ("vco_n", pair_centre + 3.0, 1.0, ["top", "varactor_a", "varactor_b"], "top"),
                ("vctrl", -1.0, 1.0, ["varactor_a", "varactor_b"], "bottom"),
                ("pbias_buf", 1.0, 1.0, places["buffer_tail_rows"], "bottom")]
    # buffer outputs and vss
    buffer_x0, buffer_x1 = places["buffer pair"]
    buffer_centre = (buffer_x0 + buffer_x1) / 2
    planned += [("vss", min(buffer_x0 + 0.25 * (buffer_x1 - buffer_x0), left_width - 3.5), 2.0,
                 ["top", "varactor_a", "varactor_b", "resistors"], "bottom"),
                ("lo_p", buffer_centre - 2.0, 2.0, ["top"], "top"),
                ("lo_n", buffer_centre + 2.0, 2.0, ["top"], "top"),
                ("vss", buffer_x1 - 1.5, 2.0, ["top"], None),
                ("vdd", left_width - 1.0, 1.5, ["header"] + places["buffer_tail_rows"], "bottom")]
    # switch gate driver, enable logic and the lifted low rail
    right_x, inverter_end = places["right_x"], places["inverter n"][1]
    switch_rows, vco_tail_rows, buffer_tail_rows = (places["switch_rows"], places["vco_tail_rows"],
                                                    places["buffer_tail_rows"])
    switch_end = min(right_x + places["switch_width"], places["buffer_tail_width"]) - 2.0
    planned += [("buf_en_b", inverter_end + 0.6, 0.8, ["top"] + switch_rows, None),
                ("enable", inverter_end + 2.4, 0.8, ["top", switch_rows[0]], None),
                ("vss", inverter_end + 3.7, 0.5, ["top", "logic_n"], None),
                ("buf_ct", inverter_end + 5.6, 2.0, switch_rows, "top"),
                ("enable_low", inverter_end + 9.6, 2.0, ["top", "enable_resistors"], "top"),
                ("vss", places["sink_head"] + 0.6, 0.5, ["enable_resistors", "logic_n"], None)]
    gap = places["logic_n"][1] + 0.3
    # shared logic nets between the two rows
    for index, (net, rows, edge) in enumerate((("enable", ["logic_n", "logic_p", switch_rows[0], "enable_resistors"],
                                                None),
                                               ("buf_en", ["logic_n", "logic_p"], "top"),
                                               ("lo_en", ["logic_n", "logic_p"], "top"),
                                               ("ready", ["logic_n", "logic_p"], "top"),
                                               ("enable_b", ["logic_n", "logic_p"], None))):
        planned.append((net, gap + 0.55 + index, 0.5, rows, edge))
    planned.append(("vdd", places["logic_p"][1] - 0.8, 0.8, ["logic_p", switch_rows[0]], None))
    for x in (right_x + 4.0, (right_x + 4.0 + switch_end) / 2, switch_end):
        planned.append(("buf_tail", x, 1.5, switch_rows + buffer_tail_rows, None))
    tail_width = places["vco_tail_width"]
    planned += [("vdd", right_x + 0.3 * tail_width, 1.5, switch_rows + vco_tail_rows + buffer_tail_rows, "bottom"),
                ("vco_ct", right_x + 0.55 * tail_width, 1.5, vco_tail_rows, "top"),
                ("vdd", right_x + 0.8 * tail_width, 1.5, switch_rows + vco_tail_rows, "bottom"),
                ("pbias_vco", right_x + tail_width - 1.0, 1.0, vco_tail_rows, "bottom")]
    # row slots for the collision test, from the top
    slot = {"top": 1, "varactor_a": 2, "varactor_b": 3, "pulldown": 4, "header": 4, "resistors": 5,
            "enable_resistors": 0.5, "logic_n": 1, "logic_p": 1}
    for index, name in enumerate(switch_rows + vco_tail_rows):
        slot[name] = 2 + index
    for index, name in enumerate(buffer_tail_rows):
        slot[name] = 20 + index
    taken = []
    columns = []
    for net, x, width, rows, edge in planned:
        slots = [slot[row] for row in rows] + ([0] if edge == "top" else []) + ([99] if edge == "bottom" else [])
        low, high = min(slots), max(slots)
        clearance = 1.0 if net.startswith("lift_") else 0.5
        while any(other != net and x - width / 2 < other_x1 + clearance and other_x0 < x + width / 2 + clearance
                  and low <= other_high and other_low <= high
                  for other, other_x0, other_x1, other_low, other_high in taken):
            x += 0.2
        x = round(x * 200) / 200
        taken.append((net, x - width / 2, x + width / 2, low, high))
        columns.append((net, x, width, rows, edge))
    return columns


def stub_heads(canvas, resistors, heads, columns, width=400):
    """Met2 stubs from resistor heads to the nearest column of their net.

    Heads of one net in neighbouring rows at the same x are joined on met1 and share one stub, so
    that stubs of different nets lie further apart."""
    for side, index in (("left", 1), ("right", 2)):
        runs = []
        for resistor in resistors:
            x, y = heads[(resistor[0], side)]
            if runs and runs[-1][0] == resistor[index] and runs[-1][1][-1][0] == x:
                runs[-1][1].append((x, y))
            else:
                runs.append((resistor[index], [(x, y)]))
        for net, points in runs:
            head_x = points[0][0]
            y0, y1 = points[0][1], points[-1][1]
            if len(points) > 1:
                canvas.rect(MET1, head_x - 130, y0, head_x + 130, y1)
            head_y = snap((y0 + y1) // 2)
            column_x, column_width = min(columns[net], key=lambda column: abs(column[0] - head_x))
            canvas.via1(head_x, head_y)
            x0, x1 = min(head_x - 160, column_x - column_width // 2), max(head_x + 160, column_x + column_width // 2)
            canvas.rect(MET2, x0, head_y - width // 2, x1, head_y + width // 2)
            canvas.tracks.append((net, x0, x1, head_y, width))


def check_tracks(canvas):
    """Raises on met2 tracks of different nets closer than 0.14 um"""
    tracks = sorted(canvas.tracks, key=lambda track: track[1])
    for index, (net, x0, x1, y, width) in enumerate(tracks):
        for other, other_x0, other_x1, other_y, other_width in tracks[index + 1:]:
            if other_x0 >= x1 + 140:
                break
            if other != net and abs(y - other_y) < (width + other_width) // 2 + 140:
                raise ValueError("met2 tracks of %s and %s collide at (%d, %d)" % (net, other, other_x0, other_y))


def build(devices):
    """Draws lo_core, returning the canvas, the segments and the rows"""
    canvas = Canvas("lo_core")
    segments = segments_of(devices)
    # met2 track widths, 500 nm default
    # Bank nodes and codes take 400, just over what a via2 needs. enable_low takes the 700 of
    # the top row's first lower lane, which it shares with the tank nodes.
    track_widths = {"vss": 2000, "vdd": 1500, "lo_p": 700, "lo_n": 700, "enable_low": 700,
                    "buf_tail": 1000, "vco_ct": 1000, "buf_ct": 1000}
    track_widths.update({"%s%d" % (net, bit): 400 for net in ("bank_p", "bank_n", "code") for bit in range(3)})
    row_offsets = {}     # x offsets of the rows off the left edge in nm
    columns = []

    def extensions(row_name):
        """Track ends that reach past the columns crossing a row"""
        extend = {}
        offset = row_offsets.get(row_name, 0)
        for net, x, width, rows_crossed, _ in columns:
            if row_name in rows_crossed:
                extend.setdefault(net, []).extend([nanometres(x - width / 2) - 100 - offset,
                                                   nanometres(x + width / 2) + 100 - offset])
        return extend

    def finger_width(name):
        return devices[name]["w"] / devices[name]["nf"]

    rows = {}

    def widest(row_segments):
        return max(segment.finger_width / 1000 if segment.finger_width else 5.0 for segment in row_segments)

    def add_row(name, kind, row_segments, up, down, supply=None, finger_width=None, fixed=False):
        widths = dict(track_widths, **({down[-1]: supply} if supply else {}))
        rows[name] = Row(kind, finger_width or widest(row_segments), row_segments, up=up, down=down,
                         track_widths=widths, extend=extensions(name), name=name, fixed=fixed)
        return rows[name]

    switch = devices["xbuf_switch"]
    switch_segments = split_segments(switch["nf"], switch["l"], "buf_ct", "buf_tail", "buf_en_b", 140,
                                     "enable switch", finger_width("xbuf_switch"))
    tail = devices["xvco_tail"]
    vco_tail_segments = split_segments(tail["nf"], tail["l"], "vco_ct", "vdd", "pbias_vco", 56, "VCO tail",
                                       finger_width("xvco_tail"))
    tail = devices["xbuf_tail"]
    buffer_tail_segments = split_segments(tail["nf"], tail["l"], "buf_tail", "vdd", "pbias_buf", 140,
                                          "buffer tail", finger_width("xbuf_tail"))
    switch_rows = ["switch%d" % index for index in range(len(switch_segments))]
    vco_tail_rows = ["vco_tail%d" % index for index in range(len(vco_tail_segments))]
    buffer_tail_rows = ["buffer_tail%d" % index for index in range(len(buffer_tail_segments))]
    # divider resistors, bank node on the left, under the lift resistors of the pull-downs
    resistors = []
    for bit in range(3):
        for side in "pn":
            name = "xvco_lift_%s%d" % (side, bit)
            resistors.append((name, "lift_%s%d" % (side, bit), "vss", devices[name]["l"], devices[name]["w"]))
    for bit in range(3):
        for side in "pn":
            for kind in ("up", "bias"):
                name = "xvco_%s_%s%d" % (kind, side, bit)
                node = "bank_%s%d" % (side, bit)
                other = [net for net in devices[name]["nets"][:2] if net != node][0]
                resistors.append((name, node, other, devices[name]["l"], devices[name]["w"]))
    resistor_length = max(nanometres(resistor[3]) for resistor in resistors)
    resistor_width = 500 + resistor_length + 2 * 2080 + 460
    # lifted low rail: sink under the lift, both from enable_low on the left
    enable_resistors = []
    for name in ("xbuf_sink", "xbuf_lift"):
        device = devices[name]
        assert "enable_low" in device["nets"][:2], "%s is not on enable_low" % name
        other = [net for net in device["nets"][:2] if net != "enable_low"][0]
        enable_resistors.append((name, "enable_low", other, device["l"], device["w"]))
    enable_resistor_height = resistor_height(enable_resistors)

    def make_rows():
        """Every row, with the columns placed so far"""
        # top row under the tank ports
        # Put the VCO pair under vco_p and vco_n, the injection pair between the two tanks and
        # the buffer pair under lo_p and lo_n, so that the tank nodes reach their ports and each
        # other on short met2 tracks. The inverter's nfet goes at the far end, over the enable
        # switch.
        add_row("top", "n", [segments[name] for name in ("bank0", "bank1", "bank2", "vco_pair", "inject",
                                                          "buffer_pair", "inverter_n")],
                up=["vco_p", "vco_n", "lo_p", "lo_n", "bank_p0", "bank_p1", "bank_p2",
                    "code0", "code1", "code2", "buf_en_b", "enable"],
                down=["vco_n", "vco_p", "lo_p", "lo_n", "bank_n0", "bank_n1", "bank_n2", "enable_low", "vss"])
        # varactors in 2 x 2 wells
        # Interleave the halves well by well, A B over B A, because a well is one tank node. The
        # second row takes vco_n's track first, so that each tank node has the outer track once.
        # Their vss track carries only the pull-downs' 0.2 mA, so draw it narrow to add little to
        # the tank tracks beside it.
        add_row("varactor_a", "var", [segments["varactor_p0"], segments["varactor_n0"]], up=["vctrl"],
                down=["vco_p", "vco_n", "vss"], supply=600)
        add_row("varactor_b", "var", [segments["varactor_n1"], segments["varactor_p1"]], up=["vctrl"],
                down=["vco_n", "vco_p", "vss"], supply=600)
        # pull-downs above the divider resistors
        # Place them under the varactors, so that the codes end there and the bank columns at the
        # dividers.
        lifts = ["lift_%s%d" % (side, bit) for bit in range(3) for side in "pn"]
        add_row("pulldown", "n", [segments["pulldown_" + net[5:]] for net in lifts],
                up=["bank_p0", "bank_n0", "bank_p1", "bank_n1", "bank_p2", "bank_n2", "code0", "code1", "code2"],
                down=lifts + ["vss"], supply=600)
        # divider header beside the pull-downs, at the dividers' vdd end
        add_row("header", "p", [segments["header"]], up=["vdd_bank", "lo_en_b"], down=["vdd"])
        # enable switch and VCO tail
        # They reach the tank only through the buf_ct and vco_ct ports, so keep them away from it.
        for index, segment in enumerate(switch_segments):
            row_segments = [segment] + ([segments["inverter_p"]] if index == 0 else [])
            add_row(switch_rows[index], "p", row_segments, up=["buf_ct", "buf_en_b", "enable"],
                    down=["buf_tail", "vdd"])
        for index, segment in enumerate(vco_tail_segments):
            add_row(vco_tail_rows[index], "p", [segment], up=["vco_ct", "pbias_vco"], down=["vdd"])
        # buffer tail across the bottom
        for index, segment in enumerate(buffer_tail_segments):
            add_row(buffer_tail_rows[index], "p", [segment], up=["buf_tail", "pbias_buf"], down=["vdd"])
        # enable logic right of buf_ct, under the lifted rail's resistors
        # The two rows stand side by side and meet at columns between them, so draw them with
        # one finger height and their shared nets on the same upper lanes.
        logic_n = [segments[name] for name in ("nand_n", "nand_n_foot", "and_n")]
        logic_p = [segments[name] for name in ("nand_p", "and_p")]
        shared = ["buf_en", "lo_en", "ready", "enable_b", "enable"]
        height = widest(logic_n + logic_p)
        add_row("logic_n", "n", logic_n, up=shared + ["nand_b"], down=["nand_a", "vss"], supply=600,
                finger_width=height, fixed=True)
        add_row("logic_p", "p", logic_p, up=shared, down=["vdd"], supply=600, finger_width=height, fixed=True)

    make_rows()     # first pass for row extents
    places = {segment.name: ((column_x[0] - 300) / 1000, (column_x[-1] + 300) / 1000)
              for segment, column_x, _ in rows["top"].placed}
    left_width = max(rows["varactor_a"].width, rows["varactor_b"].width, resistor_width,
                     rows["pulldown"].width + 2500 + rows["header"].width + 7000)
    right_x = left_width + 2500
    inverter_end = nanometres(places["inverter n"][1])
    # Keep enable_low's column 2 um off buf_ct's, which it would otherwise load by 1 fF.
    driver_x = inverter_end + 11300       # enable resistors and logic_n
    row_offsets.update(header=left_width - 7000 - rows["header"].width, logic_n=driver_x)
    row_offsets["logic_p"] = driver_x + rows["logic_n"].width + 300 + 5000 + 500     # past five columns
    lifts = []     # (net, x) of each pull-down's middle source column
    for segment, column_x, _ in rows["pulldown"].placed:
        sources = [(net, column) for net, column in zip(segment.contacts, column_x) if net.startswith("lift_")]
        net, column = sources[len(sources) // 2]
        lifts.append((net, column / 1000))
    places.update(left_width=left_width / 1000, right_x=right_x / 1000, lift=lifts,
                  pulldown_width=rows["pulldown"].width / 1000,
                  switch_width=min(rows[name].width for name in switch_rows) / 1000,
                  vco_tail_width=min(rows[name].width for name in vco_tail_rows) / 1000,
                  buffer_tail_width=min(rows[name].width for name in buffer_tail_rows) / 1000,
                  switch_rows=switch_rows, vco_tail_rows=vco_tail_rows, buffer_tail_rows=buffer_tail_rows,
                  # the sink's right head, as draw_resistors places it
                  sink_head=(driver_x + 2 * 2080 + nanometres(devices["xbuf_sink"]["l"]) - 280) / 1000)
    for name in ("logic_n", "logic_p"):
        places[name] = (row_offsets[name] / 1000, (row_offsets[name] + rows[name].width) / 1000)
    for name in switch_rows + vco_tail_rows:
        row_offsets[name] = right_x
    columns[:] = place_columns(places)
    make_rows()

    # placement from the top
    row_gap = 1500
    placement = {}
    row = rows["top"]
    placement["top"] = (0, -row.top)
    left_y = right_y = -row.top + row.bottom - row_gap
    for name in ("varactor_a", "varactor_b"):
        row = rows[name]
        placement[name] = (0, left_y - row.top)
        left_y = left_y - row.top + row.bottom - row_gap
    band_bottom = left_y
    for name in ("pulldown", "header"):
        row = rows[name]
        placement[name] = (row_offsets.get(name, 0), left_y - row.top)
        band_bottom = min(band_bottom, left_y - row.top + row.bottom - row_gap)
    left_y = band_bottom
    resistor_y0 = left_y - 800 - resistor_height(resistors)
    heads = draw_resistors(canvas, 500, resistor_y0, resistors)
    resistor_box = (resistor_y0 - 800, left_y)
    left_y = resistor_y0 - 800 - row_gap
    for name in switch_rows + vco_tail_rows:
        row = rows[name]
        placement[name] = (row_offsets[name], right_y - row.top)
        right_y = right_y - row.top + row.bottom - row_gap
    y = min(left_y, right_y)
    for name in buffer_tail_rows:
        row = rows[name]
        placement[name] = (0, y - row.top)
        y = y - row.top + row.bottom - row_gap
    # enable resistors at the top edge, logic under them
    enable_y0 = -500 - enable_resistor_height
    enable_heads = draw_resistors(canvas, driver_x, enable_y0, enable_resistors, block="enable resistors",
                                  align="left")
    enable_box = (enable_y0 - 460, -500 + 460)
    logic_top = enable_y0 - 460 - 300
    logic_bottom = placement[switch_rows[0]][1] + rows[switch_rows[0]].top + 600
    origin_y = logic_top - max(rows["logic_n"].top, rows["logic_p"].top)
    for name in ("logic_n", "logic_p"):
        placement[name] = (row_offsets[name], origin_y)
        assert origin_y + rows[name].bottom >= logic_bottom, \
            "%s reaches the enable switch: give its devices more fingers" % name
    for name, (origin_x, origin_y) in placement.items():
        rows[name].draw(canvas, origin_x, origin_y)
    # stubs from the resistor heads
    resistor_columns = {"resistors": {}, "enable_resistors": {}}
    for net, x, width, rows_crossed, _ in columns:
        for block in resistor_columns:
            if block in rows_crossed:
                resistor_columns[block].setdefault(net, []).append((nanometres(x), nanometres(width)))
    stub_heads(canvas, resistors, heads, resistor_columns["resistors"])
    stub_heads(canvas, enable_resistors, enable_heads, resistor_columns["enable_resistors"], width=800)
    check_tracks(canvas)
    # met3 columns
    top_edge = max(origin_y + rows[name].top for name, (_, origin_y) in placement.items()) + 1500
    bottom_edge = y + row_gap - 1500
    spans = {name: (origin_y + rows[name].bottom, origin_y + rows[name].top)
             for name, (_, origin_y) in placement.items()}
    spans["resistors"] = resistor_box
    spans["enable_resistors"] = enable_box
    for net, x, width, rows_crossed, edge in columns:
        centre, half = nanometres(x), nanometres(width) // 2
        x0, x1 = centre - half, centre + half
        heights = [value for name in rows_crossed for value in spans[name]]
        # outermost tracks in those rows
        crossing = [(track_y, track_width) for track_net, track_x0, track_x1, track_y, track_width in canvas.tracks
                    if track_net == net and track_x0 <= x0 and track_x1 >= x1]
        inside = [(track_y, track_width) for track_y, track_width in crossing
                  if min(heights) <= track_y <= max(heights)]
        if not inside:
            raise ValueError("column %s at %.2f um meets none of its tracks" % (net, x))
        y0 = min(track_y - track_width // 2 for track_y, track_width in inside)
        y1 = max(track_y + track_width // 2 for track_y, track_width in inside)
        if edge == "top":
            y1 = top_edge
        elif edge == "bottom":
            y0 = bottom_edge
        canvas.rect(MET3, x0, y0, x1, y1)
        canvas.columns.append((net, x0, x1, y0, y1))
        # Fill overlapping tracks of the net as one band, since via2 cuts of two arrays would merge.
        bands = []
        for low, high in sorted((track_y - track_width // 2, track_y + track_width // 2)
                                for track_y, track_width in crossing):
            if y0 <= low and high <= y1:
                if bands and low <= bands[-1][1]:
                    bands[-1][1] = max(bands[-1][1], high)
                else:
                    bands.append([low, high])
        for low, high in bands:
            canvas.via2_array(x0, x1, low, high)
        if edge == "top":
            canvas.label(MET3, net, x0, top_edge - 1000, x1, top_edge)
        elif edge == "bottom":
            canvas.label(MET3, net, x0, bottom_edge, x1, bottom_edge + 1000)
    # column spacing check
    for index, first in enumerate(canvas.columns):
        for second in canvas.columns[index + 1:]:
            if (first[0] != second[0] and first[1] < second[2] + 300 and second[1] < first[2] + 300
                    and first[3] < second[4] + 300 and second[3] < first[4] + 300):
                raise ValueError("met3 columns %s and %s collide" % (first, second))
    return canvas, segments, rows


def main():
    canvas, _, _ = build(read_devices())
    library = gdstk.Library("bodkin_lo", unit=1e-6, precision=1e-9)
    library.add(canvas.cell)
    os.makedirs(os.path.dirname(GDS_PATH), exist_ok=True)
    # fixed timestamp, so that the same netlist gives the same bytes
    library.write_gds(GDS_PATH, timestamp=datetime.datetime(2026, 1, 1))
    # block outlines for the layout plot
    with open(os.path.join(os.path.dirname(GDS_PATH), "lo_core_blocks.json"), "w") as blocks:
        blocks.write("[\n" + ",\n".join(json.dumps([name, x0 / 1000, y0 / 1000, x1 / 1000, y1 / 1000])
                                        for name, x0, y0, x1, y1 in canvas.blocks) + "\n]\n")
    (left, bottom), (right, top) = canvas.cell.bounding_box()
    print("lo_core: %.2f x %.2f um" % (right - left, top - bottom))


if __name__ == "__main__":
    main()

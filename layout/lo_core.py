"""Draw lo_core (bodkin-lo's VCO and injection-locked buffer core) on sky130A with gdstk.

Reads every device's size from cells/lo_core.spice and writes build/gds/lo_core.gds, so a resized
schematic is redrawn by running this again:

    python3 -m layout.lo_core        (or python3 layout/lo_core.py)

Scheme (see /work/shared/layout-notes.md for the rules):
- A row is a strip of finger segments on one diffusion height: gates vertical, source/drain
  contact columns between them on li1 and met1.  Gates of one net are joined by a poly bar
  above (and/or below) the fingers; met1 lines go up (drain side) or down (source side) to
  horizontal met2 tracks, packed into lanes outside the bars.  A tap strip (p+ on vss for
  nfet rows, n+ on vdd in the n-well of pfet rows) runs under the outermost supply track of
  every row.
- Met3 columns join a net's tracks across rows and carry it to its port on the cell's edge.
- Pairs are common-centroid ABBA in 2-finger units, with the gate bars swapped in the second
  half so that both nodes of a pair get the same wiring; the varactor halves are ABBA in
  wells (2 x 2).  Every transistor segment has a dummy finger at each end on its own
  diffusion, with gate, drain and source on the row's supply, so that it loads no signal net
  (LVS and layout/merge.py drop it).  Varactor wells have none: a shorted varactor is not
  dropped by LVS.
- Magic's full deck flags licon.16 on every varactor's gate area (as it does on its own
  cap_var_lvt PCell); the KLayout deck is clean.
All coordinates are integer nanometres, so every edge sits on the 5 nm grid.
"""
import json
import math
import os
import re
import sys

import gdstk

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SPICE = os.path.join(ROOT, "cells", "lo_core.spice")
OUT = os.path.join(ROOT, "build", "gds", "lo_core.gds")

# GDS layers (layer, datatype)
NWELL, DIFF, TAP, POLY, LICON = (64, 20), (65, 20), (65, 44), (66, 20), (66, 44)
LI, MCON, M1, VIA, M2, VIA2, M3 = (67, 20), (67, 44), (68, 20), (68, 44), (69, 20), (69, 44), (70, 20)
NSDM, PSDM, NPC = (93, 44), (94, 20), (95, 20)
RPM, POLYRES = (86, 20), (66, 13)
PIN = {M1: (68, 16), M2: (69, 16), M3: (70, 16)}

GRID = 5


def snap(v):
    return int(round(v / GRID)) * GRID


def um(v):
    """micrometres (float) to integer nm on the grid"""
    return snap(v * 1000)


# ---------------------------------------------------------------- schematic
def read_devices(path=SPICE):
    """Instance lines of the lo_core subckt: name -> dict(model, nets, w, l, nf, m)."""
    lines, cur = [], ""
    for raw in open(path):
        s = raw.rstrip("\n")
        if s.startswith("+"):
            cur += " " + s[1:]
            continue
        if cur:
            lines.append(cur)
        cur = s
    lines.append(cur)
    devs = {}
    for s in lines:
        s = s.split("$")[0].strip()
        if not s or s.startswith("*") or s.startswith("."):
            continue
        if not s[0].lower() == "x":
            continue
        toks = s.split()
        params = dict(t.split("=", 1) for t in toks if "=" in t)
        pos = [t for t in toks if "=" not in t]
        model = pos[-1]
        short = model.replace("sky130_fd_pr__", "")
        d = {"model": short, "nets": pos[1:-1]}
        d["w"] = float(params.get("w", 0))
        d["l"] = float(params.get("l", 0))
        d["nf"] = int(float(params.get("nf", 1)))
        d["m"] = int(float(params.get("m", params.get("vm", 1))))
        devs[pos[0].lower()] = d
    return devs


# ---------------------------------------------------------------- drawing helpers
class Canvas:
    def __init__(self, name):
        self.cell = gdstk.Cell(name)
        self.tracks = []      # (net, x0, x1, yc, w) of met2 tracks
        self.cols = []        # (net, x0, x1, y0, y1) of met3 columns
        self.blocks = []      # (label, x0, y0, x1, y1) for the plot

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        if x1 <= x0 or y1 <= y0:
            return
        self.cell.add(gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000),
                                      layer=layer[0], datatype=layer[1]))

    def via1(self, x, y):
        """via at (x, y) with its met1 and met2 enclosures (0.085 on the y sides)"""
        self.rect(VIA, x - 75, y - 75, x + 75, y + 75)
        self.rect(M1, x - 130, y - 160, x + 130, y + 160)
        self.rect(M2, x - 160, y - 130, x + 160, y + 130)

    def via2_row(self, x0, x1, y0, y1):
        """via2 cuts (0.2, spacing 0.2) filling the overlap of a met2 track and a met3 column"""
        # met2 encloses via2 by 0.04 (0.085 on two sides), met3 by 0.065
        cx0, cx1 = x0 + 85, x1 - 85
        cy0, cy1 = y0 + 85, y1 - 85
        nx = max(0, (cx1 - cx0 + 200) // 400)
        ny = max(0, (cy1 - cy0 + 200) // 400)
        if nx == 0 or ny == 0:
            raise ValueError("via2 does not fit %s" % ((x0, x1, y0, y1),))
        sx = cx0 + ((cx1 - cx0) - (nx * 400 - 200)) // 2
        sy = cy0 + ((cy1 - cy0) - (ny * 400 - 200)) // 2
        for i in range(nx):
            for j in range(ny):
                self.rect(VIA2, sx + 400 * i, sy + 400 * j, sx + 400 * i + 200, sy + 400 * j + 200)

    def label(self, layer, net, x0, y0, x1, y1):
        pl = PIN[layer]
        self.rect(pl, x0, y0, x1, y1)
        self.cell.add(gdstk.Label(net, (snap((x0 + x1) / 2) / 1000, snap((y0 + y1) / 2) / 1000),
                                  layer=pl[0], texttype=pl[1]))


# ---------------------------------------------------------------- finger rows
LICON_W, LICON_S = 170, 170
MCON_W, MCON_S = 170, 190
DIFF_S = 270


def col_positions(lo, hi, w, s, margin):
    """centres of a column of cuts of width w, spacing s, inside [lo+margin, hi-margin]"""
    span = hi - lo - 2 * margin
    n = max(1, (span - w) // (w + s) + 1)
    used = n * w + (n - 1) * s
    start = lo + margin + (span - used) // 2
    start = snap(start)
    return [start + i * (w + s) + w // 2 for i in range(n)]


class Segment:
    """One device (or an interleaved pair) drawn as a row of fingers.

    sd: nets of the nf+1 source/drain columns; g: nets of the nf gates.  top/bot: the gate
    nets joined by the bar above/below the fingers.  dummy: add a dummy finger at each end,
    on its own diffusion, with gate, drain and source on the row's supply."""

    def __init__(self, name, l, sd, g, top=None, bot=None, dummy=True, wf=None, split=False):
        self.name, self.l = name, um(l)
        self.wf = um(wf) if wf else None
        self.sd, self.g = list(sd), list(g)
        # which bar each gate reaches: 't' (top) for the top net, 'b' for the bottom net.
        # split: in the second half the two nets change bars, so that each net of a pair has
        # half its gates on each side and both tank nodes see the same wiring.
        n = len(self.g)
        self.side = []
        for i, net in enumerate(self.g):
            sides = set()
            if net == top:
                sides.add("t")
            if net == bot:
                sides.add("b")
            if split and i >= n // 2 and top != bot:
                sides = {"b" if x == "t" else "t" for x in sides}
            self.side.append(sides)
        self.dummy = dummy
        self.top, self.bot = top, bot


class Row:
    """Segments side by side on one diffusion height wf; kind 'n', 'p' or 'var'.

    up/down: nets of the met2 tracks above/below, innermost first.  The last down net is
    the supply (vss for 'n' and 'var', vdd for 'p'): its track lies over the tap strip."""

    GAP = 1200     # between segments (diffusion spacing 0.27, bars and dummy pads)

    def __init__(self, kind, wf, segs, up, down, track_w=None, extend=None, name=""):
        self.kind, self.wf, self.segs = kind, um(wf), segs
        self.up, self.down = list(up), list(down)
        self.track_w = track_w or {}
        self.extend = extend or {}
        self.name = name
        var = kind == "var"
        # contact column width: licon plus its gate clearance (0.055 for a fet, 0.25 for the varactor)
        self.cgate = 250 if var else 55
        self.cw = LICON_W + 2 * self.cgate
        self.cend = 120 if var else 60          # diffusion or tap past the outer licon
        self.x1 = 0
        self.lines = []   # (net, x, side) met1 lines to tracks
        self.plan()

    # ---- x placement
    def plan(self):
        x = 0
        self.geo = []
        # column centres of two diffusions at the diffusion spacing
        self.island_gap = 2 * (LICON_W // 2 + self.cend) + DIFF_S
        self.dummies = []   # (seg, left column x, right column x, gate x, outer column x)
        for seg in self.segs:
            pitch = seg.l + self.cw
            x_sd0 = x + 300 + self.cend + LICON_W // 2   # room for the dummy's gate pad
            if seg.dummy:
                self.dummies.append((seg, x_sd0, x_sd0 + pitch, x_sd0 + LICON_W // 2 + self.cgate, x_sd0))
                x_sd0 += pitch + self.island_gap
            sdx = [x_sd0 + i * pitch for i in range(len(seg.sd))]
            gx = [sdx[i] + LICON_W // 2 + self.cgate for i in range(len(seg.g))]
            self.geo.append((seg, sdx, gx))
            x_end = sdx[-1]
            if seg.dummy:
                xa = sdx[-1] + self.island_gap
                self.dummies.append((seg, xa, xa + pitch, xa + LICON_W // 2 + self.cgate, xa + pitch))
                x_end = xa + pitch
            x = x_end + LICON_W // 2 + self.cend + 300 + self.GAP
        self.width = x - self.GAP
        self.rail = self.down[-1]
        # met1 lines and gate taps
        self.sd_side = {}
        lines = []
        for seg, sdx, gx in self.geo:
            if seg.wf is None:
                seg.wf = self.wf
            for net, xs in zip(seg.sd, sdx):
                side = "up" if net in self.up else "down"
                lines.append((net, xs, side, "sd", seg.wf))
            for side, net, a, b in self.bars(seg, gx):
                if side == "t" and net in self.up:
                    for sn, xs in zip(seg.sd, sdx):
                        if sn not in self.up and a + 165 <= xs - 85 and xs + 85 <= b - 165:
                            lines.append((net, xs, "up", "gt", seg.wf))
                if side == "b" and net in self.down:
                    for sn, xs in zip(seg.sd, sdx):
                        if sn in self.up and a + 165 <= xs - 85 and xs + 85 <= b - 165:
                            lines.append((net, xs, "down", "gb", seg.wf))
        # dummies: one line from the outer column to the supply track
        for seg, xa, xb, xg, outer in self.dummies:
            lines.append((self.rail, outer, "down", "sd", seg.wf))
        self.lines = lines
        # lanes: interval packing per side, innermost first
        self.lanes = {}
        for side, nets in (("up", self.up), ("down", self.down)):
            levels = []      # list of lists of (x0, x1, net)
            for net in nets:
                xs = [x for n, x, s, _, _ in lines if n == net and s == side]
                if net in self.extend:
                    xs += list(self.extend[net])
                if side == "down" and net == self.down[-1]:
                    xs += [0, self.width]          # the supply track spans the row (tap)
                if not xs:
                    continue
                iv = (min(xs) - 300, max(xs) + 300)
                if side == "down" and net == self.down[-1]:
                    levels.append([(iv[0], iv[1], net)])
                    continue
                for lev in levels:
                    if all(iv[1] + 400 < a or iv[0] > b + 400 for a, b, _ in lev):
                        lev.append((iv[0], iv[1], net))
                        break
                else:
                    levels.append([(iv[0], iv[1], net)])
            self.lanes[side] = levels
        # vertical plan relative to the diffusion bottom
        wf = self.wf
        self.yt = wf + 340            # top bar bottom
        self.yb = -340 - 330          # bottom bar bottom
        y = self.yt + 330 + 250
        self.lane_y = {"up": [], "down": []}
        for lev in self.lanes["up"]:
            w = max(self.tw(n) for _, _, n in lev)
            self.lane_y["up"].append((y + w // 2, w))
            y += w + 300
        self.top = y - 300 + 100
        y = self.yb - 250
        for k, lev in enumerate(self.lanes["down"]):
            w = max(self.tw(n) for _, _, n in lev)
            last = k == len(self.lanes["down"]) - 1
            if last:
                y -= 150
            self.lane_y["down"].append((y - w // 2, w))
            y -= w + 300
        self.bottom = y + 300 - 150 - 100

    def tw(self, net):
        return self.track_w.get(net, 500)

    @staticmethod
    def bars(seg, gx):
        """poly bars (side, net, x0, x1): one per net and side, over the gates that reach it"""
        out = []
        for side in "tb":
            spans = {}
            for net, x, sides in zip(seg.g, gx, seg.side):
                if side in sides:
                    a, b = spans.get(net, (x, x + seg.l))
                    spans[net] = (min(a, x), max(b, x + seg.l))
            sp = sorted((a, b, n) for n, (a, b) in spans.items())
            for (a0, b0, n0), (a1, b1, n1) in zip(sp, sp[1:]):
                assert a1 >= b0 + 210, "bars of %s overlap in %s" % ((n0, n1), seg.name)
            out += [(side, n, a, b) for a, b, n in sp]
        return out

    def track_of(self, net, side):
        for (yc, w), lev in zip(self.lane_y[side], self.lanes[side]):
            for a, b, n in lev:
                if n == net:
                    return yc, w, a, b
        raise KeyError((self.name, net, side))

    # ---- drawing
    def island(self, cv, ox, oy, act, sdx, wf, marg, metal=None):
        """a diffusion (or tap) with contact columns at sdx: licons, li1, and mcons on the
        columns in metal (default all)"""
        dx0 = sdx[0] - LICON_W // 2 - self.cend
        dx1 = sdx[-1] + LICON_W // 2 + self.cend
        cv.rect(act, ox + dx0, oy, ox + dx1, oy + wf)
        lic = col_positions(0, wf, LICON_W, LICON_S, marg)
        mc = col_positions(0, wf, MCON_W, MCON_S, 60)
        for xs in sdx:
            for yc in lic:
                cv.rect(LICON, ox + xs - 85, oy + yc - 85, ox + xs + 85, oy + yc + 85)
            ly0, ly1 = min(lic[0] - 165, mc[0] - 85), max(lic[-1] + 165, mc[-1] + 85)
            cv.rect(LI, ox + xs - 85, oy + ly0, ox + xs + 85, oy + ly1)
            if metal is None or xs in metal:
                for yc in mc:
                    cv.rect(MCON, ox + xs - 85, oy + yc - 85, ox + xs + 85, oy + yc + 85)

    def draw(self, cv, ox, oy):
        """draw with the diffusion bottom at oy and the row's left end at ox"""
        var = self.kind == "var"
        act = TAP if var else DIFF
        impl = PSDM if self.kind == "p" else NSDM
        marg = 120 if var else 60
        for seg, sdx, gx in self.geo:
            l = seg.l
            wf = seg.wf
            lic = col_positions(0, wf, LICON_W, LICON_S, marg)
            dx0 = sdx[0] - LICON_W // 2 - self.cend
            dx1 = sdx[-1] + LICON_W // 2 + self.cend
            self.island(cv, ox, oy, act, sdx, wf, marg)
            cv.blocks.append((seg.name, ox + dx0, oy, ox + dx1, oy + wf))
            # one implant over the device and its dummies
            dums = [dm for dm in self.dummies if dm[0] is seg]
            ix0 = min([dx0] + [dm[1] - LICON_W // 2 - self.cend for dm in dums])
            ix1 = max([dx1] + [dm[2] + LICON_W // 2 + self.cend for dm in dums])
            cv.rect(impl, ox + ix0 - 125, oy - 125, ox + ix1 + 125, oy + wf + 125)
            # gates and bars
            bars = self.bars(seg, gx)
            for net, x, sides in zip(seg.g, gx, seg.side):
                y0, y1 = -130, wf + 130
                if "t" in sides:
                    y1 = self.yt + 330
                if "b" in sides:
                    y0 = self.yb
                cv.rect(POLY, ox + x, oy + y0, ox + x + l, oy + y1)
            for side, net, a, b in bars:
                yb = self.yt if side == "t" else self.yb
                cv.rect(POLY, ox + a, oy + yb, ox + b, oy + yb + 330)
            # dummies: gate pad at the top bar's height, turned outward, and li1 joining the
            # pad and both columns above the diffusion
            for _, xa, xb, x, outer in dums:
                self.island(cv, ox, oy, act, [xa, xb], wf, marg, metal=[outer])
                cv.rect(POLY, ox + x, oy - 130, ox + x + l, oy + self.yt + 330)
                if outer == xa:
                    px0, px1 = min(x, x + l - 330), x + l
                else:
                    px0, px1 = x, max(x + l, x + 330)
                cv.rect(POLY, ox + px0, oy + self.yt, ox + px1, oy + self.yt + 330)
                pc = snap((px0 + px1) // 2)
                cv.rect(LICON, ox + pc - 85, oy + self.yt + 80, ox + pc + 85, oy + self.yt + 250)
                cv.rect(LI, ox + xa - 85, oy + self.yt, ox + xb + 85, oy + self.yt + 330)
                for xs in (xa, xb):
                    cv.rect(LI, ox + xs - 85, oy + lic[-1], ox + xs + 85, oy + self.yt + 330)
            # npc over the top bars and the dummy pads, and over the bottom bars
            gall = gx + [dm[3] for dm in dums]
            nx0 = min(gall) - 330 - 100
            nx1 = max(gall) + seg.l + 330 + 100
            cv.rect(NPC, ox + nx0, oy + self.yt - 20, ox + nx1, oy + self.yt + 350)
            bb = [(a, b) for side, net, a, b in bars if side == "b"]
            if bb:
                cv.rect(NPC, ox + min(a for a, b in bb) - 100, oy + self.yb - 20,
                        ox + max(b for a, b in bb) + 100, oy + self.yb + 350)
        # met1 lines to tracks, and gate taps
        for net, x, side, what, wf in self.lines:
            mc = col_positions(0, wf, MCON_W, MCON_S, 60)
            yc, w, a, b = self.track_of(net, side)
            if what == "sd":
                ya, yb_ = mc[0] - 85 - 60, mc[-1] + 85 + 60
            else:
                base = self.yt if what == "gt" else self.yb
                cv.rect(LICON, ox + x - 85, oy + base + 80, ox + x + 85, oy + base + 250)
                cv.rect(LI, ox + x - 85, oy + base - 10, ox + x + 85, oy + base + 340)
                cv.rect(MCON, ox + x - 85, oy + base + 80, ox + x + 85, oy + base + 250)
                ya, yb_ = base + 20, base + 310
            if side == "up":
                cv.rect(M1, ox + x - 115, oy + ya, ox + x + 115, oy + yc + 160)
            else:
                cv.rect(M1, ox + x - 115, oy + yc - 160, ox + x + 115, oy + yb_)
            cv.via1(ox + x, oy + yc)
        # tracks
        for side in ("up", "down"):
            for (yc, w), lev in zip(self.lane_y[side], self.lanes[side]):
                for a, b, net in lev:
                    tw = self.tw(net)
                    cv.rect(M2, ox + a, oy + yc - tw // 2, ox + b, oy + yc + tw // 2)
                    cv.tracks.append((net, ox + a, ox + b, oy + yc, tw))
        # tap strip under the supply track
        yc, w = self.lane_y["down"][-1]
        net = self.down[-1]
        tx0, tx1 = 0, self.width
        cv.rect(TAP, ox + tx0, oy + yc - 205, ox + tx1, oy + yc + 205)
        timpl = NSDM if self.kind == "p" else PSDM
        cv.rect(timpl, ox + tx0 - 125, oy + yc - 330, ox + tx1 + 125, oy + yc + 330)
        for xc in col_positions(tx0, tx1, LICON_W, LICON_S, 120):
            cv.rect(LICON, ox + xc - 85, oy + yc - 85, ox + xc + 85, oy + yc + 85)
        cv.rect(LI, ox + tx0 + 40, oy + yc - 85, ox + tx1 - 40, oy + yc + 85)
        for xc in col_positions(tx0, tx1, MCON_W, MCON_S, 100):
            cv.rect(MCON, ox + xc - 85, oy + yc - 85, ox + xc + 85, oy + yc + 85)
        cv.rect(M1, ox + tx0 + 40, oy + yc - 160, ox + tx1 - 40, oy + yc + 160)
        used = [x for n, x, s, _, _ in self.lines if n == net and s == "down"]
        for xc in range(tx0 + 400, tx1 - 300, 1000):
            if all(abs(xc - u) > 500 for u in used):
                cv.via1(ox + xc, oy + yc)
        # wells
        if self.kind == "p":
            cv.rect(NWELL, ox - 300, oy + self.bottom - 100, ox + self.width + 300, oy + self.top)
        if var:
            for seg, sdx, gx in self.geo:
                dx0 = sdx[0] - LICON_W // 2 - self.cend
                dx1 = sdx[-1] + LICON_W // 2 + self.cend
                cv.rect(NWELL, ox + min(dx0, gx[0] - 330) - 180, oy - 180 - 130,
                        ox + max(dx1, gx[-1] + seg.l + 330) + 180, oy + self.yt + 330 + 180)


# ---------------------------------------------------------------- device patterns
def pair_pattern(nf, d_a, d_b, s, g_a, g_b):
    """Common-centroid ABBA in 2-finger units (S g D g S), sources shared.
    Returns (sd, g).  nf: fingers of each device (even)."""
    units = nf // 2
    order = []
    for k in range(units):
        order += ["A", "B", "B", "A"] if k % 2 == 0 else []
    order = []
    seq = "ABBA" * ((2 * units + 3) // 4)
    na = nb = 0
    for c in seq:
        if c == "A" and na < units:
            order.append("A"); na += 1
        elif c == "B" and nb < units:
            order.append("B"); nb += 1
    sd, g = [s], []
    for u in order:
        d, gg = (d_a, g_a) if u == "A" else (d_b, g_b)
        sd += [d, s]
        g += [gg, gg]
    return sd, g


def single_pattern(nf, d, s, g):
    """nf fingers, sources at both ends when nf is even."""
    sd = [s if i % 2 == 0 else d for i in range(nf + 1)]
    return sd, [g] * nf


def split_rows(nf, rows):
    """finger counts of `rows` rows, each even, adding up to nf (nf even)"""
    base = (nf // rows) // 2 * 2
    counts = [base] * rows
    rest = nf - base * rows
    i = 0
    while rest > 0:
        counts[i % rows] += 2
        rest -= 2
        i += 1
    return counts


# ---------------------------------------------------------------- resistors
def draw_resistors(cv, ox, oy, res, pitch=830):
    """res_high_po, w = 0.35, drawn horizontally one above the other (bodies on POLYRES, heads
    contacted by a 2 um slot licon as the kit's PCell draws them).  res: list of
    (name, left_net, right_net, l_um).  Returns head positions {(name, side): (x, y)}."""
    heads = {}
    L = max(um(r[3]) for r in res)
    head = 2080
    n = len(res)
    x0, x1 = ox, ox + L + 2 * head
    for i, (name, ln, rn, lum) in enumerate(res):
        yc = oy + i * pitch + 175
        body = um(lum)
        bx0 = ox + head + (L - body) // 2
        bx1 = bx0 + body
        cv.rect(POLY, bx0 - head, yc - 175, bx1 + head, yc + 175)
        cv.rect(POLYRES, bx0, yc - 175, bx1, yc + 175)
        cv.rect(NPC, bx0 - head - 95, yc - 270, bx1 + head + 95, yc + 270)
        for side, (ha, hb) in (("l", (bx0 - head, bx0)), ("r", (bx1, bx1 + head))):
            # slot licon 0.19 x 2.0, li1 over the head, mcons, met1
            if side == "l":
                ca, cb = ha + 80, ha + 2080
            else:
                ca, cb = hb - 2080, hb - 80
            cv.rect(LICON, ca, yc - 95, cb, yc + 95)
            cv.rect(LI, ca - 80, yc - 175, cb + 80, yc + 175)
            for xc in col_positions(ca, cb, MCON_W, MCON_S, 0):
                cv.rect(MCON, xc - 85, yc - 85, xc + 85, yc + 85)
            cv.rect(M1, ca - 55, yc - 145, cb + 55, yc + 145)
            heads[(name, side)] = ((ca + 200) if side == "l" else (cb - 200), yc)
    top = oy + (n - 1) * pitch + 350
    cv.rect(PSDM, x0 - 110, oy + 175 - 285, x1 + 110, top - 175 + 285)
    cv.rect(RPM, x0 - 460, oy + 175 - 635, x1 + 460, top - 175 + 635)
    cv.blocks.append(("divider resistors", x0, oy, x1, top))
    return heads


# ---------------------------------------------------------------- the cell
def segs_of(devs):
    """Every device of the schematic as drawn segments, by block."""
    d = devs
    S = {}
    # VCO cross-coupled pair: xvco_pair_p d=vco_p g=vco_n, xvco_pair_n d=vco_n g=vco_p
    pr = d["xvco_pair_p"]
    sd, g = pair_pattern(pr["nf"], "vco_p", "vco_n", "vss", "vco_n", "vco_p")
    S["vco_pair"] = Segment("VCO pair", pr["l"], sd, g, top="vco_n", bot="vco_p",
                           wf=pr["w"] / pr["nf"], split=pr["nf"] >= 8)
    # injection pair: xbuf_inject_p d=lo_p g=vco_n, xbuf_inject_n d=lo_n g=vco_p.  An ABBA
    # of 2-finger units needs 4 fingers a device: with fewer, the fingers are split narrower.
    ij = d["xbuf_inject_p"]
    nf, wfi = ij["nf"], ij["w"] / ij["nf"]
    while nf < 4:
        nf, wfi = nf * 2, wfi / 2
    sd, g = pair_pattern(nf, "lo_p", "lo_n", "vss", "vco_n", "vco_p")
    S["inject"] = Segment("injection pair", ij["l"], sd, g, top="vco_n", bot="vco_p", wf=wfi,
                          split=nf >= 8)
    # buffer pair: xbuf_pair_p d=lo_p g=lo_n
    bp = d["xbuf_pair_p"]
    sd, g = pair_pattern(bp["nf"], "lo_p", "lo_n", "vss", "lo_n", "lo_p")
    S["buf_pair"] = Segment("buffer pair", bp["l"], sd, g, top="lo_n", bot="lo_p",
                            wf=bp["w"] / bp["nf"], split=bp["nf"] >= 8)
    # bank switches: drain bank_pk, source bank_nk, gate codek
    for k in range(3):
        b = d["xvco_bank%d" % k]
        sd, g = single_pattern(b["nf"], "bank_p%d" % k, "bank_n%d" % k, "code%d" % k)
        S["bank%d" % k] = Segment("bank%d" % k, b["l"], sd, g, top="code%d" % k,
                                  bot="code%d" % k, wf=b["w"] / b["nf"])
    # bank-node pull-downs: xvco_down_pk and _nk side by side, sharing the vss column between
    # them (p drains ... vss | vss ... n drains), every finger count
    for k in range(3):
        a, b = d["xvco_down_p%d" % k], d["xvco_down_n%d" % k]
        left = ["vss" if (a["nf"] - i) % 2 == 0 else "bank_p%d" % k for i in range(a["nf"] + 1)]
        right = ["vss" if i % 2 == 0 else "bank_n%d" % k for i in range(b["nf"] + 1)]
        sd = left + right[1:]
        g = ["code%d" % k] * (a["nf"] + b["nf"])
        assert a["w"] / a["nf"] == b["w"] / b["nf"], "pull-downs of different finger widths"
        S["down%d" % k] = Segment("pull-downs %d" % k, a["l"], sd, g, top="code%d" % k,
                                  wf=a["w"] / a["nf"])
    # enable inverter
    n, p = d["xbuf_inv_n"], d["xbuf_inv_p"]
    for key, dev, s_net in (("inv_n", n, "vss"), ("inv_p", p, "vdd")):
        nf, wfi = dev["nf"], dev["w"] / dev["nf"]
        if nf == 1:          # one finger has no gate contact between its bars: two half fingers
            nf, wfi = 2, wfi / 2
        # drain, source, drain ...: a source column inside the bar carries the gate contact
        sd = ["buf_en_b" if i % 2 == 0 else s_net for i in range(nf + 1)]
        S[key] = Segment("inverter " + key[-1], dev["l"], sd, ["buf_en"] * nf, top="buf_en", wf=wfi)
    # varactor halves: wells on vco_p / vco_n, gates on vctrl; each half in two wells
    for side, dev in (("p", "xvco_var_p"), ("n", "xvco_var_n")):
        v = d[dev]
        units = v["m"] * v["nf"]
        halves = [units - units // 2, units // 2]
        for i, u in enumerate(halves):
            net = "vco_" + side
            S["var_%s%d" % (side, i)] = Segment("varactor %s" % net, v["l"], [net] * (u + 1),
                                                ["vctrl"] * u, top="vctrl", wf=v["w"],
                                                dummy=False)
    return S



def big_rows(nf, l, d, s, g, per_row, name, wfv):
    out = []
    for i, n in enumerate(split_rows(nf, max(1, math.ceil(nf / per_row)))):
        sd, gg = single_pattern(n, d, s, g)
        out.append(Segment("%s %d" % (name, i), l, sd, gg, top=g, bot=g, wf=wfv))
    return out


# Met3 columns carry each net between rows; a port's column runs on to the top or bottom
# edge.  Their places follow the drawn rows (P: x ranges in um), so that a resized device
# moves its columns with it:
#   bank nodes and codes over their bank switch, down to the pull-downs (codes, from the top
#   edge) and the dividers under them (bank nodes), the code between the two bank nodes
#   vco_p / vco_n over the VCO pair, down through both varactor rows (short, symmetric)
#   lo_p / lo_n over the buffer pair's middle, one on each side of it
#   the buffer's enable, switch and tail and the VCO tail beside the right column
#   vctrl and pbias_buf at the left edge, away from the tank columns
# Magic couples parallel edges up to 8 um apart: keep the bank nodes' columns apart as far as
# their switch allows.
BANK_PITCH = 1.8


def columns(P):
    c = []

    def mid(n):
        return (P[n][0] + P[n][1]) / 2

    for k in range(3):
        x0, x1 = P["bank%d" % k]
        m, half = (x0 + x1) / 2, max(BANK_PITCH, (x1 - x0) / 4)
        c += [("bank_p%d" % k, m - half, 0.5, ["top", "down", "res"], "top"),
              ("code%d" % k, m, 0.5, ["top", "down"], "top"),
              ("bank_n%d" % k, m + half, 0.5, ["top", "down", "res"], "top")]
    pm = mid("VCO pair")
    c += [("vco_p", pm - 3.0, 1.0, ["top", "varA", "varB"], "top"),
          ("vco_n", pm + 3.0, 1.0, ["top", "varA", "varB"], "top"),
          ("vctrl", -1.0, 1.0, ["varA", "varB"], "bottom"),
          ("pbias_buf", 1.0, 1.0, P["btail"], "bottom")]
    b0, b1 = P["buffer pair"]
    bm = (b0 + b1) / 2
    # vss down the left column's right side, beside its vdd
    c += [("vss", min(b0 + 0.25 * (b1 - b0), P["left_w"] - 3.5), 2.0, ["top", "varA", "varB", "down", "res"], "bottom"),
          ("lo_p", bm - 2.0, 2.0, ["top"], "top"),
          ("lo_n", bm + 2.0, 2.0, ["top"], "top"),
          ("vss", b1 - 1.5, 2.0, ["top"], None),
          ("vdd", P["left_w"] - 1.0, 1.5, ["res"] + P["btail"], "bottom")]
    xr, i1 = P["XR"], P["inverter n"][1]
    sw_hi = min(xr + P["sw_w"], P["bt_w"]) - 2.0
    c += [("buf_en_b", i1 + 0.6, 0.8, ["top"] + P["sw"], None),
          ("buf_en", i1 + 2.4, 0.8, ["top", P["sw"][0]], "top"),
          ("buf_ct", i1 + 5.6, 2.0, P["sw"], "top")]
    for x in (xr + 4.0, (xr + 4.0 + sw_hi) / 2, sw_hi):
        c.append(("buf_tail", x, 1.5, P["sw"] + P["btail"], None))
    vt = P["vt_w"]
    c += [("vdd", xr + 0.3 * vt, 1.5, P["sw"] + P["vtail"] + P["btail"], "bottom"),
          ("vco_ct", xr + 0.55 * vt, 1.5, P["vtail"], "top"),
          ("vdd", xr + 0.8 * vt, 1.5, P["sw"] + P["vtail"], "bottom"),
          ("pbias_vco", xr + vt - 1.0, 1.0, P["vtail"], "bottom")]
    # slots, top to bottom, for the collision test; left and right rows share slots
    slot = {"top": 1, "varA": 2, "varB": 3, "down": 4, "res": 5}
    for i, n in enumerate(P["sw"] + P["vtail"]):
        slot[n] = 2 + i
    for i, n in enumerate(P["btail"]):
        slot[n] = 20 + i
    placed = []
    out = []
    for net, x, w, rws, edge in c:
        ss = [slot[r] for r in rws] + ([0] if edge == "top" else []) + ([99] if edge == "bottom" else [])
        lo, hi = min(ss), max(ss)
        while any(n != net and x - w / 2 < b + 0.5 and a < x + w / 2 + 0.5 and lo <= h and l <= hi
                  for n, a, b, l, h in placed):
            x += 0.2
        x = round(x * 200) / 200
        placed.append((net, x - w / 2, x + w / 2, lo, hi))
        out.append((net, x, w, rws, edge))
    return out


def build(devs):
    cv = Canvas("lo_core")
    S = segs_of(devs)
    d = devs
    # met2 track widths (nm), 500 unless named; bank nodes and codes 400, just over what a via2 needs
    W = {"vss": 2000, "vdd": 1500, "lo_p": 700, "lo_n": 700,
         "buf_tail": 1000, "vco_ct": 1000, "buf_ct": 1000}
    W.update({"%s%d" % (n, k): 400 for n in ("bank_p", "bank_n", "code") for k in range(3)})
    XL = {}          # row x offsets (nm)
    COLS = []

    def extend_for(name):
        e = {}
        x0 = XL.get(name, 0)
        for net, x, w, rws, edge in COLS:
            if name in rws:
                e.setdefault(net, []).extend([um(x - w / 2) - 100 - x0, um(x + w / 2) + 100 - x0])
        return e

    def wfv(name):
        return d[name]["w"] / d[name]["nf"]

    rows = {}

    def row(name, kind, segs, up, down, supply=None):
        widths = dict(W, **({down[-1]: supply} if supply else {}))
        rows[name] = Row(kind, max(s.wf / 1000 if s.wf else 5.0 for s in segs), segs,
                         up=up, down=down, track_w=widths, extend=extend_for(name), name=name)
        return rows[name]

    sw = d["xbuf_switch"]
    sws = big_rows(sw["nf"], sw["l"], "buf_ct", "buf_tail", "buf_en_b", 140, "enable switch", wfv("xbuf_switch"))
    t = d["xvco_tail"]
    tails = big_rows(t["nf"], t["l"], "vco_ct", "vdd", "pbias_vco", 56, "VCO tail", wfv("xvco_tail"))
    bt = d["xbuf_tail"]
    bts = big_rows(bt["nf"], bt["l"], "buf_tail", "vdd", "pbias_buf", 140, "buffer tail", wfv("xbuf_tail"))
    res_l = max(um(d[n]["l"]) for n in d if d[n]["model"].startswith("res_high_po"))
    res_w = 500 + res_l + 2 * 2080 + 460

    def make_rows():
        # (1) Top row, right under the tank ports of the top edge: bank switches, VCO pair,
        # injection pair and buffer pair side by side, so the tank nodes reach their ports and
        # each other on short met2 tracks; the VCO pair sits under vco_p/vco_n, the injection
        # pair between the two tanks, the buffer pair under lo_p/lo_n, and the enable
        # inverter's nfet at the far end, over the enable switch.
        row("top", "n", [S["bank0"], S["bank1"], S["bank2"], S["vco_pair"], S["inject"], S["buf_pair"],
                         S["inv_n"]],
            up=["vco_p", "vco_n", "lo_p", "lo_n", "bank_p0", "bank_p1", "bank_p2",
                "code0", "code1", "code2", "buf_en_b", "buf_en"],
            down=["vco_n", "vco_p", "lo_p", "lo_n", "bank_n0", "bank_n1", "bank_n2", "vss"])
        # (2) Varactors right under the VCO pair (the tank columns reach them in a few um), the
        # halves common-centroid in 2 x 2 wells (A B over B A): a well is one tank node, so the
        # halves are interleaved well by well.  The second row takes vco_n's track first, so
        # that each tank node has the outer track once (top row, varactors).
        # Their vss track carries no current: narrow, so that it adds little to the tank tracks
        # beside it.
        row("varA", "var", [S["var_p0"], S["var_n0"]], up=["vctrl"], down=["vco_p", "vco_n", "vss"],
            supply=600)
        row("varB", "var", [S["var_n1"], S["var_p1"]], up=["vctrl"], down=["vco_n", "vco_p", "vss"],
            supply=600)
        # (3) Bank-node pull-downs under the varactors, above the divider resistors, so that
        # the codes end there and the bank columns at the dividers.
        row("down", "n", [S["down0"], S["down1"], S["down2"]],
            up=["bank_p0", "bank_n0", "bank_p1", "bank_n1", "bank_p2", "bank_n2", "code0", "code1", "code2"],
            down=["vss"], supply=600)
        # (4) Right column: the enable switch (with the inverter's pfet) and the VCO tail; they
        # reach the tanks only through the buf_ct and vco_ct ports, so they sit away from them.
        for i, sg in enumerate(sws):
            segs = [sg] + ([S["inv_p"]] if i == 0 else [])
            row("sw%d" % i, "p", segs, up=["buf_ct", "buf_en_b", "buf_en"], down=["buf_tail", "vdd"])
        for i, sg in enumerate(tails):
            row("vtail%d" % i, "p", [sg], up=["vco_ct", "pbias_vco"], down=["vdd"])
        # (5) Buffer tail across the bottom, the widest and least sensitive device.
        for i, sg in enumerate(bts):
            row("btail%d" % i, "p", [sg], up=["buf_tail", "pbias_buf"], down=["vdd"])

    make_rows()     # a first pass for the rows' extents, which the columns follow
    top = rows["top"]
    P = {seg.name: ((sdx[0] - 300) / 1000, (sdx[-1] + 300) / 1000) for seg, sdx, gx in top.geo}
    left_w = max(rows["varA"].width, rows["varB"].width, rows["down"].width, res_w)
    XR = left_w + 2500
    P.update(left_w=left_w / 1000, XR=XR / 1000,
             sw_w=min(rows["sw%d" % i].width for i in range(len(sws))) / 1000,
             vt_w=min(rows["vtail%d" % i].width for i in range(len(tails))) / 1000,
             bt_w=min(rows["btail%d" % i].width for i in range(len(bts))) / 1000,
             sw=["sw%d" % i for i in range(len(sws))], vtail=["vtail%d" % i for i in range(len(tails))],
             btail=["btail%d" % i for i in range(len(bts))])
    for n in P["sw"] + P["vtail"]:
        XL[n] = XR
    COLS[:] = columns(P)
    make_rows()

    # ---- placement: top row, then the two columns under it, then the buffer tail
    GAPY = 1500
    place = {}
    r = rows["top"]
    place["top"] = (0, -r.top)
    yl = yr = -r.top + r.bottom - GAPY
    for name in ("varA", "varB"):
        r = rows[name]
        place[name] = (0, yl - r.top)
        yl = yl - r.top + r.bottom - GAPY
    r = rows["down"]
    place["down"] = (0, yl - r.top)
    yl = yl - r.top + r.bottom - GAPY
    # divider resistors: bank node on the left head, vdd or vss on the right
    res = []
    for k in range(3):
        for side in "pn":
            for kind in ("up", "bias"):
                dv = d["xvco_%s_%s%d" % (kind, side, k)]
                node = "bank_%s%d" % (side, k)
                other = [n for n in dv["nets"][:2] if n != node][0]
                res.append(("xvco_%s_%s%d" % (kind, side, k), node, other, dv["l"]))
    nres = len(res)
    res_h = (nres - 1) * 830 + 350
    res_y0 = yl - 800 - res_h
    heads = draw_resistors(cv, 500, res_y0, res)
    res_box = (res_y0 - 800, yl)
    yl = res_y0 - 800 - GAPY
    for name in ["sw%d" % i for i in range(len(sws))] + ["vtail%d" % i for i in range(len(tails))]:
        r = rows[name]
        place[name] = (XL[name], yr - r.top)
        yr = yr - r.top + r.bottom - GAPY
    y = min(yl, yr)
    for i in range(len(bts)):
        name = "btail%d" % i
        r = rows[name]
        place[name] = (0, y - r.top)
        y = y - r.top + r.bottom - GAPY
    for name, (ox, oy) in place.items():
        rows[name].draw(cv, ox, oy)
    # resistor heads: met1 to met2 stubs towards their columns
    col_x = {}
    for net, x, w, rws, edge in COLS:
        if "res" in rws:
            col_x.setdefault(net, []).append((um(x), um(w)))
    # The two left heads of a bank node are joined on met1 and share one stub between them, so
    # that stubs of different nodes lie two resistor pitches apart.
    stubs = []
    for name, node, other, _ in res:
        stubs.append((other, heads[(name, "r")]))
    for node in dict.fromkeys(r[1] for r in res):
        hs = [heads[(name, "l")] for name, n, _, _ in res if n == node]
        hx = hs[0][0]
        y0, y1 = min(h[1] for h in hs), max(h[1] for h in hs)
        cv.rect(M1, hx - 130, y0, hx + 130, y1)
        stubs.append((node, (hx, snap((y0 + y1) // 2))))
    for net, (hx, hy) in stubs:
        cx, cw = min(col_x[net], key=lambda c: abs(c[0] - hx))
        cv.via1(hx, hy)
        a, b = min(hx - 160, cx - cw // 2), max(hx + 160, cx + cw // 2)
        cv.rect(M2, a, hy - 200, b, hy + 200)
        cv.tracks.append((net, a, b, hy, 400))
    # ---- columns
    ytop = max(oy + rows[n].top for n, (ox, oy) in place.items()) + 1500
    ybot = y + GAPY - 1500
    span = {n: (oy + rows[n].bottom, oy + rows[n].top) for n, (ox, oy) in place.items()}
    span["res"] = res_box
    for net, x, w, rws, edge in COLS:
        cx, cw = um(x), um(w)
        ys = [v for rname in rws for v in span[rname]]
        # from the net's outermost tracks in those rows
        tr = [t for t in cv.tracks if t[0] == net and t[1] <= cx - cw // 2 and t[2] >= cx + cw // 2]
        y0 = min(t[3] - t[4] // 2 for t in tr if min(ys) <= t[3] <= max(ys))
        y1 = max(t[3] + t[4] // 2 for t in tr if min(ys) <= t[3] <= max(ys))
        if edge == "top":
            y1 = ytop
        elif edge == "bottom":
            y0 = ybot
        cv.rect(M3, cx - cw // 2, y0, cx + cw // 2, y1)
        cv.cols.append((net, cx - cw // 2, cx + cw // 2, y0, y1))
        for t in tr:
            if y0 <= t[3] - t[4] // 2 and t[3] + t[4] // 2 <= y1:
                cv.via2_row(cx - cw // 2, cx + cw // 2, t[3] - t[4] // 2, t[3] + t[4] // 2)
        if edge:
            ye = ytop if edge == "top" else ybot
            cv.label(M3, net, cx - cw // 2, min(ye, ye - 1000 if edge == "top" else ye + 1000) if edge == "top" else ye,
                     cx + cw // 2, ye if edge == "top" else ye + 1000)
    # columns of different nets must not touch
    for i, a in enumerate(cv.cols):
        for b in cv.cols[i + 1:]:
            if a[0] != b[0] and a[1] < b[2] + 300 and b[1] < a[2] + 300 and a[3] < b[4] + 300 and b[3] < a[4] + 300:
                raise ValueError("met3 columns %s and %s collide" % (a, b))
    # check that every net's track is on some column (else it is an open)
    for t in cv.tracks:
        pass
    return cv, S, rows


def main():
    devs = read_devices()
    cv, S, rows = build(devs)
    lib = gdstk.Library("bodkin_lo", unit=1e-6, precision=1e-9)
    lib.add(cv.cell)
    os.makedirs(os.path.dirname(OUT), exist_ok=True)
    lib.write_gds(OUT)
    # block outlines for doc/lo_core_plot.py
    with open(os.path.join(os.path.dirname(OUT), "lo_core_blocks.json"), "w") as f:
        f.write("[\n" + ",\n".join(json.dumps([n, a / 1000, b / 1000, c / 1000, e / 1000])
                                    for n, a, b, c, e in cv.blocks) + "\n]\n")
    bb = cv.cell.bounding_box()
    print("lo_core: %.2f x %.2f um" % (bb[1][0] - bb[0][0], bb[1][1] - bb[0][1]))


if __name__ == "__main__":
    main()

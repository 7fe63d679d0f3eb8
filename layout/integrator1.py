#!/usr/bin/env python3
"""Layout of integrator1 (spice/integrator1.spice with its conveyor, ZCD and CMFB) on sky130A."""

import argparse
import math
from pathlib import Path

import gdstk

# capacitor array, top row first: 1 = C1, p = C2p, n = C2n, d = dummy on vss
ARRAY = [
    "ddddddddddd",
    "dnpnp1pnpnd",
    "dnpnp1pnpnd",
    "ddddddddddd",
]
UNIT = 19.21
PLATES = {"1": ("c1t", "c1b"), "p": ("c2pt", "c2pb"), "n": ("c2nt", "c2nb")}

# CMFB capacitors, bottom of the stack first: name, side, top plate, bottom plate
CMFB_CAPS = [
    ("xcm.xcc", 22.2, "xcm.vi", "xcm.out"),
    ("xcm.xch", 15.7, "vt1", "vss"),
    ("xcm.xcs", 12.1, "xcm.sa", "vcm"),
]

# MOSFETs: kind, w, l, left diffusion, gate, right diffusion
DEVICES = {
    # input, reference and island switches
    "xinpn": ("nlvt", 0.42, 0.15, "vinp", "inp_on", "c1b"),
    "xinnn": ("nlvt", 0.42, 0.15, "c1b", "inn_on", "vinn"),
    "xrefn": ("nfet", 0.42, 0.15, "vrefn", "refn", "c1b"),
    "xinpp": ("plvt", 0.42, 0.35, "vinp", "inp_on_b", "c1b"),
    "xinnp": ("plvt", 0.42, 0.35, "c1b", "inn_on_b", "vinn"),
    "xrefp": ("pfet", 1.2, 0.35, "vrefp", "refp_b", "c1b"),
    "xtcm": ("nlvt", 1.5, 0.15, "vtop", "s1", "c1t"),
    "xtvx": ("nlvt", 2, 0.15, "c1t", "tr1", "vx1"),
    "xrx": ("nlvt", 0.7, 0.15, "vx1", "rst", "vtop"),
    "xspx": ("nlvt", 2, 0.15, "vx1", "ph1", "c2pt"),
    "xsnx": ("nlvt", 2, 0.15, "c2nt", "ph2", "vx1"),
    "xro": ("nlvt", 0.7, 0.15, "vcm", "rst", "vo1"),
    "xspn": ("nlvt", 6, 0.15, "c2pb", "ph1", "vo1"),
    "xsnn": ("nlvt", 6, 0.15, "vo1", "ph2", "c2nb"),
    "xspp": ("pfet", 3, 0.15, "c2pb", "ph1_b", "vo1"),
    "xsnp": ("pfet", 3, 0.15, "vo1", "ph2_b", "c2nb"),
    # conveyor: preset and ramp sink
    "xcc.xpre": ("pfet", 2.5, 0.5, "vdd", "pre_b", "vo1"),
    "xcc.xen": ("nfet", 0.42, 0.15, "vo1", "ramp", "xcc.c1"),
    **{f"xcc.xcas{i}": ("nfet", 2, 1, "xcc.c1", "vbnc", "xcc.c2") for i in range(1, 6)},
    **{f"xcc.xsrc{i}": ("nfet", 2, 2, "xcc.c2", "vbn", "vss") for i in range(1, 6)},
    # ZCD, input pair and cascodes split in halves for a common centroid
    "xcc.xzcd.xm1a": ("nfet", 0.75, 2, "xcc.xzcd.d1", "vx1", "xcc.xzcd.tail"),
    "xcc.xzcd.xm2a": ("nfet", 0.75, 2, "xcc.xzcd.tail", "vt1", "xcc.xzcd.d2"),
    "xcc.xzcd.xm2b": ("nfet", 0.75, 2, "xcc.xzcd.d2", "vt1", "xcc.xzcd.tail"),
    "xcc.xzcd.xm1b": ("nfet", 0.75, 2, "xcc.xzcd.tail", "vx1", "xcc.xzcd.d1"),
    "xcc.xzcd.xm1ca": ("nlvt", 1, 0.5, "xcc.xzcd.n1", "vt1", "xcc.xzcd.d1"),
    "xcc.xzcd.xm2ca": ("nlvt", 1, 0.5, "xcc.xzcd.d2", "vt1", "xcc.xzcd.n2"),
    "xcc.xzcd.xm2cb": ("nlvt", 1, 0.5, "xcc.xzcd.n2", "vt1", "xcc.xzcd.d2"),
    "xcc.xzcd.xm1cb": ("nlvt", 1, 0.5, "xcc.xzcd.d1", "vt1", "xcc.xzcd.n1"),
    "xcc.xzcd.xm7": ("nfet", 2, 2, "vss", "vbn", "xcc.xzcd.tail"),
    "xcc.xzcd.xm6": ("nfet", 1.5, 2, "zcd1", "vbn", "vss"),
    "xcc.xzcd.xm3": ("pfet", 1, 1, "xcc.xzcd.n1", "xcc.xzcd.n2", "vdd"),
    "xcc.xzcd.xm4": ("pfet", 1, 1, "vdd", "xcc.xzcd.n2", "xcc.xzcd.n2"),
    "xcc.xzcd.xm5": ("pfet", 0.45, 0.5, "vdd", "xcc.xzcd.n1", "zcd1"),
    # CMFB
    "xcm.xsp": ("pfet", 0.42, 0.35, "vo1", "tr1_b", "xcm.sa"),
    "xcm.xm3": ("pfet", 1, 2, "xcm.d1", "xcm.d1", "vdd"),
    "xcm.xm4": ("pfet", 1, 2, "vdd", "xcm.d1", "xcm.out"),
    "xcm.xsn": ("nlvt", 5, 0.15, "vo1", "tr1", "xcm.sa"),
    "xcm.xsd": ("nlvt", 1.5, 0.15, "xcm.sa", "s1", "xcm.vi"),
    "xcm.xrs": ("nlvt", 0.7, 0.15, "xcm.vi", "rst", "xcm.out"),
    "xcm.xh": ("nlvt", 0.42, 0.5, "xcm.out", "hold", "vt1"),
    "xcm.xm1": ("nfet", 2, 1, "xcm.d1", "vcm", "xcm.tail"),
    "xcm.xm2": ("nfet", 2, 1, "xcm.tail", "xcm.vi", "xcm.out"),
    "xcm.xm5": ("nfet", 1, 4, "xcm.tail", "vbn", "vss"),
}

# one row of devices and taps, left to right; ramp-sink slices alternate cascode and source
ROW = [
    "ptap", "xinpn", "xinnn", "xrefn",
    "ntap", "xinpp", "xinnp", "xrefp",
    "ptap", "xtcm", "xtvx", "xrx", "xspx", "xsnx",
    "ptap", "xro", "xspn", "xsnn",
    "ntap", "xspp", "xsnp",
    "ptap", "xcc.xzcd.xm7",
    "xcc.xzcd.xm1a", "xcc.xzcd.xm2a", "xcc.xzcd.xm2b", "xcc.xzcd.xm1b",
    "xcc.xzcd.xm1ca", "xcc.xzcd.xm2ca", "xcc.xzcd.xm2cb", "xcc.xzcd.xm1cb",
    "xcc.xzcd.xm6", "ptap",
    "ntap", "xcc.xzcd.xm3", "xcc.xzcd.xm4", "xcc.xzcd.xm5", "xcc.xpre",
    "xcm.xsp", "xcm.xm3", "xcm.xm4", "ntap",
    "ptap", "xcc.xen",
    "xcc.xcas1", "xcc.xsrc1", "xcc.xcas2", "xcc.xsrc2", "xcc.xcas3",
    "xcc.xsrc3", "xcc.xcas4", "xcc.xsrc4", "xcc.xcas5", "xcc.xsrc5",
    "ptap", "xcm.xsn", "xcm.xsd", "xcm.xrs", "xcm.xh", "xcm.xm1", "xcm.xm2", "xcm.xm5", "ptap",
]

# metal-2 tracks above the row (diffusions and plates), top first; nets on one line share it
UPPER_TRACKS = [
    ["vss"],
    [],
    ["c2nt"], ["c2pt"], ["c1t"], ["c1b"], ["c2pb"], ["c2nb"],
    ["vdd"],
    ["vinp", "vx1", "xcc.xzcd.n1", "xcm.sa"],
    ["vinn", "vtop", "xcc.xzcd.tail", "xcm.out"],
    ["vrefn", "xcc.xzcd.d1", "xcm.d1"],
    ["vrefp", "xcc.xzcd.d2", "zcd1", "xcm.vi"],
    ["vcm"],
    ["xcc.xzcd.n2", "xcc.c2", "vt1"],
    ["vo1"],
    ["xcc.c1", "xcm.tail"],
]

# metal-2 tracks below the row (gates), top first
# The vss piece under vbn shields it from s1, tr1 and rst. Without it s1 coupled 2.2 fF onto
# vbn and kicked the bias line by 1.7 mV at every phase edge.
LOWER_TRACKS = [
    ["inp_on", "vx1", "pre_b", "ramp", "hold"],
    ["inn_on", "xcc.xzcd.n2", "vbnc", "vcm"],
    ["refn", "xcc.xzcd.n1", "tr1_b", "xcm.vi"],
    ["inp_on_b", "vt1"],
    ["inn_on_b", "xcm.d1"],
    ["refp_b", "vbn"],
    ["ph1", "ph1_b", "vss"],
    ["ph2", "ph2_b"],
    ["s1"],
    ["tr1"],
    ["rst"],
]

# metal-3 risers joining a net's upper and lower tracks: net, device, offset from its gate
RISERS = [
    ("vx1", "xcc.xzcd.xm1a", -0.6),
    ("vt1", "xcm.xh", 0.9),
    ("xcc.xzcd.n1", "xcc.xzcd.xm5", 0.0),
    ("xcc.xzcd.n2", "xcc.xzcd.xm4", 0.0),
    ("xcm.d1", "xcm.xm3", 0.0),
    ("xcm.vi", "xcm.xm2", 0.0),
    ("vcm", "xcm.xm1", 0.0),
    ("vss", "xcc.xzcd.xm7", -1.0),
    ("vss", "xcm.xm5", 1.0),
]

PORTS = (
    "vdd vss vcm vtop vinp vinn vrefp vrefn vo1 zcd1 vbn vbnc ph1 ph1_b ph2 ph2_b rst tr1 tr1_b "
    "s1 inp_on inp_on_b inn_on inn_on_b refp_b refn pre_b ramp hold"
).split()

LAYER = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "npc": (95, 20), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via1": (68, 44), "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44), "boundary": (235, 4),
}
PIN_LAYER = {"met2": (69, 16), "met3": (70, 16)}
LABEL_LAYER = {"met2": (69, 5), "met3": (70, 5)}

# rule-derived dimensions (um)
SD = 0.29           # diffusion beyond the gate: contact 0.17, 0.055 to gate, 0.065 to edge
PC_GAP = 0.26       # poly contact to diffusion
GAP = 0.6           # diffusion to diffusion between row elements
WELL_GAP = 0.8      # across a well edge
TAP_W, TAP_H = 0.41, 0.84
TRACK_W, TRACK_PITCH = 0.3, 0.6
RISER_W = 0.4
CHANNEL = 5.0       # capm to capm across a routing channel of the array
ROW_GAP = 2.0       # capm to capm between array rows
VIA3_PITCH = 2.0

GRID = 0.005


def snap(value):
    return round(value / GRID) * GRID


class Layout:
    def __init__(self, name):
        self.cell = gdstk.Cell(name)

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        gds_layer, datatype = LAYER[layer]
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=gds_layer, datatype=datatype))

    def square(self, layer, x, y, size):
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def via_grid(self, layer, size, x0, y0, x1, y1, pitch):
        columns = max(1, int((x1 - x0 - size) / pitch) + 1)
        rows = max(1, int((y1 - y0 - size) / pitch) + 1)
        xs = (x0 + x1) / 2 - (columns - 1) * pitch / 2
        ys = (y0 + y1) / 2 - (rows - 1) * pitch / 2
        for i in range(columns):
            for j in range(rows):
                self.square(layer, xs + i * pitch, ys + j * pitch, size)

    def label(self, layer, text, x, y):
        gds_layer, texttype = LABEL_LAYER[layer]
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=gds_layer, texttype=texttype))
        pin_layer, pin_type = PIN_LAYER[layer]
        self.cell.add(gdstk.rectangle((snap(x) - 0.1, snap(y) - 0.1), (snap(x) + 0.1, snap(y) + 0.1),
                                      layer=pin_layer, datatype=pin_type))


def contact_column(lay, x, y0, y1):
    """Diffusion contacts, li and mcons in a column at x over diffusion y0..y1; returns the mcon span."""
    count = max(1, int((y1 - y0 - 0.12 - 0.17) / 0.34) + 1)
    first = (y0 + y1) / 2 - (count - 1) * 0.34 / 2
    for k in range(count):
        lay.square("licon", x, first + k * 0.34, 0.17)
    li0, li1 = first - 0.085 - 0.09, first + (count - 1) * 0.34 + 0.085 + 0.09
    lay.rect("li", x - 0.085, li0, x + 0.085, li1)
    mcons = max(1, int((li1 - li0 - 0.17 - 0.12) / 0.36) + 1)
    mfirst = (li0 + li1) / 2 - (mcons - 1) * 0.36 / 2
    for k in range(mcons):
        lay.square("mcon", x, mfirst + k * 0.36, 0.17)
    return mfirst - 0.085, mfirst + (mcons - 1) * 0.36 + 0.085


class Element:
    """A MOSFET or a tap in the row; once drawn, pins holds (net, x, side, y) for each contact."""

    def __init__(self, name):
        self.name = name
        if name in ("ptap", "ntap"):
            self.kind = name
            self.width, self.height = TAP_W, TAP_H
        else:
            self.kind, self.w, self.l, *_ = DEVICES[name]
            self.width, self.height = 2 * SD + self.l, self.w

    @property
    def p_type(self):
        return self.kind in ("ntap", "pfet", "plvt")

    @property
    def implant(self):
        return "psdm" if self.kind in ("ptap", "pfet", "plvt") else "nsdm"

    @property
    def lvt(self):
        return self.kind in ("nlvt", "plvt")

    def draw(self, lay, x0, y0):
        self.x0, self.x1, self.y0, self.y1 = x0, x0 + self.width, y0, y0 + self.height
        if self.kind in ("ptap", "ntap"):
            lay.rect("tap", x0, y0, self.x1, self.y1)
            x = x0 + TAP_W / 2
            bottom, _ = contact_column(lay, x, y0, self.y1)
            self.pins = [("vss" if self.kind == "ptap" else "vdd", x, "up", bottom - 0.06)]
            return
        _, _, _, left, gate, right = DEVICES[self.name]
        lay.rect("diff", x0, y0, self.x1, self.y1)
        self.gate_x = gx = x0 + SD + self.l / 2
        half = max(self.l / 2, 0.135)
        pcy = y0 - PC_GAP - 0.085
        lay.rect("poly", gx - self.l / 2, pcy, gx + self.l / 2, self.y1 + 0.13)
        lay.rect("poly", gx - half, pcy - 0.165, gx + half, pcy + 0.165)
        lay.square("licon", gx, pcy, 0.17)
        lay.square("npc", gx, pcy, 0.37)
        lay.rect("li", gx - 0.175, pcy - 0.085, gx + 0.175, pcy + 0.085)
        lay.square("mcon", gx, pcy, 0.17)
        self.pins = [(gate, gx, "down", pcy + 0.145)]
        for net, x in ((left, x0 + 0.145), (right, self.x1 - 0.145)):
            bottom, _ = contact_column(lay, x, y0, self.y1)
            self.pins.append((net, x, "up", bottom - 0.06))


def runs(elements, key):
    """Groups of consecutive elements with the same key value."""
    groups = []
    for element in elements:
        value = key(element)
        if groups and groups[-1][0] == value:
            groups[-1][1].append(element)
        else:
            groups.append((value, [element]))
    return groups


def row_offsets(elements):
    """Left edge of each element from the left end of the row, and the row length."""
    offsets, x = [], 0.0
    for i, element in enumerate(elements):
        if i:
            x += WELL_GAP if element.p_type != elements[i - 1].p_type else GAP
        offsets.append(x)
        x += element.width
    return offsets, x


def place_row(lay, x_end, y0):
    elements = [Element(name) for name in ROW]
    offsets, length = row_offsets(elements)
    for element, offset in zip(elements, offsets):
        element.draw(lay, snap(x_end - length) + offset, y0)

    # implants split halfway between neighbours of different kinds
    groups = runs(elements, lambda e: e.implant)
    for g, (implant, members) in enumerate(groups):
        left = members[0].x0 - (0.125 if g == 0 else (members[0].x0 - groups[g - 1][1][-1].x1) / 2)
        right = members[-1].x1 + (0.125 if g == len(groups) - 1 else
                                  (groups[g + 1][1][0].x0 - members[-1].x1) / 2)
        lay.rect(implant, left, min(e.y0 for e in members) - 0.125, right,
                 max(e.y1 for e in members) + 0.125)

    for p_type, members in runs(elements, lambda e: e.p_type):
        if p_type:
            lay.rect("nwell", members[0].x0 - 0.18, y0 - 0.18, members[-1].x1 + 0.18,
                     max(e.y1 for e in members) + 0.18)

    for lvt, members in runs(elements, lambda e: e.lvt):
        if lvt:
            lay.rect("lvtn", members[0].x0 - 0.18, y0 - 0.18, members[-1].x1 + 0.18,
                     max(e.y1 for e in members) + 0.18)
    return elements


class Tracks:
    """Metal-2 tracks of one channel: levels of nets, each stretched over the pins it serves."""

    def __init__(self, levels, top_y, step):
        self.y = {}
        for i, nets in enumerate(levels):
            for net in nets:
                self.y.setdefault(net, snap(top_y - i * step))
        self.levels = levels
        self.span = {}

    def reach(self, net, x):
        if net not in self.y:
            raise SystemExit(f"no track for {net}")
        low, high = self.span.get(net, (x, x))
        self.span[net] = (min(low, x), max(high, x))
        return self.y[net]

    def draw(self, lay):
        for nets in self.levels:
            spans = sorted((self.span[n][0] - 0.3, self.span[n][1] + 0.3, n) for n in nets if n in self.span)
            for (a0, a1, a), (b0, b1, b) in zip(spans, spans[1:]):
                if b0 < a1 + 0.3:
                    raise SystemExit(f"tracks {a} and {b} overlap")
            for x0, x1, net in spans:
                y = self.y[net]
                lay.rect("met2", x0, y - TRACK_W / 2, x1, y + TRACK_W / 2)


def stub(lay, x, y_from, y_track, width=0.26):
    """Metal-1 stub from a contact to a track, with its via."""
    if y_track > y_from:
        lay.rect("met1", x - width / 2, y_from, x + width / 2, y_track + 0.16)
    else:
        lay.rect("met1", x - width / 2, y_track - 0.16, x + width / 2, y_from)
    lay.square("via1", x, y_track, 0.15)


def riser(lay, x, y_low, y_high, layer="met3"):
    lay.rect(layer, x - RISER_W / 2, y_low - 0.25, x + RISER_W / 2, y_high + 0.25)
    lay.square("via2", x, y_low, 0.2)
    lay.square("via2", x, y_high, 0.2)


def land_met4(lay, x, y_track, y_top):
    """A metal-4 strap from y_top down to a metal-2 track: via3, a metal-3 pad and via2."""
    lay.rect("met4", x - 0.4, y_track + 0.2, x + 0.4, y_top)
    lay.rect("met3", x - 0.3, y_track - 0.3, x + 0.3, y_track + 0.7)
    lay.square("via3", x, y_track + 0.45, 0.2)
    lay.square("via2", x, y_track, 0.2)


def capm_unit(lay, x0, y0, side):
    lay.rect("capm", x0, y0, x0 + side, y0 + side)
    lay.via_grid("via3", 0.2, x0 + 0.4, y0 + 0.4, x0 + side - 0.4, y0 + side - 0.4, VIA3_PITCH)


def draw_array(lay, ax, ay, upper):
    rows = ARRAY[::-1]
    columns = len(rows[0])
    pitch_x, pitch_y = UNIT + CHANNEL, UNIT + ROW_GAP

    def box(c, r):
        return ax + c * pitch_x, ay + r * pitch_y, ax + c * pitch_x + UNIT, ay + r * pitch_y + UNIT

    vss_y = upper.y["vss"]
    for c in range(columns):
        kinds = [rows[r][c] for r in range(len(rows))]
        for r, kind in enumerate(kinds):
            capm_unit(lay, *box(c, r)[:2], UNIT)

        active = [r for r, kind in enumerate(kinds) if kind != "d"]
        if not active:
            dummies = range(len(rows))
        else:
            if len({kinds[r] for r in active}) != 1 or active != list(range(active[0], active[-1] + 1)):
                raise SystemExit(f"array column {c} must hold one capacitor in one block")
            if active[0] == 0 or active[-1] == len(rows) - 1:
                raise SystemExit(f"array column {c} needs dummies above and below")
            dummies = [r for r in range(len(rows)) if r not in active]
            top, bottom = PLATES[kinds[active[0]]]
            x0, y0, x1, _ = box(c, active[0])
            _, _, _, y1 = box(c, active[-1])
            lay.rect("met3", x0 - 0.14, y0 - 0.14, x1 + 0.14, y1 + 0.14)
            lay.rect("met4", x0, y0, x1, y1)

            # bottom plate down the left channel, top plate down the right one
            strap = x0 - CHANNEL + 2.9
            lay.rect("met3", strap - 0.4, y0 - 0.14, x0, y0 + 0.66)
            y_bottom = upper.reach(bottom, strap)
            lay.rect("met3", strap - 0.4, y_bottom - 0.25, strap + 0.4, y0 + 0.66)
            lay.square("via2", strap, y_bottom, 0.2)
            strap = x1 + 0.8
            lay.rect("met4", x1, y0, strap + 0.4, y0 + 0.8)
            land_met4(lay, strap, upper.reach(top, strap), y0 + 0.8)

        for r in dummies:
            x0, y0, x1, y1 = box(c, r)
            if r == 0:
                ear = (x0 - 0.14, y0 - 1.0, x1 + 0.14, y1 + 0.14)
            elif r == len(rows) - 1:
                ear = (x0 - 0.14, y0 - 0.14, x1 + 0.14, y1 + 1.0)
            elif c == 0:
                ear = (x0 - 1.0, y0 - 0.14, x1 + 0.14, y1 + 0.14)
            else:
                ear = (x0 - 0.14, y0 - 0.14, x1 + 1.0, y1 + 0.14)
            lay.rect("met3", *ear)
            # top plate tied to the bottom plate through the ear
            if r == 0:
                lay.rect("met4", x0, y0 - 0.75, x1, y1)
                lay.via_grid("via3", 0.2, x0 + 1, y0 - 0.65, x1 - 1, y0 - 0.45, VIA3_PITCH)
            elif r == len(rows) - 1:
                lay.rect("met4", x0, y0, x1, y1 + 0.75)
                lay.via_grid("via3", 0.2, x0 + 1, y1 + 0.45, x1 - 1, y1 + 0.65, VIA3_PITCH)
            elif c == 0:
                lay.rect("met4", x0 - 0.75, y0, x1, y1)
                lay.via_grid("via3", 0.2, x0 - 0.65, y0 + 1, x0 - 0.45, y1 - 1, VIA3_PITCH)
            else:
                lay.rect("met4", x0, y0, x1 + 0.75, y1)
                lay.via_grid("via3", 0.2, x1 + 0.45, y0 + 1, x1 + 0.65, y1 - 1, VIA3_PITCH)
            # ring joins: along the top row and down the side columns; the bottom row lands on vss
            if r == len(rows) - 1 and c + 1 < columns:
                lay.rect("met3", x1, y0 - 0.14, x1 + CHANNEL, y1 + 1.0)
            if (c == 0 or c == columns - 1) and r + 1 < len(rows):
                lay.rect("met3", x0 - 0.14 - (0.86 if c == 0 else 0), y1,
                         x1 + 0.14 + (0.86 if c == columns - 1 else 0), y1 + ROW_GAP)
            if r == 0:
                foot = (x0 + x1) / 2
                upper.reach("vss", foot - 2)
                upper.reach("vss", foot + 2)
                lay.rect("met3", foot - 2.2, vss_y - 0.3, foot + 2.2, y0 - 0.9)
                for k in range(-2, 3):
                    lay.square("via2", foot + k, vss_y, 0.2)
    return ax + columns * pitch_x - CHANNEL


def draw_cmfb_caps(lay, x0, y0, upper):
    """The CMFB capacitors stacked at x0, y0, each plate strapped down its own lane to the right."""
    widest = max(side for _, side, _, _ in CMFB_CAPS)
    lane = x0 + widest + 1.8
    y = y0
    for _, side, top, bottom in CMFB_CAPS:
        capm_unit(lay, x0, y, side)
        lay.rect("met3", x0 - 0.14, y - 0.14, x0 + side + 0.14, y + side + 0.14)
        lay.rect("met4", x0, y, x0 + side, y + side)
        lay.rect("met3", x0 + side, y - 0.14, lane + 0.4, y + 0.66)
        y_bottom = upper.reach(bottom, lane)
        lay.rect("met3", lane - 0.4, y_bottom - 0.25, lane + 0.4, y + 0.66)
        lay.square("via2", lane, y_bottom, 0.2)
        lane += 1.4
        lay.rect("met4", x0 + side, y + 1.2, lane + 0.4, y + 2.0)
        land_met4(lay, lane, upper.reach(top, lane), y + 2.0)
        lane += 1.4
        y += side + 3.0


def build():
    lay = Layout("integrator1")
    max_w = max(DEVICES[name][1] for name in ROW if name in DEVICES)

    # vertical plan: gate tracks, the row, diffusion tracks, the array
    lower_top = 0.6 + (len(LOWER_TRACKS) - 1) * TRACK_PITCH
    y_row = lower_top + 1.1
    upper_bottom = y_row + max(max_w, TAP_H) + 0.9
    upper_top = upper_bottom + (len(UPPER_TRACKS) - 1) * TRACK_PITCH + 0.6
    upper = Tracks(UPPER_TRACKS, upper_top, TRACK_PITCH)
    lower = Tracks(LOWER_TRACKS, lower_top, TRACK_PITCH)
    array_y = upper_top + 2.5

    # row ends under the right edge of the array
    columns = len(ARRAY[0])
    array_right = columns * (UNIT + CHANNEL) - CHANNEL
    elements = place_row(lay, array_right - 2.0, y_row)
    by_name = {e.name: e for e in elements}

    for element in elements:
        for net, x, side, y_from in element.pins:
            tracks = upper if side == "up" else lower
            stub(lay, x, y_from, tracks.reach(net, x))

    for net, device, offset in RISERS:
        x = by_name[device].gate_x + offset
        riser(lay, x, lower.reach(net, x), upper.reach(net, x))

    draw_array(lay, 0, array_y, upper)
    draw_cmfb_caps(lay, array_right + 4.0, array_y, upper)
    upper.draw(lay)
    lower.draw(lay)

    # ports on their tracks, at the left end
    for net in PORTS:
        for tracks in (upper, lower):
            if net in tracks.span:
                lay.label("met2", net, tracks.span[net][0] - 0.15, tracks.y[net])
                break
        else:
            raise SystemExit(f"port {net} has no track")

    (x0, y0), (x1, y1) = lay.cell.bounding_box()
    lay.rect("boundary", x0, y0, x1, y1)
    return lay.cell


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("-o", "--output", default="build/layout/integrator1.gds")
    args = parser.parse_args()
    cell = build()
    library = gdstk.Library("addsepd", unit=1e-6, precision=1e-9)
    library.add(cell)
    Path(args.output).parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(args.output)
    (x0, y0), (x1, y1) = cell.bounding_box()
    print(f"{args.output}: {x1 - x0:.2f} x {y1 - y0:.2f} um")


if __name__ == "__main__":
    main()

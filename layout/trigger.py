#!/usr/bin/env python3
"""misfire-guard trigger core layout: detector, on-time control and driver as one cell, trigger."""

import math
import os
import subprocess
import sys
from pathlib import Path

import gdstk

PFET, PFET_LVT = "sky130_fd_pr__pfet_01v8", "sky130_fd_pr__pfet_01v8_lvt"
NFET, NFET_LVT = "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__nfet_01v8_lvt"
LVT = (PFET_LVT, NFET_LVT)
PMOS = (PFET, PFET_LVT)

# devices
# w and l are the netlist's; fingers is how many gates the device is drawn with. A row is as tall
# as its widest finger, so MP2 and MBLEED_ON take more fingers than they need. That keeps the rows
# with the timer and settle tracks within the height of the gate path.
# Rows A (PMOS), B, C and D (NMOS) hold the small devices, left to right, and take their nets on
# met2 tracks to the spines right of them. P, N and K are the rows of the gate path: two contact
# columns on every stripe, sources under a met2 sheet and drains on a strap.
MOSFETS = [
    # name            model     w     l     fingers  drain     gate      source    row
    ("MP1",          PFET_LVT, 0.42, 0.5,  1,       "trig_n", "x",      "VDD",    "A"),
    ("MP2",          PFET,     6,    0.15, 4,       "trig",   "trig_n", "VDD",    "A"),
    ("MSP",          PFET,     2,    0.15, 1,       "on",     "hold_n", "VDD",    "A"),
    ("M1P",          PFET,     2,    0.15, 1,       "drv",    "on",     "VDD",    "A"),
    ("MHELDP",       PFET_LVT, 1,    0.35, 1,       "held",   "drv",    "gate",   "A"),
    ("MSETTLE_P",    PFET,     1,    0.15, 1,       "settle", "timer",  "VDD",    "A"),
    ("MN1",          NFET,     2,    0.15, 1,       "trig_n", "x",      "VSS",    "B"),
    ("MN2",          NFET,     1,    0.15, 1,       "trig",   "trig_n", "VSS",    "B"),
    ("MSN",          NFET,     1,    0.15, 1,       "on",     "hold_n", "VSS",    "B"),
    ("MSET",         NFET,     10,   0.15, 3,       "hold_n", "trig",   "VSS",    "B"),
    ("MCLR",         NFET,     0.42, 0.15, 1,       "bias",   "hold_n", "VSS",    "B"),
    ("MTOP_PD",      NFET,     1,    0.5,  1,       "top",    "drv",    "VSS",    "B"),
    ("MSET_SETTLE",  NFET,     4,    0.15, 2,       "hold_n", "settle", "VSS",    "B"),
    ("MCLR_SETTLE",  NFET,     0.42, 0.15, 1,       "bias",   "settle", "VSS",    "B"),
    ("MSETTLE_N",    NFET,     0.42, 0.15, 1,       "settle", "timer",  "VSS",    "C"),
    ("M1N",          NFET,     8,    0.15, 3,       "drv",    "on",     "VSS",    "C"),
    ("MFAST",        NFET,     8,    0.15, 3,       "drv",    "trig",   "VSS",    "C"),
    ("M2N",          NFET,     0.42, 2,    1,       "gate",   "drv",    "VSS",    "C"),
    ("MHELDN",       NFET,     2,    0.15, 1,       "held",   "drv",    "VSS",    "C"),
    ("MDRAIN",       NFET_LVT, 0.42, 1,    1,       "gate",   "gate",   "VSS",    "C"),
    ("MBLEED",       NFET_LVT, 10,   0.5,  3,       "gate",   "gate",   "bleed",  "D"),
    ("MBLEED_ON",    NFET_LVT, 40,   0.15, 12,      "bleed",  "held",   "VSS",    "D"),
    ("M2P",          PFET,     200,  0.18, 16,      "top",    "drv",    "VDD",    "P"),
    ("MHOLD",        NFET_LVT, 200,  0.15, 17,      "top",    "top",    "gate",   "N"),
    ("MKICK",        NFET,     80,   0.15, 17,      "VDD",    "kick",   "gate",   "K"),
]

# diodes in series on one diffusion, each gate tied to the node before it: names, model, w, l, nodes, row.
# They are drawn first in their row, and only the two end nodes leave on tracks.
CHAIN = (("MOVER1", "MOVER2", "MOVER3", "MOVER4"), NFET, 1, 0.15, ("VDD", "over1", "over2", "over3", "gate"), "D")

# trig_n stays inside the detector. Its bands have no track for it: each drain below is joined on
# met1 to the next device's gate exit at the row's track-side edge. The gate bars of each pair in
# LINKS face each other across the taps of rows A and B and are joined by a met2 jumper, which
# also spares band B a drv track for MTOP_PD.
LOCAL = [("MP1", "MP2"), ("MN1", "MN2")]
LINKS = [("MP1", "MN1"), ("MP2", "MN2"), ("MHELDP", "MTOP_PD")]

# long, narrow devices drawn upright under the spines, stacked from the bottom:
# name, model, w, l, drain, gate, source, spine above it
UPRIGHT = [
    ("MREST",        PFET,     0.42, 20,   "hold_n", "bias",   "VDD",    8),
    ("MTIMER",       PFET_LVT, 0.42, 5,    "timer",  "VSS",    "VDD",    4),
]

# poly resistors from the kit's generator, upright: name, w, the generator's l, legs, nets.
# R_det is one resistor bent once under the last spines, x at its left head and VSS at its right,
# both at the bottom. The generator's l of 19.52 um for two legs extracts as 35.01 um, the
# schematic's 35 um with one pair of heads. R_kick stands straight above R_det, kick at its lower head.
RESISTORS = [("R_det", 0.35, 19.52, 2, ("x", "VSS")), ("R_kick", 0.35, 3, 1, ("kick", "VSS"))]

# MIM capacitors: name, w, l, top plate, bottom plate
CAPACITORS = [
    ("C_hold",   13, 14.5, "VDD", "hold_n"),
    ("C_det",    10, 5,    "x",   "VDD"),
    ("C_settle", 5,  5,    "drv", "timer"),
    ("C_kick",   10, 10,   "kick", "VDD"),
]
# bias divider: C_top on one 3 x 3 um unit and C_bot on the other fifteen of a 4 x 4 array.
# C_top takes the corner next to C_hold, whose top plate is VDD too, so its VDD leaves the array at once.
# The C_bot units share one plate and keep capm.2a's 0.84 um; around C_top's island the gap is 1.5 um.
DIVIDER_UNIT, DIVIDER_SIZE = 3, 4
DIVIDER_GAP, TOP_GAP = 0.84, 1.5
DIVIDER_TOP = (3, 0)
DIVIDER = [("C_top", "VDD", "bias"), ("C_bot", "bias", "VSS")]
# capm to any met3 but its own plate
CLEARANCE = 1.34

# rows, bottom to top: name, type, side of the row that holds its tracks, band
ROWS = [("A", "p", "below", "A"), ("B", "n", "above", "B"), ("C", "n", "below", "C"), ("D", "n", "above", "D")]
# nets that a row takes from the band beyond its own, which spares band C two tracks. MSETTLE_N,
# first in row C, reaches across band C onto the two outermost tracks of band B, and no row B
# column below it reaches that far.
ACROSS = {"C": ("B", ["timer", "settle"])}
# track bands, slots listed from the row outwards; None is a free slot. x, hold_n and bias lie
# between VSS tracks, and bias sees no VDD wiring. timer lies between settle and a supply track.
# top leaves band B at its first slot, level with the gate path's strap. drv is fourth in band C,
# so that it stays within the height of C_settle, whose top plate lands on it.
BANDS = {
    "A": ["VDD", "timer", "settle", "on", "trig", "drv", "held", "gate", "VSS", "hold_n", "VSS", "x", "VSS", "bias", "VSS"],
    "B": ["top", "VSS", "trig", "on", "VSS", "bias", "VSS", "hold_n", "VSS", "x", "VSS", "timer", "settle"],
    "C": ["VSS", "gate", "trig", "drv", "on", "held"],
    "D": ["VSS", "gate", "bleed", "held", "VDD"],
}
# wide rows of the gate path, bottom to top: name, type, net under the met2 sheet, net of the strap
POWER = [("P", "p", "VDD", "top"), ("N", "n", "gate", "top"), ("K", "n", "gate", "VDD")]
# spines, left to right, between the rows and the gate path. gate and held come first, so that
# their band A tracks stop short of C_top. timer runs between VDD and VSS. None leaves room over
# R_det's x segment.
SPINES = ["gate", "held", "settle", "VDD", "timer", "VSS", "bias", "VSS", "hold_n", "VSS", "on", "trig", "drv",
          None, "VSS", "VSS"]
# pins on the right edge, which faces the BigFET, bottom to top
PINS = ["VSS", "VDD", "gate"]

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "lvtn": (125, 44), "boundary": (235, 4),
    "met3_label": (70, 5), "met3_pin": (70, 16),
}

# rule-derived dimensions (um)
GRID = 0.005
CONTACT = 0.17
SD_SPACE = 0.29          # licon plus 0.06 to either gate
WIDE_SPACE = 0.62        # two licon columns plus 0.055 to either gate
TRACK_PITCH = 0.46
TRACK_WIDTH = 0.3
FIRST_TRACK = 0.5        # from the diffusion edge to the first track centre
SPINE_PITCH = 0.34       # 0.4 beside a spine that an upright device lands on, whose pads meet others' at any height
SPINE_WIDTH = 0.14
DEVICE_GAP = 0.15
LOCAL_EDGE = -0.28       # local nets end this far past the track-side diffusion edge
CONTACT_GAP = {"n": 0.19, "p": 0.235}   # diffusion edge to a poly contact
TAP = 0.17               # tap ring width
TAP_GAP = 0.34           # diffusion to its ring
WELL = 0.18              # n-well past an n-tap
WELL_TAP = 0.13          # n-well to a p-tap
OUTER = 0.125            # outer ring tap from the cell edge (its implant)
PIN_WIDTH = 1.2
BAR_ROOM = 0.4           # left of the gate path's diffusion, where M2P's far gate bar joins its first
RESISTOR_WIDTH = 1.27    # the res_high_po implant of the kit's 0.35 um resistor
RESISTOR_PITCH = 0.83    # the generator's own stripe pitch
RESISTOR_GAP = 0.465     # that implant to a tap ring's tap, as R_det has it

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "layout"
OUTPUT = ROOT / "build" / "gds" / "trigger.gds"


def snap(value):
    return round(round(value / GRID) * GRID, 3)


class Drawing:
    def __init__(self, cell):
        self.cell = cell

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        layer_number, datatype = LAYERS[layer]
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer_number, datatype=datatype))

    def square(self, layer, x, y, size):
        x, y = snap(x), snap(y)
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def via1(self, x, y):
        # met1 0.26 x 0.32 and met2 0.32 x 0.26 around a 0.15 via
        self.square("via", x, y, 0.15)
        self.box("met1", x - 0.13, y - 0.16, x + 0.13, y + 0.16)
        self.box("met2", x - 0.16, y - 0.13, x + 0.16, y + 0.13)

    def via2(self, x, y):
        self.square("via2", x, y, 0.2)
        self.box("met2", x - 0.185, y - 0.14, x + 0.185, y + 0.14)
        self.box("met3", x - 0.165, y - 0.165, x + 0.165, y + 0.165)

    def array(self, layer, x0, y0, x1, y1, size, pitch):
        """As many squares as fit in the box at pitch, centred."""
        for x in spread(x0, x1, size, pitch):
            for y in spread(y0, y1, size, pitch):
                self.square(layer, x, y, size)


def spread(start, stop, size, pitch):
    """Centres of as many squares of size at pitch as fit between start and stop, centred."""
    count = max(1, int(math.floor((stop - start - size) / pitch + 1e-9)) + 1)
    first = snap((start + stop) / 2 - (count - 1) * pitch / 2)
    return [first + index * pitch for index in range(count)]


def ring(drawing, tap, x0, y0, x1, y1, metal="lrbt"):
    """Tap ring (tap "n" or "p") around the box x0..x1, y0..y1, with licons and li all round, and
    mcons under met1 on the sides named in metal (left, right, bottom, top)."""
    implant = "nsdm" if tap == "n" else "psdm"
    sides = {"b": (x0 - TAP, y0 - TAP, x1 + TAP, y0), "t": (x0 - TAP, y1, x1 + TAP, y1 + TAP),
             "l": (x0 - TAP, y0, x0, y1), "r": (x1, y0, x1 + TAP, y1)}
    for side, (left, bottom, right, top) in sides.items():
        drawing.box("tap", left, bottom, right, top)
        drawing.box(implant, left - OUTER, bottom - OUTER, right + OUTER, top + OUTER)
        drawing.box("li", left, bottom, right, top)
        # contacts keep 0.2 um off the corners, so the two sides' contacts never meet
        along_x = side in "bt"
        start, stop = (left + TAP + 0.2, right - TAP - 0.2) if along_x else (bottom + 0.2, top - 0.2)
        middle = (bottom + top) / 2 if along_x else (left + right) / 2
        for position in spread(start, stop, CONTACT, 0.34):
            x, y = (position, middle) if along_x else (middle, position)
            drawing.square("licon", x, y, CONTACT)
        if side in metal:
            for position in spread(start, stop, CONTACT, 0.36):
                x, y = (position, middle) if along_x else (middle, position)
                drawing.square("mcon", x, y, CONTACT)
            if along_x:
                drawing.box("met1", left - 0.06, middle - 0.145, right + 0.06, middle + 0.145)
            else:
                drawing.box("met1", middle - 0.145, bottom - 0.06, middle + 0.145, top + 0.06)


class Band:
    """Met2 tracks shared by the rows beside it; slot 0 lies next to the first row."""

    def __init__(self, name, slots):
        self.name, self.slots = name, slots
        self.reach = {index: [] for index in range(len(slots))}

    def place(self, first, step):
        """Put slot 0 at global y first, the others at step apart (negative downwards)."""
        self.first, self.step = first, step

    def y(self, index):
        return self.first + index * self.step

    def index(self, net):
        if net not in self.slots:
            sys.exit(f"trigger.py: band {self.name} has no track for {net}")
        return self.slots.index(net)

    def track(self, net):
        return self.y(self.index(net))


class Row:
    """Small devices on one diffusion line, their tracks on one side and their tap on the other.

    Local coordinates put the diffusion's track-side edge at y = 0 and the tap at positive y;
    a row whose tracks lie above is mirrored.
    """

    def __init__(self, name, kind, side, band, devices, across=None):
        self.name, self.kind, self.side, self.band, self.devices = name, kind, side, band, devices
        self.across = across
        self.contact_gap = CONTACT_GAP[kind]
        self.width = max(device["finger"] for device in devices)
        self.tap_low = self.width + self.contact_gap + 0.45
        self.mirror = side == "above"

    def set_base(self, base):
        self.base = base

    def y(self, local):
        return self.base - local if self.mirror else self.base + local

    def local(self, y):
        return self.base - y if self.mirror else y - self.base

    def band_of(self, net):
        """The band with the row's track of net, or None for a local net."""
        if net in self.band.slots:
            return self.band
        if self.across and net in self.across[1]:
            return self.across[0]
        return None

    def track(self, net):
        return self.band_of(net).track(net)

    def local_track(self, net):
        return self.local(self.track(net))

    def span(self, low, high):
        """Global y range of the local range low to high."""
        return tuple(sorted((self.y(low), self.y(high))))


SUPPLY = {"n": "VSS", "p": "VDD"}


def draw_mosfet(drawing, row, device, x0):
    """One device with its gate exit at x0; the bands collect the extent of each track. A net that
    the row has no track for stays local: its columns end at LOCAL_EDGE, and its gate gets an exit
    down to there only where LOCAL joins it to a drain."""
    w, l, fingers = device["finger"], device["l"], device["fingers"]
    box = lambda layer, xa, ya, xb, yb: drawing.box(layer, xa, row.y(ya), xb, row.y(yb))
    pitch = l + SD_SPACE
    columns = [x0 + 0.545 + index * pitch for index in range(fingers + 1)]
    gates = [(column + 0.145, column + 0.145 + l) for column in columns[:-1]]
    device["gates"] = (gates[0][0], gates[-1][1])
    device["columns"] = columns
    gap = row.contact_gap

    # diffusion and implant
    box("diff", columns[0] - 0.145, 0, columns[-1] + 0.145, w)
    box("psdm" if row.kind == "p" else "nsdm", columns[0] - 0.27, -0.125, columns[-1] + 0.27, w + 0.125)

    # gates and the poly bar that joins them
    bar_low, bar_high = w + gap - 0.08, w + gap + 0.25
    for left, right in gates:
        box("poly", left, -0.13, right, bar_high)
    bar_left, bar_right = gates[0][0], gates[-1][1]
    if bar_right - bar_left < 0.37:
        middle = (bar_left + bar_right) / 2
        bar_left, bar_right = middle - 0.185, middle + 0.185
    box("poly", bar_left, bar_low, bar_right, bar_high)
    contacts = spread(bar_left + 0.05, bar_right - 0.05, CONTACT, 0.34)
    for x in contacts:
        box("licon", x - 0.085, w + gap, x + 0.085, w + gap + 0.17)
    box("npc", contacts[0] - 0.185, w + gap - 0.1, contacts[-1] + 0.185, w + gap + 0.27)
    li_left, li_right = contacts[0] - 0.165, contacts[-1] + 0.165
    box("li", li_left, w + gap, li_right, w + gap + 0.17)
    vias = spread(li_left, li_right, CONTACT, 0.36)
    for x in vias:
        box("mcon", x - 0.085, w + gap, x + 0.085, w + gap + 0.17)
    box("met1", x0, w + gap - 0.03, vias[-1] + 0.145, w + gap + 0.2)
    device["bar"] = (x0, vias[-1] + 0.145, row.y(w + gap + 0.085))

    # gate exit down the left side to its track
    gate = device["gate"]
    band = row.band_of(gate)
    if band:
        gate_track = row.local_track(gate)
        box("met1", x0, gate_track, x0 + 0.23, w + gap + 0.2)
        drawing.via1(x0 + 0.115, row.y(gate_track))
        band.reach[band.index(gate)].append(x0 + 0.115)
    elif device["name"] in [second for _, second in LOCAL]:
        box("met1", x0, LOCAL_EDGE, x0 + 0.23, w + gap + 0.2)

    # source and drain columns down to their tracks
    for index, x in enumerate(columns):
        for y in spread(0.08, w - 0.08, CONTACT, 0.34):
            box("licon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
        box("li", x - 0.085, 0, x + 0.085, w)
        for y in spread(0.06, w - 0.06, CONTACT, 0.36):
            box("mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
        net = device["source"] if index % 2 == 0 else device["drain"]
        band = row.band_of(net)
        if band is None:
            box("met1", x - 0.115, LOCAL_EDGE, x + 0.115, w)
            continue
        track = row.local_track(net)
        box("met1", x - 0.115, track, x + 0.115, w)
        drawing.via1(x, row.y(track))
        band.reach[band.index(net)].append(x)
    return columns[-1] + 0.145


def draw_chain(drawing, row, x0):
    """The diode chain of CHAIN on one diffusion from x0. Each gate meets the node on its left on li,
    the odd gates past the tap-side edge and the even ones past the track-side edge, so that
    neighbouring contact pads never face each other. The end nodes leave on their tracks."""
    _, _, w, l, nodes, _ = CHAIN
    # the diffusion sits 0.6 um off the track-side edge, so the pads on that side clear the ring
    box = lambda layer, xa, ya, xb, yb: drawing.box(layer, xa, row.y(ya + 0.6), xb, row.y(yb + 0.6))
    gap = row.contact_gap
    pitch = l + SD_SPACE
    columns = [x0 + 0.545 + index * pitch for index in range(len(nodes))]
    box("diff", columns[0] - 0.145, 0, columns[-1] + 0.145, w)
    box("nsdm", columns[0] - 0.27, -0.125, columns[-1] + 0.27, w + 0.125)

    # gates, each with a contact pad on alternate sides
    for index, column in enumerate(columns[:-1]):
        left, middle = column + 0.145, column + 0.145 + l / 2
        if index % 2 == 0:
            contact, pad_low, pad_high, reach = w + gap, w + gap - 0.08, w + gap + 0.25, (0, w + gap + 0.17)
            box("poly", left, -0.13, left + l, pad_high)
        else:
            contact, pad_low, pad_high, reach = -gap - 0.17, -gap - 0.25, -gap + 0.08, (-gap - 0.17, w)
            box("poly", left, pad_low, left + l, w + 0.13)
        box("poly", middle - 0.135, pad_low, middle + 0.135, pad_high)
        box("licon", middle - 0.085, contact, middle + 0.085, contact + 0.17)
        box("npc", middle - 0.185, contact - 0.1, middle + 0.185, contact + 0.27)
        box("li", column - 0.085, contact, middle + 0.165, contact + 0.17)
        box("li", column - 0.085, reach[0], column + 0.085, reach[1])

    # source and drain contacts; the inner nodes stay on li
    for index, x in enumerate(columns):
        for y in spread(0.08, w - 0.08, CONTACT, 0.34):
            box("licon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
        box("li", x - 0.085, 0, x + 0.085, w)
        if index not in (0, len(columns) - 1):
            continue
        for y in spread(0.06, w - 0.06, CONTACT, 0.36):
            box("mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
        net = nodes[index]
        track = row.local_track(net)
        box("met1", x - 0.115, track - 0.6, x + 0.115, w)
        drawing.via1(x, row.y(track))
        row.band.reach[row.band.index(net)].append(x)
    return columns[-1] + 0.145


def gate_bar(box, gates, contact, bar_low, bar_high, li_left=None):
    """Poly bar across gates with its licons and li; returns the li's left and right ends."""
    box("poly", gates[0][0], bar_low, gates[-1][1], bar_high)
    contacts = spread(gates[0][0] + 0.05, gates[-1][1] - 0.05, CONTACT, 0.34)
    for x in contacts:
        box("licon", x - 0.085, contact, x + 0.085, contact + 0.17)
    box("npc", contacts[0] - 0.185, contact - 0.1, contacts[-1] + 0.185, contact + 0.27)
    left = contacts[0] - 0.165 if li_left is None else li_left
    box("li", left, contact, contacts[-1] + 0.165, contact + 0.17)
    return left, contacts[-1] + 0.165


def draw_power(drawing, device, kind, x0, base, mirror, bar_outside, both_ends=False):
    """One wide device of the gate path, diffusion from x0. Local y runs from 0 at the strap
    side to w; mirror puts the strap side on top. The gate bar lies past w, or past the strap side
    where the gate is the strap's net (a diode). both_ends adds a bar at the other end of the fingers.
    Returns the diffusion's right edge, the source stripes' centres and the bar's met1 band (global y)."""
    w, l, fingers = device["finger"], device["l"], device["fingers"]
    y = lambda local: base - local if mirror else base + local
    box = lambda layer, xa, ya, xb, yb: drawing.box(layer, xa, y(ya), xb, y(yb))
    pitch = l + WIDE_SPACE
    stripes = [x0 + 0.32 + index * pitch for index in range(fingers + 1)]
    gap = CONTACT_GAP[kind]
    outside = (w + gap - 0.08, w + gap + 0.25, w + gap)
    strap_side = (-gap - 0.25, -gap + 0.08, -gap - 0.17)
    drain_end = -(gap + 0.25 + 0.3 + TAP + 0.1) if both_ends and bar_outside else -0.6

    # diffusion and implant
    box("diff", stripes[0] - 0.32, 0, stripes[-1] + 0.32, w)
    box("psdm" if kind == "p" else "nsdm", stripes[0] - 0.445, -0.125, stripes[-1] + 0.445, w + 0.125)

    # gates and bar; a bar on the strap side is crossed by the drain columns and joins them
    bar_low, bar_high, contact = outside if bar_outside else strap_side
    poly_low = strap_side[0] if both_ends or not bar_outside else -0.13
    poly_high = outside[1] if both_ends or bar_outside else w + 0.13
    gates = [(stripe + WIDE_SPACE / 2, stripe + WIDE_SPACE / 2 + l) for stripe in stripes[:-1]]
    for left, right in gates:
        box("poly", left, poly_low, right, poly_high)
    li_left, li_right = gate_bar(box, gates, contact, bar_low, bar_high)
    for x in spread(li_left, li_right, CONTACT, 0.36):
        box("mcon", x - 0.085, contact, x + 0.085, contact + 0.17)
    bar = (contact - 0.03, contact + 0.2)
    box("met1", stripes[0] - 0.295, bar[0], stripes[-1] + 0.295, bar[1])

    # The second bar of a driven gate sits where the drains cross to the strap, so its li is
    # strapped on met1 only between the drains and joins the first bar down the left edge.
    if both_ends and bar_outside:
        far_low, far_high, far_contact = strap_side
        _, far_right = gate_bar(box, gates, far_contact, far_low, far_high, li_left=x0 - 0.57)
        box("met1", x0 - 0.51, far_contact - 0.03, x0 - 0.255, bar[1])
        box("met1", x0 - 0.51, bar[0], stripes[0], bar[1])
        for index in range(0, len(stripes), 2):
            left = stripes[index - 1] + 0.435 if index > 0 else x0 - 0.51
            right = min(stripes[index + 1] - 0.435 if index + 1 < len(stripes) else far_right, far_right)
            if right - left < 0.29:
                continue
            box("met1", left, far_contact - 0.03, right, far_contact + 0.2)
            for x in spread(left, right, CONTACT, 0.36):
                box("mcon", x - 0.085, far_contact, x + 0.085, far_contact + 0.17)
    elif both_ends:
        far_low, far_high, far_contact = outside
        left, right = gate_bar(box, gates, far_contact, far_low, far_high)
        for x in spread(left, right, CONTACT, 0.36):
            box("mcon", x - 0.085, far_contact, x + 0.085, far_contact + 0.17)
        box("met1", stripes[0] - 0.295, far_contact - 0.03, stripes[-1] + 0.295, far_contact + 0.2)

    # stripes: two licon and two mcon columns under one li and one met1 column
    sources = []
    for index, x in enumerate(stripes):
        for offset in (-0.17, 0.17):
            for position in spread(0.08, w - 0.08, CONTACT, 0.34):
                box("licon", x + offset - 0.085, position - 0.085, x + offset + 0.085, position + 0.085)
        for offset in (-0.18, 0.18):
            for position in spread(0.06, w - 0.06, CONTACT, 0.36):
                box("mcon", x + offset - 0.085, position - 0.085, x + offset + 0.085, position + 0.085)
        box("li", x - 0.275, 0, x + 0.275, w)
        if index % 2 == 0:
            sources.append(x)
            box("met1", x - 0.295, 0, x + 0.295, w)
        elif bar_outside:
            # drains run past the strap-side edge onto the strap
            box("met1", x - 0.295, drain_end, x + 0.295, w)
        else:
            box("met1", x - 0.295, bar[0], x + 0.295, w + gap + 0.2 if both_ends else w)
    return stripes[-1] + 0.32, sources, (y(bar[0]), y(bar[1]))


def draw_upright(drawing, device, x, bottom, side, targets, record):
    """A one-finger device standing upright at x with its diffusion's bottom at bottom, source end down.

    Each terminal runs on li to the spine at targets[net], where one mcon lands on it, and record(net, y)
    notes the landing. The gate contact sits on side (+1 right, -1 left) of the channel, near the
    source end. Returns the diffusion's top.
    """
    kind, w, l = "p" if device["model"] in PMOS else "n", device["w"], device["l"]
    gap = CONTACT_GAP[kind]
    source, drain = bottom + 0.145, bottom + 0.435 + l
    top = drain + 0.145
    left, right = x - w / 2, x + w / 2

    # diffusion and gate
    drawing.box("diff", left, bottom, right, top)
    drawing.box("psdm" if kind == "p" else "nsdm", left - 0.125, bottom - 0.125, right + 0.125, top + 0.125)
    drawing.box("poly", left - 0.13, bottom + 0.29, right + 0.13, bottom + 0.29 + l)
    if device["model"] in LVT:
        drawing.box("lvtn", left - 0.18, bottom + 0.29 - 0.18, right + 0.18, bottom + 0.29 + l + 0.18)

    # gate contact
    pad = bottom + 0.29 + 0.6
    edge = right if side > 0 else left
    contact = edge + side * (gap + 0.085)
    drawing.box("poly", edge, pad - 0.165, edge + side * (gap + 0.25), pad + 0.165)
    drawing.box("npc", edge + side * (gap - 0.1), pad - 0.185, edge + side * (gap + 0.27), pad + 0.185)

    # terminals on li to their spines
    terminals = [(device["source"], x, source), (device["drain"], x, drain), (device["gate"], contact, pad)]
    for net, start, y in terminals:
        drawing.square("licon", start, y, CONTACT)
        drawing.square("li", start, y, 0.33)
        target = targets[net]
        drawing.box("li", min(start, target) - 0.085, y - 0.085, max(start, target) + 0.085, y + 0.085)
        drawing.square("mcon", target, y, CONTACT)
        drawing.box("met1", target - 0.115, y - 0.145, target + 0.115, y + 0.145)
        record(net, y)
    return top


def draw_mim(drawing, left, bottom, w, l, margins=(0.2, 0.2, 0.2, 0.2)):
    """One MIM capacitor: capm with its via3 array and top-plate met4, on a met3 bottom plate
    reaching margins (left, bottom, right, top) past the capm; no margins leave the plate to the caller."""
    drawing.box("capm", left, bottom, left + w, bottom + l)
    if margins:
        left_margin, bottom_margin, right_margin, top_margin = margins
        drawing.box("met3", left - left_margin, bottom - bottom_margin, left + w + right_margin, bottom + l + top_margin)
    for x in spread(left + 0.4, left + w - 0.4, 0.2, 0.4):
        for y in spread(bottom + 0.4, bottom + l - 0.4, 0.2, 0.4):
            drawing.square("via3", x, y, 0.2)
    drawing.box("met4", left + 0.195, bottom + 0.195, left + w - 0.195, bottom + l - 0.195)


def landing(drawing, x, y, side=1):
    """met2 up to met4: via2 at x, via3 0.45 to its side, returns the via3 centre."""
    drawing.square("via2", x, y, 0.2)
    drawing.box("met2", x - 0.185, y - 0.14, x + 0.185, y + 0.14)
    drawing.box("met3", x - side * 0.25, y - 0.25, x + side * 0.7, y + 0.25)
    drawing.square("via3", x + side * 0.45, y, 0.2)
    drawing.box("met4", x + side * 0.2, y - 0.25, x + side * 0.7, y + 0.25)
    return x + side * 0.45


def spine_drop(drawing, x, y):
    """met3 down to a met1 spine at x: via2 at y, via1 0.45 below it; returns the via1's y."""
    drawing.via2(x, y)
    drawing.via1(x, y - 0.45)
    drawing.box("met2", x - 0.16, y - 0.61, x + 0.16, y + 0.14)
    return y - 0.45


def kit_resistor(library, name, w, l, legs):
    """A poly resistor from the kit's own generator, run in Magic's batch mode; more than one leg
    draws a snake, whose heads the generator leaves on li."""
    device = "sky130_fd_pr__res_high_po_" + f"{w:.2f}".replace(".", "p")
    BUILD.mkdir(parents=True, exist_ok=True)
    script = BUILD / "resistor.tcl"
    script.write_text(
        f"cellname rename (UNNAMED) trigger_{name.lower()}\n"
        f"set params [sky130::{device}_defaults]\n"
        f"dict set params l {l}\n"
        f"dict set params nx {legs}\n"
        f"dict set params snake {int(legs > 1)}\n"
        "dict set params guard 0\n"
        f"sky130::{device}_draw $params\n"
        f"gds write trigger_{name.lower()}.gds\n"
        "quit -noprompt\n")
    rcfile = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/magic/sky130A.magicrc"
    subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), script.name],
                   cwd=BUILD, check=True, capture_output=True)
    cells = gdstk.read_gds(BUILD / f"trigger_{name.lower()}.gds").cells
    cell = next(item for item in cells if item.name == f"trigger_{name.lower()}")
    library.add(cell)
    return cell


def link_via(drawing, x, y):
    """via1 with 0.32 x 0.26 pads on both metals, which sits on a gate bar's 0.23 um met1"""
    drawing.square("via", x, y, 0.15)
    drawing.box("met1", x - 0.16, y - 0.13, x + 0.16, y + 0.13)
    drawing.box("met2", x - 0.16, y - 0.13, x + 0.16, y + 0.13)


def heads_of(cell, layer):
    """Boxes of a resistor cell's shapes on layer (a LAYERS name), lower first."""
    return sorted((polygon.bounding_box() for polygon in cell.polygons
                   if (polygon.layer, polygon.datatype) == LAYERS[layer]), key=lambda box: box[0][1])


def main():
    library = gdstk.Library("misfire_guard")
    top = library.new_cell("trigger")
    drawing = Drawing(top)

    devices = [dict(name=name, model=model, w=w, l=l, fingers=fingers, finger=snap(w / fingers),
                    drain=drain, gate=gate, source=source, row=row, nets=[source, drain, gate])
               for name, model, w, l, fingers, drain, gate, source, row in MOSFETS]
    named = {device["name"]: device for device in devices}
    bands = {name: Band(name, slots) for name, slots in BANDS.items()}
    rows = {name: Row(name, kind, side, bands[band], [device for device in devices if device["row"] == name],
                      (bands[ACROSS[name][0]], ACROSS[name][1]) if name in ACROSS else None)
            for name, kind, side, band in ROWS}
    power = {name: (kind, sheet, strap, [device for device in devices if device["row"] == name])
             for name, kind, sheet, strap in POWER}
    placed = {device["row"] for device in devices}
    if placed - set(rows) - set(power):
        sys.exit(f"trigger.py: no row {', '.join(sorted(placed - set(rows) - set(power)))}")

    # rows column, bottom to top: band A, row A, row B, band B, band C, row C, row D, band D.
    # Row A's n-well keeps its distance from the outer ring's tap.
    ring_inner = OUTER + TAP
    row_left = ring_inner + WELL_TAP + WELL + TAP
    band_a, band_b, band_c, band_d = bands["A"], bands["B"], bands["C"], bands["D"]
    row_a, row_b, row_c, row_d = rows["A"], rows["B"], rows["C"], rows["D"]
    lowest_track = ring_inner + 0.4
    base_a = lowest_track + (len(band_a.slots) - 1) * TRACK_PITCH + FIRST_TRACK
    row_a.set_base(base_a)
    band_a.place(base_a - FIRST_TRACK, -TRACK_PITCH)
    well_a_top = row_a.y(row_a.tap_low + TAP) + WELL
    base_b = well_a_top + 0.13 + OUTER + TAP + (row_b.tap_low + TAP) - TAP + 0.1
    row_b.set_base(base_b)
    band_b.place(base_b + FIRST_TRACK, TRACK_PITCH)
    base_c = band_b.y(len(band_b.slots)) + (len(band_c.slots) - 1) * TRACK_PITCH + FIRST_TRACK
    band_c.place(base_c - FIRST_TRACK, -TRACK_PITCH)
    row_c.set_base(base_c)
    base_d = row_c.y(row_c.tap_low + TAP) + 0.3 + TAP + row_d.tap_low
    row_d.set_base(base_d)
    band_d.place(base_d + FIRST_TRACK, TRACK_PITCH)
    rows_top = band_d.y(len(band_d.slots) - 1) + TRACK_WIDTH / 2 + 0.3

    # devices; neighbouring lvt devices share one lvtn implant, and every device its neighbour's n or p implant
    for row in rows.values():
        x, implant, joined = row_left, None, None
        low, high = row.span(-0.18, row.width + 0.18)
        kind = "psdm" if row.kind == "p" else "nsdm"
        if row.name == CHAIN[-1]:
            x = draw_chain(drawing, row, x)
            joined = (x + 0.125, 0.475, 0.725 + CHAIN[2])
            x += DEVICE_GAP
        for device in row.devices:
            if joined:
                right, lower, upper = joined
                drawing.box(kind, right, row.y(max(lower, -0.125)), x + 0.275, row.y(min(upper, device["finger"] + 0.125)))
            x = draw_mosfet(drawing, row, device, x)
            joined = (x + 0.125, -0.125, device["finger"] + 0.125)
            if device["model"] in LVT:
                first, last = device["gates"]
                drawing.box("lvtn", first - 0.18 if implant is None else implant, low, last + 0.18, high)
                implant = last + 0.18
            else:
                implant = None
            x += DEVICE_GAP
        row.right = x - DEVICE_GAP
    rows_right = max(row.right for row in rows.values())

    # trig_n: drains to the next gate at the track-side edge, gate bars across the taps
    for first, second in LOCAL:
        drain, gate = named[first], named[second]
        row = rows[drain["row"]]
        if gate["row"] != drain["row"] or drain["drain"] != gate["gate"] or drain["fingers"] != 1:
            sys.exit(f"trigger.py: {first} and {second} cannot be joined in their row")
        drawing.box("met1", drain["columns"][1] - 0.115, row.y(LOCAL_EDGE), gate["bar"][0] + 0.23, row.y(LOCAL_EDGE + 0.23))
    link_xs = []
    for upper, lower in LINKS:
        pair = named[upper], named[lower]
        if [device["row"] for device in pair] != ["A", "B"] or pair[0]["gate"] != pair[1]["gate"]:
            sys.exit(f"trigger.py: {upper} and {lower} do not face each other on one gate net")
        # the jumper's pads either meet a gate exit or keep 0.14 um from it
        left, right = max(device["bar"][0] for device in pair), min(device["bar"][1] for device in pair)
        exits = [device["bar"][0] for device in pair]
        places = [snap(left + 0.16 + step * GRID) for step in range(int((right - left - 0.32) / GRID) + 1)]
        places = [x for x in places if all(x - 0.16 < exit + 0.23 or x - 0.16 >= exit + 0.37 for exit in exits)]
        if not places:
            sys.exit(f"trigger.py: no place for the jumper between the gate bars of {upper} and {lower}")
        x = min(places, key=lambda place: abs(place - (left + right) / 2))
        for device in pair:
            link_via(drawing, x, device["bar"][2])
        link_xs.append(x)
        drawing.box("met2", x - 0.13, pair[0]["bar"][2], x + 0.13, pair[1]["bar"][2])

    # spines, one met1 line each, right of the rows; a net may have several. The last three are
    # placed with R_det below.
    landed = {min((index for index, name in enumerate(SPINES) if name == net), key=lambda index: abs(index - under))
              for *_, drain, gate, source, under in UPRIGHT for net in (drain, gate, source, "VDD", "VSS")}
    spine = [snap(rows_right + TAP_GAP + TAP + 0.3)]
    for index in range(1, len(SPINES)):
        spine.append(snap(spine[-1] + (0.4 if {index - 1, index} & landed else SPINE_PITCH)))
    first_spine = {}
    for index, net in enumerate(SPINES):
        if net:
            first_spine.setdefault(net, index)
    spans = {index: [] for index in range(len(SPINES))}

    def spines_of(net):
        return [index for index, name in enumerate(SPINES) if name == net]

    # rings of the small rows: met1 on the tap side and the right end, li where columns and gate exits cross
    for row in rows.values():
        far_low, far_high = row.span(row.tap_low, row.tap_low + TAP)
        near = row.y(-TAP_GAP)
        low, high = (far_high, near) if row.mirror else (near, far_low)
        metal = "r" + ("b" if row.mirror else "t")
        right_end = row.right + TAP_GAP
        ring(drawing, "n" if row.kind == "p" else "p", row_left, min(low, high), right_end, max(low, high), metal)
        row.ring = (row_left - TAP, min(low, high) - TAP, right_end + TAP, max(low, high) + TAP)
        x0, y0, x1, y1 = row.ring
        if row.kind == "p":
            drawing.box("nwell", x0 - WELL, y0 - WELL, x1 + WELL, y1 + WELL)
        else:
            # one p implant with the outer ring's left side
            drawing.box("psdm", ring_inner, y0 - OUTER, x0, y1 + OUTER)

        # tap side to the first spine of its supply, on met2, right of the jumpers that cross rows A and B
        supply = spines_of(SUPPLY[row.kind])[0]
        tap_y = (far_low + far_high) / 2
        start = max([right_end - 1.8] + [x + 0.45 for x in link_xs if row.name in "AB"])
        for x in spread(start + 0.2, right_end - 0.5, 0.26, 0.6):
            drawing.via1(x, tap_y)
        drawing.box("met2", start, tap_y - 0.13, spine[supply] + 0.16, tap_y + 0.13)
        row.tap_y = tap_y
        drawing.via1(spine[supply], tap_y)
        spans[supply].append(tap_y)

    # rows C and D face each other with their taps 0.3 um apart, so one implant spans both
    drawing.box("psdm", ring_inner, row_c.ring[3], min(row_c.ring[2], row_d.ring[2]) + OUTER, row_d.ring[1])

    # upright devices under the spines, stacked from the bottom, each in its own ring tied to its supply spine
    box, lower_kind, rings_right = None, None, 0
    for name, model, w, l, drain, gate, source, under in UPRIGHT:
        device = dict(name=name, model=model, w=w, l=l, drain=drain, gate=gate, source=source)
        kind = "p" if model in PMOS else "n"
        nearest = {net: min(spines_of(net), key=lambda index: abs(index - under))
                   for net in (drain, gate, source, SUPPLY[kind])}
        x = spine[under]
        side = -1 if spine[nearest[gate]] < x else 1
        if box is None:
            # an n-well keeps 0.13 um from the outer ring's tap, a p-tap implant 0.38 um from its implant
            bottom = snap(ring_inner + (WELL_TAP + WELL if kind == "p" else 2 * OUTER + 0.38) + TAP + TAP_GAP)
        else:
            bottom = snap(box[3] + 2 * TAP + WELL + WELL_TAP + TAP_GAP)
        device_top = draw_upright(drawing, device, x, bottom, side, {net: spine[index] for net, index in nearest.items()},
                                  lambda net, y: spans[nearest[net]].append(y))
        xs = [spine[index] for index in nearest.values()]
        pad = w / 2 + CONTACT_GAP[kind] + 0.27 + 0.2
        left = min(min(xs) - 0.3, x - w / 2 - TAP_GAP, x - pad if side < 0 else x)
        right = max(max(xs) + 0.3, x + w / 2 + TAP_GAP, x + pad if side > 0 else x)
        lower, box = box, (left, bottom - TAP_GAP, right, device_top + TAP_GAP)
        ring(drawing, "n" if kind == "p" else "p", *box, metal="")
        # two rings of one tap type face each other 0.31 um apart, so one implant spans the gap
        if lower_kind == kind:
            drawing.box("nsdm" if kind == "p" else "psdm", max(lower[0], box[0]) - TAP - OUTER, lower[3] + TAP,
                        min(lower[2], box[2]) + TAP + OUTER, box[1] - TAP)
        lower_kind = kind
        tie = nearest[SUPPLY[kind]]
        for y in (box[1] - TAP / 2, box[3] + TAP / 2):
            drawing.square("mcon", spine[tie], y, CONTACT)
            drawing.box("met1", spine[tie] - 0.115, y - 0.145, spine[tie] + 0.115, y + 0.145)
            spans[tie].append(y)
        rings_right = box[2] + TAP if box[2] + TAP > rings_right else rings_right
        if kind == "p":
            drawing.box("nwell", box[0] - TAP - WELL, box[1] - TAP - WELL, box[2] + TAP + WELL, box[3] + TAP + WELL)

    # R_det: one snake under the last spines, x at its left head from band A's x track and VSS at
    # its right head from the VSS spine over it. The generator leaves the heads on li, so they get
    # mcons and met1 here.
    name, w, l, legs, (x_net, vss_net) = RESISTORS[0]
    resistor = kit_resistor(library, name, w, l, legs)
    (_, cell_low), (_, cell_high) = resistor.bounding_box()
    gap = SPINES.index(None)
    first = snap(max(spine[gap - 1] + 0.4, rings_right + RESISTOR_GAP + RESISTOR_WIDTH / 2))
    segments = [first, snap(first + RESISTOR_PITCH)]
    spine[gap:] = [first, snap(first + RESISTOR_PITCH / 2), segments[1]]
    resistor_y = snap(ring_inner + RESISTOR_GAP - cell_low)
    top.add(gdstk.Reference(resistor, (first + RESISTOR_PITCH / 2, resistor_y)))
    heads = sorted(heads_of(resistor, "li"), key=lambda box: box[0][0])
    if len(heads) != 2:
        sys.exit(f"trigger.py: R_det has {len(heads)} heads on li")
    for x, ((_, low), (_, high)) in zip(segments, heads):
        for y in spread(resistor_y + low + 0.06, resistor_y + high - 0.06, CONTACT, 0.36):
            drawing.square("mcon", x, y, CONTACT)
        drawing.box("met1", x - 0.115, resistor_y + low, x + 0.115, resistor_y + high)
    (_, head_low), (_, head_high) = heads[0]
    low_head = [resistor_y + head_low, resistor_y + head_high]
    x_y = band_a.track(x_net)
    if not low_head[0] + 0.16 <= x_y <= low_head[1] - 0.16:
        sys.exit(f"trigger.py: band A's {x_net} track at {x_y:.3f} misses R_det's head at {low_head}")
    drawing.via1(segments[0], x_y)
    band_a.reach[band_a.index(x_net)].append(segments[0])
    over = min(range(len(SPINES)), key=lambda index: abs(spine[index] - segments[1]))
    if SPINES[over] != vss_net or abs(spine[over] - segments[1]) > 0.05:
        sys.exit("trigger.py: R_det's VSS head has no VSS spine over it")
    spans[over] += low_head
    resistor_right = segments[1] + RESISTOR_WIDTH / 2

    # gate path: M2P at the bottom, the strap, MHOLD above it and MKICK on top, right of R_det
    kind_p, _, _, (m2p,) = power["P"]
    kind_n, _, _, (mhold,) = power["N"]
    kind_k, _, _, (mkick,) = power["K"]
    power_left = snap(resistor_right + RESISTOR_GAP)
    x_p = power_left + TAP + TAP_GAP + BAR_ROOM
    bar_gap_p = CONTACT_GAP[kind_p] + 0.25 + 0.3
    bottom_p = ring_inner + WELL_TAP + WELL + TAP + bar_gap_p
    diffusion_top_p = bottom_p + m2p["finger"]
    right_p, sources_p, bar_p = draw_power(drawing, m2p, kind_p, x_p, diffusion_top_p, True, True, both_ends=True)
    ring_p = (x_p - TAP_GAP - BAR_ROOM, bottom_p - bar_gap_p, right_p + TAP_GAP, diffusion_top_p + bar_gap_p)
    ring(drawing, "n", *ring_p, metal="rb")
    drawing.box("nwell", ring_p[0] - TAP - WELL, ring_p[1] - TAP - WELL, ring_p[2] + TAP + WELL, ring_p[3] + TAP + WELL)

    bar_gap_n = CONTACT_GAP[kind_n] + 0.25 + 0.3
    bottom_n = ring_p[3] + TAP + WELL + WELL_TAP + TAP + bar_gap_n
    # MHOLD and MKICK have no bar joined down their left edge, so they start BAR_ROOM further left
    x_n = x_p - BAR_ROOM
    right_n, sources_n, bar_n = draw_power(drawing, mhold, kind_n, x_n, bottom_n, False, False, both_ends=True)
    ring_n = (x_n - TAP_GAP, bottom_n - bar_gap_n, right_n + TAP_GAP, bottom_n + mhold["finger"] + bar_gap_n)
    ring(drawing, "p", *ring_n, metal="lrt")
    lvt_low, lvt_high = bar_n[0] - 0.2, bottom_n + mhold["finger"] + 0.18
    drawing.box("lvtn", x_n - 0.1, lvt_low, right_n + 0.1, lvt_high)

    # the strap: M2P's drains up, MHOLD's bar and drains down
    strap_low, strap_high = diffusion_top_p + CONTACT_GAP[kind_p] + 0.37, bar_n[1]
    drawing.box("met1", x_p, strap_low, min(right_p, right_n) - 0.5, strap_high)

    # MKICK shares MHOLD's top ring side; its drains cross its own top side onto a VDD strap
    bottom_k = ring_n[3] + TAP + bar_gap_n
    top_k = bottom_k + mkick["finger"]
    right_k, sources_k, bar_k = draw_power(drawing, mkick, kind_k, x_n, top_k, True, True)
    ring_k = (ring_n[0], ring_n[3] + TAP, right_k + TAP_GAP, top_k + TAP_GAP)
    ring(drawing, "p", *ring_k, metal="r")
    kick_strap = (x_n, top_k + 0.3, right_k - 0.5, top_k + 0.9)
    drawing.box("met1", *kick_strap)
    drawing.box("met2", kick_strap[0], top_k + 0.45, kick_strap[2], kick_strap[3])
    drawing.array("via", kick_strap[0] + 0.1, top_k + 0.45, kick_strap[2] - 0.1, kick_strap[3], 0.15, 0.32)

    # core outline; the pins keep clear of C_hold, which lies over M2P from its hold_n via on
    hold_via_x = power_left - 0.55
    hold_x = snap(hold_via_x + 0.3)
    pin_left = snap(hold_x + CAPACITORS[0][1] + 1.4)
    height = snap(max(rows_top, kick_strap[3] + 0.2) + TAP + OUTER)
    well_right = max(ring_p[2] + TAP + WELL + WELL_TAP, ring_n[2] + 0.6, ring_k[2] + 0.6) + TAP + OUTER
    width = snap(max(well_right, pin_left + PIN_WIDTH + OUTER))

    # sheets: VDD over M2P and the strap, gate over MHOLD and MKICK, both out to the right edge
    sheet_left = power_left + 0.1
    vdd_sheet = (sheet_left, ring_p[1] - TAP - 0.1, ring_p[2] + TAP + 0.3, strap_high + 0.05)
    gate_sheet = (sheet_left, vdd_sheet[3] + 0.3, width - 0.2, top_k)
    sheet_vias = lambda low, high: spread(max(low + 0.1, gate_sheet[1] + 0.055), high - 0.1, 0.15, 0.32)
    vss_pin = (pin_left, OUTER, width - OUTER, vdd_sheet[1] + 1.4)
    vdd_pin = (pin_left, vss_pin[3] + 0.4, width - OUTER, vdd_sheet[3] - 0.1)
    gate_pin = (pin_left, gate_sheet[1] + 0.1, width - OUTER, gate_sheet[3] - 0.1)
    # The VDD sheet stops short of the VSS pin's pad at the bottom right, and reaches the edge above it.
    pad = (width - 0.6, vss_pin[1] + 0.1, width - 0.07, vss_pin[3] - 0.1)
    notch = (pad[0] - 0.28, pad[3] + 0.28)
    vdd_reach = (sheet_left, notch[1], width - 0.2, vdd_sheet[3])
    drawing.box("met2", vdd_sheet[0], vdd_sheet[1], min(vdd_sheet[2], notch[0]), vdd_sheet[3])
    drawing.box("met2", *vdd_reach)
    drawing.box("met2", *gate_sheet)
    for x in sources_p:
        for offset in (-0.16, 0.16):
            for y in spread(bottom_p + 0.1, diffusion_top_p - 0.1, 0.15, 0.32):
                drawing.square("via", x + offset, y, 0.15)
    for x in sources_n:
        for offset in (-0.16, 0.16):
            for y in sheet_vias(bottom_n, bottom_n + mhold["finger"]):
                drawing.square("via", x + offset, y, 0.15)
    for x in sources_k:
        for offset in (-0.16, 0.16):
            for y in sheet_vias(bottom_k, top_k):
                drawing.square("via", x + offset, y, 0.15)
    # n-ring bottom and right sides onto the VDD sheet, p-ring right side to the outer ring later
    drawing.array("via", ring_p[0] + 0.2, ring_p[1] - TAP / 2 - 0.075, ring_p[2] - 0.2, ring_p[1] - TAP / 2 + 0.075, 0.15, 0.32)
    drawing.array("via", ring_p[2] + TAP / 2 - 0.075, notch[1] + 0.2, ring_p[2] + TAP / 2 + 0.075, ring_p[3] - 0.2, 0.15, 0.32)

    # drv and top leave the gate path to the left, across the li-only left side of M2P's ring:
    # drv from the line joining M2P's two gate bars, at band A's drv track, and top from the
    # strap, under MHOLD's ring, to band B's top track
    exit_x = power_left - 0.35
    join_top = diffusion_top_p + CONTACT_GAP[kind_p] + 0.2
    drv_y = band_a.track("drv")
    if not bar_p[0] + 0.3 < drv_y < join_top - 0.3:
        sys.exit(f"trigger.py: band A's drv track at {drv_y:.3f} misses M2P's gate bars")
    drawing.box("met1", exit_x - 0.13, drv_y - 0.15, x_p - 0.4, drv_y + 0.15)
    drawing.via1(exit_x, drv_y)
    band_a.reach[band_a.index("drv")].append(exit_x)
    exit_low, exit_high = join_top + 0.14, ring_n[1] - TAP - 0.2
    exit_y = snap(min(max(band_b.track("top"), exit_low + 0.15), exit_high - 0.15))
    if exit_high - exit_low < 0.3:
        sys.exit("trigger.py: no room for top to leave the strap")
    drawing.box("met1", exit_x - 0.13, exit_y - 0.15, x_p + 0.3, exit_y + 0.15)
    top_y = band_b.track("top")
    drawing.box("met1", exit_x - 0.13, min(top_y, exit_y) - 0.15, exit_x + 0.13, max(top_y, exit_y) + 0.15)
    drawing.via1(exit_x, top_y)
    band_b.reach[band_b.index("top")].append(exit_x)

    # row A's VDD track into the sheet
    vdd_y = band_a.track("VDD")
    if not vdd_sheet[1] < vdd_y < vdd_sheet[3]:
        sys.exit("trigger.py: row A's VDD track misses the VDD sheet")
    band_a.reach[band_a.index("VDD")].append(sheet_left + 0.2)

    # band C's gate track into the gate sheet
    gate_y = band_c.track("gate")
    if not gate_sheet[1] + 0.15 < gate_y < gate_sheet[3] - 0.15:
        sys.exit("trigger.py: band C's gate track misses the gate sheet")
    band_c.reach[band_c.index("gate")].append(sheet_left + 0.2)

    def track_of(net, low, high):
        """The band and slot of a track of net between low and high."""
        for band in bands.values():
            if net in band.slots and low <= band.track(net) <= high:
                return band, band.index(net)
        sys.exit(f"trigger.py: no track of {net} between y = {low:.2f} and {high:.2f} um")

    # MIM capacitors
    unit, size, clearance = DIVIDER_UNIT, DIVIDER_SIZE, CLEARANCE
    (_, _, bias), (_, _, vss) = DIVIDER
    capacitors = {name: (w, l, top_net, bottom_net) for name, w, l, top_net, bottom_net in CAPACITORS}

    # C_hold over the VDD sheet, so its hold_n plate sees no switching net below; its plate drops
    # onto the hold_n track of band A at its left margin
    w, l, top_net, bottom_net = capacitors["C_hold"]
    hold_y = snap(vdd_sheet[1] + 0.2)
    if hold_y + l + 0.2 > vdd_sheet[3]:
        sys.exit("trigger.py: C_hold reaches past the VDD sheet")
    draw_mim(drawing, hold_x, hold_y, w, l, margins=(0.47, 0.2, 0.2, 0.2))
    drawing.via2(hold_via_x, band_a.track(bottom_net))
    band_a.reach[band_a.index(bottom_net)].append(hold_via_x)

    # divider left of C_hold; C_top's island drops onto band A's bias track at its bottom margin.
    # Its left margin holds the via3s to the C_bot tree, so the column beside it keeps 1.84 um.
    def offsets(top_index, beside):
        gaps = [beside if top_index in (index, index + 1) else DIVIDER_GAP for index in range(size - 1)]
        return [index * unit + sum(gaps[:index]) for index in range(size)], size * unit + sum(gaps)

    column_offsets, divider_width = offsets(DIVIDER_TOP[0], TOP_GAP + 0.34)
    level_offsets, divider_height = offsets(DIVIDER_TOP[1], TOP_GAP)
    divider_x = snap(hold_x - 0.47 - clearance - divider_width)
    bias_y = band_a.track(bias)
    divider_y = snap(bias_y + 0.1 + 0.2)
    place = {(column, level): (snap(divider_x + column_offsets[column]), snap(divider_y + level_offsets[level]))
             for column in range(size) for level in range(size)}
    divider_right = divider_x + divider_width
    divider_top = divider_y + divider_height
    top_x, top_y = place[DIVIDER_TOP]
    draw_mim(drawing, top_x, top_y, unit, unit, margins=(0.44, top_y - bias_y + 0.165, 0.14, 0.14))
    drawing.via2(top_x + unit / 2, bias_y)
    band_a.reach[band_a.index(bias)].append(top_x + unit / 2)
    island_top = top_y + unit + 0.14
    for net in band_a.slots:
        if net and net not in ("VSS", "bias", "hold_n", "x") and band_a.track(net) - TRACK_WIDTH / 2 < island_top:
            reach = band_a.reach[band_a.index(net)]
            if reach and max(reach + [spine[first_spine[net]]] if net in first_spine else reach) > top_x - 0.5:
                sys.exit(f"trigger.py: the {net} track runs under C_top's bias plate ({band_a.track(net):.3f} < {island_top:.3f})")

    # C_bot on one VSS sheet with a hole around C_top's island, top plates joined on met4 onto the
    # island; C_top's VDD plate runs on met4 straight into C_hold's
    sheet = (divider_x - 0.2, divider_y - 0.2, divider_right + 0.2, divider_top + 0.2)
    hole = (top_x - clearance - 0.02, top_y - clearance - 0.02, top_x + unit + clearance + 0.02, top_y + unit + clearance + 0.02)
    inner = (max(hole[0], sheet[0]), min(hole[2], sheet[2]))
    for piece in ((sheet[0], sheet[1], hole[0], sheet[3]), (hole[2], sheet[1], sheet[2], sheet[3]),
                  (inner[0], sheet[1], inner[1], hole[1]), (inner[0], hole[3], inner[1], sheet[3])):
        if piece[2] - piece[0] > 0.3 and piece[3] - piece[1] > 0.3:
            drawing.box("met3", *piece)
    # C_bot's plates joined by a tree of narrow straps, up every column and along the row of C_top,
    # because every strap adds bias to VSS capacitance over the sheet
    links = [((column, level), (column, level + 1)) for column in range(size) for level in range(size - 1)]
    links += [((column, DIVIDER_TOP[1]), (column + 1, DIVIDER_TOP[1])) for column in range(size - 1)]
    beside = (DIVIDER_TOP[0] + (1 if DIVIDER_TOP[0] == 0 else -1), DIVIDER_TOP[1] + 1)
    links.append(tuple(sorted((beside, (DIVIDER_TOP[0], DIVIDER_TOP[1] + 1)))))
    for (column, level), (x, y) in place.items():
        if (column, level) != DIVIDER_TOP:
            draw_mim(drawing, x, y, unit, unit, margins=None)
    for first, second in links:
        if DIVIDER_TOP in (first, second):
            continue
        (x, y), (other_x, other_y) = place[first], place[second]
        middle = unit / 2
        if other_x > x:
            drawing.box("met4", x + unit - 0.5, y + middle - 0.3, other_x + 0.5, y + middle + 0.3)
        else:
            drawing.box("met4", x + middle - 0.3, y + unit - 0.5, x + middle + 0.3, other_y + 0.5)
    for y in spread(top_y + unit / 2 - 0.3, top_y + unit / 2 + 0.3, 0.2, 0.4):
        drawing.square("via3", top_x - 0.28, y, 0.2)
    left_x, _ = place[(DIVIDER_TOP[0] - 1, DIVIDER_TOP[1])]
    drawing.box("met4", left_x + unit - 0.5, top_y + unit / 2 - 0.4, top_x - 0.115, top_y + unit / 2 + 0.4)
    drawing.box("met4", top_x + unit - 0.5, top_y + 0.7, hold_x + 0.5, top_y + unit - 0.7)

    # the sheet drops onto a VSS spine off every capm and the hole, where no met2 crosses the spine column
    busy = [band.y(index) for band in bands.values() for index in range(len(band.slots))]
    busy += [row.tap_y for row in rows.values()]
    capms = [(x, y, x + unit, y + unit) for x, y in place.values()]

    def free(x, y):
        return (sheet[0] + 0.3 < x < sheet[2] - 0.3 and sheet[1] + 0.3 < y < sheet[3] - 0.3
                and not (hole[0] - 0.3 < x < hole[2] + 0.3 and hole[1] - 0.3 < y < hole[3] + 0.3)
                and all(not (left - 0.3 < x < right + 0.3 and low - 0.3 < y < high + 0.3) for left, low, right, high in capms)
                and all(y + 0.14 + 0.3 < other or y - 0.61 - 0.3 > other for other in busy))

    drops = [(index, snap(sheet[1] + step * 0.05)) for index in spines_of(vss)
             for step in range(int((sheet[3] - sheet[1]) / 0.05))]
    drop = next(((index, y) for index, y in drops if free(spine[index], y)), None)
    if drop is None:
        sys.exit("trigger.py: no free place on a VSS spine under the divider's sheet")
    spans[drop[0]].append(spine_drop(drawing, spine[drop[0]], drop[1]))

    # C_settle above the divider, its bottom plate on a timer track at its right margin and its top
    # plate landing on a drv track beyond that
    w, l, top_net, bottom_net = capacitors["C_settle"]
    settle_y = snap(divider_top + 0.2 + clearance)
    settle_x = snap(row_left + 0.5)
    draw_mim(drawing, settle_x, settle_y, w, l, margins=(0.2, 0.2, 0.47, 0.2))
    band, slot = track_of(bottom_net, settle_y + 0.3, settle_y + l - 0.3)
    drawing.via2(settle_x + w + 0.3, band.y(slot))
    band.reach[slot].append(settle_x + w + 0.3)
    band, slot = track_of(top_net, divider_top + clearance + 0.3, settle_y + l - 0.3)
    plate_x, plate_y = snap(settle_x + w + clearance + 0.25), band.y(slot)
    via = landing(drawing, plate_x, plate_y)
    band.reach[slot].append(plate_x)
    drawing.box("met4", settle_x + w - 0.5, plate_y - 0.25, via + 0.25, plate_y + 0.25)

    # C_det over MHOLD, its x plate landing on band B's x track left of it and its VDD plate
    # joined on met4 to C_hold's top plate below; it keeps clear of the kick landing by R_kick
    w, l, top_net, bottom_net = capacitors["C_det"]
    kick_x = segments[1]
    det_y = snap(hold_y + capacitors["C_hold"][1] + 0.2 + clearance + 0.6)
    det_x = snap(max(hold_x, kick_x + 0.85 + 0.25 + 1.2 + 0.2))
    # its VDD plate reaches left under the x strap, to keep the strap off the gate sheet below
    x_land = snap(det_x - clearance - 0.7)
    draw_mim(drawing, det_x, det_y, w, l, margins=(det_x - x_land - 1.1, 0.6, 0.2, 0.2))
    band, slot = track_of(top_net, det_y + 0.5, det_y + l - 0.5)
    x_y = band.y(slot)
    via = landing(drawing, x_land, x_y)
    band.reach[slot].append(x_land)
    drawing.box("met4", via - 0.25, x_y - 0.25, det_x + 0.5, x_y + 0.25)
    # The link carries MKICK's drain current too, so it is a row of via3s as wide as the plate.
    link_y = snap(det_y - 0.4)
    for x in spread(det_x + 0.5, det_x + w - 0.5, 0.2, 0.4):
        drawing.square("via3", x, link_y, 0.2)
    drawing.box("met4", det_x + 0.3, hold_y + capacitors["C_hold"][1] - 0.5, det_x + w - 0.3, link_y + 0.165)

    # C_kick above C_det on one VDD plate, which reaches up over MKICK's drain strap
    w, l, top_net, bottom_net = capacitors["C_kick"]
    kick_y = snap(det_y + capacitors["C_det"][1] + 1.0)
    if kick_y + l + 0.2 > kick_strap[3]:
        sys.exit("trigger.py: C_kick reaches past MKICK's drain strap")
    draw_mim(drawing, det_x, kick_y, w, l, margins=(0.2, 1.0, 0.2, kick_strap[3] - kick_y - l))
    drawing.array("via2", max(det_x, kick_strap[0]), top_k + 0.45, min(det_x + w, kick_strap[2]), kick_strap[3], 0.2, 0.4)

    # R_kick above R_det's VSS segment: MKICK's bar runs left onto its lower head, where a via stack
    # meets C_kick's plate on met4, and its upper head reaches the outer ring
    kick_net, kick_vss = RESISTORS[1][4]
    if (top_net, kick_net) != ("kick", "kick") or mkick["gate"] != "kick" or kick_vss != "VSS":
        sys.exit("trigger.py: C_kick, R_kick and MKICK no longer share kick")
    kick_resistor = kit_resistor(library, *RESISTORS[1][:4])
    kick_heads = heads_of(kick_resistor, "met1")
    (_, kick_low), (_, kick_high) = kick_resistor.bounding_box()
    bar_low, bar_high = sorted(bar_k)
    kick_y_bar = snap((bar_low + bar_high) / 2)
    if not kick_y + 0.5 < kick_y_bar < kick_y + l - 0.5:
        sys.exit("trigger.py: MKICK's gate bar misses C_kick")
    resistor_y_kick = snap(bar_high + 0.05 - kick_heads[0][1][1])
    if resistor_y_kick + kick_heads[0][0][1] > bar_low - 0.05 or resistor_y_kick + kick_low < resistor_y + cell_high + 0.3:
        sys.exit("trigger.py: R_kick's lower head misses MKICK's bar or meets R_det")
    if resistor_y_kick + kick_high > height - ring_inner - RESISTOR_GAP:
        sys.exit("trigger.py: R_kick reaches the outer ring")
    top.add(gdstk.Reference(kick_resistor, (kick_x, resistor_y_kick)))
    drawing.box("met1", kick_x - 0.125, bar_low, x_n + 0.3, bar_high)
    drawing.box("met1", kick_x - 0.125, resistor_y_kick + kick_heads[1][0][1], kick_x + 0.125, height - OUTER - TAP / 2)
    stack_x = snap(kick_x + 0.1)
    drawing.via1(stack_x, kick_y_bar)
    via = landing(drawing, stack_x + 0.3, kick_y_bar)
    if via + 0.25 > det_x - 0.2 - 1.2:
        sys.exit("trigger.py: the kick landing is too close to C_kick's plate")
    drawing.box("met4", via - 0.25, kick_y_bar - 0.25, det_x + 0.5, kick_y_bar + 0.25)

    # tracks, with a via at every spine of their net that they cross; a net with a spine runs to its first
    quiet = ("x", "hold_n", "bias")
    for band in bands.values():
        extent = {}
        for index, net in enumerate(band.slots):
            if net is None or not band.reach[index]:
                continue
            low, high = min(band.reach[index]), max(band.reach[index])
            if net in first_spine:
                low, high = min(low, spine[first_spine[net]]), max(high, spine[first_spine[net]])
            extent[index] = (low, high)
        # shield tracks run as far as the quiet tracks beside them
        for index, net in enumerate(band.slots):
            sides = [extent[other] for other in (index - 1, index + 1)
                     if other in extent and band.slots[other] in quiet] if net == "VSS" else []
            if sides:
                sides += [extent[index]] if index in extent else []
                extent[index] = (min(low for low, _ in sides), max(high for _, high in sides))
        for index, (low, high) in extent.items():
            net = band.slots[index]
            y = band.y(index)
            drawing.box("met2", low - 0.16, y - TRACK_WIDTH / 2, high + 0.16, y + TRACK_WIDTH / 2)
            for spine_index in spines_of(net):
                if low - 0.01 <= spine[spine_index] <= high + 0.01:
                    drawing.via1(spine[spine_index], y)
                    spans[spine_index].append(y)

    # outer ring, met1 all round, in one p implant with MKICK's ring below it; VSS spines run down onto it
    ring(drawing, "p", OUTER + TAP, OUTER + TAP, width - OUTER - TAP, height - OUTER - TAP)
    drawing.box("psdm", ring_k[0] - TAP - OUTER, ring_k[3] + TAP, width - ring_inner, height - ring_inner)
    for index in spines_of("VSS"):
        spans[index].append(OUTER + TAP / 2)

    # VSS spines beside a quiet spine run its whole length
    for index, net in enumerate(SPINES):
        if net != "VSS":
            continue
        for other in (index - 1, index + 1):
            if 0 <= other < len(SPINES) and SPINES[other] in quiet and spans[other]:
                spans[index] += [min(spans[other]), max(spans[other])]

    # spines; pads closer than 0.14 um on one spine are filled between
    for index, ys in spans.items():
        ys = sorted(ys)
        for low, high in zip(ys, ys[1:]):
            if 0 < high - low < 0.62:
                drawing.box("met1", spine[index] - 0.13, low, spine[index] + 0.13, high)
        if ys:
            drawing.box("met1", spine[index] - SPINE_WIDTH / 2, min(ys) - 0.16, spine[index] + SPINE_WIDTH / 2, max(ys) + 0.16)

    # MHOLD's and MKICK's rings join the outer ring on met1 under the gate sheet, in one p implant
    drawing.box("psdm", min(ring_n[2], ring_k[2]) + TAP, ring_n[1] - TAP - OUTER, width - OUTER - TAP, ring_k[3] + TAP + OUTER)
    for y in spread(ring_n[1] + 0.5, ring_k[3] - 0.5, 0.5, 3.0):
        drawing.box("met1", ring_n[2] + TAP / 2, y - 0.25, width - OUTER - TAP / 2, y + 0.25)

    # pins on met3 at the right edge: VSS from the ring, VDD and gate from their sheets
    ring_x = width - OUTER - TAP / 2
    drawing.box("met2", *pad)
    drawing.array("via", ring_x - 0.075, pad[1] + 0.15, ring_x + 0.075, pad[3] - 0.15, 0.15, 0.32)
    drawing.array("via2", pad[0] + 0.08, pad[1] + 0.1, pad[0] + 0.28, pad[3] - 0.1, 0.2, 0.4)
    for box, metal in ((vdd_pin, vdd_reach), (gate_pin, gate_sheet)):
        left, bottom = max(box[0], metal[0]) + 0.1, max(box[1], metal[1]) + 0.1
        right, top_edge = min(box[2], metal[2]) - 0.1, min(box[3], metal[3]) - 0.1
        drawing.array("via2", left, bottom, right, top_edge, 0.2, 0.4)
    for net, box in zip(PINS, (vss_pin, vdd_pin, gate_pin)):
        drawing.box("met3", *box)
        drawing.box("met3_pin", *box)
        layer, texttype = LAYERS["met3_label"]
        top.add(gdstk.Label(net, ((box[0] + box[2]) / 2, (box[1] + box[3]) / 2), layer=layer, texttype=texttype))
    # C_hold's VDD plate reaches the VDD pin on met4
    hold_plate_right = hold_x + capacitors["C_hold"][0] - 0.195
    drawing.box("met4", hold_plate_right - 0.5, vdd_pin[1] + 0.1, vdd_pin[0] + 1.0, vdd_pin[3] - 0.1)
    drawing.array("via3", vdd_pin[0] + 0.1, vdd_pin[1] + 0.2, vdd_pin[0] + 0.9, vdd_pin[3] - 0.2, 0.2, 0.4)

    drawing.box("boundary", 0, 0, width, height)
    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(OUTPUT)
    print(f"trigger: {width:.2f} x {height:.2f} um, {width * height:.0f} um2, written to {OUTPUT.relative_to(ROOT)}")


if __name__ == "__main__":
    main()

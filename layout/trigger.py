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

# devices in rows
# w and l are the netlist's; fingers is how many gates the device is drawn with.
# Rows run bottom to top: A is PMOS, B and C NMOS; a row lists its devices left to right.
# MSET and the detector inverter (MP1, MN1) stay off the edges of the core.
MOSFETS = [
    # name            model     w     l     fingers  drain     gate      source    row
    ("MSP",          PFET,     2,    0.15, 1,       "on",     "hold_n", "VDD",    "A"),
    ("MP1",          PFET_LVT, 0.42, 2,    1,       "trig_n", "x",      "VDD",    "A"),
    ("MP2",          PFET,     6,    0.15, 1,       "trig",   "trig_n", "VDD",    "A"),
    ("M1P",          PFET,     2,    0.15, 1,       "drv",    "on",     "VDD",    "A"),
    ("M2P",          PFET,     200,  0.18, 25,      "top",    "drv",    "VDD",    "A"),
    ("MCLR",         NFET,     0.42, 0.15, 1,       "bias",   "hold_n", "VSS",    "B"),
    ("MCLR_SETTLE",  NFET,     0.42, 0.15, 1,       "bias",   "settle", "VSS",    "B"),
    ("MSET_SETTLE",  NFET,     2,    0.15, 1,       "hold_n", "settle", "VSS",    "B"),
    ("MSET",         NFET,     10,   0.15, 4,       "hold_n", "trig",   "VSS",    "B"),
    ("MN1",          NFET,     2,    0.15, 1,       "trig_n", "x",      "VSS",    "B"),
    ("MN2",          NFET,     1,    0.15, 1,       "trig",   "trig_n", "VSS",    "B"),
    ("MSN",          NFET,     1,    0.15, 1,       "on",     "hold_n", "VSS",    "B"),
    ("M1N",          NFET,     8,    0.15, 4,       "drv",    "on",     "VSS",    "B"),
    ("MFAST",        NFET,     8,    0.15, 4,       "drv",    "trig",   "VSS",    "B"),
    ("M2N",          NFET,     1,    0.5,  1,       "gate",   "drv",    "VSS",    "B"),
    ("MHOLD",        NFET_LVT, 200,  0.15, 32,      "top",    "top",    "gate",   "C"),
    ("MBLEED",       NFET_LVT, 10,   0.5,  2,       "gate",   "gate",   "VSS",    "C"),
]

# long, narrow devices drawn upright under the spines: name, model, w, l, drain, gate, source, spine above it
# MREST sits under the VDD spine, 4.6 um in from the left edge with R_det between.
UPRIGHT = [
    ("MREST",        PFET,     0.42, 20,   "hold_n", "bias",   "VDD",    "VDD"),
    ("MSETTLE_LEAK", NFET,     0.42, 10,   "settle", "VDD",    "VSS",    "bias"),
]

# name, w, l, lower end, upper end (body on the substrate, VSS)
RESISTOR = ("R_det", 0.35, 28, "x", "VSS")

# MIM capacitors: name, w, l, top plate, bottom plate
CAPACITORS = [
    ("C_hold",   13, 14.5, "VDD", "hold_n"),
    ("C_det",    10, 5,    "x",   "VDD"),
    ("C_settle", 5,  5,    "on",  "settle"),
]
# bias divider: C_top on one 3 x 3 um unit and C_bot on the other fifteen of a 4 x 4 array,
# C_top at column 1, row 1 with C_bot on all eight sides of it
DIVIDER_UNIT, DIVIDER_PITCH, DIVIDER_SIZE = 3, 4.84, 4
DIVIDER_LIFT = 0.44
# capm to any met3 but its own plate
CLEARANCE = 1.34
DIVIDER_TOP = (1, 1)
DIVIDER = [("C_top", "VDD", "bias"), ("C_bot", "bias", "VSS")]

# rows, bottom to top: name, type, side of the row that holds its tracks
ROWS = [("A", "p", "below"), ("B", "n", "above"), ("C", "n", "below")]
PORTS = ["VDD", "VSS", "gate"]
# high-impedance nets during the on-time, kept off switching neighbours
QUIET = ["bias", "hold_n", "settle", "x"]
# spine order, left to right
SPINES = ["x", "on", "trig", "trig_n", "drv", "gate", "top", "settle", "VDD", "hold_n", "VSS", "bias"]

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "lvtn": (125, 44), "boundary": (235, 4),
    "met1_label": (68, 5), "met1_pin": (68, 16),
}

# rule-derived dimensions (um)
GRID = 0.005
CONTACT = 0.17
SD_SPACE = 0.29          # licon plus 0.06 to either gate
TRACK_PITCH = 0.46
TRACK_WIDTH = 0.3
FIRST_TRACK = 0.5        # from the diffusion edge to the first track centre
SPINE_PITCH = 0.5
DEVICE_GAP = 0.3
CONTACT_GAP = {"n": 0.19, "p": 0.235}   # diffusion edge to a poly contact
LONG = 14                # longest upright diffusion with one tap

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


def spread(start, stop, size, pitch):
    """Centres of as many squares of size at pitch as fit between start and stop, centred."""
    count = max(1, int(math.floor((stop - start - size) / pitch + 1e-9)) + 1)
    first = (start + stop) / 2 - (count - 1) * pitch / 2
    return [first + index * pitch for index in range(count)]


class Row:
    """Devices on one diffusion line, their tracks on one side and their tap on the other.

    Local coordinates put the diffusion's track-side edge at y = 0 and the tap at positive y;
    a row whose tracks lie above is mirrored.
    """

    def __init__(self, name, kind, side, devices):
        self.name, self.kind, self.side, self.devices = name, kind, side, devices
        self.contact_gap = CONTACT_GAP[kind]
        self.width = max(device["finger"] for device in devices)
        used = [net for device in devices for net in device["nets"]]
        self.nets = list(dict.fromkeys([SUPPLY[kind]] + [net for net in QUIET if net in used] + used))
        # one free track between a quiet net and a switching one
        self.slots, slot = {}, -1
        for previous, net in zip([None] + self.nets, self.nets):
            slot += 1
            if previous and (net in QUIET) != (previous in QUIET) and not {net, previous} & {"VDD", "VSS"}:
                slot += 1
            self.slots[net] = slot
        self.tap_low = self.width + self.contact_gap + 0.45
        self.top = self.tap_low + 0.17 + 0.5
        self.bottom = -(FIRST_TRACK + slot * TRACK_PITCH) - 0.4

    def place(self, y):
        """Put the row's lowest point at global y and return its highest."""
        height = self.top - self.bottom
        self.mirror = self.side == "above"
        self.base = y + self.top if self.mirror else y - self.bottom
        return y + height

    def y(self, local):
        return self.base - local if self.mirror else self.base + local

    def track(self, net):
        return self.y(self.local_track(net))

    def local_track(self, net):
        return -(FIRST_TRACK + self.slots[net] * TRACK_PITCH)

    def strip(self):
        """Global y of the middle of the tap strip."""
        return self.y(self.tap_low + 0.085)

    def span(self, low, high):
        """Global y range of the local range low to high."""
        return tuple(sorted((self.y(low), self.y(high))))


SUPPLY = {"n": "VSS", "p": "VDD"}


def draw_mosfet(drawing, row, device, x0, reach):
    """One device with its gate exit at x0; reach collects the extent of each track."""
    w, l, fingers = device["finger"], device["l"], device["fingers"]
    box = lambda layer, xa, ya, xb, yb: drawing.box(layer, xa, row.y(ya), xb, row.y(yb))
    pitch = l + SD_SPACE
    columns = [x0 + 0.545 + index * pitch for index in range(fingers + 1)]
    gates = [(column + 0.145, column + 0.145 + l) for column in columns[:-1]]
    device["gates"] = (gates[0][0], gates[-1][1])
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

    # gate exit down the left side to its track
    gate_track = row.local_track(device["gate"])
    box("met1", x0, gate_track, x0 + 0.23, w + gap + 0.2)
    drawing.via1(x0 + 0.115, row.y(gate_track))
    reach[device["gate"]].append(x0 + 0.115)

    # source and drain columns down to their tracks
    for index, x in enumerate(columns):
        for y in spread(0.08, w - 0.08, CONTACT, 0.34):
            box("licon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
        box("li", x - 0.085, 0, x + 0.085, w)
        for y in spread(0.06, w - 0.06, CONTACT, 0.36):
            box("mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
        net = device["source"] if index % 2 == 0 else device["drain"]
        track = row.local_track(net)
        box("met1", x - 0.115, track, x + 0.115, w)
        drawing.via1(x, row.y(track))
        reach[net].append(x)
    return columns[-1] + 0.145


def upright_length(l):
    """Height of an upright device from the bottom of its lower tap to the top of its upper one."""
    return 0.47 + l + 0.58 + (0.47 if l > LONG else 0)


def draw_upright(drawing, device, x, y0, side, spine, spans):
    """A one-finger device standing upright at x with its lower tap's bottom at y0, source end down.

    Each terminal runs on li to its own spine, where one mcon lands on it, so the device takes
    no width beside the spines. The gate contact sits on side (+1 right, -1 left) of the channel,
    near the source end, and its y is returned. A device longer than LONG gets a second tap at
    its drain end (LU.3).
    """
    kind, w, l = "p" if device["model"] == PFET else "n", device["w"], device["l"]
    gap = CONTACT_GAP[kind]
    bottom = y0 + 0.47
    source, drain = bottom + 0.145, bottom + 0.435 + l
    top = drain + 0.145
    left, right = x - w / 2, x + w / 2
    taps = [y0 + 0.085] + ([top + 0.385] if l > LONG else [])

    # diffusion, gate and body taps
    drawing.box("diff", left, bottom, right, top)
    drawing.box("psdm" if kind == "p" else "nsdm", left - 0.125, bottom - 0.125, right + 0.125, top + 0.125)
    drawing.box("poly", left - 0.13, bottom + 0.29, right + 0.13, bottom + 0.29 + l)
    for y in taps:
        drawing.box("tap", x - 0.225, y - 0.085, x + 0.225, y + 0.085)
        drawing.box("nsdm" if kind == "p" else "psdm", x - 0.35, y - 0.21, x + 0.35, y + 0.21)
    if kind == "p":
        drawing.box("nwell", x - 0.43, y0 - 0.2, x + 0.43, taps[-1] + 0.285 if l > LONG else top + 0.2)

    # gate contact
    pad = bottom + 0.29 + 0.6
    edge = right if side > 0 else left
    contact = edge + side * (gap + 0.085)
    drawing.box("poly", edge, pad - 0.165, edge + side * (gap + 0.25), pad + 0.165)
    drawing.box("npc", edge + side * (gap - 0.1), pad - 0.185, edge + side * (gap + 0.27), pad + 0.185)

    # terminals on li to their spines; the lower tap shares the source's
    drawing.box("li", x - 0.085, taps[0], x + 0.085, source)
    terminals = [(device["source"], x, source), (device["drain"], x, drain), (device["gate"], contact, pad)]
    terminals += [(device["source"], x, y) for y in taps]
    for net, start, y in terminals:
        drawing.square("licon", start, y, CONTACT)
        drawing.square("li", start, y, 0.33)
        target = spine[net]
        drawing.box("li", min(start, target) - 0.085, y - 0.085, max(start, target) + 0.085, y + 0.085)
        drawing.square("mcon", target, y, CONTACT)
        spans[net].append(y)
    return pad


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


def landing(drawing, x, y, onto_met1=False):
    """met2 up to met4: via2 at x, via3 0.45 to its right, returns the via3 centre.
    onto_met1 adds a via1 0.45 to the left, for a met1 strip."""
    drawing.square("via2", x, y, 0.2)
    drawing.box("met2", x - 0.185, y - 0.14, x + 0.185, y + 0.14)
    if onto_met1:
        drawing.via1(x - 0.45, y)
        drawing.box("met2", x - 0.61, y - 0.13, x, y + 0.13)
    drawing.box("met3", x - 0.25, y - 0.25, x + 0.7, y + 0.25)
    drawing.square("via3", x + 0.45, y, 0.2)
    drawing.box("met4", x + 0.2, y - 0.25, x + 0.7, y + 0.25)
    return x + 0.45


def spine_drop(drawing, x, y):
    """met3 down to a met1 spine at x: via2 at y, via1 0.45 below it; returns the via1's y."""
    drawing.via2(x, y)
    drawing.via1(x, y - 0.45)
    drawing.box("met2", x - 0.16, y - 0.61, x + 0.16, y + 0.14)
    return y - 0.45


def kit_resistor(library):
    """The detector resistor from the kit's own generator, run in Magic's batch mode."""
    name, w, l = RESISTOR[:3]
    device = "sky130_fd_pr__res_high_po_" + f"{w:.2f}".replace(".", "p")
    BUILD.mkdir(parents=True, exist_ok=True)
    script = BUILD / "resistor.tcl"
    script.write_text(
        f"cellname rename (UNNAMED) trigger_{name.lower()}\n"
        f"set params [sky130::{device}_defaults]\n"
        f"dict set params l {l}\n"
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


def main():
    library = gdstk.Library("misfire_guard")
    top = library.new_cell("trigger")
    drawing = Drawing(top)

    devices = [dict(name=name, model=model, w=w, l=l, fingers=fingers, finger=snap(w / fingers),
                    drain=drain, gate=gate, source=source, row=row, nets=[source, drain, gate])
               for name, model, w, l, fingers, drain, gate, source, row in MOSFETS]
    rows = {name: Row(name, kind, side, [device for device in devices if device["row"] == name])
            for name, kind, side in ROWS}

    # spines, one met1 line a net
    nets = SPINES + sorted({net for row in rows.values() for net in row.nets} - set(SPINES))
    spine_left = 0.52
    spine = {net: spine_left + 0.115 + index * SPINE_PITCH for index, net in enumerate(nets)}
    row_left = spine_left + len(nets) * SPINE_PITCH + 0.75
    spans = {net: [] for net in nets}

    # rows, stacked bottom to top
    # The divider and C_hold stand taller than the rows, so rows B and C move up to the top of that
    # stack, which also brings row B's quiet tracks under C_hold and C_settle.
    capacitors = {name: (w, l, top_net, bottom_net) for name, w, l, top_net, bottom_net in CAPACITORS}
    divider_height = (DIVIDER_SIZE - 1) * DIVIDER_PITCH + DIVIDER_UNIT
    stack = DIVIDER_LIFT + divider_height + CLEARANCE + 0.2 + capacitors["C_hold"][1] + 0.2
    rows_height = sum(row.top - row.bottom for row in rows.values()) + 0.3 * (len(rows) - 1)
    y = 0.0
    for row in rows.values():
        y = row.place(y) + 0.3
        if row is rows["A"]:
            y += max(0, stack - rows_height)
    height = y - 0.3

    # devices; neighbouring lvt devices share one lvtn implant
    right = row_left
    for row in rows.values():
        x, implant = row_left, None
        row.reach = {net: [] for net in row.nets}
        low, high = row.span(-0.18, row.width + 0.18)
        for device in row.devices:
            x = draw_mosfet(drawing, row, device, x, row.reach)
            if device["model"] in LVT:
                first, last = device["gates"]
                drawing.box("lvtn", first - 0.18 if implant is None else implant, low, last + 0.18, high)
                implant = last + 0.18
            else:
                implant = None
            x += DEVICE_GAP
        row.right = x - DEVICE_GAP
        right = max(right, row.right)

    # upright devices under the spines, MREST centred on the core's height
    upright = {name: dict(name=name, model=model, w=w, l=l, drain=drain, gate=gate, source=source, under=under)
               for name, model, w, l, drain, gate, source, under in UPRIGHT}
    rest, leak = upright["MREST"], upright["MSETTLE_LEAK"]
    rest_bottom = snap(height / 2 - upright_length(rest["l"]) / 2)
    rest_pad = draw_upright(drawing, rest, spine[rest["under"]], rest_bottom, 1, spine, spans)
    # MSETTLE_LEAK stands beside the row's n-well ends, so it starts above the highest well below it
    wells = [row.span(-0.3, row.tap_low + 0.47)[1] for row in rows.values() if row.kind == "p"]
    well_top = max([high for high in wells if high < height / 2], default=0)
    draw_upright(drawing, leak, spine[leak["under"]], snap(max(rest_pad + 0.5, well_top + 0.2)), -1, spine, spans)

    def free(net, low, high):
        """Whether no met2 of another net crosses the spine of net between low and high."""
        crossing = [(row.track(other), 0.15) for row in rows.values() for other in row.nets if spine[other] < spine[net]]
        crossing += [(row.strip(), 0.13) for row in rows.values() if spine[SUPPLY[row.kind]] < spine[net]]
        return all(y + half + 0.14 <= low or y - half - 0.14 >= high for y, half in crossing)

    def row_with(net, low, high):
        """The row whose track of net lies between low and high."""
        for row in rows.values():
            if net in row.nets and low <= row.track(net) <= high:
                return row
        sys.exit(f"trigger.py: no track of {net} between y = {low:.2f} and {high:.2f} um")

    # MIM capacitors over the devices
    # The divider fills the lower left, with C_top's bottom plate dropping onto the bias spine.
    # C_hold sits above it, C_settle and C_det right of C_hold. Magic keeps every capm 1.34 um
    # from any met3 that is not its own plate, which sets the gaps between capacitors.
    unit, pitch, size, clearance = DIVIDER_UNIT, DIVIDER_PITCH, DIVIDER_SIZE, CLEARANCE
    (_, vdd, bias), (_, _, vss) = DIVIDER
    low_y = min(row.span(row.bottom, row.top)[0] for row in rows.values())
    divider_x = snap(spine[bias] + 0.3 - DIVIDER_TOP[0] * pitch)
    divider_y = snap(low_y + DIVIDER_LIFT)
    place = {(column, level): (divider_x + column * pitch, divider_y + level * pitch)
             for column in range(size) for level in range(size)}
    divider_right = divider_x + divider_height
    divider_top = divider_y + divider_height

    # C_top on a met3 island of its own, dropped onto the bias spine at its left edge
    top_x, top_y = place[DIVIDER_TOP]
    draw_mim(drawing, top_x, top_y, unit, unit, margins=(0.48, 0.44, 0.44, 0.44))
    middle = snap(top_y + unit / 2)
    if not free(bias, middle - 0.61, middle + 0.14):
        sys.exit("trigger.py: a met2 wire crosses the bias spine where C_top drops onto it")
    spans[bias].append(spine_drop(drawing, spine[bias], middle))

    # C_bot on one VSS sheet with a hole around the island, top plates joined on met4 and onto the
    # island; no strap crosses the gap left of C_top's column, which carries C_top's VDD upwards
    sheet = (divider_x - 0.2, divider_y - 0.2, divider_right + 0.2, divider_top + 0.2)
    hole = (top_x - clearance - 0.02, top_y - clearance - 0.02,
            top_x + unit + clearance + 0.02, top_y + unit + clearance + 0.02)
    drawing.box("met3", sheet[0], sheet[1], hole[0], sheet[3])
    drawing.box("met3", hole[2], sheet[1], sheet[2], sheet[3])
    drawing.box("met3", hole[0], sheet[1], hole[2], hole[1])
    drawing.box("met3", hole[0], hole[3], hole[2], sheet[3])
    for (column, level), (x, y) in place.items():
        if (column, level) == DIVIDER_TOP:
            continue
        draw_mim(drawing, x, y, unit, unit, margins=None)
        right, above = (column + 1, level), (column, level + 1)
        channel = right[0] == DIVIDER_TOP[0] and level >= DIVIDER_TOP[1]
        if right in place and right != DIVIDER_TOP and not channel:
            drawing.box("met4", x + unit - 0.5, y + 0.7, x + pitch + 0.5, y + unit - 0.7)
        if above in place and above != DIVIDER_TOP:
            drawing.box("met4", x + 0.7, y + unit - 0.5, x + unit - 0.7, y + pitch + 0.5)
    for y in spread(top_y + 0.7, top_y + unit - 0.7, 0.2, 0.4):
        drawing.square("via3", top_x + unit + 0.28, y, 0.2)
    drawing.box("met4", top_x + unit + 0.115, top_y + 0.5, top_x + pitch + 0.5, top_y + unit - 0.5)

    # the sheet drops onto the VSS spine in the first gap between unit rows that no met2 crosses
    for level in range(size - 1):
        y = snap(divider_y + level * pitch + unit + (pitch - unit) / 2 + 0.3)
        if not hole[1] <= y <= hole[3] and free(vss, y - 0.61, y + 0.14):
            spans[vss].append(spine_drop(drawing, spine[vss], y))
            break
    else:
        sys.exit("trigger.py: no free place on the VSS spine under the divider's sheet")

    # C_hold above the divider, its bottom plate on a hold_n track at its left margin
    w, l, top_net, bottom_net = capacitors["C_hold"]
    hold_x, hold_y = divider_x, snap(divider_top + clearance + 0.2)
    draw_mim(drawing, hold_x, hold_y, w, l, margins=(0.47, 0.2, 0.2, 0.2))
    row = row_with(bottom_net, hold_y + 0.5, hold_y + l - 0.5)
    drawing.via2(hold_x - 0.3, row.track(bottom_net))
    row.reach[bottom_net].append(hold_x - 0.3)

    # VDD on met4: C_top up the gap left of its column into C_hold, then a strap between the
    # divider and C_hold to a landing on the PMOS row's tap strip right of the divider
    channel = top_x - (pitch - unit) / 2
    strap = snap((divider_top + hold_y) / 2)
    drawing.box("met4", channel - 0.25, top_y + 1, top_x + 0.5, top_y + unit - 1)
    drawing.box("met4", channel - 0.25, top_y + 1, channel + 0.25, hold_y + 0.7)
    strip = next(row for row in rows.values() if SUPPLY[row.kind] == top_net).strip()
    via = landing(drawing, snap(divider_right + clearance + 0.25), strip, onto_met1=True)
    drawing.box("met4", channel - 0.25, strap - 0.25, via + 0.25, strap + 0.25)
    drawing.box("met4", via - 0.25, strip, via + 0.25, strap + 0.25)

    # C_settle right of C_hold, its bottom plate on a settle track at its right margin and its
    # top plate landing on an on track beyond that
    w, l, top_net, bottom_net = capacitors["C_settle"]
    settle_x, settle_y = snap(hold_x + capacitors["C_hold"][0] + 0.2 + clearance), hold_y
    draw_mim(drawing, settle_x, settle_y, w, l, margins=(0.2, 0.2, 0.47, 0.2))
    row = row_with(bottom_net, settle_y + 0.5, settle_y + l - 0.5)
    drawing.via2(settle_x + w + 0.3, row.track(bottom_net))
    row.reach[bottom_net].append(settle_x + w + 0.3)
    row = row_with(top_net, settle_y + 0.5, settle_y + l - 0.1)
    on_x = snap(settle_x + w + clearance + 0.25)
    via = landing(drawing, on_x, row.track(top_net))
    row.reach[top_net].append(on_x)
    drawing.box("met4", settle_x + w - 0.5, row.track(top_net) - 0.25, via + 0.25, row.track(top_net) + 0.25)

    # C_det in the upper right corner, its top plate landing on an x track below it, right of the
    # on landing, and its bottom plate joined on met4 to C_hold's top plate, which is VDD.
    # The via3 sits 0.4 um above C_det's capm, because its met4 must keep 0.4 um from the wide
    # met4 of C_det's own top plate (met4.5b).
    w, l, top_net, bottom_net = capacitors["C_det"]
    hold_w, hold_l, hold_top_net = capacitors["C_hold"][:3]
    if bottom_net != hold_top_net:
        sys.exit("trigger.py: C_det's bottom plate and C_hold's top plate are no longer one net")
    strip = list(rows.values())[-1].strip()
    det_x, det_y = settle_x, snap(strip - 0.3 - l)
    draw_mim(drawing, det_x, det_y, w, l, margins=(0.2, 0.2, 0.2, 0.6))
    link_x, link_y = snap(det_x + 0.5), snap(det_y + l + 0.4)
    drawing.square("via3", link_x, link_y, 0.2)
    hold_right, hold_plate_top = hold_x + hold_w - 0.195, hold_y + hold_l - 0.195
    drawing.box("met4", hold_right - 0.5, min(link_y - 0.165, hold_plate_top - 0.5), hold_right, link_y + 0.165)
    drawing.box("met4", hold_right - 0.5, link_y - 0.165, link_x + 0.165, link_y + 0.165)
    row = row_with(top_net, settle_y, det_y - clearance)
    x = snap(on_x + 1.25)
    via = landing(drawing, x, row.track(top_net))
    row.reach[top_net].append(x)
    drawing.box("met4", via - 0.25, row.track(top_net) - 0.25, via + 0.25, det_y + 0.5)

    # tracks, taps and wells
    for row in rows.values():
        for net, xs in row.reach.items():
            if not xs:
                continue
            y = row.track(net)
            drawing.box("met2", min(xs + [spine[net]]) - 0.16, y - TRACK_WIDTH / 2, max(xs) + 0.16, y + TRACK_WIDTH / 2)
            drawing.via1(spine[net], y)
            spans[net].append(y)

        # tap strip along the far side, tied to the row's supply spine
        tap_low, tap_high = row.span(row.tap_low, row.tap_low + 0.17)
        middle = row.strip()
        tap_left, tap_right = row_left - 0.6, row.right + 0.2
        drawing.box("tap", tap_left, tap_low, tap_right, tap_high)
        drawing.box("psdm" if row.kind == "n" else "nsdm", tap_left - 0.125, tap_low - 0.125,
                    tap_right + 0.125, tap_high + 0.125)
        drawing.box("li", tap_left, tap_low, tap_right, tap_high)
        for x in spread(tap_left + 0.12, tap_right - 0.12, CONTACT, 0.34):
            drawing.square("licon", x, middle, CONTACT)
        for x in spread(tap_left, tap_right, CONTACT, 0.36):
            drawing.square("mcon", x, middle, CONTACT)
        drawing.box("met1", tap_left - 0.06, middle - 0.115, tap_right + 0.06, middle + 0.115)
        supply = SUPPLY[row.kind]
        drawing.via1(tap_left + 0.07, middle)
        drawing.box("met2", spine[supply] - 0.16, middle - 0.13, tap_left + 0.07, middle + 0.13)
        drawing.via1(spine[supply], middle)
        spans[supply].append(middle)

        if row.kind == "p":
            low, high = row.span(-0.3, row.tap_low + 0.17 + 0.3)
            drawing.box("nwell", row_left - 0.8, low, row.right + 0.6, high)

    # detector resistor under the first spine, which lands on the head of its own net;
    # the other head reaches its spine on met2
    resistor = kit_resistor(library)
    centre_x, centre_y = spine[SPINES[0]], snap(height / 2)
    top.add(gdstk.Reference(resistor, (centre_x, centre_y)))
    heads = sorted(polygon.bounding_box() for polygon in resistor.polygons if polygon.layer == 68)
    for net, ((_, low), (_, high)) in zip(RESISTOR[3:], heads):
        y = snap(centre_y + (low + high) / 2)
        if net != SPINES[0]:
            drawing.via1(centre_x, y)
            drawing.box("met2", centre_x, y - 0.13, spine[net], y + 0.13)
            drawing.via1(spine[net], y)
        spans[net].append(y)

    # spines
    for net in nets:
        if spans[net]:
            drawing.box("met1", spine[net] - 0.115, min(spans[net]) - 0.16, spine[net] + 0.115, max(spans[net]) + 0.16)

    # port labels on the spines
    for net in PORTS:
        y = spans[net][0]
        drawing.box("met1_pin", spine[net] - 0.115, y - 0.16, spine[net] + 0.115, y + 0.16)
        layer, texttype = LAYERS["met1_label"]
        top.add(gdstk.Label(net, (spine[net], snap(y)), layer=layer, texttype=texttype))

    (low_x, low_y), (high_x, high_y) = top.bounding_box()
    drawing.box("boundary", low_x, low_y, high_x, high_y)
    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(OUTPUT)
    width, height = high_x - low_x, high_y - low_y
    print(f"trigger: {width:.2f} x {height:.2f} um, {width * height:.0f} um2, written to {OUTPUT.relative_to(ROOT)}")


if __name__ == "__main__":
    main()

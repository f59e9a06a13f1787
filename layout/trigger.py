#!/usr/bin/env python3
"""misfire-guard trigger core layout: detector, on-time control and driver as one cell, trigger."""

import math
import os
import subprocess
import sys
from pathlib import Path

import gdstk

# devices
# w and l are the netlist's; fingers is how many gates the device is drawn with.
# Rows run bottom to top: A and C are PMOS, B and D NMOS; a row lists its devices left to right.
# MREST, MSET and the detector inverter (MP, MN) stay off the edges of the core.
MOSFETS = [
    # name    model                   w     l     fingers  drain     gate      source  row
    ("M2P",   "sky130_fd_pr__pfet_01v8",     200,  0.15, 40,      "gate",   "drv",    "VDD",  "A"),
    ("M1P",   "sky130_fd_pr__pfet_01v8",     2,    0.15, 1,       "drv",    "on",     "VDD",  "A"),
    ("MCLR",  "sky130_fd_pr__nfet_01v8",     0.42, 0.15, 1,       "bias",   "hold_n", "VSS",  "B"),
    ("MN",    "sky130_fd_pr__nfet_01v8",     0.42, 1,    1,       "trig",   "x",      "VSS",  "B"),
    ("MSET",  "sky130_fd_pr__nfet_01v8",     10,   0.15, 4,       "hold_n", "trig",   "VSS",  "B"),
    ("MSN",   "sky130_fd_pr__nfet_01v8",     1,    0.15, 1,       "on",     "hold_n", "VSS",  "B"),
    ("MSP",   "sky130_fd_pr__pfet_01v8",     2,    0.15, 1,       "on",     "hold_n", "VDD",  "C"),
    ("MP",    "sky130_fd_pr__pfet_01v8",     6,    0.15, 2,       "trig",   "x",      "VDD",  "C"),
    ("MREST", "sky130_fd_pr__pfet_01v8_lvt", 0.42, 10,   1,       "hold_n", "bias",   "VDD",  "C"),
    ("M1N",   "sky130_fd_pr__nfet_01v8",     8,    0.15, 4,       "drv",    "on",     "VSS",  "D"),
    ("MFAST", "sky130_fd_pr__nfet_01v8",     8,    0.15, 4,       "drv",    "trig",   "VSS",  "D"),
    ("M2N",   "sky130_fd_pr__nfet_01v8",     1,    0.5,  1,       "gate",   "drv",    "VSS",  "D"),
]

# name, w, l, lower end, upper end (body on the substrate, VSS)
RESISTOR = ("R_det", 0.35, 28, "VDD", "x")

# MIM capacitors: name, w, l, top plate, bottom plate, row whose tracks of those two nets it sits on
CAPACITORS = [
    ("C_det",  10, 5,   "x",   "VSS",    "B"),
    ("C_hold", 10, 7.5, "VDD", "hold_n", "C"),
]
# bias divider: C_top on 1 unit and C_bot on 9 of one 3 x 3 unit, in one array of 2 columns
DIVIDER_UNIT = 3
DIVIDER = [("C_top", 1, "VDD", "bias", "C"), ("C_bot", 9, "bias", "VSS")]

# rows, bottom to top: name, type, side of the row that holds its tracks
ROWS = [("A", "p", "above"), ("B", "n", "below"), ("C", "p", "above"), ("D", "n", "below")]
PORTS = ["VDD", "VSS", "gate"]
# high-impedance nets during the on-time, kept off switching neighbours
QUIET = ["bias", "hold_n"]
# spine order, left to right; nets with a MIM top plate come first so that their tracks cross the column
SPINES = ["x", "trig", "on", "drv", "gate", "VDD", "hold_n", "VSS", "bias"]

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
LVT_GAP = 0.6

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

    def via3(self, x, y):
        self.square("via3", x, y, 0.2)
        self.box("met3", x - 0.165, y - 0.165, x + 0.165, y + 0.165)
        self.box("met4", x - 0.165, y - 0.165, x + 0.165, y + 0.165)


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
        self.contact_gap = 0.235 if kind == "p" else 0.19
        self.width = max(device["finger"] for device in devices)
        used = [net for device in devices for net in device["nets"]]
        self.nets = list(dict.fromkeys([SUPPLY[kind]] + [net for net in QUIET if net in used] + used))
        # one free track beside a quiet net, except where VSS shields it
        self.slots, slot = {}, -1
        for previous, net in zip([None] + self.nets, self.nets):
            slot += 1
            if previous and (net in QUIET or previous in QUIET) and "VSS" not in (net, previous):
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


SUPPLY = {"n": "VSS", "p": "VDD"}


def draw_mosfet(drawing, row, device, x0, reach):
    """One device with its gate exit at x0; reach collects the extent of each track."""
    w, l, fingers = device["finger"], device["l"], device["fingers"]
    box = lambda layer, xa, ya, xb, yb: drawing.box(layer, xa, row.y(ya), xb, row.y(yb))
    pitch = l + SD_SPACE
    columns = [x0 + 0.545 + index * pitch for index in range(fingers + 1)]
    gates = [(column + 0.145, column + 0.145 + l) for column in columns[:-1]]
    gap = row.contact_gap

    # diffusion, implant and threshold layers
    box("diff", columns[0] - 0.145, 0, columns[-1] + 0.145, w)
    box("psdm" if row.kind == "p" else "nsdm", columns[0] - 0.27, -0.125, columns[-1] + 0.27, w + 0.125)
    if device["model"].endswith("_lvt"):
        box("lvtn", gates[0][0] - 0.18, -0.18, gates[-1][1] + 0.18, w + 0.18)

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


def draw_mim(drawing, left, bottom, w, l, left_margin=0.2, top_margin=0.2):
    """One MIM capacitor: capm with its via3 array and top-plate met4, on its met3 bottom plate."""
    drawing.box("capm", left, bottom, left + w, bottom + l)
    drawing.box("met3", left - left_margin, bottom - 0.2, left + w + 0.2, bottom + l + top_margin)
    for x in spread(left + 0.4, left + w - 0.4, 0.2, 0.4):
        for y in spread(bottom + 0.4, bottom + l - 0.4, 0.2, 0.4):
            drawing.square("via3", x, y, 0.2)
    drawing.box("met4", left + 0.195, bottom + 0.195, left + w - 0.195, bottom + l - 0.195)


def landing(drawing, x, y):
    """met2 track up to met4: via2 at x, via3 0.45 to its right, returns the via3 centre."""
    drawing.square("via2", x, y, 0.2)
    drawing.box("met3", x - 0.25, y - 0.25, x + 0.7, y + 0.25)
    drawing.square("via3", x + 0.45, y, 0.2)
    drawing.box("met4", x + 0.2, y - 0.25, x + 0.7, y + 0.25)
    return x + 0.45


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
    # the detector resistor lies under the spine of its x end
    spine_left = 0.52
    spine = {net: spine_left + 0.115 + index * SPINE_PITCH for index, net in enumerate(nets)}
    row_left = spine_left + len(nets) * SPINE_PITCH + 0.75
    spans = {net: [] for net in nets}

    # rows, stacked bottom to top
    y = 0.0
    for row in rows.values():
        y = row.place(y) + 0.3
    height = y - 0.3

    # devices
    right = row_left
    for row in rows.values():
        x = row_left
        row.reach = {net: [] for net in row.nets}
        for device in row.devices:
            gap = LVT_GAP if device["model"].endswith("_lvt") else 0
            x = draw_mosfet(drawing, row, device, x + gap, row.reach) + DEVICE_GAP + gap
        row.right = x - DEVICE_GAP
        right = max(right, row.right)

    def track_at(net, low, high):
        """A row track of net whose y lies between low and high, or None."""
        for row in rows.values():
            if net in row.nets and low <= row.track(net) <= high:
                return row
        return None

    # MIM capacitors in two columns over the devices; each bottom plate drops a via2 from its
    # left margin onto a track of its net, and each top plate runs on met4 to a landing on a track
    # left of the array. Keep 1.34 um of met3 clearance around every capm.
    first_column = row_left + 0.75
    second_column = first_column + max(cap[1] for cap in CAPACITORS) + 1.85
    landing_x = first_column - 1.34 - 0.7
    plates = {}
    column_top = -1e3
    for name, w, l, top_net, bottom_net, row_name in CAPACITORS:
        # between its row's tracks of the two plates' nets, clear of the capacitor below
        row = rows[row_name]
        low, high = row.track(bottom_net), row.track(top_net)
        bottom = snap(max((low + high) / 2 - l / 2, column_top + 1.6))
        if not bottom + 0.5 <= min(low, high) <= max(low, high) <= bottom + l - 0.5:
            sys.exit(f"trigger.py: {name} does not fit over the {bottom_net} and {top_net} tracks of row {row_name}")
        column_top = bottom + l
        draw_mim(drawing, first_column, bottom, w, l, left_margin=0.47)
        drawing.via2(first_column - 0.3, low)
        row.reach[bottom_net].append(first_column - 0.1)
        x = landing(drawing, landing_x, high)
        drawing.box("met4", x - 0.25, high - 0.25, first_column + 0.5, high + 0.25)
        plates[top_net] = (first_column, bottom, w, l)

    # bias divider, 2 columns of units at a 4.6 um pitch with C_top at the top left
    unit, pitch = DIVIDER_UNIT, DIVIDER_UNIT + 1.6
    (top_name, top_units, top_top, top_bottom, top_row), (_, bottom_units, _, bottom_bottom) = DIVIDER
    units = top_units + bottom_units
    levels = (units + 1) // 2

    def vss_gaps(upper):
        """Gaps between unit rows that a track of C_bot's bottom net crosses: [(level, row)]."""
        found = []
        for level in range(levels - 1):
            low, high = upper - (level + 1) * pitch + unit, upper - level * pitch
            row = track_at(bottom_bottom, low + 0.3, high - 0.3)
            if row is not None:
                found.append((level, row))
        return found

    # C_top's left margin must sit on its row's bias track and one gap on a VSS track
    bias_y = rows[top_row].track(top_bottom)
    offsets = sorted((snap(step * 0.05) for step in range(-26, 27)), key=abs)
    upper = next((snap(bias_y - unit / 2 + offset) for offset in offsets
                  if vss_gaps(snap(bias_y - unit / 2 + offset))), None)
    if upper is None:
        sys.exit("trigger.py: no place for the divider array with a VSS track under one of its gaps")
    place = {(index % 2, index // 2): (second_column + (index % 2) * pitch, upper - (index // 2) * pitch)
             for index in range(units)}
    x, y = place[0, 0]
    draw_mim(drawing, x, y, unit, unit, left_margin=0.47, top_margin=0.7)
    drawing.via2(x - 0.3, bias_y)
    rows[top_row].reach[top_bottom].append(x - 0.1)
    # C_top's top plate joins the first column's capacitor of the same top net on met4
    other_x, other_y, other_w, other_l = plates[top_top]
    if not (other_y + 0.5 <= y and y + unit <= other_y + other_l - 0.5):
        sys.exit(f"trigger.py: {top_name} is not level with the {top_top} plate of the first column")
    drawing.box("met4", other_x + other_w - 1, y + 0.195, x + 0.5, y + unit - 0.195)
    # C_bot's top plates join one another and drop onto C_top's plate above it
    via_x, via_y = x + unit / 2, y + unit + 0.45
    drawing.via3(via_x, via_y)
    drawing.box("met4", via_x - 0.25, via_y - 0.25, x + pitch + 1.1, via_y + 0.25)
    drawing.box("met4", x + pitch + 0.5, y + unit - 0.5, x + pitch + 1.1, via_y + 0.25)
    for (column, level), (x, y) in place.items():
        if (column, level) == (0, 0):
            continue
        draw_mim(drawing, x, y, unit, unit)
        if column == 0 and (1, level) in place and level > 0:
            drawing.box("met3", x + unit, y - 0.2, x + pitch, y + unit + 0.2)
            drawing.box("met4", x + unit - 0.5, y + 0.7, x + pitch + 0.5, y + unit - 0.7)
        if (column, level + 1) in place:
            below = y - pitch
            drawing.box("met3", x - 0.2, below + unit, x + unit + 0.2, y)
            drawing.box("met4", x + 0.7, below + unit - 0.5, x + unit - 0.7, y + 0.5)
    for level, row in vss_gaps(upper):
        for column in (0, 1):
            x = place[column, level][0]
            drawing.via2(x + unit / 2, row.track(bottom_bottom))
            row.reach[bottom_bottom].append(x + unit / 2 + 0.2)
    right = max(right, max(x for x, y in place.values()) + unit + 0.2)

    # tracks, taps and wells
    for row in rows.values():
        for net, xs in row.reach.items():
            y = row.track(net)
            drawing.box("met2", spine[net] - 0.16, y - TRACK_WIDTH / 2, max(xs) + 0.16, y + TRACK_WIDTH / 2)
            drawing.via1(spine[net], y)
            spans[net].append(y)

        # tap strip along the far side, tied to the row's supply spine
        tap_low, tap_high = sorted((row.y(row.tap_low), row.y(row.tap_low + 0.17)))
        middle = (tap_low + tap_high) / 2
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
            low, high = sorted((row.y(-0.3), row.y(row.tap_low + 0.17 + 0.3)))
            drawing.box("nwell", row_left - 0.8, low, row.right + 0.6, high)

    # detector resistor under the x spine, which meets its upper head; the lower head goes to VDD on met2
    resistor = kit_resistor(library)
    centre_x, centre_y = spine[RESISTOR[4]], snap(height / 2)
    top.add(gdstk.Reference(resistor, (centre_x, centre_y)))
    heads = sorted(polygon.bounding_box() for polygon in resistor.polygons if polygon.layer == 68)
    (_, low), (_, high) = heads[0]
    y = centre_y + (low + high) / 2
    drawing.via1(centre_x, y)
    drawing.box("met2", centre_x, y - 0.13, spine[RESISTOR[3]], y + 0.13)
    drawing.via1(spine[RESISTOR[3]], y)
    spans[RESISTOR[3]].append(y)
    (_, low), (_, high) = heads[1]
    spans[RESISTOR[4]].append(centre_y + high - 0.16)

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

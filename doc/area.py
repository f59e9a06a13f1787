#!/usr/bin/env python3
"""Area of the trigger core against the kit's RC-timed clamp and a classic RC trigger, as a reST section."""

import itertools
import math
import os
import re
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tables"))
import kit  # noqa: E402

CORE_GDS = ROOT / "build" / "gds" / "trigger.gds"
CORE_CELL, CORE_RESISTOR = "trigger", "trigger_r_det"
RESULTS = ROOT / "doc" / "results.md"
ONTIME_ROW = "On-time, 5 V / 50 Ohm pulse, gate above half the rail"

KIT_CELL = "sky130_fd_io__top_lvclamp"
KIT_GDS = "sky130A/libs.ref/sky130_fd_io/gds/sky130_fd_io.gds"
KIT_NETLIST = "sky130A/libs.ref/sky130_fd_io/spice/sky130_fd_io.spice"
MODELS = "sky130A/libs.tech/combined/continuous"
BIGFET_WIDTH = 2000

LAYERS = {"diff": (65, 20), "poly": (66, 20), "poly_resistor": (66, 13), "rpm": (86, 20),
          "nsdm": (93, 44), "psdm": (94, 20)}

# serpentine and plate rules
# The kit's Magic generator for res_high_po_0p35 spaces its stripes 0.48 um apart.
STRIPE_SPACING = 0.48
# capm.3 (met3 0.14 um around the capm) and capm.11 (1.34 um from any other met3) set a
# 1.48 um gap between two plates, and each plate is charged half of it.
PLATE_RING = (1.34 + 0.14) / 2

ROLES = ["RC resistor", "MOS capacitors", "inverter", "clamp transistor"]


class AreaError(Exception):
    pass


# kit model values

@dataclass(frozen=True)
class KitValue:
    value: float
    parameter: str
    path: Path


def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise AreaError("PDK_ROOT is not set")
    return Path(root)


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise AreaError(f"cannot read {path}: {error}") from error


NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def corner_parameter(path, name):
    """A `.param name = {base+corner_factor*delta}` line, at corner_factor = 1 as the kit's libraries set it."""
    pattern = (rf"^\.param\s+{re.escape(name)}\s*=\s*\{{\s*({NUMBER})\s*\+\s*corner_factor\s*\*\s*({NUMBER})\s*\}}")
    match = re.search(pattern, read_text(path), re.M)
    if not match:
        raise AreaError(f"{path} has no corner parameter {name}")
    return KitValue(float(match[1]) + float(match[2]), name, Path(path))


def block(text, start, end, path):
    match = re.search(rf"^{start}.*?^{end}", text, re.M | re.S | re.I)
    if not match:
        raise AreaError(f"{path} has no block from '{start}' to '{end}'")
    return match[0]


def resistor_temperature(path):
    """tc1, tc2 and tnom of the res_high_po body, whose rsh is sw_sky130_fd_pr__res_high_po_rs."""
    text = read_text(path)
    subcircuit = block(text, r"\.subckt\s+sky130_fd_pr__res_high_po\s", r"\.ends\s+sky130_fd_pr__res_high_po\b", path)
    body = re.search(r"^\.model\s+rbody_model\s+r\b([^\n]*(?:\n\+[^\n]*)*)", subcircuit, re.M)
    if not body or not re.search(r"rsh\s*=\s*\{\s*sw_sky130_fd_pr__res_high_po_rs\b", body[1]):
        raise AreaError(f"{path}: the res_high_po body does not take its rsh from sw_sky130_fd_pr__res_high_po_rs")
    values = {}
    for key in ("tc1", "tc2"):
        name = re.search(rf"\b{key}\s*=\s*\{{\s*(\w+)\s*\}}", body[1])
        value = name and re.search(rf"^\.param\s+{name[1]}\s*=\s*({NUMBER})", text, re.M)
        if not value:
            raise AreaError(f"{path}: no value for {key} of the res_high_po body")
        values[key] = KitValue(float(value[1]), name[1], Path(path))
    tnom = re.search(rf"\btnom\s*=\s*({NUMBER})", body[1])
    if not tnom:
        raise AreaError(f"{path}: no tnom for the res_high_po body")
    values["tnom"] = KitValue(float(tnom[1]), "tnom of rbody_model", Path(path))
    return values


def check_mim_model(path):
    """The MIM subcircuit must be C = ca * (w + dw) * (l + dw), with dw in metres."""
    text = read_text(path)
    subcircuit = block(text, r"\.subckt\s+sky130_fd_pr__cap_mim_m3_1\s", r"\.ends\s+sky130_fd_pr__cap_mim_m3_1\b", path)
    compact = re.sub(r"\s+", "", subcircuit)
    for piece in ("wc={w+sw_cap_mim_dw*1e6}", "lc={l+sw_cap_mim_dw*1e6}", "carea={sw_cap_mim_ca*wc*lc*"):
        if piece not in compact:
            raise AreaError(f"{path}: the MIM model lacks '{piece}'")


def kit_values(root=None):
    """Sheet resistance and MIM values at the nominal and the low corners, with their sources."""
    folder = (root or kit_root()) / MODELS
    values = {}
    for corner in ("nom", "low"):
        values[f"rsh_{corner}"] = corner_parameter(folder / f"parameters_res_{corner}.spice",
                                                   "sw_sky130_fd_pr__res_high_po_rs")
        values[f"ca_{corner}"] = corner_parameter(folder / f"parameters_cap_{corner}.spice", "sw_cap_mim_ca")
        values[f"dw_{corner}"] = corner_parameter(folder / f"parameters_cap_{corner}.spice", "sw_cap_mim_dw")
    values.update(resistor_temperature(folder / "models_resistors.spice"))
    check_mim_model(folder / "models_capacitors.spice")
    return values


# classic RC trigger arithmetic

def time_constant(ontime, switch_fraction=0.5):
    """RC that keeps the node below the first inverter's switching point for ontime after a step."""
    return ontime / math.log(1 / (1 - switch_fraction))


def sheet_at(rsh, tc1, tc2, tnom, temperature):
    delta = temperature - tnom
    return rsh * (1 + tc1 * delta + tc2 * delta ** 2)


def linear_optimum(tau, area_per_ohm, area_per_farad):
    """R, C and area that minimise area_per_ohm * R + area_per_farad * C with R * C = tau."""
    resistance = math.sqrt(tau * area_per_farad / area_per_ohm)
    capacitance = tau / resistance
    return resistance, capacitance, 2 * math.sqrt(tau * area_per_ohm * area_per_farad)


@dataclass(frozen=True)
class Serpentine:
    squares: float
    stripes: int
    stripe_length: float
    width: float
    height: float

    @property
    def area(self):
        return self.width * self.height


def serpentine(squares, stripe_width, spacing, margin, head):
    """Stripes in series under one implant, with the stripe count that gives the smallest footprint."""
    length = squares * stripe_width
    pitch = stripe_width + spacing

    def footprint(stripes):
        return Serpentine(squares, stripes, length / stripes, stripes * pitch - spacing + 2 * margin,
                          length / stripes + 2 * head)

    best = max(1.0, math.sqrt(length * (2 * margin - spacing) / (2 * head * pitch))) if 2 * margin > spacing else 1.0
    candidates = {max(1, math.floor(best)), max(1, math.ceil(best))}
    return min((footprint(stripes) for stripes in candidates), key=lambda shape: shape.area)


@dataclass(frozen=True)
class Plate:
    capacitance: float
    side: float
    ring: float

    @property
    def area(self):
        return (self.side + 2 * self.ring) ** 2


def plate(capacitance, density, edge, ring):
    """Square MIM plate of capacitance C = density * (side + edge)^2, all lengths in um."""
    side = math.sqrt(capacitance / density) - edge
    if side <= 0:
        raise AreaError(f"{capacitance:g} F is below one MIM plate's edge term")
    return Plate(capacitance, side, ring)


@dataclass(frozen=True)
class Classic:
    tau: float
    sheet: float
    density: float
    resistance: float
    capacitance: float
    resistor: Serpentine
    capacitor: Plate
    linear: tuple

    @property
    def area(self):
        return self.resistor.area + self.capacitor.area


def classic_rc(tau, sheet, density, edge, stripe_width, spacing, margin, head, ring, points=4001):
    """R and C with RC = tau and the smallest serpentine plus plate area, searched around the linear optimum."""
    area_per_ohm = stripe_width * (stripe_width + spacing) / sheet
    linear = linear_optimum(tau, area_per_ohm, 1 / density)
    best = None
    for step in range(points):
        resistance = linear[0] * 4 ** (2 * step / (points - 1) - 1)
        try:
            resistor = serpentine(resistance / sheet, stripe_width, spacing, margin, head)
            capacitor = plate(tau / resistance, density, edge, ring)
        except AreaError:
            continue
        candidate = Classic(tau, sheet, density, resistance, tau / resistance, resistor, capacitor, linear)
        if best is None or candidate.area < best.area:
            best = candidate
    if best is None:
        raise AreaError("no R and C found for this time constant")
    return best


# layouts

def read_cell(path, name):
    """One cell and the cells below it, read from a GDS that may hold many."""
    path = Path(path)
    if not path.is_file():
        raise AreaError(f"GDS {path} is missing")
    try:
        raw = gdstk.read_rawcells(path)
    except (OSError, RuntimeError) as error:
        raise AreaError(f"cannot read GDS {path}: {error}") from error
    if name not in raw:
        raise AreaError(f"GDS {path} has no cell {name}")

    # Only the cell's own tree is parsed, because the kit's library carries records gdstk warns about.
    library = gdstk.Library()
    library.add(raw[name], *raw[name].dependencies(True))
    with tempfile.TemporaryDirectory() as folder:
        part = Path(folder) / "cell.gds"
        library.write_gds(part)
        cells = {cell.name: cell for cell in gdstk.read_gds(part).cells}
    return cells[name], cells


def box_size(shape):
    box = shape.bounding_box()
    if box is None:
        raise AreaError("empty cell")
    (low_x, low_y), (high_x, high_y) = box
    return high_x - low_x, high_y - low_y


def bounds(shapes):
    boxes = [shape.bounding_box() for shape in shapes]
    return ((min(box[0][0] for box in boxes), min(box[0][1] for box in boxes)),
            (max(box[1][0] for box in boxes), max(box[1][1] for box in boxes)))


def union_area(boxes):
    rectangles = [gdstk.rectangle(*box) for box in boxes]
    return sum(polygon.area() for polygon in gdstk.boolean(rectangles, [], "or"))


def layer(cell, name):
    wanted = LAYERS[name]
    return [polygon for polygon in cell.polygons if (polygon.layer, polygon.datatype) == wanted]


@dataclass
class Device:
    """One kind of device sub-cell: its transistor type and gates, or its resistor stripe."""
    cell: str
    kind: str
    gates: int = 0
    size: tuple = ()
    resistor_length: float = 0.0
    resistor_width: float = 0.0


def device_cell(cell):
    flat = cell.copy(cell.name + "_flat").flatten()
    marker = layer(flat, "poly_resistor")
    if marker:
        width = min(box_size(max(marker, key=lambda polygon: polygon.area())))
        return Device(cell.name, "resistor", resistor_length=sum(polygon.area() for polygon in marker) / width,
                      resistor_width=width)
    gates = gdstk.boolean(layer(flat, "poly"), layer(flat, "diff"), "and")
    if not gates:
        return None
    kinds = {kind for kind, implant in (("nfet", "nsdm"), ("pfet", "psdm"))
             if gdstk.boolean(gates, layer(flat, implant), "and")}
    sizes = {tuple(sorted(round(side, 3) for side in box_size(gate))) for gate in gates}
    if len(kinds) != 1 or len(sizes) != 1:
        raise AreaError(f"{cell.name} is not one kind of transistor with one gate size")
    return Device(cell.name, kinds.pop(), len(gates), sizes.pop())


@dataclass(frozen=True)
class Instance:
    name: str
    model: str
    nodes: tuple
    count: int
    w: float
    l: float


def netlist(path, name):
    """Devices of one subcircuit of the kit's SPICE library, with m, w and l."""
    text = re.sub(r"\n\+", " ", read_text(path))
    match = re.search(rf"^\.subckt\s+{re.escape(name)}\s+([^\n]*)\n(.*?)^\.ends", text, re.M | re.S | re.I)
    if not match:
        raise AreaError(f"{path} has no subcircuit {name}")
    ports = tuple(match[1].split())
    instances = []
    for line in match[2].splitlines():
        words = line.split()
        if not words or not words[0].upper().startswith("X"):
            continue
        model = next((word for word in words if word.startswith("sky130_fd_pr__")), None)
        if model is None:
            continue
        options = dict(re.findall(r"(\w+)=(\S+)", line))
        try:
            instances.append(Instance(words[0], model, tuple(words[1:words.index(model)]), int(options.get("m", 1)),
                                      float(options["w"]), float(options["l"])))
        except (KeyError, ValueError) as error:
            raise AreaError(f"{path}: cannot read {words[0]} of {name}") from error
    if not instances:
        raise AreaError(f"{path}: {name} has no devices")
    return ports, instances


def role(instance, ports):
    """Part of an RC-timed clamp that a netlist device belongs to, from its connections."""
    if "__res_" in instance.model:
        return "RC resistor"
    drain, _, source = instance.nodes[:3]
    if drain == source:
        return "MOS capacitors"
    if drain in ports and source in ports:
        return "clamp transistor"
    return "inverter"


def assign(devices, instances, ports):
    """Map every device sub-cell to a netlist device, so that finger counts and sizes add up."""
    placed = {}
    keys = {(device.kind, device.size) for device in devices if device.kind != "resistor"}
    for kind, size in keys:
        cells = sorted({device.cell for device in devices if (device.kind, device.size) == (kind, size)})
        gates = {cell: sum(device.gates for device in devices if device.cell == cell) for cell in cells}
        matching = [instance for instance in instances
                    if kind in instance.model and tuple(sorted((instance.w, instance.l))) == size]
        solutions = []
        for choice in itertools.product(range(len(matching)), repeat=len(cells)):
            totals = [sum(gates[cell] for cell, index in zip(cells, choice) if index == position)
                      for position in range(len(matching))]
            if totals == [instance.count for instance in matching]:
                solutions.append(choice)
        if len(solutions) != 1:
            raise AreaError(f"the {kind} sub-cells of gate {size[0]} x {size[1]} um do not match the netlist's "
                            f"{', '.join(instance.name for instance in matching) or 'devices'} in exactly one way")
        placed.update({cell: matching[index] for cell, index in zip(cells, solutions[0])})

    resistors = sorted({device.cell for device in devices if device.kind == "resistor"})
    netlist_resistors = [instance for instance in instances if "__res_" in instance.model]
    if len(resistors) != 1 or len(netlist_resistors) != 1:
        raise AreaError("the cell does not hold exactly one resistor in its layout and its netlist")
    placed[resistors[0]] = netlist_resistors[0]

    unplaced = {instance.name for instance in instances} - {instance.name for instance in placed.values()}
    if unplaced:
        raise AreaError(f"no layout found for {', '.join(sorted(unplaced))}")
    return {cell: (instance, role(instance, ports)) for cell, instance in placed.items()}


@dataclass
class KitClamp:
    width: float
    height: float
    parts: dict
    devices: dict
    resistor: Device
    clamp_width: float

    @property
    def area(self):
        return self.width * self.height


def kit_clamp(gds_path=None, netlist_path=None, name=KIT_CELL):
    root = kit_root() if gds_path is None or netlist_path is None else None
    top, cells = read_cell(gds_path or root / KIT_GDS, name)
    ports, instances = netlist(netlist_path or root / KIT_NETLIST, name)
    width, height = box_size(top)
    if gdstk.boolean(layer(top, "poly"), layer(top, "diff"), "and"):
        raise AreaError(f"{name} draws gates outside its device sub-cells")

    devices, boxes = {}, {}
    for reference in top.references:
        cell = reference.cell
        if cell.name not in devices:
            devices[cell.name] = device_cell(cell)
        if devices[cell.name] is not None:
            boxes.setdefault(cell.name, []).append(reference.bounding_box())
    found = []
    for cell, device in devices.items():
        if device is not None:
            found += [device] * len(boxes[cell])
    roles = assign(found, instances, ports)

    parts = {part: union_area([box for cell, (_, owner) in roles.items() if owner == part for box in boxes[cell]])
             for part in ROLES}
    parts["rest"] = width * height - union_area([box for cell in roles for box in boxes[cell]])
    sizes = {part: sorted({(instance.model.removeprefix("sky130_fd_pr__"), instance.count, instance.w, instance.l)
                           for instance, owner in roles.values() if owner == part}) for part in ROLES}
    resistor = next(device for device in found if device.kind == "resistor")
    clamp = {instance for instance, owner in roles.values() if owner == "clamp transistor"}
    clamp_width = sum(instance.count * instance.w for instance in clamp)
    return KitClamp(width, height, parts, sizes, resistor, clamp_width)


@dataclass(frozen=True)
class Core:
    width: float
    height: float
    stripe_width: float
    margin: float
    head: float

    @property
    def area(self):
        return self.width * self.height


def core(path=CORE_GDS):
    """Our drawn core, and the implant margin and heads of R_det, which the kit's generator drew."""
    try:
        top, cells = read_cell(path, CORE_CELL)
    except AreaError as error:
        raise AreaError(f"{error} (make layout writes it)") from error
    if CORE_RESISTOR not in cells:
        raise AreaError(f"GDS {path} has no cell {CORE_RESISTOR}")
    resistor = cells[CORE_RESISTOR]
    implant, marker = layer(resistor, "rpm"), layer(resistor, "poly_resistor")
    if not implant or not marker:
        raise AreaError(f"{CORE_RESISTOR} does not hold an implant and a body")
    # A bent R_det has its implant and body in several pieces and both heads at its lower end,
    # so the margin and the head are taken from the boxes around all pieces.
    stripe = min(box_size(max(marker, key=lambda piece: max(box_size(piece)))))
    (implant_left, implant_bottom), (implant_right, _) = bounds(implant)
    (body_left, body_bottom), (body_right, _) = bounds(marker)
    width, height = box_size(top)
    margin = ((implant_right - implant_left) - (body_right - body_left)) / 2
    return Core(width, height, stripe, margin, body_bottom - implant_bottom)


def measured_ontime(path=RESULTS):
    """Worst on-time of the 5 V pulse row in the results of the last whole signoff run, in ns."""
    for line in read_text(path).splitlines():
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if cells[0] == ONTIME_ROW and len(cells) > 4 and cells[3] == "ns":
            return float(cells[2]), cells[4]
    raise AreaError(f"{path} has no row '{ONTIME_ROW}' in ns")


# section

def table(title, header, rows):
    lines = [f".. list-table:: {title}", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return "\n".join(lines)


def devices_text(sizes):
    return ", ".join(f"{model} {count} x {w:g}/{l:g}" if count > 1 else f"{model} {w:g}/{l:g}"
                     for model, count, w, l in sizes)


def area_section(ontime_ns, ontime_from=None):
    """The section, for a classic trigger that must hold the BigFET on for ontime_ns at its worst corner."""
    if ontime_ns <= 0:
        raise AreaError("the on-time must be positive")
    root = kit_root()
    values = kit_values(root)
    cold = min(corner.temp for corner in kit.corners().values())
    ours = core()
    theirs = kit_clamp()

    # classic RC at low R, low C and the coldest corner
    sheet = sheet_at(values["rsh_low"].value, values["tc1"].value, values["tc2"].value, values["tnom"].value, cold)
    density = values["ca_low"].value
    edge = values["dw_low"].value * 1e6
    tau = time_constant(ontime_ns * 1e-9)
    classic = classic_rc(tau, sheet, density, edge, ours.stripe_width, STRIPE_SPACING, ours.margin, ours.head,
                         PLATE_RING)
    resistor, capacitor = classic.resistor, classic.capacitor
    linear_r, linear_c, linear_area = classic.linear
    pitch = ours.stripe_width + STRIPE_SPACING

    # inverter and BigFET scaled from the kit cell
    scale = BIGFET_WIDTH / theirs.clamp_width
    trigger_kit = sum(theirs.parts[part] for part in ROLES[:3])
    inverter = theirs.parts["inverter"] * scale
    bigfet = theirs.parts["clamp transistor"] * scale
    classic_trigger = classic.area + inverter

    folder = values["rsh_low"].path.parent
    for value in values.values():
        if value.path.parent != folder:
            raise AreaError(f"{value.parameter} was read outside {folder}")

    def source(*keys):
        return ", ".join(f"``{values[key].parameter}`` ({values[key].path.name})" for key in keys)

    kit_rows = [
        ["res_high_po sheet resistance", f"{values['rsh_nom'].value:.4g} Ohm", f"{values['rsh_low'].value:.4g} Ohm",
         source("rsh_nom", "rsh_low")],
        ["res_high_po body tc1, tc2", f"{values['tc1'].value:.4g} /K, {values['tc2'].value:.4g} /K2",
         "the same", f"{source('tc1', 'tc2')}, tnom {values['tnom'].value:g} C"],
        ["MIM area capacitance ca", f"{values['ca_nom'].value * 1e15:.4g} fF/um2",
         f"{values['ca_low'].value * 1e15:.4g} fF/um2", source("ca_nom", "ca_low")],
        ["MIM edge extension dw", f"{values['dw_nom'].value * 1e6:.4g} um", f"{values['dw_low'].value * 1e6:.4g} um",
         source("dw_nom", "dw_low")],
    ]
    lvclamp_rows = [
        ["whole cell", f"bounding box {theirs.width:.2f} x {theirs.height:.2f} um", f"{theirs.area:.0f}"],
        ["RC resistor", f"{devices_text(theirs.devices['RC resistor'])}, drawn as "
                        f"{theirs.resistor.resistor_length:.0f} um of {theirs.resistor.resistor_width:.2f} um poly",
         f"{theirs.parts['RC resistor']:.0f}"],
        ["MOS capacitors", devices_text(theirs.devices["MOS capacitors"]), f"{theirs.parts['MOS capacitors']:.0f}"],
        ["inverter", devices_text(theirs.devices["inverter"]), f"{theirs.parts['inverter']:.0f}"],
        ["clamp transistor", devices_text(theirs.devices["clamp transistor"]),
         f"{theirs.parts['clamp transistor']:.0f}"],
        ["rest", "guard rings, taps, wiring and spacing", f"{theirs.parts['rest']:.0f}"],
    ]
    classic_rows = [
        ["RC", f"{ontime_ns:g} ns / ln 2", f"{tau * 1e9:.0f} ns"],
        ["sheet resistance", f"low corner at {cold:g} C", f"{sheet:.1f} Ohm"],
        ["R", f"{resistor.squares:.0f} squares, {resistor.stripes} stripes of {ours.stripe_width:.2f} x "
              f"{resistor.stripe_length:.1f} um", f"{classic.resistance / 1e3:.0f} kOhm"],
        ["resistor footprint", f"{resistor.width:.2f} x {resistor.height:.2f} um", f"{resistor.area:.0f} um2"],
        ["C", f"one plate of {capacitor.side:.2f} x {capacitor.side:.2f} um at the low corner",
         f"{classic.capacitance * 1e12:.3g} pF"],
        ["MIM footprint", f"{capacitor.side + 2 * capacitor.ring:.2f} x {capacitor.side + 2 * capacitor.ring:.2f} um",
         f"{capacitor.area:.0f} um2"],
        ["RC footprint", "resistor and MIM side by side", f"{classic.area:.0f} um2"],
    ]
    compare_rows = [
        ["trigger", f"{trigger_kit:.0f}", f"{classic_trigger:.0f} ({classic.area:.0f} RC, {inverter:.0f} inverter)",
         f"{ours.area:.0f} (drawn core)"],
        ["clamp transistor", f"{theirs.parts['clamp transistor']:.0f} for {theirs.clamp_width:g} um",
         f"{bigfet:.0f} for {BIGFET_WIDTH} um", f"{bigfet:.0f} for {BIGFET_WIDTH} um (not drawn)"],
        ["trigger and clamp transistor", f"{trigger_kit + theirs.parts['clamp transistor']:.0f}",
         f"{classic_trigger + bigfet:.0f}", f"{ours.area + bigfet:.0f}"],
        ["whole cell", f"{theirs.area:.0f}", "not estimated", "not drawn"],
    ]
    origin = f" That is {ontime_from}." if ontime_from else ""
    classic_title = f"Classic RC for an on-time of {ontime_ns:g} ns at its worst corner"

    return f"""Area against a classic RC-timed clamp
-------------------------------------

A classic power-rail clamp holds its BigFET on while an RC node charges up to the switching point of an inverter, so its RC must be about as long as the on-time. In misfire-guard the on-time comes from C_hold and MREST, and the detector's RC only has to recognise an ESD edge, so the trigger core stays small. The kit contains an RC-timed 1.8 V clamp of its own, ``{KIT_CELL}``. We measure that cell in the kit's GDS, estimate a classic RC trigger in the kit's devices for our on-time, and compare both with our drawn core. doc/area.py computes every figure here each time it runs, from the kit's files and from the GDS that ``make layout`` writes.

The kit's clamp
~~~~~~~~~~~~~~~

doc/area.py splits the kit's cell into its parts by their devices. It measures the gates of each device sub-cell in the GDS (poly over diffusion, and the implant that covers them) and the body of the poly resistor, and matches them to the devices of the cell in the kit's SPICE netlist. Their connections in the netlist give the part each device belongs to. A part's area is the area covered by the bounding boxes of its device sub-cells, so the wiring between parts and the guard rings are counted in the rest.

{table(f"Kit cell {KIT_CELL}, measured in the kit's GDS, um2", ["Part", "Devices", "Area"], lvclamp_rows)}

Its trigger is one inverter on an RC node, built from a generic poly resistor and NMOS gate capacitors. The resistor alone takes {theirs.parts['RC resistor']:.0f} um2, against {ours.area:.0f} um2 for our whole core.

A classic trigger for our on-time
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

We size a classic trigger in the devices our core uses, res_high_po of {ours.stripe_width:.2f} um and a MIM capacitor (sky130_fd_pr__cap_mim_m3_1). After a fast edge its RC node rises as V_DD·(1 − e^(−t/RC)), and the BigFET stays on while the node is below the first inverter's switching point V_M, so t_on = RC·ln(1/(1 − V_M/V_DD)). We put V_M at half the rail, where a balanced inverter switches and where our own on-time is measured, so t_on = RC·ln 2. An inverter skewed to switch higher would need less RC, but its switching point would move more over the corners. The on-time is shortest where R and C are both low, and the resistor is lowest when cold, so we size the trigger at the kit's low resistor and capacitor corners and at {cold:g} C, the coldest of the specification's corners. The kit gives the MIM no temperature coefficient.

The kit's values are read from its continuous model set, the one signoff simulates, in {folder.relative_to(root)} under the PDK root.

{table("Kit model values", ["Quantity", "Nominal", "Low corner", "Parameter (file)"], kit_rows)}

The kit models the MIM as C = ca·(w + dw)·(l + dw), so dw stands in for a perimeter term. At {cold:g} C the low-corner sheet resistance is {values['rsh_low'].value:.4g}·(1 + {values['tc1'].value:g}·({cold:g} − {values['tnom'].value:g}) + {values['tc2'].value:g}·({cold:g} − {values['tnom'].value:g})²) = {sheet:.1f} Ohm.

For an on-time of {ontime_ns:g} ns the trigger needs RC = {ontime_ns:g} ns / ln 2 = {tau * 1e9:.0f} ns.{origin} One square of resistor is {ours.stripe_width:.2f} um of body at a stripe pitch of {pitch:.2f} um, so it takes {ours.stripe_width * pitch:.4f} um2 for {sheet:.1f} Ohm, and the MIM takes 1/{density * 1e15:.3g} um2 per fF. With R·C fixed, the two areas add up to the least when they are equal, at R = {linear_r / 1e3:.0f} kOhm and C = {linear_c * 1e12:.3g} pF, {linear_area:.0f} um2 in all. The layout adds to both. Each resistor stripe has a {ours.head:.2f} um head at each end, and the implant reaches {ours.margin:.2f} um past the outer stripes, as in our own R_det, which the kit's generator drew. The stripe pitch is that generator's as well. Each MIM plate is charged half of the {2 * PLATE_RING:.2f} um that the kit's rules keep between two plates (capm.3 and capm.11). A search over R with these overheads gives R = {classic.resistance / 1e3:.0f} kOhm, which is {resistor.squares:.0f} squares or {resistor.squares * ours.stripe_width:.0f} um of body, drawn as {resistor.stripes} stripes of {resistor.stripe_length:.1f} um in {resistor.width:.2f} x {resistor.height:.2f} um = {resistor.area:.0f} um2. C = {classic.capacitance * 1e12:.3g} pF is one plate of {capacitor.side:.2f} um square, {capacitor.area:.0f} um2 with its share of the gap. The RC takes {classic.area:.0f} um2.

{table(classic_title, ["Item", "Arithmetic", "Value"], classic_rows)}

The squares leave out the resistor heads and the narrower effective body in the kit's model, which both add resistance, so the resistor is somewhat longer than it needs to be. The MIM could also be placed over the resistor, as our core places its capacitors over the transistor rows. The RC would then take about {max(resistor.area, capacitor.area):.0f} um2.

Comparison
~~~~~~~~~~

The classic trigger also needs an inverter to drive the BigFET gate. We take the kit cell's inverter and scale it from the cell's {theirs.clamp_width:g} um clamp transistor to our {BIGFET_WIDTH} um BigFET. Our BigFET has no layout, so its row below is the kit cell's clamp transistor scaled in the same way. It is the same under the classic trigger and under ours, and the difference between the two columns is the difference between the triggers. The kit cell's and the classic figures are device boxes without wiring, while our core's area is the whole drawn cell.

{table("Area, um2", ["Part", "Kit cell, measured", "Classic RC, estimated", "misfire-guard"], compare_rows)}

Our core takes {ours.area:.0f} um2 ({ours.width:.2f} x {ours.height:.2f} um), {100 * ours.area / classic_trigger:.0f}% of the classic trigger for the same on-time and {100 * ours.area / trigger_kit:.0f}% of the kit cell's trigger devices. With the BigFET scaled from the kit cell, trigger and BigFET together take {ours.area + bigfet:.0f} um2, {100 * (ours.area + bigfet) / (classic_trigger + bigfet):.0f}% of the {classic_trigger + bigfet:.0f} um2 they take with the classic trigger. We give no whole-macro area for misfire-guard, because its BigFET, guard rings and rail wiring are not drawn.
"""


def main(arguments):
    if len(arguments) > 1:
        raise SystemExit("usage: doc/area.py [ONTIME_NS]")
    try:
        if arguments:
            print(area_section(float(arguments[0])), end="")
        else:
            ontime, where = measured_ontime()
            origin = f"the pulse on-time at the worst corner of the last whole signoff run ({where})"
            print(area_section(ontime, origin), end="")
    except (AreaError, kit.KitError, ValueError) as error:
        raise SystemExit(f"area.py: {error}")


if __name__ == "__main__":
    main(sys.argv[1:])

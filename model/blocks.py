"""Block simulations of the model bench, and the tables that the model reads from them."""

import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "model" / "blocks"
sys.path.insert(0, str(ROOT / "benches"))
import rawfile  # noqa: E402
from measure import MeasureError, crossings, gate_rise, next_crossing  # noqa: E402
from ngspice_run import SpiceRunError, run  # noqa: E402

from clamp_model import (Charge, Detector, Fall, Gate, Holding, ModelError,  # noqa: E402
                         Release, Restore, Settle, Tester)

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3,
            "meg": 1e6, "g": 1e9}


def spice_number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?[a-z]*", text.lower())
    if not match:
        raise ModelError(f"'{text}' is not a SPICE number")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


# decks

# Top-level nets of a block deck, each tied by a 0 V source to a net inside a block of the
# core. The drawn core is flat, so Magic names the one-shot's node xontime_settle, where
# the schematic keeps it as xontime.settle.
ALIASES = {"settle": [("settle", "xontime", "settle")], "detector": [("x", "xdetector", "x")]}


def aliases(name, netlist):
    text = Path(netlist).read_text()
    lines = []
    for net, block, inner in ALIASES.get(name, []):
        flat = f"{block}_{inner}"
        name = flat if re.search(rf"\b{flat}\b", text) else f"{block}.{inner}"
        lines.append(f"Valias_{net} {net} xcore.{name} 0")
    return lines


def set_params(lines, params):
    """Replace the default of each .param that the bench sets."""
    lines = list(lines)
    for name, value in params.items():
        pattern = re.compile(rf"^\.param\s+{name}\s*=", re.IGNORECASE)
        found = [index for index, line in enumerate(lines) if pattern.match(line)]
        if not found:
            raise ModelError(f"the deck has no .param {name} to set")
        for index in found:
            lines[index] = f".param {name}={value}"
    return lines


def set_lists(lines, lists):
    """Replace the values of each list variable of the control section that the bench sets."""
    lines = list(lines)
    for name, values in lists.items():
        pattern = re.compile(rf"^(\s*)set\s+{name}\s*=\s*\(", re.IGNORECASE)
        found = [index for index, line in enumerate(lines) if pattern.match(line)]
        if not found:
            raise ModelError(f"the deck has no list {name} to set")
        text = " ".join(f"{value:.6g}" for value in values)
        for index in found:
            lines[index] = f"{pattern.match(lines[index]).group(1)}set {name} = ( {text} )"
    return lines


def simulate(name, folder, header, netlist, params=None, lists=None):
    """Run one block deck in folder; it writes raw files whose names begin with its own."""
    folder = Path(folder)
    body = (DECKS / f"{name}.sp").read_text().splitlines()
    body = [body[0], *set_lists(set_params(body[1:], params or {}), lists or {})]
    deck = [body[0], f".include {header}", f".include {netlist}", *aliases(name, netlist),
            *body[1:]]
    (folder / f"{name}.sp").write_text("\n".join(deck) + "\n")
    for stale in folder.glob(f"{name}*.raw"):
        stale.unlink()
    try:
        run(folder, f"{name}.sp")
    except SpiceRunError as error:
        raise ModelError(f"{name}: {error}") from None


# tables

def plots_of(path):
    try:
        return rawfile.read_plots(path)
    except rawfile.RawFileError as error:
        raise ModelError(str(error)) from None


def vector(vectors, name, path):
    if name not in vectors:
        raise ModelError(f"{path}: a plot lacks the vector {name}")
    return vectors[name]


def load_restore(path):
    table = {}
    for _, vectors in plots_of(path):
        rail = vector(vectors, "rail", path)[0]
        bias = vector(vectors, "bias", path)[0]
        table[round(rail, 6), round(bias, 6)] = vectors
    rails = sorted({rail for rail, _ in table})
    biases = sorted({bias for _, bias in table})
    if len(table) != len(rails) * len(biases):
        raise ModelError(f"{path}: the rail and bias sweeps do not form a full grid")

    hold_n = vector(table[rails[0], biases[0]], "hold_n", path)
    shape = (len(rails), len(biases), len(hold_n))
    arrays = {name: np.empty(shape) for name in ("i_hold", "i_bias")}
    for i, rail in enumerate(rails):
        for j, bias in enumerate(biases):
            vectors = table[rail, bias]
            if not np.allclose(vector(vectors, "hold_n", path), hold_n):
                raise ModelError(f"{path}: the hold_n sweeps differ between plots")
            for name, array in arrays.items():
                array[i, j] = vector(vectors, name, path)
    return Restore(np.array(rails), np.array(biases), hold_n, **arrays)


def edges(time, forced):
    """(start, step) of each edge of a forced staircase."""
    moving = np.abs(np.diff(forced)) > 1e-6
    starts = np.flatnonzero(moving & ~np.r_[False, moving[:-1]])
    ends = np.flatnonzero(moving & ~np.r_[moving[1:], False]) + 1
    return [(time[a], forced[b] - forced[a]) for a, b in zip(starts, ends)]


def step_charges(time, forced, current, *others):
    """Charge that each rising edge of `forced` moves through the source whose current is
    given, per volt, less the current it settles to before the next edge of any forced net.
    Returns the levels at the edges' midpoints and the charges."""
    starts = sorted(start for net in (forced, *others) for start, _ in edges(time, net))
    levels, charges = [], []
    for start, step in edges(time, forced):
        if step <= 0:
            continue
        later = [other for other in starts if other > start]
        stop = (later[0] if later else time[-1]) - 0.1e-9
        inside = (time >= start) & (time <= stop)
        settled = np.interp(stop, time, current)
        levels.append(np.interp(start, time, forced) + step / 2)
        charges.append(np.trapezoid(current[inside] - settled, time[inside]) / step)
    return np.array(levels), np.array(charges)


def load_charge(path):
    rails, c_hold, c_bias, c_top, c_couple = [], [], [], [], []
    levels = None
    for _, vectors in plots_of(path):
        time = vector(vectors, "time", path)
        hold_n, bias, rail = (vector(vectors, name, path) for name in ("hold_n", "bias", "rail"))
        i_hold, i_bias = vector(vectors, "i_hold", path), vector(vectors, "i_bias", path)

        # a forced node's own capacitance draws charge from its source, a coupling gives it back
        these, hold_charges = step_charges(time, hold_n, i_hold, bias, rail)
        _, bias_charges = step_charges(time, bias, i_bias, hold_n, rail)
        _, top_charges = step_charges(time, rail, i_bias, hold_n, bias)
        _, couple_charges = step_charges(time, rail, i_hold, hold_n, bias)
        if len(these) < 2 or not bias_charges.size or top_charges.size != 1:
            raise ModelError(f"{path}: the staircases are not the charge deck's")
        if levels is not None and not np.allclose(levels, these):
            raise ModelError(f"{path}: the hold_n staircases differ between plots")
        levels = these
        rails.append(rail[0])
        c_hold.append(-hold_charges)
        c_bias.append(-bias_charges.mean())
        c_top.append(top_charges[0])
        c_couple.append(couple_charges[0])
    order = np.argsort(rails)
    return Charge(np.array(rails)[order], levels, np.array(c_hold)[order],
                  np.array(c_bias)[order], np.array(c_top)[order], np.array(c_couple)[order])


def load_sweeps(path, sweep, outputs):
    """DC sweeps of `sweep`, one plot for each rail, as a grid [rail, sweep] of each output."""
    plots = [vectors for _, vectors in plots_of(path)]
    rails = np.array([vector(vectors, "rail", path)[0] for vectors in plots])
    order = np.argsort(rails)
    grid = vector(plots[0], sweep, path)
    tables = {name: [] for name in outputs}
    for index in order:
        if not np.allclose(vector(plots[index], sweep, path), grid):
            raise ModelError(f"{path}: the {sweep} sweeps differ between plots")
        for name in outputs:
            tables[name].append(vector(plots[index], name, path))
    return rails[order], grid, {name: np.array(rows) for name, rows in tables.items()}


def load_coupling(path, node, current):
    """Capacitance of a forced node, and its coupling to the rail, against the rail."""
    rails, own, coupled = [], [], []
    for _, vectors in plots_of(path):
        time = vector(vectors, "time", path)
        forced, rail = vector(vectors, node, path), vector(vectors, "rail", path)
        flow = vector(vectors, current, path)
        _, own_charges = step_charges(time, forced, flow, rail)
        _, rail_charges = step_charges(time, rail, flow, forced)
        if not own_charges.size or rail_charges.size != 1:
            raise ModelError(f"{path}: the staircases are not the deck's")
        rails.append(rail[0])
        own.append(-own_charges.mean())
        coupled.append(rail_charges[0])
    order = np.argsort(rails)
    return np.array(rails)[order], np.array(own)[order], np.array(coupled)[order]


def load_detector(folder):
    rails, x, dc = load_sweeps(Path(folder) / "detector_dc.raw", "x", ("trig", "i_x"))
    coupling = load_coupling(Path(folder) / "detector_charge.raw", "x", "i_x")
    return Detector(rails, x, dc["trig"], dc["i_x"], *coupling)


def load_gate(folder):
    rails, gate, dc = load_sweeps(Path(folder) / "gate_dc.raw", "gate", ("i_gate",))
    drains, gates, channel = load_sweeps(Path(folder) / "gate_bigfet.raw", "gate", ("i_channel",))
    if not (np.allclose(rails, drains) and np.allclose(gate, gates)):
        raise ModelError(f"{folder}: the gate and BigFET sweeps differ")
    coupling = load_coupling(Path(folder) / "gate_charge.raw", "gate", "i_gate")
    return Gate(rails, gate, dc["i_gate"], channel["i_channel"], *coupling)


# The one-shot lets go of hold_n and bias once its node falls below this level, under
# the set and clear switches' thresholds (0.4 to 0.7 V over the corners).
SETTLE_RELEASE = 0.3


def load_settle(path):
    rows = []
    for _, vectors in plots_of(path):
        time = vector(vectors, "time", path)
        rail, on, settle = (vector(vectors, name, path) for name in ("rail", "on", "settle"))
        hold_n, bias = vector(vectors, "hold_n", path), vector(vectors, "bias", path)
        held = float(np.median(rail[time > time[-1] - 20e-9]))

        try:
            fired = gate_rise(time, rail, on)
        except MeasureError:
            fired = None
        if fired is None:
            raise ModelError(f"{path}: the sense output never rises on a {held:.3g} V rail")
        top = int(np.argmax(settle))
        released = crossings(time[top:], settle[top:], SETTLE_RELEASE, rising=False)
        if not released.size:
            raise ModelError(f"{path}: the one-shot never lets go on a {held:.3g} V rail")
        release = released[0]
        rows.append((held, release - fired, np.interp(release, time, hold_n),
                     np.interp(release, time, bias)))
    rows.sort()
    return Settle(*(np.array(column) for column in zip(*rows)))


def load_release(path):
    rows = []
    grid = None
    for _, vectors in plots_of(path):
        hold_n, rail = vector(vectors, "hold_n", path), vector(vectors, "rail", path)
        if grid is not None and not np.allclose(grid, hold_n):
            raise ModelError(f"{path}: the hold_n sweeps differ between plots")
        grid = hold_n
        rows.append(rail)
    rows.sort(key=lambda row: row[0])
    return Release(grid, np.array(rows))


def load_fall(path):
    """Held rail, let-go level and fall time of each source of the fall deck."""
    rows = []
    for _, vectors in plots_of(path):
        time, rail, gate, hold_n, let_go = (
            vector(vectors, name, path) for name in ("time", "rail", "gate", "hold_n", "let_go"))
        held = float(rail[0])

        released = crossings(time, let_go, 0.5, rising=False)
        if released.size != 1:
            raise ModelError(f"{path}: the switches are not let go once on a {held:.3g} V rail")
        start = released[0]
        if np.interp(start, time, gate) <= np.interp(start, time, rail) / 2:
            raise ModelError(f"{path}: the gate is below half the rail before the let-go "
                             f"on a {held:.3g} V rail")
        fall = next_crossing(time, gate - rail / 2, 0.0, rising=False, after=start)
        if fall is None:
            raise ModelError(f"{path}: the gate stays above half the rail after the let-go "
                             f"on a {held:.3g} V rail")
        rows.append((held, float(np.interp(start, time, hold_n)), fall - start))
    if not rows:
        raise ModelError(f"{path}: no plots")
    rows.sort()
    return Fall(*(np.array(column) for column in zip(*rows)))


def load_holding(path):
    plots = plots_of(path)
    if len(plots) != 1:
        raise ModelError(f"{path}: expected one plot, found {len(plots)}")
    vectors = plots[0][1]
    return Holding(vector(vectors, "rail", path), vector(vectors, "i_clamp", path))


def load_tester(path):
    """The HBM network's elements, read from its subcircuit."""
    values = {}
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if fields and fields[0].lower() in ("czap", "rbody", "lseries", "cstray"):
            values[fields[0].lower()] = spice_number(fields[3])
    missing = {"czap", "rbody", "lseries", "cstray"} - set(values)
    if missing:
        raise ModelError(f"{path}: no {', '.join(sorted(missing))}")
    return Tester(values["czap"], values["rbody"], values["lseries"], values["cstray"])

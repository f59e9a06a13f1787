#!/usr/bin/env python3
"""Gate path resistance of an RC-extracted trigger core: path_resistance.py NETLIST."""

import re
import sys
from collections import defaultdict

import numpy as np

# the gate path's devices, by model and drawn length, and the nets on either side of each
STAGES = [
    ("VDD pin to M2P's sources", "sky130_fd_pr__pfet_01v8", 0.18, "VDD", None, "VDD"),
    ("M2P's drains to MHOLD's drains", "sky130_fd_pr__pfet_01v8", 0.18, "xdriver_top",
     "sky130_fd_pr__nfet_01v8_lvt", 0.15),
    ("MHOLD's sources to the gate pin", "sky130_fd_pr__nfet_01v8_lvt", 0.15, "gate", None, "gate"),
]


def read(path):
    """Resistors and devices of the netlist's first subcircuit."""
    text = re.sub(r"\n\+", " ", open(path).read())
    resistors, devices = [], []
    for line in text.splitlines():
        words = line.split()
        if not words or line.startswith("*"):
            continue
        if words[0][0] in "Rr" and len(words) >= 4:
            resistors.append((words[1], words[2], float(words[3])))
        elif words[0][0] in "Xx":
            model = next((word for word in words if word.startswith("sky130_fd_pr__")), None)
            length = re.search(r"\bl=([\d.]+)", line)
            if model and length and model.endswith(("fet_01v8", "fet_01v8_lvt")):
                devices.append((model, float(length[1]), words[1], words[3]))
    if not resistors:
        sys.exit(f"path_resistance.py: {path} holds no resistors; extract it with parasitics = \"rc\"")
    return resistors, devices


def net(node):
    return node.split("__")[0]


def terminals(devices, model, length, wanted):
    """Drain or source nodes on net wanted of every finger of the device, one entry per finger."""
    found = [node for kind, l, drain, source in devices if kind == model and abs(l - length) < 1e-6
             for node in (drain, source) if net(node) == wanted]
    if not found:
        sys.exit(f"path_resistance.py: no {model} of l = {length} with a terminal on {wanted}")
    return found


def resistance(resistors, sources, sinks):
    """Resistance seen by a unit current entering equally at sources and leaving equally at sinks,
    from the power it dissipates, so that no single node stands for a distributed terminal."""
    nodes = sorted({node for a, b, _ in resistors for node in (a, b)} | set(sources) | set(sinks))
    index = {node: position for position, node in enumerate(nodes)}
    conductance = np.zeros((len(nodes), len(nodes)))
    for a, b, value in resistors:
        i, j = index[a], index[b]
        conductance[i, i] += 1 / value
        conductance[j, j] += 1 / value
        conductance[i, j] -= 1 / value
        conductance[j, i] -= 1 / value
    current = np.zeros(len(nodes))
    for node in sources:
        current[index[node]] += 1 / len(sources)
    for node in sinks:
        current[index[node]] -= 1 / len(sinks)
    ground = index[sinks[0]]
    keep = [position for position in range(len(nodes)) if position != ground]
    voltage = np.zeros(len(nodes))
    voltage[keep] = np.linalg.solve(conductance[np.ix_(keep, keep)], current[keep])
    return float(voltage @ current)


def main(path):
    resistors, devices = read(path)
    total = 0.0
    for name, model, length, wanted, other_model, other in STAGES:
        on_net = [(a, b, value) for a, b, value in resistors if net(a) == wanted and net(b) == wanted]
        sources = terminals(devices, model, length, wanted)
        if other_model:
            sinks = terminals(devices, other_model, other, wanted)
        else:
            sinks = [other]
        value = resistance(on_net, sources, sinks)
        total += value
        print(f"{name}: {value:.2f} Ohm")
    print(f"gate path, VDD pin to gate pin: {total:.2f} Ohm")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: path_resistance.py NETLIST")
    main(sys.argv[1])

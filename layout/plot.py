#!/usr/bin/env python3
"""Plot of a GDS cell's main layers, for the documentation: plot.py GDS PNG."""

import sys

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.collections import PolyCollection
from matplotlib.patches import Patch

# drawn bottom to top
LAYERS = [
    ("nwell", (64, 20), "#f2e6b3", 0.6),
    ("diffusion", (65, 20), "#4caf50", 0.7),
    ("tap", (65, 44), "#2e7d32", 0.7),
    ("poly", (66, 20), "#d32f2f", 0.7),
    ("res. poly", (66, 13), "#ff8a65", 0.9),
    ("met1", (68, 20), "#1e88e5", 0.45),
    ("met2", (69, 20), "#ab47bc", 0.4),
    ("met3 (MIM bottom)", (70, 20), "#26c6da", 0.3),
    ("capm (MIM top)", (89, 44), "#6d4c41", 0.45),
    ("met4", (71, 20), "#c0ca33", 0.3),
]


def main(source, target):
    library = gdstk.read_gds(source)
    cell = library.top_level()[0]
    polygons = cell.get_polygons()
    figure, axes = plt.subplots(figsize=(6.5, 7.5))
    handles = []
    for name, (layer, datatype), colour, alpha in LAYERS:
        shapes = [polygon.points for polygon in polygons if (polygon.layer, polygon.datatype) == (layer, datatype)]
        if shapes:
            axes.add_collection(PolyCollection(shapes, facecolor=colour, edgecolor="none", alpha=alpha))
            handles.append(Patch(facecolor=colour, alpha=alpha, label=name))
    for label in cell.get_labels():
        axes.annotate(label.text, label.origin, fontsize=8, weight="bold")
    (low_x, low_y), (high_x, high_y) = cell.bounding_box()
    axes.set_xlim(low_x, high_x)
    axes.set_ylim(low_y, high_y)
    axes.set_aspect("equal")
    axes.set_xlabel("um")
    axes.set_title(f"{cell.name}: {high_x - low_x:.1f} x {high_y - low_y:.1f} um")
    axes.legend(handles=handles, loc="upper left", bbox_to_anchor=(1.01, 1), fontsize=7, frameon=False)
    figure.savefig(target, dpi=90, bbox_inches="tight")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot.py GDS PNG")
    main(*sys.argv[1:])

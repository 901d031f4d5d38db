"""Writes doc/core_layout.png, the drawn core cells side by side, from their GDS."""

import sys
from pathlib import Path

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.collections import PolyCollection

from core import LAYERS

CELLS = ["nr_pass", "nr_bias", "nr_divider", "nr_fast", "nr_ota"]
GAP = 20

# Cuts are left out, which keeps the file small
STYLE = [
    ("nwell", "#c8b400", 0.15),
    ("diff", "#2e9e3e", 0.6),
    ("tap", "#1d6b2a", 0.6),
    ("poly", "#d7262b", 0.6),
    ("li1", "#7b3fa0", 0.35),
    ("met1", "#2a6fdb", 0.35),
    ("met2", "#e08a00", 0.35),
    ("met3", "#00a6a6", 0.3),
    ("met4", "#6b4b2a", 0.3),
]


def main(folder="build/gds", out="doc/core_layout.png", note=None):
    figure, axes = plt.subplots(figsize=(12, 4.6))
    offset = height = 0
    for name in CELLS:
        cell = gdstk.read_gds(Path(folder) / f"{name}.gds").top_level()[0]
        (x0, y0), (x1, y1) = cell.bounding_box()
        for layer, colour, alpha in STYLE:
            number, datatype = LAYERS[layer + ".drawing"]
            shapes = [p.points - (x0 - offset, y0) for p in cell.get_polygons(layer=number, datatype=datatype)]
            axes.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none", alpha=alpha))
        axes.text(offset + (x1 - x0) / 2, -8, f"{name}\n{x1 - x0:.0f} x {y1 - y0:.0f} um", ha="center", va="top")
        offset += x1 - x0 + GAP
        height = max(height, y1 - y0)

    axes.set_xlim(-5, offset - GAP + 5)
    axes.set_ylim(-34, height + 5)
    axes.set_aspect("equal")
    axes.axis("off")
    if note:
        axes.set_title(note, fontsize=8, color="#444444")
    figure.tight_layout()
    figure.savefig(out, dpi=110)


if __name__ == "__main__":
    main(*sys.argv[1:])

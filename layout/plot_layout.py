"""Plots the drawn pump from build/gds/sacpll_cp.gds into doc/layout_sacpll_cp.png."""

from pathlib import Path

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402
from matplotlib.patches import Patch  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "gds" / "sacpll_cp.gds"
PNG = ROOT / "doc" / "layout_sacpll_cp.png"

# drawn bottom to top; contacts and implants are left out
SHOWN = [
    ((64, 20), "nwell", "#d8d0a8", 0.5),
    ((65, 20), "diffusion", "#3c9a3c", 0.8),
    ((65, 44), "tap", "#8fbf5a", 0.8),
    ((66, 20), "poly", "#c0392b", 0.8),
    ((66, 13), "resistor body", "#6c1f7a", 0.9),
    ((68, 20), "metal 1", "#2e6fb5", 0.35),
    ((69, 20), "metal 2", "#d98c1f", 0.45),
    ((70, 20), "metal 3", "#5ab4c8", 0.45),
    ((89, 44), "MIM top plate", "#7d5fa8", 0.5),
]


def place_labels(axes, labels, width):
    """Pin names above their pins, each lifted until it clears the names already placed."""
    character = width / 160
    placed = []
    for label in sorted(labels, key=lambda label: (label.origin[0], label.origin[1])):
        x, y = label.origin
        span = (len(label.text) + 1) * character
        level = 0
        while any(abs(x - other_x) < (span + other_span) / 2 and level == other_level and abs(y - other_y) < 12
                  for other_x, other_y, other_span, other_level in placed):
            level += 1
        placed.append((x, y, span, level))
        axes.plot([x], [y], marker="o", markersize=2, color="black")
        axes.annotate(label.text, (x, y), xytext=(0, 4 + 8 * level), textcoords="offset points", fontsize=7,
                      ha="center", va="bottom", arrowprops=dict(arrowstyle="-", lw=0.4, color="black"),
                      bbox=dict(boxstyle="square,pad=0.1", facecolor="white", edgecolor="none", alpha=0.8))


def main():
    cell = gdstk.read_gds(GDS).top_level()[0]
    by_layer = {}
    for polygon in cell.get_polygons():
        by_layer.setdefault((polygon.layer, polygon.datatype), []).append(polygon.points)
    (x0, y0), (x1, y1) = cell.bounding_box()

    figure, axes = plt.subplots(figsize=(11, 11 * (y1 - y0) / (x1 - x0) + 1.2), dpi=110)
    handles = []
    for key, name, colour, alpha in SHOWN:
        if key in by_layer:
            axes.add_collection(PolyCollection(by_layer[key], facecolors=colour, edgecolors="none", alpha=alpha))
            handles.append(Patch(facecolor=colour, alpha=alpha, label=name))
    place_labels(axes, cell.labels, x1 - x0)
    axes.set_xlim(x0, x1)
    axes.set_ylim(y0, y1)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title("sacpll_cp as drawn by layout/sacpll_cp.py (plot: layout/plot_layout.py)", fontsize=10)
    axes.legend(handles=handles, fontsize=6, loc="upper left", bbox_to_anchor=(1.0, 1.0), frameon=False)
    figure.tight_layout()
    PNG.parent.mkdir(exist_ok=True)
    figure.savefig(PNG)
    print(f"wrote {PNG.relative_to(ROOT)}")


if __name__ == "__main__":
    main()

# ==============================================================================
# plot_array.py    PNG of the drawn array from its GDS
# ==============================================================================
import argparse

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.collections import PolyCollection

# layer, colour and opacity, bottom up
LAYERS = [
    ((64, 20), "#f2e6a0", 0.5),
    ((65, 20), "#3a9a3a", 0.8),
    ((65, 44), "#7fbf7f", 0.8),
    ((66, 20), "#d03030", 0.8),
    ((67, 20), "#8a5ac0", 0.5),
    ((68, 20), "#3070d0", 0.4),
    ((69, 20), "#d08020", 0.5),
    ((70, 20), "#20a0a0", 0.6),
]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("png")
    options = parser.parse_args()

    top = gdstk.read_gds(options.gds).top_level()[0]
    shapes = {}
    for polygon in top.get_polygons():
        shapes.setdefault((polygon.layer, polygon.datatype), []).append(polygon.points)

    figure, axes = plt.subplots(figsize=(6.4, 5.6), dpi=150)
    for layer, colour, alpha in LAYERS:
        axes.add_collection(PolyCollection(shapes.get(layer, []), facecolors=colour, edgecolors="none", alpha=alpha))
    (x0, y0), (x1, y1) = top.bounding_box()
    axes.set_xlim(x0 - 1, x1 + 1)
    axes.set_ylim(y0 - 1, y1 + 1)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(f"{top.name}, {x1 - x0:.1f} um x {y1 - y0:.1f} um")
    figure.tight_layout()
    figure.savefig(options.png)


if __name__ == "__main__":
    main()

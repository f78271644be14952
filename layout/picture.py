import argparse
import pathlib

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.collections import PolyCollection

# LAYERS DRAWN, BOTTOM UP
STYLE = [
    ((64, 20), "nwell", "#c8e6c9"),
    ((65, 20), "diff", "#66bb6a"),
    ((65, 44), "tap", "#2e7d32"),
    ((86, 20), "rpm", "#ffe0b2"),
    ((66, 20), "poly", "#e53935"),
    ((68, 20), "met1", "#1e88e5"),
    ((69, 20), "met2", "#8e24aa"),
    ((70, 20), "met3", "#00acc1"),
    ((89, 44), "capm", "#fdd835"),
    ((71, 20), "met4", "#6d4c41"),
]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--gds", default="build/gds")
    parser.add_argument("--out", default="doc/layout.png")
    arguments = parser.parse_args()

    figure, axes = plt.subplot_mosaic([["ota", "rtrim"], ["ccomp", "ccomp"]], figsize=(9, 8.6),
                                      gridspec_kw=dict(height_ratios=[4, 1], width_ratios=[1.4, 1]))
    for name, axis in axes.items():
        cell = gdstk.read_gds(pathlib.Path(arguments.gds) / f"{name}.gds").top_level()[0]
        (x0, y0), (x1, y1) = cell.bounding_box()
        for (layer, datatype), label, colour in STYLE:
            shapes = [polygon.points for polygon in cell.get_polygons(layer=layer, datatype=datatype)]
            axis.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none", alpha=0.55, label=label))
        axis.set_xlim(x0 - 1, x1 + 1)
        axis.set_ylim(y0 - 1, y1 + 1)
        axis.set_aspect("equal")
        axis.set_title(f"{name}, {x1 - x0:.1f} x {y1 - y0:.1f} um", fontsize=9)
        axis.tick_params(labelsize=7)
    axes["rtrim"].legend(loc="upper left", bbox_to_anchor=(0, -0.08), ncol=3, fontsize=7, frameon=False)
    figure.tight_layout()
    figure.savefig(arguments.out, dpi=110)


if __name__ == "__main__":
    main()

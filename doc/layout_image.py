#!/usr/bin/env python3
"""Draws a PNG of a GDS layout (default: the first integrator) for the README."""

import argparse

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402

# drawing order, bottom first: (layer, datatype), colour, opacity
STYLE = [
    ((64, 20), "#d8d0a8", 0.5),   # nwell
    ((65, 20), "#3a9a3a", 0.8),   # diff
    ((65, 44), "#2c6e2c", 0.8),   # tap
    ((66, 20), "#c83030", 0.8),   # poly
    ((67, 20), "#8060c0", 0.5),   # li
    ((68, 20), "#3050d0", 0.45),  # met1
    ((69, 20), "#d0a020", 0.55),  # met2
    ((70, 20), "#20a0b0", 0.35),  # met3
    ((89, 44), "#e070a0", 0.35),  # capm
    ((71, 20), "#707070", 0.25),  # met4
]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", nargs="?", default="build/layout/integrator1.gds")
    parser.add_argument("png", nargs="?", default="doc/img/integrator1_layout.png")
    args = parser.parse_args()

    library = gdstk.read_gds(args.gds)
    top = library.top_level()[0]
    shapes = {}
    for polygon in top.get_polygons():
        shapes.setdefault((polygon.layer, polygon.datatype), []).append(polygon.points)

    (x0, y0), (x1, y1) = top.bounding_box()
    width = 12.0
    figure, axes = plt.subplots(figsize=(width, width * (y1 - y0) / (x1 - x0) + 0.4), dpi=110)
    for key, colour, alpha in STYLE:
        if key in shapes:
            axes.add_collection(PolyCollection(shapes[key], facecolors=colour, edgecolors="none",
                                               alpha=alpha))
    axes.set_xlim(x0, x1)
    axes.set_ylim(y0, y1)
    axes.set_aspect("equal")
    axes.set_xlabel("um")
    axes.tick_params(labelsize=8)
    figure.tight_layout()
    figure.savefig(args.png)
    print(f"wrote {args.png}")


if __name__ == "__main__":
    main()

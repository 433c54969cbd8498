#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plot_layout.py : PNG of a layout's drawn layers
# ----------------------------------------------------------------------------
"""python3 layout/plot_layout.py GDS PNG [WIDTH_PX]

Cuts (contacts, vias, MIM vias) are left out, since at full-cell scale they
only darken the picture."""

import os
import sys

import gdstk

# layer, datatype, colour, opacity, name
LAYERS = [
    (31, 0, "#b8c96a", 0.35, "NWell"),
    (1, 0, "#3a9d3a", 0.6, "Activ"),
    (5, 0, "#c0392b", 0.7, "GatPoly"),
    (128, 0, "#e84393", 0.6, "PolyRes"),
    (8, 0, "#2e86c1", 0.45, "Metal1"),
    (10, 0, "#8e44ad", 0.45, "Metal2"),
    (30, 0, "#16a085", 0.5, "Metal3"),
    (50, 0, "#e67e22", 0.5, "Metal4"),
    (67, 0, "#7f8c8d", 0.3, "Metal5"),
    (36, 0, "#f1c40f", 0.25, "MIM"),
    (126, 0, "#34495e", 0.25, "TopMetal1"),
]


def main(gds, png, width_px=480):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.collections import PolyCollection
    from matplotlib.patches import Patch

    library = gdstk.read_gds(gds)
    top = library.top_level()[0]
    (x0, y0), (x1, y1) = top.bounding_box()
    height_px = width_px * (y1 - y0) / (x1 - x0)
    dpi = 100
    fig, axis = plt.subplots(figsize=(width_px / dpi + 2.2, height_px / dpi + 0.6), dpi=dpi)

    handles = []
    for layer, datatype, colour, alpha, name in LAYERS:
        polygons = top.get_polygons(layer=layer, datatype=datatype)
        if not polygons:
            continue
        axis.add_collection(PolyCollection([p.points for p in polygons], facecolors=colour,
                                           edgecolors="none", alpha=alpha))
        handles.append(Patch(facecolor=colour, alpha=min(1.0, alpha + 0.3), label=name))

    for label in top.get_labels(depth=0):
        x, y = label.origin
        axis.text(x, y, label.text, fontsize=6, ha="center", va="center", color="black")

    axis.set_xlim(x0, x1)
    axis.set_ylim(y0, y1)
    axis.set_aspect("equal")
    axis.set_xlabel("x (um)")
    axis.set_ylabel("y (um)")
    axis.set_title(top.name, fontsize=9)
    axis.tick_params(labelsize=7)
    axis.legend(handles=handles, fontsize=7, loc="upper left", bbox_to_anchor=(1.01, 1.0))
    fig.tight_layout()
    os.makedirs(os.path.dirname(png) or ".", exist_ok=True)
    fig.savefig(png)


if __name__ == "__main__":
    if len(sys.argv) not in (3, 4):
        sys.exit(__doc__)
    main(sys.argv[1], sys.argv[2], *(int(arg) for arg in sys.argv[3:]))

# ==============================================================================
# plot_layout.py   picture and area of the drawn core
# ==============================================================================

import sys

import klayout.db as db
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.collections import PolyCollection

# ------------------------------------------------------------------------------
# Layers drawn, bottom up
# ------------------------------------------------------------------------------

LAYERS = [
    ((31, 0),  "NWell",     "#f2d16b"),
    ((1, 0),   "Activ",     "#3fa34d"),
    ((5, 0),   "GatPoly",   "#d7263d"),
    ((128, 0), "PolyRes",   "#8e3b46"),
    ((8, 0),   "Metal1",    "#1b4f9c"),
    ((10, 0),  "Metal2",    "#b23aee"),
    ((30, 0),  "Metal3",    "#00a6a6"),
    ((50, 0),  "Metal4",    "#8a8a2e"),
    ((67, 0),  "Metal5",    "#c06090"),
    ((36, 0),  "MIM",       "#e07b39"),
    ((126, 0), "TopMetal1", "#6b6b6b"),
    ((134, 0), "TopMetal2", "#8b5a2b"),
]


def main(gds="build/gds/track_hold_core.gds", image="doc/img/layout_core.png"):
    layout = db.Layout()
    layout.read(gds)
    top = layout.top_cell()
    box = top.dbbox()

    figure, axes = plt.subplots(figsize=(5.0, 5.0 * box.height() / box.width()))
    for (number, datatype), name, colour in LAYERS:
        index = layout.find_layer(number, datatype)
        if index is None:
            continue
        region = db.Region(top.begin_shapes_rec(index)).merged()
        polygons = [[(point.x * layout.dbu, point.y * layout.dbu) for point in polygon.each_point_hull()]
                    for polygon in region.each()]
        axes.add_collection(PolyCollection(polygons, facecolors=colour, edgecolors="none", alpha=0.35, label=name))

    axes.set_xlim(box.left, box.right)
    axes.set_ylim(box.bottom, box.top)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.legend(loc="upper left", bbox_to_anchor=(1.01, 1.0), fontsize=7, frameon=False)
    figure.savefig(image, dpi=110, bbox_inches="tight")

    print(f"{top.name}: {box.width():.1f} um x {box.height():.1f} um, {box.width() * box.height():.0f} um2")


if __name__ == "__main__":
    main(*sys.argv[1:])

import sys

import klayout.db as db
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.collections import PolyCollection

# layer, colour, opacity, from the bottom
LAYERS = [
    ((64, 20), "#c8e6c9", 0.5),  # nwell
    ((65, 20), "#2e7d32", 0.8),  # diff
    ((65, 44), "#1b5e20", 0.8),  # tap
    ((66, 20), "#d32f2f", 0.8),  # poly
    ((67, 20), "#7b1fa2", 0.5),  # li
    ((68, 20), "#1976d2", 0.45),  # met1
    ((69, 20), "#f9a825", 0.45),  # met2
    ((70, 20), "#00838f", 0.35),  # met3
    ((89, 44), "#5d4037", 0.6),  # capm
    ((71, 20), "#9e9e9e", 0.25),  # met4
]


def main(gds, png):
    layout = db.Layout()
    layout.read(gds)
    top = layout.top_cell()
    box = top.dbbox()
    width = 7.0
    height = max(2.0, width * box.height() / box.width())
    figure, axes = plt.subplots(figsize=(width, height), dpi=110)
    for (number, datatype), colour, alpha in LAYERS:
        index = layout.find_layer(number, datatype)
        if index is None:
            continue
        region = db.Region(top.begin_shapes_rec(index)).merged()
        polygons = []
        for polygon in region.each():
            points = [(p.x * layout.dbu, p.y * layout.dbu) for p in polygon.to_simple_polygon().each_point()]
            polygons.append(points)
        axes.add_collection(PolyCollection(polygons, facecolors=colour, edgecolors="none", alpha=alpha))
    axes.set_xlim(box.left, box.right)
    axes.set_ylim(box.bottom, box.top)
    axes.set_aspect("equal")
    axes.set_xlabel("um")
    axes.set_title(top.name)
    figure.tight_layout()
    figure.savefig(png)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])

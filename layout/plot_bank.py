"""Bank layout plot"""

import argparse
import sys
from pathlib import Path

import klayout.db as db
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.collections import PolyCollection
from matplotlib.patches import Patch

TOP = "yc_bank"

# Layers drawn, from the bottom up: name, (layer, datatype), face colour, edge colour, alpha
LAYERS = [
    ("nwell", (64, 20), "none", "#7a7a00", 1.0),
    ("diffusion", (65, 20), "#3a9d23", "none", 0.8),
    ("tap", (65, 44), "#1d5e10", "none", 0.8),
    ("poly", (66, 20), "#c0262d", "none", 0.8),
    ("res_high_po", (66, 13), "#ff8c00", "none", 1.0),
    ("met1", (68, 20), "#3060d0", "none", 0.35),
    ("met2", (69, 20), "#a040c0", "none", 0.35),
    ("met3", (70, 20), "#20a0a0", "none", 0.25),
    ("capm", (89, 44), "none", "#004040", 1.0),
    ("met4", (71, 20), "none", "#303030", 1.0),
]


def polygons(layout, cell, layer):
    """Merged polygons of one layer, flattened, as lists of (x, y) in um."""
    region = db.Region(cell.begin_shapes_rec(layout.layer(*layer)))
    region.merge()
    result = []
    for polygon in region.each():
        points = [(point.x * layout.dbu, point.y * layout.dbu) for point in polygon.to_simple_polygon().each_point()]
        result.append(points)
    return result


def plot(gds, png):
    layout = db.Layout()
    layout.read(str(gds))
    cell = layout.cell(TOP)
    if cell is None:
        raise ValueError(f"{gds} has no cell {TOP}")

    box = cell.dbbox()
    width = 6.0
    height = width * box.height() / box.width()
    figure, axes = plt.subplots(figsize=(width + 1.8, height), dpi=110)
    handles = []

    # Draw each layer
    for name, layer, face, edge, alpha in LAYERS:
        shapes = polygons(layout, cell, layer)
        print(f"{name}: {len(shapes)} shapes")
        if not shapes:
            continue
        collection = PolyCollection(shapes, facecolors=face, edgecolors=edge, linewidths=0.5, alpha=alpha)
        axes.add_collection(collection)
        handles.append(Patch(facecolor=face, edgecolor=edge if edge != "none" else face, alpha=alpha, label=name))

    # Name the ports where their labels sit
    for layer in ((68, 16), (69, 16), (71, 16)):
        for shape in cell.each_shape(layout.layer(*layer)):
            if shape.is_text():
                text = shape.dtext
                upright = 90 if layer == (68, 16) else 0
                axes.annotate(text.string, (text.x, text.y), fontsize=6, ha="center", va="top",
                              rotation=upright, xytext=(0, -2), textcoords="offset points")

    axes.set_xlim(box.left - 1, box.right + 1)
    axes.set_ylim(box.bottom - 3, box.top + 1)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(f"{TOP}, {box.width():.1f} x {box.height():.1f} um")
    axes.legend(handles=handles, loc="upper left", bbox_to_anchor=(1.01, 1.0), fontsize=7, frameon=False)
    figure.tight_layout()
    png.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(png)
    plt.close(figure)
    print(f"wrote {png} ({png.stat().st_size // 1024} kB)")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", type=Path)
    parser.add_argument("png", type=Path)
    arguments = parser.parse_args(argv)
    if not arguments.gds.is_file():
        print(f"no layout at {arguments.gds}", file=sys.stderr)
        return 1
    plot(arguments.gds, arguments.png)
    return 0


if __name__ == "__main__":
    sys.exit(main())

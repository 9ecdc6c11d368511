"""Plots the drawn cells as small PNGs for the documents.

Reads the GDS that `make layout` writes under build/layout. By default it draws the first
integrator's parent to doc/felspar_int1_layout.png; --sheet draws every leaf cell, each to its own
scale, on one sheet (doc/felspar_cells_layout.png).
"""

import argparse
import pathlib
import sys

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "layout"))

import kit  # noqa: E402

# drawn bottom to top
LAYERS = [
    (kit.NWELL, "#c8e6c9", "n-well"),
    (kit.DIFF, "#66bb6a", "diffusion"),
    (kit.TAP, "#2e7d32", "tap"),
    (kit.POLY, "#e53935", "poly"),
    (kit.LI, "#8d6e63", "li1"),
    (kit.MET1, "#42a5f5", "met1"),
    (kit.MET2, "#ab47bc", "met2"),
    (kit.MET3, "#ffa726", "met3"),
    (kit.CAPM, "#fdd835", "capm"),
    (kit.MET4, "#26c6da", "met4"),
    (kit.MET5, "#ec407a", "met5"),
]


# leaf cells of the sheet, in signal order
SHEET = ["felspar_int1_sc", "felspar_ota", "felspar_int2_sc", "felspar_ota2", "felspar_comp", "felspar_clkgen",
         "felspar_bias"]


def draw(axes, top, legend):
    polygons = top.get_polygons()
    (x0, y0), (x1, y1) = top.bounding_box()
    for layer, colour, name in LAYERS:
        shapes = [p.points for p in polygons if (p.layer, p.datatype) == layer]
        if shapes:
            axes.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none", alpha=0.55,
                                               label=name if legend else None))
    axes.set_xlim(x0, x1)
    axes.set_ylim(y0, y1)
    axes.set_aspect("equal")
    return x1 - x0, y1 - y0


def sheet(folder, out):
    figure, grid = plt.subplots(2, 4, figsize=(11, 6.4), dpi=100)
    cells = [name for name in SHEET if (folder / f"{name}.gds").exists()]
    missing = [name for name in SHEET if name not in cells]
    if missing:
        raise SystemExit(f"no layout for {', '.join(missing)}: run make layout")
    for axes, name in zip(grid.flat, cells):
        library = gdstk.read_gds(folder / f"{name}.gds")
        top = next(cell for cell in library.top_level() if cell.name == name)
        width, height = draw(axes, top, name == cells[0])
        axes.set_title(f"{name}\n{width:.0f} × {height:.0f} µm", fontsize=9)
        axes.tick_params(labelsize=7)
    for axes in list(grid.flat)[len(cells):]:
        axes.axis("off")
    figure.legend(loc="lower right", fontsize=7, frameon=False, ncol=2)
    figure.tight_layout()
    figure.savefig(out, metadata={"Software": f"tools/plot_layout.py --sheet from {folder}/*.gds"})


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--gds", default="build/layout/felspar_int1.gds")
    parser.add_argument("--out", default="doc/felspar_int1_layout.png")
    parser.add_argument("--cell", default="felspar_int1")
    parser.add_argument("--sheet", action="store_true", help="every leaf cell on one sheet")
    args = parser.parse_args()
    if args.sheet:
        out = args.out if args.out != parser.get_default("out") else "doc/felspar_cells_layout.png"
        sheet(pathlib.Path(args.gds).parent, out)
        return

    library = gdstk.read_gds(args.gds)
    top = next(cell for cell in library.top_level() if cell.name == args.cell)
    polygons = top.get_polygons()
    (x0, y0), (x1, y1) = top.bounding_box()

    figure, axes = plt.subplots(figsize=(7, 7 * (y1 - y0) / (x1 - x0) + 0.6), dpi=110)
    for layer, colour, name in LAYERS:
        shapes = [p.points for p in polygons if (p.layer, p.datatype) == layer]
        if shapes:
            axes.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none", alpha=0.55, label=name))
    axes.set_xlim(x0, x1)
    axes.set_ylim(y0, y1)
    axes.set_aspect("equal")
    axes.set_xlabel("x (µm)")
    axes.set_ylabel("y (µm)")
    title = f"{args.cell}, {x1 - x0:.0f} × {y1 - y0:.0f} µm"
    if args.cell == "felspar_int1":
        title = f"felspar_int1: felspar_int1_sc (left) and felspar_ota (right), {x1 - x0:.0f} × {y1 - y0:.0f} µm"
    axes.set_title(title)
    axes.legend(loc="upper left", bbox_to_anchor=(1.0, 1.0), fontsize=7, frameon=False)
    figure.tight_layout()
    figure.savefig(args.out, metadata={"Software": "tools/plot_layout.py from build/layout/felspar_int1.gds"})


if __name__ == "__main__":
    main()

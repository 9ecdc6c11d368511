"""Plots the drawn first integrator as a small PNG for the documents.

Reads build/layout/felspar_int1.gds (made by layout/felspar_int1.py) and writes doc/felspar_int1_layout.png.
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
]


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--gds", default="build/layout/felspar_int1.gds")
    parser.add_argument("--out", default="doc/felspar_int1_layout.png")
    parser.add_argument("--cell", default="felspar_int1")
    args = parser.parse_args()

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

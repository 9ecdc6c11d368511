"""Draws the second integrator's leaf cells and the parent that places them side by side.

Writes build/layout/felspar_ota2.gds, felspar_int2_sc.gds and felspar_int2.gds.
"""

import argparse
import pathlib
import sys

import gdstk

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import int2_sc  # noqa: E402
import ota2  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/layout")
    args = parser.parse_args()
    out = pathlib.Path(args.out)
    out.mkdir(parents=True, exist_ok=True)

    ota_cell = ota2.build()
    sc_cell = int2_sc.build()
    for cell in (ota_cell, sc_cell):
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        library.add(cell, *cell.dependencies(True))
        library.write_gds(out / f"{cell.name}.gds")

    # parent for the picture: the switched-capacitor array left, the ota right
    parent = gdstk.Cell("felspar_int2")
    sc_box = sc_cell.bounding_box()
    ota_box = ota_cell.bounding_box()
    gap = 10.0
    parent.add(gdstk.Reference(sc_cell))
    parent.add(gdstk.Reference(ota_cell, (sc_box[1][0] - ota_box[0][0] + gap, sc_box[0][1] - ota_box[0][1])))
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(parent, *parent.dependencies(True))
    library.write_gds(out / "felspar_int2.gds")


if __name__ == "__main__":
    main()

"""Draws the comparator and the clock generator.

Writes build/layout/felspar_comp.gds and felspar_clkgen.gds.
"""

import argparse
import pathlib
import sys

import gdstk

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import comp  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/layout")
    args = parser.parse_args()
    out = pathlib.Path(args.out)
    out.mkdir(parents=True, exist_ok=True)

    cells = [comp.build()]
    try:
        import clkgen
        cells.append(clkgen.build())
    except ImportError:
        pass
    for cell in cells:
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        library.add(cell, *cell.dependencies(True))
        library.write_gds(out / f"{cell.name}.gds")


if __name__ == "__main__":
    main()

"""Draws the comparator and the clock generator.

Writes build/layout/felspar_comp.gds and felspar_clkgen.gds.
"""

import argparse
import pathlib
import sys

import gdstk

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import clkgen  # noqa: E402
import comp  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/layout")
    args = parser.parse_args()
    out = pathlib.Path(args.out)
    out.mkdir(parents=True, exist_ok=True)

    for cell in (comp.build(), clkgen.build()):
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        library.add(cell, *cell.dependencies(True))
        library.write_gds(out / f"{cell.name}.gds")


if __name__ == "__main__":
    main()

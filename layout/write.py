"""Command line and GDS output shared by the layout scripts."""

import argparse
import pathlib

import gdstk


def folder(description):
    """The --out folder of a layout script, made if missing."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--out", default="build/layout")
    out = pathlib.Path(parser.parse_args().out)
    out.mkdir(parents=True, exist_ok=True)
    return out


def gds(cell, out):
    """Writes cell and everything it references to out/NAME.gds."""
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell, *cell.dependencies(True))
    library.write_gds(out / f"{cell.name}.gds")


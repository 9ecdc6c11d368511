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


def side_by_side(name, left, right, gap=10.0):
    """A parent for the picture: right placed gap um beyond left, bottoms aligned."""
    parent = gdstk.Cell(name)
    left_box = left.bounding_box()
    right_box = right.bounding_box()
    parent.add(gdstk.Reference(left))
    parent.add(gdstk.Reference(right, (left_box[1][0] - right_box[0][0] + gap, left_box[0][1] - right_box[0][1])))
    return parent

"""Draws the comparator and the clock generator.

Writes build/layout/felspar_comp.gds and felspar_clkgen.gds.
"""

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import clkgen  # noqa: E402
import comp  # noqa: E402
import write  # noqa: E402


def main():
    out = write.folder(__doc__)
    for cell in (comp.build(), clkgen.build()):
        write.gds(cell, out)


if __name__ == "__main__":
    main()

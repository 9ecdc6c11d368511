"""Draws the second integrator's leaf cells and the parent that places them side by side.

Writes build/layout/felspar_ota2.gds, felspar_int2_sc.gds and felspar_int2.gds.
"""

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import int2_sc  # noqa: E402
import ota2  # noqa: E402
import write  # noqa: E402


def main():
    out = write.folder(__doc__)
    ota_cell = ota2.build()
    sc_cell = int2_sc.build()
    for cell in (ota_cell, sc_cell):
        write.gds(cell, out)

    # the switched-capacitor array left, the ota right
    write.gds(write.side_by_side("felspar_int2", sc_cell, ota_cell), out)


if __name__ == "__main__":
    main()

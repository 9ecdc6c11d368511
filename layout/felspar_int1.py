"""Draws the first integrator's leaf cells and the parent that places them side by side.

Writes build/layout/felspar_ota.gds, felspar_int1_sc.gds and felspar_int1.gds.
"""

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import int1_sc  # noqa: E402
import ota  # noqa: E402
import write  # noqa: E402


def main():
    out = write.folder(__doc__)
    ota_cell = ota.build()
    sc_cell = int1_sc.build()
    for cell in (ota_cell, sc_cell):
        write.gds(cell, out)

    # the switched-capacitor array left, the ota right
    write.gds(write.side_by_side("felspar_int1", sc_cell, ota_cell), out)


if __name__ == "__main__":
    main()

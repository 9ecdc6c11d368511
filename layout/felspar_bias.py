"""Draws the bias block, felspar_bias, into build/layout/felspar_bias.gds."""

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import bias  # noqa: E402
import write  # noqa: E402


def main():
    write.gds(bias.build(), write.folder(__doc__))


if __name__ == "__main__":
    main()

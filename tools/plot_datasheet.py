"""Plots the datasheet's spectra and SNDR against input level from the model's long records.

Reads the amplitude.csv and spectrum.csv files that model/records.py writes (given as files, or as folders
searched below) and writes doc/sndr_amplitude.png, doc/spectrum_fast.png and doc/spectrum_slow.png.
"""

import argparse
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

MODES = {1: ("fast", 5.12e6), 0: ("slow", 1.28e6)}
OSR = 64
CORNER = "tt"
SIZE = (6, 3.5)
DPI = 100
LARGEST_PNG = 60_000
NAMES = ("amplitude.csv", "spectrum.csv")


class PlotError(Exception):
    pass


def found_files(paths):
    files = {name: [] for name in NAMES}
    for path in map(Path, paths):
        if path.is_dir():
            for name in NAMES:
                files[name] += sorted(path.rglob(name))
        elif path.name in files:
            files[path.name].append(path)
        else:
            raise PlotError(f"{path}: neither a folder nor one of {', '.join(NAMES)}")
    return files


def read_rows(files, columns):
    rows = []
    for path in files:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            if reader.fieldnames is None or not set(columns) <= set(reader.fieldnames):
                raise PlotError(f"{path}: expected the columns {', '.join(columns)}")
            for number, row in enumerate(reader, 2):
                try:
                    rows.append({"corner": row["corner"], "mode": int(float(row["mode"])),
                                 **{name: float(row[name]) for name in columns[2:]}})
                except (TypeError, ValueError):
                    raise PlotError(f"{path}:{number}: a value is missing or not a number") from None
    return [row for row in rows if row["corner"] == CORNER]


def by_mode(rows, what, key):
    grouped = {mode: sorted((row for row in rows if row["mode"] == mode), key=lambda row: row[key])
               for mode in MODES}
    for mode, group in grouped.items():
        if not group:
            raise PlotError(f"no {what} of {MODES[mode][0]} mode at {CORNER}")
        if len({row[key] for row in group}) != len(group):
            raise PlotError(f"the {what} of {MODES[mode][0]} mode at {CORNER} is given by more than one run")
    return grouped


def save(figure, path, sources):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI, metadata={"Software": f"tools/plot_datasheet.py from {sources}"})
    plt.close(figure)
    size = path.stat().st_size
    if size > LARGEST_PNG:
        raise PlotError(f"{path}: {size} bytes, more than {LARGEST_PNG}")
    print(f"{path}: {size} bytes")


def plot_amplitude(rows, out):
    figure, axes = plt.subplots(figsize=SIZE)
    for mode, group in by_mode(rows, "SNDR sweep", "level_dbfs").items():
        name, rate = MODES[mode]
        axes.plot([row["level_dbfs"] for row in group], [row["sndr_db"] for row in group], marker="o",
                  markersize=3, label=f"{name} mode, {rate / 1e6:g} MHz")
    axes.axhline(0, color="0.6", linewidth=0.8)
    axes.set_xlabel("input level (dBFS)")
    axes.set_ylabel("SNDR (dB)")
    axes.set_title(f"SNDR against input level, model at {CORNER}, tone at bin 103 of 65,536", fontsize=9)
    axes.grid(True, linewidth=0.4, alpha=0.5)
    axes.legend(fontsize=8)
    save(figure, out / "sndr_amplitude.png", "model/records.py amplitude")


def plot_spectra(rows, out):
    for mode, group in by_mode(rows, "spectrum", "frequency_hz").items():
        name, rate = MODES[mode]
        figure, axes = plt.subplots(figsize=SIZE)
        axes.semilogx([row["frequency_hz"] for row in group], [row["level_dbfs"] for row in group], linewidth=0.6)
        axes.axvline(rate / (2 * OSR), color="0.4", linestyle="--", linewidth=0.8)
        axes.text(rate / (2 * OSR) * 1.1, -20, "band edge", fontsize=8, color="0.3")
        axes.set_xlim(group[0]["frequency_hz"], rate / 2)
        axes.set_ylim(-140, 5)
        axes.set_xlabel("frequency (Hz)")
        axes.set_ylabel("level (dBFS)")
        axes.set_title(f"Output spectrum at -6 dBFS, {name} mode, model at {CORNER}, 65,536 points", fontsize=9)
        axes.grid(True, which="both", linewidth=0.3, alpha=0.5)
        save(figure, out / f"spectrum_{name}.png", "model/records.py amplitude")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("paths", nargs="+", help="amplitude.csv and spectrum.csv files, or folders holding them")
    parser.add_argument("--out", default="doc", type=Path)
    args = parser.parse_args(argv)
    try:
        files = found_files(args.paths)
        plot_amplitude(read_rows(files["amplitude.csv"], ["corner", "mode", "level_dbfs", "sndr_db"]), args.out)
        plot_spectra(read_rows(files["spectrum.csv"], ["corner", "mode", "frequency_hz", "level_dbfs"]), args.out)
    except (PlotError, OSError) as error:
        print(f"plot_datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

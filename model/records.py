#!/usr/bin/env python3
"""Long records of the fitted model: SNDR against amplitude and tone frequency, and overload recovery."""

import argparse
import csv
import math
import os
import sys
from pathlib import Path

import numpy as np

MODEL = Path(__file__).resolve().parent
sys.path.insert(0, str(MODEL))
sys.path.insert(0, str(MODEL.parent / "benches"))
import bench  # noqa: E402
import fit  # noqa: E402
import spectrum  # noqa: E402
import spice  # noqa: E402
from ones_density import RecordError  # noqa: E402
from recovery import recovery_clocks  # noqa: E402

POINTS = 65536
WARMUP = 1024
TONE_BIN = 103
HALF_SCALE = 0.5

# input levels in dBFS, with -6 dBFS taken as the standard amplitude of 0.5
LEVELS_DBFS = (-100, -90, -80, -70, -60, -50, -40, -30, -20, -10, -6, -3, -1, 0)
TONE_BINS = (53, 103, 157, 233)

# the spectrum keeps every bin up to here, then the mean power of log-spaced groups
SPECTRUM_FULL_BINS = 1024
SPECTRUM_GROUPS = 2000

# overload as in the transistor recovery bench: reset released in clock 8, 1.1 of full scale sampled
# in clocks 8 to 71, then the tone from the end of the overload, read up to clock 199
OVERLOAD = 1.1
OVERLOAD_CLOCKS = 64
RECOVERY_RESETS = 8
RECOVERY_POINTS = 191
TONE_DELAY = 0.25
X1_LIMIT = 0.46
X2_LIMIT = 0.52


def amplitude_of(level):
    return HALF_SCALE if level == -6 else 10 ** (level / 20)


def clock_rate(mode):
    return 1 / fit.clock_period(mode)


def fitted_model(work, mode):
    parameters, report = fit.fit(mode, work / "fit")
    bench.print_parameters(parameters, report)
    write_csv(work.parent / "fit.csv", ["name", "value"],
              [[name, repr(float(value))] for name, value in {**parameters, **report}.items()])
    return parameters, bench.build(work / "model", parameters)


def write_csv(path, header, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(header)
        writer.writerows(rows)


def tone_records(binary, folder, amplitude, tone_bin):
    """The tone once for each of the model bench's noise seeds."""
    return bench.seeded_records(binary, folder, amplitude=amplitude, tone_bin=tone_bin)


def seed_figures(records, tone_bin):
    """Mean SNDR over the seeds, and the worst seed's SNDR with its seed."""
    by_seed = [spectrum.sndr_db(values, tone_bin) for values in records]
    worst = int(np.argmin(by_seed))
    return spectrum.mean_sndr_db(records, tone_bin), by_seed[worst], list(bench.SEEDS)[worst]


def spectrum_rows(values, rate):
    """Windowed spectrum in dBFS, where a full-scale sine reads 0 dB."""
    count = len(values)
    weights = spectrum.window(count)
    magnitude = np.abs(np.fft.rfft(weights * values)) * 2 / weights.sum()
    power = magnitude ** 2
    floor = 1e-30

    rows = [[bin_, bin_ * rate / count, 10 * math.log10(power[bin_] + floor)] for bin_ in range(1, SPECTRUM_FULL_BINS)]
    edges = np.unique(np.round(np.geomspace(SPECTRUM_FULL_BINS, len(power), SPECTRUM_GROUPS)).astype(int))
    for start, stop in zip(edges[:-1], edges[1:]):
        centre = math.sqrt(start * (stop - 1))
        rows.append([round(centre, 1), centre * rate / count, 10 * math.log10(power[start:stop].mean() + floor)])
    return [[bin_, f"{frequency:.6g}", f"{level:.3f}"] for bin_, frequency, level in rows]


def zero_crossing(levels, sndr):
    """Highest input level at which SNDR rises through 0 dB, linear between the points around it."""
    for k in reversed(range(len(levels) - 1)):
        if sndr[k] <= 0 < sndr[k + 1]:
            return levels[k] + (levels[k + 1] - levels[k]) * -sndr[k] / (sndr[k + 1] - sndr[k])
    raise bench.BenchError(f"SNDR does not cross 0 dB between {levels[0]} and {levels[-1]} dBFS")


def amplitude_records(work):
    mode = spice.mode_from_environment()
    corner = spice.environment()["SIGNOFF_CORNER"]
    _, binary = fitted_model(work, mode)

    rows, levels, sndr = [], [], []
    for level in LEVELS_DBFS:
        amplitude = amplitude_of(level)
        records = tone_records(binary, work / "model", amplitude, TONE_BIN)
        figure, worst, seed = seed_figures(records, TONE_BIN)
        print(f"{20 * math.log10(amplitude):7.2f} dBFS: sndr {figure:7.2f} dB, worst seed {worst:7.2f} dB (seed {seed})")
        levels.append(20 * math.log10(amplitude))
        sndr.append(figure)
        rows.append([corner, mode, f"{levels[-1]:.2f}", repr(amplitude), f"{figure:.3f}", f"{worst:.3f}", seed])
        if amplitude == HALF_SCALE:
            # the plotted spectrum is the first seed's record
            write_csv(work.parent / "spectrum.csv", ["corner", "mode", "bin", "frequency_hz", "level_dbfs"],
                      [[corner, mode] + row for row in spectrum_rows(records[0], clock_rate(mode))])
    write_csv(work.parent / "amplitude.csv",
              ["corner", "mode", "level_dbfs", "amplitude", "sndr_db", "worst_seed_sndr_db", "worst_seed"], rows)

    peak = int(np.argmax(sndr))
    print(f"peak at {levels[peak]:.2f} dBFS")
    print(f"peak_sndr_db = {sndr[peak]:.3f}")
    print(f"dynamic_range_db = {-zero_crossing(levels, sndr):.3f}")


def tone_sweep(work):
    mode = spice.mode_from_environment()
    corner = spice.environment()["SIGNOFF_CORNER"]
    _, binary = fitted_model(work, mode)

    rows, figures = [], []
    for tone_bin in TONE_BINS:
        figure, worst, seed = seed_figures(tone_records(binary, work / "model", HALF_SCALE, tone_bin), tone_bin)
        frequency = tone_bin * clock_rate(mode) / POINTS
        rows.append([corner, mode, tone_bin, f"{frequency:.1f}", f"{figure:.3f}", f"{worst:.3f}", seed])
        figures.append(figure)
        note = ", under the 72 dB limit" if figure < 72 else ""
        print(f"bin {tone_bin} ({frequency / 1e3:.2f} kHz): sndr {figure:.2f} dB, worst seed {worst:.2f} dB "
              f"(seed {seed}){note}")
    write_csv(work.parent / "tones.csv",
              ["corner", "mode", "bin", "frequency_hz", "sndr_db", "worst_seed_sndr_db", "worst_seed"], rows)

    for tone_bin, figure in zip(TONE_BINS, figures):
        print(f"sndr_bin{tone_bin}_db = {figure:.3f}")
    print(f"worst_sndr_db = {min(figures):.3f}")


def recovery_input():
    clocks = np.arange(RECOVERY_POINTS - OVERLOAD_CLOCKS)
    tone = HALF_SCALE * np.sin(2 * np.pi * TONE_BIN * (clocks + TONE_DELAY) / POINTS)
    return np.concatenate([np.full(OVERLOAD_CLOCKS, OVERLOAD), tone])


def measure_recovery(binary, folder):
    """Runs the overload record; returns the input, bits, x1 and x2, one a clock."""
    u = recovery_input()
    np.savetxt(folder / "input.txt", u, fmt="%.9e")
    paths = {name: folder / f"{name}.txt" for name in ("bits", "x1", "x2")}
    bench.run(binary, ["--input", str(folder / "input.txt"), "--reset", str(RECOVERY_RESETS), "--warmup", "0",
                       "--points", str(RECOVERY_POINTS)]
              + [argument for name, path in paths.items() for argument in (f"--{name}", str(path))])
    record = {name: np.loadtxt(path, ndmin=1) for name, path in paths.items()}
    for name, values in record.items():
        if values.shape != (RECOVERY_POINTS,) or not np.all(np.isfinite(values)):
            raise bench.BenchError(f"{paths[name]}: {values.shape[0]} values, {RECOVERY_POINTS} expected")
    return u, record["bits"], record["x1"], record["x2"]


def recovery_record(work):
    text = os.environ.get("SIGNOFF_MODE")
    if text is not None and float(text) != 1.0:
        raise bench.BenchError("the recovery record is of fast mode alone")
    _, binary = fitted_model(work, 1)
    u, bits, x1, x2 = measure_recovery(binary, work / "model")
    write_csv(work.parent / "recovery.csv", ["clock", "u", "dout", "x1", "x2"],
              [[k, f"{u[k]:.6f}", int(bits[k]), f"{x1[k]:.6f}", f"{x2[k]:.6f}"] for k in range(RECOVERY_POINTS)])

    overload = slice(0, OVERLOAD_CLOCKS)
    print(f"peak |x1| {np.max(np.abs(x1[overload])):.3f} V, |x2| {np.max(np.abs(x2[overload])):.3f} V in the overload")
    try:
        clocks = recovery_clocks(x1, x2, OVERLOAD_CLOCKS, X1_LIMIT, X2_LIMIT)
    except RecordError as error:
        raise bench.BenchError(str(error)) from None
    print(f"recovery_clocks = {clocks}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", choices=["amplitude", "tones", "recovery"])
    args = parser.parse_args(argv)
    records = {"amplitude": amplitude_records, "tones": tone_sweep, "recovery": recovery_record}
    try:
        work = Path(spice.environment()["SIGNOFF_DIR"]) / args.record
        work.mkdir(parents=True, exist_ok=True)
        records[args.record](work)
    except (bench.BenchError, fit.FitError, spice.SimulationError, OSError, ValueError) as error:
        print(f"{args.record}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

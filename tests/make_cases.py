#!/usr/bin/env python3
"""Write the synthetic records in tests/cases/ for the ones-density, spectrum and recovery tests."""

from pathlib import Path

import numpy as np

CASES = Path(__file__).parent / "cases"
PERIOD = 1 / 5.12e6
EDGE = 1e-9
VDD = 1.8
DOUT_DELAY = 10e-9
CLOCKS = 282
PATTERN = [1, 1, 0, 1, 1, 0, 1, 1, 0, 1]

RECORD = 65536
TONE_BIN = 103
SINE = 0.5
DITHER = 1.0
SHORTEST = 4096
MEAN_ONES = 2560


def bits_for(pattern, clocks, skip=24):
    # the measured bits b[24..279] repeat the pattern from its start
    bits = [0, 1] * (skip // 2)
    while len(bits) < clocks:
        bits += pattern
    return bits[:clocks]


def waveform(points):
    times, values = zip(*points)
    return np.array(times), np.array(values)


def clock_points():
    points = [(0.0, 0.0)]
    for j in range(CLOCKS):
        start = j * PERIOD + 5e-9
        points += [(start, 0.0), (start + EDGE, VDD), (start + PERIOD / 2, VDD), (start + PERIOD / 2 + EDGE, 0.0)]
    return waveform(points)


def dout_points(bits, wrong_half=False):
    level = lambda bit: VDD * bit
    points = [(0.0, 0.0)]
    previous = 0
    for j, bit in enumerate(bits):
        change = j * PERIOD + 5e-9 + DOUT_DELAY
        if wrong_half:
            # the inverse bit stands across the falling edge, the true one at the next rising edge
            points += [(change, level(previous)), (change + EDGE, level(1 - bit)),
                       (change + PERIOD / 2, level(1 - bit)), (change + PERIOD / 2 + EDGE, level(bit))]
        else:
            points += [(change, level(previous)), (change + EDGE, level(bit))]
        previous = bit
    return waveform(points)


def write(name, clock, dout, rows=None):
    grid = np.unique(np.concatenate([clock[0], dout[0]]))
    data = np.column_stack([grid, np.interp(grid, *clock), np.interp(grid, *dout)])
    if rows is not None:
        data = data[:rows]
    lines = ["time v(clk) v(dout)"] + [f"{t:.9e} {c:.6e} {d:.6e}" for t, c, d in data]
    (CASES / name).write_text("\n".join(lines) + "\n")


def main():
    CASES.mkdir(exist_ok=True)
    clock = clock_points()
    seventy = bits_for(PATTERN, CLOCKS)
    thirty = bits_for([1 - bit for bit in PATTERN], CLOCKS)

    write("density_0p70.dat", clock, dout_points(seventy))
    write("density_0p30.dat", clock, dout_points(thirty))
    write("density_0p70_inverse_mid_cycle.dat", clock, dout_points(seventy, wrong_half=True))
    write("density_0p70_truncated.dat", clock, dout_points(seventy), rows=1000)

    garbled = (CASES / "density_0p70.dat").read_text().splitlines()
    garbled[500] = garbled[500].replace("e", "x", 1)
    (CASES / "density_0p70_garbled.dat").write_text("\n".join(garbled) + "\n")
    (CASES / "header_only.dat").write_text("time v(clk) v(dout)\n")

    spectrum_cases()
    recovery_cases()


def recovery_record(name, outside_until):
    # x1 and x2 change 20 ns after each rising edge and are read late in the clock's first half;
    # x2 stands at 0.6 V, over its 0.52 V limit, in clocks 60 to outside_until - 1
    clock = clock_points()
    points = [(0.0, 0.0, 0.0)]
    for j in range(CLOCKS):
        x2 = 0.6 if 60 <= j < outside_until else 0.3 * (-1) ** j
        change = j * PERIOD + 5e-9 + 20e-9
        points += [(change, 0.1, points[-1][2]), (change + EDGE, 0.1, x2)]
    times = np.array([point[0] for point in points])
    grid = np.unique(np.concatenate([clock[0], times]))
    data = np.column_stack([grid, np.interp(grid, *clock), np.interp(grid, times, [p[1] for p in points]),
                            np.interp(grid, times, [p[2] for p in points])])
    lines = ["time v(clk) x1 x2"] + [f"{t:.9e} {c:.6e} {a:.6e} {b:.6e}" for t, c, a, b in data]
    (CASES / name).write_text("\n".join(lines) + "\n")


def recovery_cases():
    recovery_record("recovery_81.dat", 81)
    recovery_record("recovery_never.dat", CLOCKS)


def write_values(name, values):
    (CASES / name).write_text("".join(f"{value:g}\n" for value in values))


def dithered_stream(seed=7):
    # the sign of sine plus uniform dither has the mean SINE sin / DITHER, so its spectrum is known
    rng = np.random.default_rng(seed)
    sine = SINE * np.sin(2 * np.pi * TONE_BIN * np.arange(RECORD) / RECORD)
    return np.where(sine > rng.uniform(-DITHER, DITHER, RECORD), 1, -1)


def known_mean_bits(seed=11):
    bits = np.zeros(SHORTEST, dtype=int)
    bits[:MEAN_ONES] = 1
    return np.random.default_rng(seed).permutation(bits)


def spectrum_cases():
    stream = dithered_stream()
    write_values("spectrum_dither.txt", stream)
    write_values("spectrum_mean.txt", known_mean_bits())

    (CASES / "spectrum_empty.txt").write_text("")
    write_values("spectrum_short.txt", stream[:SHORTEST // 2])
    write_values("spectrum_wrong_length.txt", stream[:-1])
    write_values("spectrum_not_finite.txt", np.where(np.arange(SHORTEST) == 1000, np.nan, stream[:SHORTEST]))

    garbled = (CASES / "spectrum_dither.txt").read_text().splitlines()
    garbled[40000] = "-l"
    (CASES / "spectrum_garbled.txt").write_text("\n".join(garbled) + "\n")


if __name__ == "__main__":
    main()

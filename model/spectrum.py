#!/usr/bin/env python3
"""SNDR and in-band noise of a modulator record, measured as the architecture's loop section states."""

import argparse
import sys
from pathlib import Path

import numpy as np

BLACKMAN_HARRIS = (0.35875, 0.48829, 0.14128, 0.01168)
SIGNAL_HALF_WIDTH = 4
FIRST_NOISE_BIN = 5
SHORTEST_RECORD = 4096


def read_record(path):
    try:
        lines = Path(path).read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise ValueError(f"{path}: cannot read record ({error})") from None

    values = np.empty(len(lines))
    for number, line in enumerate(lines, 1):
        try:
            values[number - 1] = float(line)
        except ValueError:
            raise ValueError(f"{path}:{number}: not a number: {line!r}") from None
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{path}: record holds a value that is not finite")

    count = len(values)
    if count < SHORTEST_RECORD:
        raise ValueError(f"{path}: {count} values, fewer than {SHORTEST_RECORD}")
    if count & (count - 1):
        raise ValueError(f"{path}: {count} values, not a power of two")
    return bipolar(values)


def bipolar(values):
    values = np.asarray(values, dtype=float)
    if np.all((values == 0) | (values == 1)):
        return 2 * values - 1
    return values


def window(count):
    # periodic form, so a coherent tone fills exactly seven bins
    phase = 2 * np.pi * np.arange(count) / count
    a0, a1, a2, a3 = BLACKMAN_HARRIS
    return a0 - a1 * np.cos(phase) + a2 * np.cos(2 * phase) - a3 * np.cos(3 * phase)


def band_powers(values, tone_bin, osr):
    values = bipolar(values)
    count = len(values)
    band_edge = count // (2 * osr)
    signal = np.arange(tone_bin - SIGNAL_HALF_WIDTH, tone_bin + SIGNAL_HALF_WIDTH + 1)
    if signal[0] < FIRST_NOISE_BIN or signal[-1] > band_edge:
        raise ValueError(f"signal bins {signal[0]} to {signal[-1]} do not lie inside noise bins "
                         f"{FIRST_NOISE_BIN} to {band_edge}")

    # one-sided power spectrum in the input's units squared, the same for any window and length
    w = window(count)
    spectrum = np.fft.rfft(w * values)
    power = 2 * np.abs(spectrum) ** 2 / (np.sum(w ** 2) * count)

    noise = np.arange(FIRST_NOISE_BIN, band_edge + 1)
    noise = noise[(noise < signal[0]) | (noise > signal[-1])]
    return power[signal].sum(), power[noise].sum()


def sndr_db(values, tone_bin=103, osr=64):
    signal, noise = band_powers(values, tone_bin, osr)
    return float(10 * np.log10(signal / noise))


def mean_sndr_db(records, tone_bin=103, osr=64):
    """SNDR of the mean signal and mean noise power of several records of one loop."""
    if len(records) == 0:
        raise ValueError("no records to average")
    powers = np.array([band_powers(values, tone_bin, osr) for values in records])
    signal, noise = powers.mean(axis=0)
    return float(10 * np.log10(signal / noise))


def inband_noise(values, tone_bin=103, osr=64):
    return float(band_powers(values, tone_bin, osr)[1])


def mean_inband_noise(records, tone_bin=103, osr=64):
    """Mean in-band noise power of several records of one loop."""
    if len(records) == 0:
        raise ValueError("no records to average")
    return float(np.mean([inband_noise(values, tone_bin, osr) for values in records]))


def dc_transfer(plus, minus, level):
    """Gain and offset, in full-scale units, from the bitstreams of DC inputs +level and -level."""
    if not level > 0:
        raise ValueError(f"the DC level must be positive, not {level}")
    high, low = float(np.mean(plus)), float(np.mean(minus))
    return (high - low) / (2 * level), (high + low) / 2


def main():
    parser = argparse.ArgumentParser(description="Print the SNDR of a record of one value per line.")
    parser.add_argument("record")
    parser.add_argument("--tone-bin", type=int, default=103)
    parser.add_argument("--osr", type=int, default=64)
    args = parser.parse_args()

    try:
        figure = sndr_db(read_record(args.record), args.tone_bin, args.osr)
    except ValueError as error:
        sys.exit(f"spectrum: {error}")
    print(f"sndr_db = {figure:.3f}")


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
"""Ones density of the modulator's bitstream from a transient record.

The record is ngspice wrdata output with wr_singlescale and wr_vecnames set:
a header line, then time, CLK and DOUT in columns.  DOUT changes 2 to 40 ns
after CLK rises, so each bit is read at the next rising edge, as the
decimator reads it.
"""

import argparse
import os
import sys

import numpy as np


class RecordError(Exception):
    pass


def read_record(path, columns=("clk", "dout")):
    """Time and the named columns of a wrdata record, one row a time point."""
    width = 1 + len(columns)
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise RecordError(f"cannot read {path}: {error.strerror}")
    if len(lines) < 3:
        raise RecordError(f"{path} holds no record")

    header = lines[0].split()
    if len(header) != width:
        raise RecordError(f"{path}: expected a header of time, {', '.join(columns)}, got {lines[0]!r}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise RecordError(f"{path}:{number}: not a number in {line!r}")
        if len(values) != width or not all(np.isfinite(values)):
            raise RecordError(f"{path}:{number}: expected {width} finite numbers, got {line!r}")
        rows.append(values)
    record = np.array(rows)
    if np.any(np.diff(record[:, 0]) <= 0):
        raise RecordError(f"{path}: time does not increase")
    return record


def rising_edges(time, clock, threshold):
    above = clock > threshold
    index = np.flatnonzero(~above[:-1] & above[1:])
    fraction = (threshold - clock[index]) / (clock[index + 1] - clock[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def sample_bits(record, threshold, skip, count):
    time, clock, dout = record.T
    edges = rising_edges(time, clock, threshold)
    if len(edges) < skip + count:
        raise RecordError(f"record has {len(edges)} rising clock edges, {skip + count} needed")
    edges = edges[skip:skip + count]
    return (np.interp(edges, time, dout) > threshold).astype(int)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("record", nargs="?", help="wrdata file (default: $SIGNOFF_DIR/loop.dat)")
    parser.add_argument("--skip", type=int, required=True, help="rising edges before the measured bits")
    parser.add_argument("--count", type=int, required=True, help="bits measured")
    parser.add_argument("--threshold", type=float, help="logic threshold in V (default: $SIGNOFF_VDD / 2)")
    args = parser.parse_args(argv)

    record_path = args.record
    if record_path is None:
        if "SIGNOFF_DIR" not in os.environ:
            parser.error("no record given and SIGNOFF_DIR is not set")
        record_path = os.path.join(os.environ["SIGNOFF_DIR"], "loop.dat")
    threshold = args.threshold
    if threshold is None:
        if "SIGNOFF_VDD" not in os.environ:
            parser.error("no threshold given and SIGNOFF_VDD is not set")
        threshold = float(os.environ["SIGNOFF_VDD"]) / 2
    if args.skip < 0 or args.count < 1:
        parser.error("skip must be >= 0 and count >= 1")

    try:
        bits = sample_bits(read_record(record_path), threshold, args.skip, args.count)
    except RecordError as error:
        print(f"ones_density: {error}", file=sys.stderr)
        return 1
    print(f"ones_density = {bits.mean():.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
"""Clocks that the modulator takes to recover from an overload, from a transient record."""

import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from ones_density import RecordError, rising_edges  # noqa: E402


def read_record(path):
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        raise RecordError(f"cannot read {path}: {error.strerror}")
    if len(lines) < 3 or len(lines[0].split()) != 4:
        raise RecordError(f"{path}: expected a header of time, clk, x1 and x2")
    try:
        record = np.array([[float(field) for field in line.split()] for line in lines[1:]])
    except ValueError:
        raise RecordError(f"{path}: a line is not four numbers")
    if record.ndim != 2 or record.shape[1] != 4 or not np.all(np.isfinite(record)):
        raise RecordError(f"{path}: a line is not four finite numbers")
    return record


def recovery_clocks(x1, x2, first, x1_limit, x2_limit):
    """Clocks from index first until both states stay inside their limits to the end of the record."""
    outside = np.flatnonzero((np.abs(x1) > x1_limit) | (np.abs(x2) > x2_limit))
    outside = outside[outside >= first]
    if len(outside) and outside[-1] >= len(x1) - 16:
        raise RecordError("the states are still outside their limits in the last 16 clocks")
    return 0 if len(outside) == 0 else int(outside[-1] - first + 1)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", nargs="?")
    parser.add_argument("--first", type=int, required=True, help="index of the first clock after the overload")
    parser.add_argument("--x1-limit", type=float, default=0.68)
    parser.add_argument("--x2-limit", type=float, default=0.52)
    args = parser.parse_args(argv)
    path = args.record or os.path.join(os.environ.get("SIGNOFF_DIR", "."), "recovery.dat")
    threshold = float(os.environ.get("SIGNOFF_VDD", "1.8")) / 2

    try:
        record = read_record(path)
        time, clock, x1, x2 = record.T
        edges = rising_edges(time, clock, threshold)
        if len(edges) < args.first + 32:
            raise RecordError(f"{len(edges)} clock edges, too few after clock {args.first}")
        # states late in the hold phase, as the comparator and the next stage see them
        period = np.median(np.diff(edges))
        reads = edges[:-1] + 0.45 * period
        clocks = recovery_clocks(np.interp(reads, time, x1), np.interp(reads, time, x2), args.first,
                                 args.x1_limit, args.x2_limit)
    except RecordError as error:
        print(f"recovery: {error}", file=sys.stderr)
        return 1
    print(f"recovery_clocks = {clocks}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

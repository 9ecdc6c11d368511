#!/usr/bin/env python3
"""Clocks that the modulator takes to recover from an overload, from a transient record."""

import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from ones_density import RecordError, read_record, rising_edges  # noqa: E402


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
    parser.add_argument("--x1-limit", type=float, default=0.46)
    parser.add_argument("--x2-limit", type=float, default=0.52)
    args = parser.parse_args(argv)
    path = args.record
    if path is None:
        if "SIGNOFF_DIR" not in os.environ:
            parser.error("no record given and SIGNOFF_DIR is not set")
        path = os.path.join(os.environ["SIGNOFF_DIR"], "recovery.dat")
    if "SIGNOFF_VDD" not in os.environ:
        parser.error("SIGNOFF_VDD is not set, so the clock threshold is unknown")
    threshold = float(os.environ["SIGNOFF_VDD"]) / 2

    try:
        record = read_record(path, ("clk", "x1", "x2"))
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

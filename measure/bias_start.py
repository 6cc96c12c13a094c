#!/usr/bin/env python3
"""Start-up time of the bias current from a wrdata transient table."""

import argparse
import sys

import numpy as np

from wrdata import MeasureError, read_table, run

SHARE = 0.9
AGREEMENT = 0.1


def measure_bias_start(time, current, operating, minimum):
    """Return (start_s, started): the time after which the current stays at or above 90% of
    the operating value, and whether it got there before the run ended. A run that never gets
    there reads its own length."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    operating = np.asarray(operating, dtype=float)

    # operating value from the separate op, copied into every row
    reference = operating[0]
    if np.any(operating != reference):
        raise MeasureError("operating current changes along the record")
    if reference < minimum:
        raise MeasureError(
            f"operating current {reference * 1e6:.4g} uA is under {minimum * 1e6:.4g} uA, "
            "so the op did not find a running bias")

    # A record that starts near the operating current was not started from zero current.
    target = SHARE * reference
    if current[0] >= target:
        raise MeasureError(
            f"current starts at {current[0] * 1e6:.4g} uA, not from the zero-current state")

    below = np.flatnonzero(current < target)
    j = below[-1]
    if j == len(time) - 1:
        return float(time[-1]), False

    # A run that ends far from the op has found another state than the op did.
    if abs(current[-1] - reference) > AGREEMENT * reference:
        raise MeasureError(
            f"run ends at {current[-1] * 1e6:.4g} uA against an operating current "
            f"of {reference * 1e6:.4g} uA")

    fraction = (target - current[j]) / (current[j + 1] - current[j])
    reached = time[j] + fraction * (time[j + 1] - time[j])
    return float(reached), True


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("file")
    parser.add_argument("--min-ua", type=float, required=True,
                        help="least operating current of a running bias")
    args = parser.parse_args(argv)

    def figures():
        table = read_table(args.file, 3)
        try:
            start, started = measure_bias_start(
                table[:, 0], table[:, 1], table[:, 2], args.min_ua * 1e-6)
        except MeasureError as error:
            raise MeasureError(f"{args.file}: {error}")
        if not started:
            print(f"{args.file}: bias current never reached 90% of its operating value",
                  file=sys.stderr)
        return [("start_us", start * 1e6), ("bias_ua", table[0, 2] * 1e6)]

    return run(figures)


if __name__ == "__main__":
    sys.exit(main())

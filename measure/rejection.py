#!/usr/bin/env python3
"""Common-mode rejection against frequency from a wrdata .ac table of the driven and passive body."""

import argparse
import math
import sys

import numpy as np

from wrdata import MeasureError, read_table, run

GRID_TOLERANCE = 1e-3


def measure_rejection(frequency, body, passive, points, floor_db):
    """Rejection at the given grid frequencies, the least over the sweep, and the frequency at
    which it first falls below floor_db."""
    frequency = np.asarray(frequency, dtype=float)
    if frequency[0] <= 0:
        raise MeasureError("first frequency is not positive")
    if np.any(np.abs(body) == 0) or np.any(np.abs(passive) == 0):
        raise MeasureError("a body voltage is exactly zero")
    rejection = 20 * np.log10(np.abs(passive) / np.abs(body))

    figures = []
    for point in points:
        nearest = int(np.argmin(np.abs(np.log(frequency / point))))
        if abs(frequency[nearest] / point - 1) > GRID_TOLERANCE:
            raise MeasureError(f"no sweep point at {point:g} Hz")
        figures.append((f"rejection_{point:g}hz_db", float(rejection[nearest])))

    least = int(np.argmin(rejection))
    figures += [("rejection_least_db", float(rejection[least])),
                ("least_at_hz", float(frequency[least]))]

    # first fall through the floor, interpolated in log frequency
    if rejection[0] < floor_db:
        raise MeasureError(f"rejection is {rejection[0]:.2f} dB at the first point, "
                           f"below {floor_db:g} dB")
    below = np.flatnonzero(rejection < floor_db)
    if len(below) == 0:
        raise MeasureError(f"rejection stays above {floor_db:g} dB up to {frequency[-1]:g} Hz")
    j = below[0]
    fraction = (rejection[j - 1] - floor_db) / (rejection[j - 1] - rejection[j])
    log_f = math.log(frequency[j - 1]) + fraction * math.log(frequency[j] / frequency[j - 1])
    figures.append((f"above_{floor_db:g}db_to_hz", math.exp(log_f)))
    return figures


def measure_file(path, points, floor_db):
    table = read_table(path, 5)
    try:
        return measure_rejection(table[:, 0], table[:, 1] + 1j * table[:, 2],
                                 table[:, 3] + 1j * table[:, 4], points, floor_db)
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("file")
    parser.add_argument("--at", type=float, nargs="+", required=True, metavar="HZ")
    parser.add_argument("--floor", type=float, required=True, metavar="DB")
    args = parser.parse_args(argv)
    return run(lambda: measure_file(args.file, args.at, args.floor))


if __name__ == "__main__":
    sys.exit(main())

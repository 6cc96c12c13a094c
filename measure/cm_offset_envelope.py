#!/usr/bin/env python3
"""Largest right-leg electrode offset held on each side, from a ladder of cm_offset records."""

import argparse
import os
import sys

from cm_offset import measure_offset
from wrdata import MeasureError, read_table, run

REJECTION_MIN_DB = 30.0
LOFF_MAX_PCT = 10.0


def holds(figures):
    return (figures["rejection_db"] >= REJECTION_MIN_DB
            and figures["loff_peak_pct"] <= LOFF_MAX_PCT)


def largest_held(offsets, held):
    """Largest magnitude on one side whose rung and every smaller rung hold. The ladder must
    reach a rung that fails, or the envelope is not bracketed."""
    magnitudes = [abs(value) for value in offsets]
    if any(b <= a for a, b in zip(magnitudes, magnitudes[1:])):
        raise MeasureError("each side's offsets must grow outward")
    largest = None
    for magnitude, good in zip(magnitudes, held):
        if not good:
            return largest
        largest = magnitude
    raise MeasureError(f"every rung holds up to {magnitudes[-1] * 1e3:g} mV, "
                       "the ladder does not reach the envelope")


def measure_ladder(directory, texts, frequency, periods, settle):
    values = []
    for text in texts:
        try:
            values.append(float(text))
        except ValueError:
            raise MeasureError(f"offset {text!r} is not a number")
    if not values or values[0] != 0:
        raise MeasureError("the ladder must start at zero offset")

    held = {}
    figures = []
    for text, value in zip(texts, values):
        path = os.path.join(directory, f"offset_{text}v.txt")
        table = read_table(path, 6)
        try:
            result = measure_offset(table, frequency, periods, settle)
        except MeasureError as error:
            raise MeasureError(f"{path}: {error}")
        held[value] = holds(result)
        if value == 0:
            figures += [("rejection_db", result["rejection_db"]),
                        ("loff_peak_pct", result["loff_peak_pct"])]
    figures.append(("zero_held", int(held[0.0])))
    if not held[0.0]:
        # RLD clips on the mains alone, so no offset is held
        return figures + [("held_positive_mv", 0.0), ("held_negative_mv", 0.0), ("held_mv", 0.0)]

    for name, side in (("positive", [v for v in values if v > 0]),
                       ("negative", [v for v in values if v < 0])):
        if not side:
            raise MeasureError(f"no {name} offsets in the ladder")
        ladder = [0.0] + side
        largest = largest_held(ladder, [held[value] for value in ladder])
        figures.append((f"held_{name}_mv", largest * 1e3))
    figures.append(("held_mv", min(value for name, value in figures if name.startswith("held_"))))
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("directory")
    parser.add_argument("--offsets", nargs="+", required=True, metavar="V",
                        help="offsets in volts as the deck names its records, zero first")
    parser.add_argument("--frequency", type=float, default=50.0)
    parser.add_argument("--periods", type=int, default=3)
    parser.add_argument("--settle", type=float, required=True, metavar="S")
    args = parser.parse_args(argv)
    return run(lambda: measure_ladder(args.directory, args.offsets, args.frequency,
                                      args.periods, args.settle))


if __name__ == "__main__":
    sys.exit(main())

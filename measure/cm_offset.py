#!/usr/bin/env python3
"""50 Hz rejection and peak lead-off level from one wrdata mains transient with an electrode offset."""

import argparse
import sys

import numpy as np

from mains import measure_record
from wrdata import MeasureError, read_table, run

# columns of the record, those of a mains rung and LOFF
TIME, SUPPLY, BODY, RLD, PASSIVE, LOFF = range(6)


def measure_offset(table, frequency, periods, settle):
    """Figures of one record over its last whole periods, the flag's peak included."""
    figures = measure_record(table, frequency, periods, settle)
    time = table[:, TIME]
    start = time[-1] - periods / frequency
    step = float(np.median(np.diff(time)))
    window = time >= start - step / 2
    supply = float(np.mean(table[window, SUPPLY]))
    if supply <= 0:
        raise MeasureError(f"supply is {supply:g} V in the window")
    figures["loff_peak_pct"] = 100 * float(np.max(table[window, LOFF])) / supply
    return figures


def measure_file(path, frequency, periods, settle):
    table = read_table(path, 6)
    try:
        figures = measure_offset(table, frequency, periods, settle)
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}")
    names = ["rejection_db", "loff_peak_pct", "body_residue_mv", "passive_residue_mv",
             "rld_high_v", "rld_low_v", "rail_margin_mv"]
    return [(name, figures[name]) for name in names]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("file")
    parser.add_argument("--frequency", type=float, default=50.0)
    parser.add_argument("--periods", type=int, default=3)
    parser.add_argument("--settle", type=float, required=True, metavar="S")
    args = parser.parse_args(argv)
    return run(lambda: measure_file(args.file, args.frequency, args.periods, args.settle))


if __name__ == "__main__":
    sys.exit(main())

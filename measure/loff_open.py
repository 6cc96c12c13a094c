#!/usr/bin/env python3
"""Share of each mains period that the lead-off flag is high after the right-leg lead opens."""

import argparse
import sys

import numpy as np

from wrdata import MeasureError, read_table, run


def high_time(time, level, start, stop):
    """Time within [start, stop] that level is above zero, with its crossings interpolated."""
    time = np.asarray(time, dtype=float)
    level = np.asarray(level, dtype=float)
    edges = np.concatenate(([start], time[(time > start) & (time < stop)], [stop]))
    values = np.interp(edges, time, level)
    total = 0.0
    for j in range(len(edges) - 1):
        left, right = values[j], values[j + 1]
        width = edges[j + 1] - edges[j]
        if left > 0 and right > 0:
            total += width
        elif left > 0 or right > 0:
            total += width * max(left, right) / abs(right - left)
    return total


def measure_open(time, supply, flag, open_s, period_s, periods):
    """Return (fractions, detect_s): the share of each period that LOFF is high, over the
    periods that follow the first one after the opening, and the time from the opening to
    LOFF's first high sample, or None if it never goes high."""
    time = np.asarray(time, dtype=float)
    level = np.asarray(flag, dtype=float) - np.asarray(supply, dtype=float) / 2
    end = open_s + (periods + 1) * period_s
    if time[0] > open_s or time[-1] < end * (1 - 1e-9):
        raise MeasureError(f"record spans {1e3 * time[0]:g} to {1e3 * time[-1]:g} ms, "
                           f"needs {1e3 * open_s:g} to {1e3 * end:g} ms")
    fractions = []
    for number in range(1, periods + 1):
        start = open_s + number * period_s
        fractions.append(high_time(time, level, start, start + period_s) / period_s)

    after = np.flatnonzero((time >= open_s) & (level > 0))
    detect = float(time[after[0]] - open_s) if len(after) else None
    return fractions, detect


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("file", help="wrdata table of v(vdd) and v(loff)")
    parser.add_argument("--open-ms", type=float, required=True, help="time the lead opens")
    parser.add_argument("--period-ms", type=float, default=20.0)
    parser.add_argument("--periods", type=int, required=True,
                        help="periods judged, after the first one past the opening")
    args = parser.parse_args(argv)

    def figures():
        if args.periods < 1 or args.period_ms <= 0:
            raise MeasureError("need at least one period of positive length")
        table = read_table(args.file, 3)
        try:
            fractions, detect = measure_open(table[:, 0], table[:, 1], table[:, 2],
                                             1e-3 * args.open_ms, 1e-3 * args.period_ms,
                                             args.periods)
        except MeasureError as error:
            raise MeasureError(f"{args.file}: {error}")
        if detect is None:
            print(f"{args.file}: LOFF never went high after the opening", file=sys.stderr)
            detect = table[-1, 0] - 1e-3 * args.open_ms
        result = [("open_high_fraction", min(fractions))]
        result += [(f"open_high_fraction_{number}", value)
                   for number, value in enumerate(fractions, start=1)]
        result.append(("detect_ms", 1e3 * detect))
        return result

    return run(figures)


if __name__ == "__main__":
    sys.exit(main())

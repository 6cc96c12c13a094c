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


def falling_edges(time, level, start, stop):
    """Times within [start, stop) at which level falls through zero, interpolated."""
    high = level > 0
    edges = []
    for j in np.flatnonzero(high[:-1] & ~high[1:]):
        fraction = level[j] / (level[j] - level[j + 1])
        at = time[j] + fraction * (time[j + 1] - time[j])
        if start <= at < stop:
            edges.append(float(at))
    return edges


def stray_edges(edges, period_s, tolerance_s):
    """Count the falling edges that a flag working on an open lead does not make: one farther
    than tolerance_s from every zero crossing of the mains, or a second one at the same crossing.
    The mains source starts at a zero crossing at time zero, so its crossings fall on whole
    half periods."""
    stray = 0
    seen = set()
    for at in edges:
        crossing = round(at / (period_s / 2))
        if abs(at - crossing * period_s / 2) > tolerance_s or crossing in seen:
            stray += 1
        else:
            seen.add(crossing)
    return stray


def measure_open(time, supply, flag, open_s, period_s, periods, tolerance_s):
    """Return (fractions, stray, detect_s): the share of each period that LOFF is high, over
    the periods that follow the first one after the opening, the count of LOFF's falling edges
    in those periods away from the mains' zero crossings, and the time from the opening to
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
    edges = falling_edges(time, level, open_s + period_s, end)
    stray = stray_edges(edges, period_s, tolerance_s)

    after = np.flatnonzero((time >= open_s) & (level > 0))
    detect = float(time[after[0]] - open_s) if len(after) else None
    return fractions, stray, detect


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("file", help="wrdata table of v(vdd) and v(loff)")
    parser.add_argument("--open-ms", type=float, required=True, help="time the lead opens")
    parser.add_argument("--period-ms", type=float, default=20.0)
    parser.add_argument("--periods", type=int, required=True,
                        help="periods judged, after the first one past the opening")
    parser.add_argument("--crossing-ms", type=float, required=True,
                        help="how far from a zero crossing of the mains LOFF may fall")
    args = parser.parse_args(argv)

    def figures():
        if args.periods < 1 or args.period_ms <= 0:
            raise MeasureError("need at least one period of positive length")
        if not 0 < args.crossing_ms < args.period_ms / 4:
            raise MeasureError("the distance from a zero crossing must lie between zero and "
                               "a quarter period")
        table = read_table(args.file, 3)
        try:
            fractions, stray, detect = measure_open(
                table[:, 0], table[:, 1], table[:, 2], 1e-3 * args.open_ms,
                1e-3 * args.period_ms, args.periods, 1e-3 * args.crossing_ms)
        except MeasureError as error:
            raise MeasureError(f"{args.file}: {error}")
        if detect is None:
            print(f"{args.file}: LOFF never went high after the opening", file=sys.stderr)
            detect = table[-1, 0] - 1e-3 * args.open_ms
        result = [("open_high_fraction", min(fractions))]
        result += [(f"open_high_fraction_{number}", value)
                   for number, value in enumerate(fractions, start=1)]
        result.append(("open_stray_edges", stray))
        result.append(("detect_ms", 1e3 * detect))
        return result

    return run(figures)


if __name__ == "__main__":
    sys.exit(main())

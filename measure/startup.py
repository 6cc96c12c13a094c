#!/usr/bin/env python3
"""Start-up time of the body to mid-rail from wrdata transient tables, counted from the
supply ramp's end or, with --from-pd, from the last fall of PD."""

import argparse
import os
import re
import sys

import numpy as np

from wrdata import MeasureError, read_table, run

RAMP_END = 0.999
BAND = 0.01


def ramp_end(time, supply):
    """Time at which the supply reaches 99.9% of its final value, interpolated."""
    final = supply[-1]
    target = RAMP_END * final
    j = int(np.argmax(supply >= target))
    if j == 0:
        return time[0]
    fraction = (target - supply[j - 1]) / (supply[j] - supply[j - 1])
    return time[j - 1] + fraction * (time[j] - time[j - 1])


def release(time, supply, pd):
    """Time at which PD last falls through half the final supply, interpolated."""
    threshold = supply[-1] / 2
    high = pd > threshold
    falls = np.flatnonzero(high[:-1] & ~high[1:])
    if len(falls) == 0:
        raise MeasureError("PD never falls through half the supply")
    if high[-1]:
        raise MeasureError("PD ends high")
    j = falls[-1]
    fraction = (threshold - pd[j]) / (pd[j + 1] - pd[j])
    return time[j] + fraction * (time[j + 1] - time[j])


def measure_startup(time, supply, body, pd=None, least_run=0.0):
    """Return (start_s, settled) for one run: time from the supply ramp's end, or from PD's
    last fall, until the body stays within 1% of mid-rail, and whether it got there before
    the run ended. A run shorter than least_run past that event is refused."""
    time = np.asarray(time, dtype=float)
    supply = np.asarray(supply, dtype=float)
    body = np.asarray(body, dtype=float)
    final = supply[-1]
    if final <= 0:
        raise MeasureError(f"final supply is {final:g} V")
    if pd is None:
        event = ramp_end(time, supply)
    else:
        event = release(time, supply, np.asarray(pd, dtype=float))
    if time[-1] - event < least_run:
        raise MeasureError(f"the run ends {(time[-1] - event) * 1e6:.1f} us after its event, "
                           f"short of {least_run * 1e6:g} us")

    middle = final / 2
    deviation = body - middle
    outside = np.flatnonzero(np.abs(deviation) > BAND * middle)
    if len(outside) == 0:
        return 0.0, True
    j = outside[-1]
    if j == len(time) - 1:
        return float(time[-1] - event), False
    bound = np.sign(deviation[j]) * BAND * middle
    fraction = (bound - deviation[j]) / (deviation[j + 1] - deviation[j])
    settled = time[j] + fraction * (time[j + 1] - time[j])
    return float(max(0.0, settled - event)), True


def measure_files(paths, from_pd=False, least_run=0.0):
    """Return the figures as (name, value) pairs and the notes for stderr."""
    figures, notes, worst = [], [], 0.0
    for path in paths:
        table = read_table(path, 4 if from_pd else 3)
        pd = table[:, 3] if from_pd else None
        try:
            start, settled = measure_startup(table[:, 0], table[:, 1], table[:, 2], pd, least_run)
        except MeasureError as error:
            raise MeasureError(f"{path}: {error}")
        stem = os.path.splitext(os.path.basename(path))[0]
        if not re.fullmatch(r"\w+", stem, re.ASCII) or f"start_{stem}_us" in dict(figures):
            raise MeasureError(f"{path}: file stem {stem!r} is not a unique plain name")
        if not settled:
            notes.append(f"{path}: body never settled within 1% of mid-rail")
        figures.append((f"start_{stem}_us", start * 1e6))
        worst = max(worst, start * 1e6)
    return [("start_us", worst)] + figures, notes


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("files", nargs="+")
    parser.add_argument("--from-pd", action="store_true",
                        help="count from PD's last fall, read from a fourth column")
    parser.add_argument("--least-run-us", type=float, default=0.0,
                        help="refuse a record that ends sooner than this after its event")
    args = parser.parse_args(argv)

    def figures():
        result, notes = measure_files(args.files, args.from_pd, args.least_run_us * 1e-6)
        for note in notes:
            print(note, file=sys.stderr)
        return result

    return run(figures)


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
"""Start-up time of the body to mid-rail from wrdata transient tables."""

import argparse
import os
import re
import sys

import numpy as np

from wrdata import MeasureError, read_table, run

RAMP_END = 0.999
BAND = 0.01


def measure_startup(time, supply, body):
    """Return (start_s, settled) for one run: time from the supply ramp's end until the
    body stays within 1% of mid-rail, and whether it got there before the run ended."""
    time = np.asarray(time, dtype=float)
    supply = np.asarray(supply, dtype=float)
    body = np.asarray(body, dtype=float)
    final = supply[-1]
    if final <= 0:
        raise MeasureError(f"final supply is {final:g} V")

    # ramp end, interpolated
    target = RAMP_END * final
    j = int(np.argmax(supply >= target))
    if j == 0:
        ramp_end = time[0]
    else:
        fraction = (target - supply[j - 1]) / (supply[j] - supply[j - 1])
        ramp_end = time[j - 1] + fraction * (time[j] - time[j - 1])

    middle = final / 2
    deviation = body - middle
    outside = np.flatnonzero(np.abs(deviation) > BAND * middle)
    if len(outside) == 0:
        return 0.0, True
    j = outside[-1]
    if j == len(time) - 1:
        return float(time[-1] - ramp_end), False
    bound = np.sign(deviation[j]) * BAND * middle
    fraction = (bound - deviation[j]) / (deviation[j + 1] - deviation[j])
    settled = time[j] + fraction * (time[j + 1] - time[j])
    return float(max(0.0, settled - ramp_end)), True


def measure_files(paths):
    """Return the figures as (name, value) pairs and the notes for stderr."""
    figures, notes, worst = [], [], 0.0
    for path in paths:
        table = read_table(path, 3)
        try:
            start, settled = measure_startup(table[:, 0], table[:, 1], table[:, 2])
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
    args = parser.parse_args(argv)

    def figures():
        result, notes = measure_files(args.files)
        for note in notes:
            print(note, file=sys.stderr)
        return result

    return run(figures)


if __name__ == "__main__":
    sys.exit(main())

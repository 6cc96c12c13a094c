#!/usr/bin/env python3
"""Phase margin and crossover of the common-mode loop over a grid of electrode and body values."""

import argparse
import itertools
import os
import re
import sys

import loop_gain
from wrdata import MeasureError, run

VALUE = re.compile(r"[0-9]+(?:\.[0-9]+)?(?:f|p|n|u|m|k|meg|g)?", re.ASCII)


def measure_grid(directory, celec, relec, cbody):
    """Figures for every grid point, then the least margin, as (name, value) pairs, and notes."""
    figures, notes, least = [], [], None
    for point in itertools.product(celec, relec, cbody):
        for value in point:
            if not VALUE.fullmatch(value):
                raise MeasureError(f"grid value {value!r} is not a plain SPICE number")
        tag = "_".join(point)
        result = loop_gain.measure_file(os.path.join(directory, f"loop_{tag}.txt"))
        notes += [f"{tag}: {note}" for note in result["notes"]]
        figures += [(f"pm_{tag}_deg", result["pm_deg"]),
                    (f"fc_{tag}_khz", result["ugf_hz"] / 1e3)]
        if least is None or result["pm_deg"] < least[1]:
            least = (tag, result["pm_deg"])
    notes.append(f"least phase margin at {least[0]}")
    return [("pm_least_deg", least[1])] + figures, notes


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("directory")
    parser.add_argument("--celec", nargs="+", required=True)
    parser.add_argument("--relec", nargs="+", required=True)
    parser.add_argument("--cbody", nargs="+", required=True)
    args = parser.parse_args(argv)

    def figures():
        result, notes = measure_grid(args.directory, args.celec, args.relec, args.cbody)
        for note in notes:
            print(note, file=sys.stderr)
        return result

    return run(figures)


if __name__ == "__main__":
    sys.exit(main())

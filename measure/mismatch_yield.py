#!/usr/bin/env python3
"""Pass or fail of one mismatch sample on phase margin and settling."""

import argparse
import os
import sys

import loop_gain
import step
from wrdata import run

LOADS = ("60p", "90p", "120p", "150p")
SETTLE_STEP = 0.1


def measure_sample(directory, pm_min_deg, settle_max_ns):
    margins = []
    for load in LOADS:
        result = loop_gain.measure_file(os.path.join(directory, f"loop_{load}.txt"))
        for note in result["notes"]:
            print(f"{load}: {note}", file=sys.stderr)
        margins.append(result["pm_deg"])
    figures = dict(step.measure_file(os.path.join(directory, "step.txt"), SETTLE_STEP))

    pm_min = min(margins)
    settle = figures["settle_ns"]
    passed = pm_min >= pm_min_deg and settle <= settle_max_ns
    return [("pass", int(passed)), ("pm_min_deg", pm_min), ("settle_ns", settle)]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("directory")
    parser.add_argument("--pm-min", type=float, required=True, metavar="DEG")
    parser.add_argument("--settle-max-ns", type=float, required=True, metavar="NS")
    args = parser.parse_args(argv)
    return run(lambda: measure_sample(args.directory, args.pm_min, args.settle_max_ns))


if __name__ == "__main__":
    sys.exit(main())

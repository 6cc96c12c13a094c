#!/usr/bin/env python3
"""Statistics of one printed figure over the mismatch samples of a signoff sim run."""

import argparse
import os
import sys

import numpy as np

from showlog import printed_figures, read_lines
from wrdata import MeasureError, run


def read_figures(path):
    """Every 'name = number' line of a run or post log, as a dict (showlog.printed_figures)."""
    lines = read_lines(path)
    try:
        return printed_figures(lines)
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}")


def sample_logs(folder, bench, corner, samples, log="run.log"):
    """Paths of the logs of samples 1 to samples, which must all exist, and no more."""
    runs = os.path.join(folder, "spec", bench)
    prefix = f"{corner}_sample_"
    try:
        found = sorted(name for name in os.listdir(runs) if name.startswith(prefix))
    except FileNotFoundError:
        raise MeasureError(f"{runs}: folder not found")
    expected = [f"{prefix}{number}" for number in range(1, samples + 1)]
    if sorted(found) != sorted(expected):
        extra = sorted(set(found) - set(expected))
        missing = sorted(set(expected) - set(found), key=lambda name: int(name[len(prefix):]))
        raise MeasureError(f"{runs}: expected samples 1 to {samples} of {corner}, "
                           f"missing {missing[:3]}, extra {extra[:3]}")
    return [os.path.join(runs, name, log) for name in expected]


def collect(paths, name, scale=1.0):
    values = []
    for path in paths:
        figures = read_figures(path)
        if name not in figures:
            raise MeasureError(f"{path}: {name} not printed")
        values.append(scale * figures[name])
    return np.array(values)


def summary(values, limit=None):
    """Mean, sample sigma, least and largest, the largest magnitude, and how many lie within
    plus or minus limit."""
    values = np.asarray(values, dtype=float)
    if len(values) < 2:
        raise MeasureError(f"{len(values)} samples, need at least 2")
    result = {
        "count": len(values),
        "mean": float(np.mean(values)),
        "sigma": float(np.std(values, ddof=1)),
        "least": float(np.min(values)),
        "largest": float(np.max(values)),
        "worst": float(np.max(np.abs(values))),
    }
    if limit is not None:
        result["within"] = int(np.count_nonzero(np.abs(values) <= limit))
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="the --out folder of the signoff sim run")
    parser.add_argument("--bench", required=True)
    parser.add_argument("--corner", required=True)
    parser.add_argument("--samples", type=int, required=True)
    parser.add_argument("--figure", required=True)
    parser.add_argument("--scale", type=float, default=1.0)
    parser.add_argument("--limit", type=float)
    parser.add_argument("--log", default="run.log", help="the log in each sample's folder")
    args = parser.parse_args(argv)

    def figures():
        paths = sample_logs(args.folder, args.bench, args.corner, args.samples, args.log)
        result = summary(collect(paths, args.figure, args.scale), args.limit)
        return [(name, value) for name, value in result.items()]

    return run(figures)


if __name__ == "__main__":
    sys.exit(main())

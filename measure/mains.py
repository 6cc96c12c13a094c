#!/usr/bin/env python3
"""Mains residue, RLD swing and clipping level from a ladder of wrdata mains transients."""

import argparse
import math
import os
import sys

import numpy as np

from wrdata import MeasureError, read_table, run

# columns of each record
TIME, SUPPLY, BODY, RLD, PASSIVE = range(5)

# A record whose residue differs between whole periods by more than this share of its own
# value is still settling.
SETTLED_SHARE = 0.02
CLIP_DB = 1.0


def fundamental(time, values, frequency):
    """Peak amplitude of the component of values at frequency, projected over the samples given,
    which must span whole periods."""
    span = time[-1] - time[0]
    angle = 2 * np.pi * frequency * time
    cosine = np.trapezoid(values * np.cos(angle), time) * 2 / span
    sine = np.trapezoid(values * np.sin(angle), time) * 2 / span
    return float(math.hypot(cosine, sine))


def measure_record(table, frequency, periods, settle):
    """Figures of one transient over its last whole periods, as a dict."""
    time = table[:, TIME]
    period = 1 / frequency
    end = time[-1]
    start = end - periods * period
    step = float(np.median(np.diff(time)))
    if start < settle - step / 2:
        raise MeasureError(
            f"record ends at {end * 1e3:.4g} ms, short of {settle * 1e3:.4g} ms of settling "
            f"and {periods} periods")
    window = time >= start - step / 2
    if np.count_nonzero(window) < 20 * periods:
        raise MeasureError(f"only {np.count_nonzero(window)} samples in {periods} periods")

    # each period on its own, to see that the record has settled
    residues = {BODY: [], PASSIVE: []}
    for number in range(periods):
        low = start + number * period
        inside = (time >= low - step / 2) & (time <= low + period + step / 2)
        for column in residues:
            residues[column].append(fundamental(time[inside], table[inside, column], frequency))
    for column, name in ((BODY, "driven body"), (PASSIVE, "passive body")):
        spread = max(residues[column]) - min(residues[column])
        if spread > SETTLED_SHARE * max(residues[column]):
            raise MeasureError(
                f"{name} residue moves by {spread * 1e3:.3g} mV between periods, not settled")

    body = fundamental(time[window], table[window, BODY], frequency)
    passive = fundamental(time[window], table[window, PASSIVE], frequency)
    if body <= 0 or passive <= 0:
        raise MeasureError("a body carries no mains residue")

    supply = float(np.mean(table[window, SUPPLY]))
    rld = table[window, RLD]
    slope = np.abs(np.diff(rld) / np.diff(time[window]))
    return {
        "body_residue_mv": body * 1e3,
        "passive_residue_mv": passive * 1e3,
        "rejection_db": 20 * math.log10(passive / body),
        "rld_high_v": float(np.max(rld)),
        "rld_low_v": float(np.min(rld)),
        "rld_peak_mv": float(np.max(np.abs(rld - supply / 2))) * 1e3,
        "rail_margin_mv": float(min(supply - np.max(rld), np.min(rld))) * 1e3,
        "slope_v_per_us": float(np.max(slope)) * 1e-6,
    }


def find_clipping(peaks, rejections):
    """Mains peak at which the rejection has fallen CLIP_DB below its value at the first rung,
    interpolated between rungs, and the index of the first rung past it."""
    if len(peaks) < 2 or any(b <= a for a, b in zip(peaks, peaks[1:])):
        raise MeasureError("the ladder needs two or more rising mains levels")
    loss = [rejections[0] - value for value in rejections]
    for rung in range(1, len(peaks)):
        if loss[rung] > CLIP_DB:
            fraction = (CLIP_DB - loss[rung - 1]) / (loss[rung] - loss[rung - 1])
            return peaks[rung - 1] + fraction * (peaks[rung] - peaks[rung - 1]), rung
    raise MeasureError(
        f"rejection stays within {CLIP_DB:g} dB of its first rung up to {peaks[-1]:g} V, "
        "no clipping in the ladder")


def label(peak):
    text = f"{peak:g}"
    if not text.replace(".", "", 1).isdigit():
        raise MeasureError(f"mains level {peak!r} is not a plain positive number")
    return text.replace(".", "p")


def measure_ladder(directory, peaks, frequency, periods, settle):
    figures = []
    rejections = []
    for peak in peaks:
        path = os.path.join(directory, f"mains_{label(peak)}v.txt")
        table = read_table(path, 5)
        try:
            result = measure_record(table, frequency, periods, settle)
        except MeasureError as error:
            raise MeasureError(f"{path}: {error}")
        rejections.append(result["rejection_db"])
        tag = label(peak)
        if peak == peaks[0]:
            figures += [(name, value) for name, value in result.items()]
        figures += [(f"rejection_{tag}v_db", result["rejection_db"]),
                    (f"rld_peak_{tag}v_mv", result["rld_peak_mv"]),
                    (f"rail_margin_{tag}v_mv", result["rail_margin_mv"])]
    clip, _ = find_clipping(peaks, rejections)
    figures.append(("clip_peak_v", clip))
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("directory")
    parser.add_argument("--peaks", type=float, nargs="+", required=True, metavar="V",
                        help="mains peak of each rung, the reference rung first")
    parser.add_argument("--frequency", type=float, default=50.0)
    parser.add_argument("--periods", type=int, default=3)
    parser.add_argument("--settle", type=float, required=True, metavar="S")
    args = parser.parse_args(argv)
    return run(lambda: measure_ladder(args.directory, args.peaks, args.frequency,
                                      args.periods, args.settle))


if __name__ == "__main__":
    sys.exit(main())

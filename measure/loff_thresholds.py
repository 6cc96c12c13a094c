#!/usr/bin/env python3
"""Trip points and hysteresis of the lead-off flag from a slow sweep of SUM about VMID."""

import argparse
import sys

import numpy as np

from wrdata import MeasureError, measure_table, run

# LOFF's edges in the order the sweep meets them: up through the upper threshold and back,
# then down through the lower threshold and back
EVENTS = ["upper_rising", "upper_falling", "lower_falling", "lower_rising"]


def crossings(time, supply, sweep, flag):
    """LOFF's crossings of half the supply as (name, time, SUM - VMID), in time order."""
    level = np.asarray(flag, dtype=float) - np.asarray(supply, dtype=float) / 2
    high = level > 0
    found = []
    for j in np.flatnonzero(high[1:] != high[:-1]):
        fraction = level[j] / (level[j] - level[j + 1])
        at = time[j] + fraction * (time[j + 1] - time[j])
        offset = sweep[j] + fraction * (sweep[j + 1] - sweep[j])
        rising = bool(high[j + 1])
        if offset > 0:
            name = "upper_rising" if rising else "upper_falling"
        else:
            name = "lower_falling" if rising else "lower_rising"
        found.append((name, float(at), float(offset)))
    return found


def measure_sweep(time, supply, total, middle, flag):
    """Return the trip points relative to VMID in volts, keyed by EVENTS, from one record."""
    time = np.asarray(time, dtype=float)
    sweep = np.asarray(total, dtype=float) - np.asarray(middle, dtype=float)
    if np.asarray(flag)[0] > np.asarray(supply)[0] / 2:
        raise MeasureError("LOFF is high at the start of the sweep, with SUM at VMID")
    found = crossings(time, supply, sweep, flag)
    names = [name for name, _, _ in found]
    if names != EVENTS:
        listed = ", ".join(f"{name} at {1e3 * at:.3f} ms" for name, at, _ in found) or "none"
        raise MeasureError(f"LOFF's edges are {listed}; expected one each of {', '.join(EVENTS)}")
    trips = {name: offset for name, _, offset in found}

    # A comparator with hysteresis releases nearer VMID than it trips. A loop the other way
    # round is no hysteresis, and its trip points would give a window that no flag has.
    if trips["upper_falling"] > trips["upper_rising"] or (
            trips["lower_rising"] < trips["lower_falling"]):
        listed = ", ".join(f"{name} {1e3 * trips[name]:+.2f} mV" for name in EVENTS)
        raise MeasureError(f"the hysteresis loop runs backwards ({listed}): a threshold "
                           "releases farther from VMID than it trips")
    return trips


def figures_of(trips):
    upper = trips["upper_rising"] - trips["upper_falling"]
    lower = trips["lower_rising"] - trips["lower_falling"]
    result = [(f"{name}_mv", 1e3 * trips[name]) for name in EVENTS]
    result.append(("hysteresis_mv", 1e3 * min(upper, lower)))
    result.append(("window_mv", 1e3 * min(trips["upper_rising"], -trips["lower_falling"])))
    return result


def measure_file(path):
    return measure_table(path, 5, measure_sweep)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("file", help="wrdata table of v(vdd), v(sum), v(vmid) and v(loff)")
    args = parser.parse_args(argv)
    return run(lambda: figures_of(measure_file(args.file)))


if __name__ == "__main__":
    sys.exit(main())

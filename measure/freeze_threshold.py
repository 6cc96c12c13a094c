#!/usr/bin/env python3
"""Where the anti-windup opens Cf's switch, from a DC sweep of SUM about VMID."""

import argparse
import sys

import numpy as np

from wrdata import MeasureError, measure_table, run

# The switch counts as open below this share of its conductance with SUM at VMID.
OPEN_SHARE = 0.01


def edge(offset, conductance, limit, side):
    """First crossing of limit going outwards from VMID on one side (+1 or -1), in volts."""
    order = np.argsort(side * offset)
    outward = side * offset[order]
    level = conductance[order]
    keep = outward >= 0
    outward, level = outward[keep], level[keep]
    below = np.flatnonzero(level < limit)
    name = "above" if side > 0 else "below"
    if len(below) == 0:
        raise MeasureError(f"the switch never opens {name} VMID, out to "
                           f"{1e3 * outward[-1]:.1f} mV")
    j = below[0]
    if j == 0:
        raise MeasureError(f"the switch is already open at VMID on the side {name} it")
    if np.any(level[j:] >= limit):
        again = outward[j + int(np.argmax(level[j:] >= limit))]
        raise MeasureError(f"the switch closes again {1e3 * again:.1f} mV {name} VMID")
    fraction = (level[j - 1] - limit) / (level[j - 1] - level[j])
    return side * (outward[j - 1] + fraction * (outward[j] - outward[j - 1]))


def measure_sweep(total, middle, held, current):
    offset = np.asarray(total, dtype=float) - np.asarray(middle, dtype=float)
    across = np.asarray(total, dtype=float) - np.asarray(held, dtype=float)
    if np.any(np.abs(across) < 1e-3):
        raise MeasureError("CF is held within 1 mV of SUM, too little to read a conductance")
    if offset.min() > -0.05 or offset.max() < 0.05:
        raise MeasureError(f"the sweep covers only {1e3 * offset.min():+.1f} to "
                           f"{1e3 * offset.max():+.1f} mV about VMID")
    conductance = np.asarray(current, dtype=float) / across
    order = np.argsort(offset)
    closed = float(np.interp(0.0, offset[order], conductance[order]))
    if closed <= 0:
        raise MeasureError(f"the switch conducts {closed:.3g} S with SUM at VMID")
    limit = OPEN_SHARE * closed
    upper = edge(offset, conductance, limit, +1)
    lower = edge(offset, conductance, limit, -1)
    return closed, upper, lower


def figures_of(closed, upper, lower):
    # open_mv is printed once for each side, so that each is held to the row's limits
    return [("closed_us", 1e6 * closed), ("upper_mv", 1e3 * upper), ("lower_mv", 1e3 * lower),
            ("open_mv", 1e3 * upper), ("open_mv", -1e3 * lower)]


def measure_file(path):
    return measure_table(path, 4, measure_sweep)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("file", help="wrdata table of SUM with v(vmid), v(cf) and i(vprobe)")
    args = parser.parse_args(argv)
    return run(lambda: figures_of(*measure_file(args.file)))


if __name__ == "__main__":
    sys.exit(main())

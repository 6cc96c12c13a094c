#!/usr/bin/env python3
"""Least VDS - VDSAT over every MOSFET of one instance, from `show m : vds vgs vdsat` tables in a run log."""

import argparse
import sys

from showlog import read_lines, show_tables
from wrdata import MeasureError, run


DUMMY_V = 1e-3


def device_margins(table, instance):
    """(margin in volts, device) for every MOSFET under the instance, magnitudes throughout,
    and the count of dummies left out."""
    prefix = f"m.{instance.lower()}."
    margins = []
    dummies = 0
    for device, values in table.items():
        if not device.startswith(prefix):
            continue
        if "vds" not in values or "vdsat" not in values or "vgs" not in values:
            raise MeasureError(f"{device}: no vds, vgs or vdsat in the table")

        # A drawn dummy has gate, drain and source on one rail, so it has no margin to keep.
        if abs(values["vds"]) < DUMMY_V and abs(values["vgs"]) < DUMMY_V:
            dummies += 1
            continue
        margins.append((abs(values["vds"]) - abs(values["vdsat"]), device))
    return margins, dummies


def measure_log(path, instance, points):
    try:
        tables = show_tables(read_lines(path))
        if len(tables) != points:
            raise MeasureError(f"{len(tables)} show tables, expected {points}")
        worst = []
        for label, table in tables:
            margins, dummies = device_margins(table, instance)
            if not margins:
                raise MeasureError(f"table {label!r} lists no MOSFET under {instance}")
            margin, device = min(margins)
            print(f"{label}: least margin {margin * 1e3:.1f} mV in {device}, "
                  f"{dummies} shorted dummies left out", file=sys.stderr)
            worst.append((margin, device, label))
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}")

    margin, device, label = min(worst)
    print(f"worst device: {device}, {label}", file=sys.stderr)
    return [("saturation_margin_mv", margin * 1e3)]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("log")
    parser.add_argument("--instance", required=True, help="instance name of the cell, e.g. xdut")
    parser.add_argument("--points", type=int, required=True,
                        help="number of operating points, one table each")
    args = parser.parse_args(argv)
    return run(lambda: measure_log(args.log, args.instance, args.points))


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
"""IFPC zero and output pole from the operating point figures and capacitor table of a run log."""

import argparse
import math
import sys

from showlog import printed_figures, read_lines, show_tables
from wrdata import MeasureError, run

NEEDED = ("k", "gm1_us", "gm13_us", "gm_forward_us", "cload_pf")


def compensation_capacitance(tables, prefix):
    """Sum of every capacitor whose name starts with prefix, in the log's one table."""
    if len(tables) != 1:
        raise MeasureError(f"{len(tables)} show tables, expected 1")
    label, table = tables[0]
    units = [values for device, values in table.items() if device.startswith(prefix.lower())]
    if not units:
        raise MeasureError(f"no capacitor named {prefix}* in table {label!r}")
    if any("capacitance" not in values for values in units):
        raise MeasureError(f"a {prefix}* capacitor has no capacitance in the table")
    return sum(values["capacitance"] for values in units)


def measure_log(path, prefix):
    try:
        lines = read_lines(path)
        figures = printed_figures(lines)
        missing = [name for name in NEEDED if name not in figures]
        if missing:
            raise MeasureError(f"not printed: {', '.join(missing)}")
        cc = compensation_capacitance(show_tables(lines), prefix)
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}")

    k = figures["k"]
    gm1 = figures["gm1_us"] * 1e-6
    gm13 = figures["gm13_us"] * 1e-6
    gm_forward = figures["gm_forward_us"] * 1e-6
    cload = figures["cload_pf"] * 1e-12
    gm_first = (1 + k) * gm1
    if gm_forward <= gm_first:
        raise MeasureError(
            f"{path}: gmf of {gm_forward * 1e6:.4g} uS is not above Gm1 of {gm_first * 1e6:.4g} uS, "
            "so the zero is not in the left half plane")

    z1 = gm_first * gm13 / ((gm_forward - gm_first) * cc) / (2 * math.pi)
    p1 = gm13 / cload / (2 * math.pi)
    return [("z1_mhz", z1 / 1e6), ("p1_mhz", p1 / 1e6), ("cc_pf", cc * 1e12),
            ("gmf_over_gm1", gm_forward / gm_first)]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("log")
    parser.add_argument("--cc", required=True, metavar="PREFIX",
                        help="name prefix of the Cc capacitors, e.g. c.xdut.x2.xcc")
    args = parser.parse_args(argv)
    return run(lambda: measure_log(args.log, args.cc))


if __name__ == "__main__":
    sys.exit(main())

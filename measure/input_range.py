#!/usr/bin/env python3
"""Upper input limit of the follower from a ladder of core currents and loop gains."""

import argparse
import os
import sys

import loop_gain
from wrdata import MeasureError, read_table, run

FALL = 0.1


def read_ladder(directory):
    """Input levels and core supply currents, one a rung, the first at VDD/2."""
    table = read_table(os.path.join(directory, "ladder.txt"), 2, min_rows=2)
    return table[:, 0], table[:, 1]


def unity_gain_hz(directory, rung):
    """Unity-gain frequency of one rung's loop gain, 0 where it never reaches 0 dB."""
    path = os.path.join(directory, f"loop_{rung}.txt")
    table = read_table(path, 3)
    loop = table[:, 1] + 1j * table[:, 2]
    if abs(loop[0]) < 1:
        return 0.0
    try:
        return loop_gain.measure_loop(table[:, 0], loop)["ugf_hz"]
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}")


def crossing(level_before, ratio_before, level, ratio):
    """Input level where a ratio falls through 1 - FALL, linear between two rungs."""
    threshold = 1 - FALL
    return level_before + (ratio_before - threshold) / (ratio_before - ratio) * (level - level_before)


def measure_ladder(directory, step_top):
    levels, currents = read_ladder(directory)
    current_mid = currents[0]
    ugf_mid = unity_gain_hz(directory, 0)
    if current_mid <= 0:
        raise MeasureError(f"core current at VDD/2 is {current_mid:g} A, not positive")
    if ugf_mid <= 0:
        raise MeasureError("loop gain at VDD/2 never reaches 0 dB")

    # walk up until either figure has fallen; nothing above can lower the limit
    before = (levels[0], 1.0, 1.0)
    upper = None
    for rung in range(1, len(levels)):
        level = levels[rung]
        current_ratio = currents[rung] / current_mid
        ugf_ratio = unity_gain_hz(directory, rung) / ugf_mid
        limits = []
        if current_ratio < 1 - FALL:
            limits.append((crossing(before[0], before[1], level, current_ratio), "core current"))
        if ugf_ratio < 1 - FALL:
            limits.append((crossing(before[0], before[2], level, ugf_ratio), "unity-gain frequency"))
        if limits:
            upper, cause = min(limits)
            break
        before = (level, current_ratio, ugf_ratio)

    if upper is None:
        raise MeasureError(
            f"neither the core current nor the unity-gain frequency fell {FALL:.0%} "
            f"up to {levels[-1]:.3f} V")
    print(f"upper limit set by the {cause}", file=sys.stderr)
    top = levels[0] + step_top
    return [("upper_v", float(upper)), ("headroom_mv", float((upper - top) * 1e3)),
            ("idd_mid_ua", float(current_mid * 1e6)), ("ugf_mid_mhz", float(ugf_mid / 1e6))]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("directory")
    parser.add_argument("--step-top", type=float, required=True, metavar="V",
                        help="top of the follower step above VDD/2")
    args = parser.parse_args(argv)
    return run(lambda: measure_ladder(args.directory, args.step_top))


if __name__ == "__main__":
    sys.exit(main())

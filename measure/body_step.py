#!/usr/bin/env python3
"""Body's recovery from a charge step: jump, overshoot past its starting level, ring and settling."""

import argparse
import sys

import numpy as np

from wrdata import MeasureError, read_table, run

BEFORE = 100e-6
LEAST_JUMP = 0.3


def measure_step(time, body, at, step, band, least_run):
    """Figures of one body trace with a step at time at, expected to move the body by about step.
    A run that ends less than least_run after the step is refused, because it can stop while
    the body passes through the band and read early.

    Returns jump (V, signed), overshoot and ring (fractions of the jump) and settling time (s).
    The ring is the largest swing back in the jump's direction after the overshoot's peak.
    """
    time = np.asarray(time, dtype=float)
    body = np.asarray(body, dtype=float)
    if step == 0:
        raise MeasureError("expected step is zero")

    # level before the step
    after = time > at
    if not np.any(after):
        raise MeasureError("record ends before the step")
    if time[-1] - at < least_run:
        raise MeasureError(f"the run ends {(time[-1] - at) * 1e6:.1f} us after the step, "
                           f"short of {least_run * 1e6:g} us")
    before = (time >= at - BEFORE) & (time < at)
    if np.count_nonzero(before) < 10:
        raise MeasureError(f"fewer than 10 samples in the {BEFORE * 1e6:g} us before the step")
    level = float(np.mean(body[before]))
    deviation = body[after] - level
    moment = time[after]

    # jump, in the direction of the step
    peak = int(np.argmax(np.abs(deviation)))
    jump = float(deviation[peak])
    if np.sign(jump) != np.sign(step):
        raise MeasureError(f"body moved {jump * 1e3:.3g} mV, against the step")
    if abs(jump) < LEAST_JUMP * abs(step):
        raise MeasureError(f"body moved {jump * 1e3:.3g} mV, under {LEAST_JUMP:g} of the "
                           f"expected {step * 1e3:g} mV")

    # overshoot past the starting level, after the jump
    opposite = -np.sign(jump) * deviation[peak:]
    overshoot = max(0.0, float(np.max(opposite))) / abs(jump)
    ring = 0.0
    if overshoot > 0:
        back = -opposite[int(np.argmax(opposite)):]
        ring = max(0.0, float(np.max(back))) / abs(jump)

    # settling into the band, held to the end of the run
    outside = np.flatnonzero(np.abs(deviation) > band * abs(jump))
    last = outside[-1]
    if last == len(deviation) - 1:
        raise MeasureError(f"body still outside {band:g} of the jump at the end of the run")
    bound = np.sign(deviation[last]) * band * abs(jump)
    fraction = (bound - deviation[last]) / (deviation[last + 1] - deviation[last])
    settled = moment[last] + fraction * (moment[last + 1] - moment[last])
    return jump, overshoot, ring, float(settled - at)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("file", help="wrdata table of time and the body's voltage")
    parser.add_argument("--at", type=float, required=True, help="time of the step, s")
    parser.add_argument("--step", type=float, required=True,
                        help="expected jump of the body, V, signed")
    parser.add_argument("--band", type=float, default=0.05,
                        help="settling band as a fraction of the jump")
    parser.add_argument("--least-run-us", type=float, required=True,
                        help="the least time that the run must go on after the step")
    args = parser.parse_args(argv)

    def figures():
        table = read_table(args.file, 2)
        try:
            jump, overshoot, ring, settle = measure_step(table[:, 0], table[:, 1], args.at,
                                                         args.step, args.band,
                                                         args.least_run_us * 1e-6)
        except MeasureError as error:
            raise MeasureError(f"{args.file}: {error}")
        return [("jump_mv", jump * 1e3), ("overshoot_pct", overshoot * 100),
                ("ring_pct", ring * 100), ("settle_us", settle * 1e6)]

    return run(figures)


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
"""Settling time and slew rate of a follower from a wrdata transient table."""

import argparse
import sys

import numpy as np

from wrdata import MeasureError, read_table, run

KIND_WINDOW = 0.2
MOVE_TOLERANCE = 0.01
SETTLE_BAND = 0.01
QUIET_SHARE = 0.01
QUIET_WINDOW = 1e-6
SETTLE_TOLERANCE = 0.01
TAIL_RATIO_MAX = 0.9


def find_edges(time, source):
    """Return (start, end) sample indices of every monotonic run of the input between plateaus."""
    span = np.max(source) - np.min(source)
    if span == 0:
        return []
    difference = np.diff(source)
    direction = np.where(np.abs(difference) > 1e-6 * span, np.sign(difference), 0)

    edges = []
    i = 0
    while i < len(direction):
        if direction[i] == 0:
            i += 1
            continue
        start = i
        while i < len(direction) and direction[i] == direction[start]:
            i += 1
        edges.append((start, i))
    return edges


def _crossing(time, values, level, first, last, rising):
    """First time in samples first..last where values reaches level going the given way."""
    segment = values[first:last + 1] - level
    reached = segment >= 0 if rising else segment <= 0
    hits = np.flatnonzero(reached)
    if len(hits) == 0:
        return None
    j = first + hits[0]
    if j == first:
        return float(time[j])
    fraction = (level - values[j - 1]) / (values[j] - values[j - 1])
    return float(time[j - 1] + fraction * (time[j] - time[j - 1]))


def _at(time, values, moment):
    return float(np.interp(moment, time, values))


def remaining_tail(time, output, last):
    """Rest of a geometric decay after sample last, from three points over the quiet window,
    or None where the last window does not decay steadily."""
    moments = [time[last] - QUIET_WINDOW, time[last] - QUIET_WINDOW / 2, time[last]]
    first, middle, end = (_at(time[:last + 1], output[:last + 1], moment) for moment in moments)
    earlier = middle - first
    later = end - middle
    if earlier == 0 or later * earlier <= 0:
        return None
    ratio = later / earlier
    if ratio >= TAIL_RATIO_MAX:
        return None
    return later * ratio / (1 - ratio)


def measure_edge(time, source, output, start, end, segment_end):
    """Settling time and slew of one edge, against the output's value at segment_end plus any
    steadily decaying rest of its tail."""
    step = source[end] - source[start]
    size = abs(step)
    rising = step > 0
    label = f"{'rising' if rising else 'falling'} {size:.3g} V edge at {time[start] * 1e6:.4g} us"
    if segment_end <= end:
        raise MeasureError(f"{label}: no samples after the edge")

    # one sample before the edge, for the same reason as the segment's end
    before = output[max(start - 1, 0)]
    final = output[segment_end]
    move = final - before
    if abs(move - step) > MOVE_TOLERANCE * size:
        raise MeasureError(
            f"{label}: output moved {move * 1e3:.2f} mV for an input step of {step * 1e3:.2f} mV")

    # A tail still running at the next edge shifts the final value and hides part of itself.
    # Where the last microsecond moves by more than 1% of the settling band, the rest of the
    # tail is extrapolated as a geometric decay and taken into the final value, and the record
    # is refused only where that rest could move the settling figure by more than its tolerance.
    quiet = QUIET_SHARE * SETTLE_BAND * size
    window_from = max(time[segment_end] - QUIET_WINDOW, time[end])
    window = output[(time >= window_from) & (np.arange(len(time)) <= segment_end)]
    drift = np.max(np.abs(window - final))
    span = time[segment_end] - window_from
    long_enough = time[segment_end] - time[end] >= QUIET_WINDOW
    rest = 0.0
    if drift > quiet:
        rest = remaining_tail(time, output, segment_end) if long_enough else None
        if rest is None:
            raise MeasureError(
                f"{label}: output still moving at the end of its segment "
                f"({drift * 1e6:.2f} uV over the last {span * 1e9:.0f} ns, "
                f"at most {quiet * 1e6:.2f} uV allowed, and no steady decay to extrapolate)")
        final += rest
    if not long_enough:
        raise MeasureError(
            f"{label}: segment ends {(time[segment_end] - time[end]) * 1e9:.0f} ns after the edge, "
            f"too short for the {QUIET_WINDOW * 1e9:.0f} ns quiet window")

    # input edge start, where it leaves its plateau by 1% of the step
    leave = source[start] + SETTLE_BAND * step
    edge_start = _crossing(time, source, leave, start, end, rising)

    # last excursion outside the settling band
    deviation = output[start:segment_end + 1] - final
    outside = np.flatnonzero(np.abs(deviation) > SETTLE_BAND * size)
    if len(outside) == 0:
        settled = time[start]
    else:
        j = outside[-1]
        bound = np.sign(deviation[j]) * SETTLE_BAND * size
        fraction = (bound - deviation[j]) / (deviation[j + 1] - deviation[j])
        settled = time[start + j] + fraction * (time[start + j + 1] - time[start + j])
    settle = max(0.0, settled - edge_start)

    # An error in the extrapolated rest as large as the rest itself moves the band's last
    # crossing by the rest over the output's slope there.
    if rest != 0.0:
        slope = 0.0
        if len(outside) > 0:
            slope = abs(deviation[j + 1] - deviation[j]) / (time[start + j + 1] - time[start + j])
        shift = abs(rest) / slope if slope > 0 else np.inf
        if shift > SETTLE_TOLERANCE * max(settle, QUIET_WINDOW * 0.1):
            raise MeasureError(
                f"{label}: output still moving at the end of its segment "
                f"({abs(rest) * 1e6:.2f} uV of tail left, which could move the settling time "
                f"by {shift * 1e9:.1f} ns)")

    # 20% to 80% of the output's own move
    t20 = _crossing(time, output, before + 0.2 * move, start, segment_end, rising)
    t80 = _crossing(time, output, before + 0.8 * move, start, segment_end, rising)
    if t20 is None or t80 is None or t80 <= t20:
        raise MeasureError(f"{label}: no clean 20% to 80% transition")
    slew = 0.6 * abs(move) / (t80 - t20)

    return {"rising": rising, "settle_s": float(settle), "slew_v_per_s": float(slew)}


def measure_steps(time, source, output, settle_step=None, slew_step=None):
    """Measure every edge of the asked kinds and return the figures as (name, value) pairs."""
    time = np.asarray(time, dtype=float)
    source = np.asarray(source, dtype=float)
    output = np.asarray(output, dtype=float)
    kinds = [(name, size) for name, size in (("settle", settle_step), ("slew", slew_step))
             if size is not None]
    if not kinds:
        raise MeasureError("no edge kind asked for")
    for name, size in kinds:
        if not size > 0:
            raise MeasureError(f"--{name} step must be positive")

    edges = find_edges(time, source)
    results = {name: {True: [], False: []} for name, _ in kinds}
    for k, (start, end) in enumerate(edges):
        size = abs(source[end] - source[start])
        # The output can already feel the next edge at its first sample, through the
        # coupling of the drawn core, and ngspice's last time point can carry a small step,
        # so a segment ends one sample before the next edge or the end of the record.
        segment_end = edges[k + 1][0] - 1 if k + 1 < len(edges) else len(time) - 2
        for name, nominal in kinds:
            if abs(size - nominal) <= KIND_WINDOW * nominal:
                edge = measure_edge(time, source, output, start, end, segment_end)
                results[name][edge["rising"]].append(edge)

    figures = []
    for name, nominal in kinds:
        for rising in (True, False):
            if not results[name][rising]:
                raise MeasureError(
                    f"no {'rising' if rising else 'falling'} edge of {nominal:g} V for {name}")
        if name == "settle":
            rise = max(edge["settle_s"] for edge in results[name][True]) * 1e9
            fall = max(edge["settle_s"] for edge in results[name][False]) * 1e9
            figures += [("settle_ns", max(rise, fall)),
                        ("settle_rise_ns", rise), ("settle_fall_ns", fall)]
        else:
            rise = min(edge["slew_v_per_s"] for edge in results[name][True]) / 1e6
            fall = min(edge["slew_v_per_s"] for edge in results[name][False]) / 1e6
            figures += [("slew_v_per_us", min(rise, fall)),
                        ("slew_rise_v_per_us", rise), ("slew_fall_v_per_us", fall)]
    return figures


def measure_file(path, settle_step=None, slew_step=None):
    table = read_table(path, 3)
    try:
        return measure_steps(table[:, 0], table[:, 1], table[:, 2], settle_step, slew_step)
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("file")
    parser.add_argument("--settle", type=float, metavar="STEP_V",
                        help="input step size of the settling edges")
    parser.add_argument("--slew", type=float, metavar="STEP_V",
                        help="input step size of the slew edges")
    args = parser.parse_args(argv)
    if args.settle is None and args.slew is None:
        parser.error("give --settle, --slew or both")
    return run(lambda: measure_file(args.file, args.settle, args.slew))


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
"""Supply current of the powered-down driver through a supply ramp, less the ramp's
displacement current, from two wrdata records of the same ramp at two rates."""

import argparse
import sys

import numpy as np

from wrdata import MeasureError, read_table, run

RAMP_END = 0.999
COLUMNS = 8


def rise_time(time, values, threshold):
    """Interpolated time at which values first rise through threshold, or None."""
    hits = np.flatnonzero((values[:-1] < threshold) & (values[1:] >= threshold))
    if len(hits) == 0:
        return None
    j = hits[0]
    fraction = (threshold - values[j]) / (values[j + 1] - values[j])
    return time[j] + fraction * (time[j + 1] - time[j])


def powered_down(path):
    """Return the record's time, supply, current, RLD, VBN, RLD's current into the body and
    the bias's own supply current up to PD's release, with the ramp's end and the final
    supply, checking that PD is held through the ramp."""
    table = read_table(path, COLUMNS)
    time, supply, current, pd, rld, vbn, output, bias = table.T
    final = supply[-1]
    if final <= 0:
        raise MeasureError(f"{path}: final supply is {final:g} V")
    if supply[0] > 0.01 * final:
        raise MeasureError(f"{path}: the supply starts at {supply[0]:g} V, not from zero")

    end = rise_time(time, supply, RAMP_END * final)
    if end is None:
        raise MeasureError(f"{path}: the supply never reaches its final value")
    ramp = time < end
    if np.any(np.diff(supply[ramp]) <= 0):
        raise MeasureError(f"{path}: the supply does not rise steadily through its ramp")

    # PD follows the supply until its release and ends low. The release counts from PD's first
    # step away from the supply, because its falling edge couples amperes into the supply.
    low = pd < supply - 0.01 * final
    if np.any(low & ramp):
        raise MeasureError(f"{path}: PD does not follow the supply through the ramp")
    if not np.any(low) or pd[-1] > final / 2:
        raise MeasureError(f"{path}: PD is never released")
    held = time < time[np.argmax(low)]

    return {"time": time[held], "supply": supply[held], "current": current[held],
            "rld": rld[held], "vbn": vbn[held], "output": output[held], "bias": bias[held],
            "end": end, "final": final}


def conduction(fast, slow, name="current"):
    """Conduction part of the named current through the ramp, taken at the fast record's
    supply levels, and that current in both records while the supply is held, where none is
    displacement."""
    if abs(slow["end"] / fast["end"] - 2) > 0.01:
        raise MeasureError(f"the slow ramp takes {slow['end'] / fast['end']:.3g} times as long "
                           "as the fast one, not 2")
    if abs(slow["final"] - fast["final"]) > 1e-3 * fast["final"]:
        raise MeasureError("the two records end at different supplies")

    fast_ramp = fast["time"] < fast["end"]
    slow_ramp = slow["time"] < slow["end"]
    levels = fast["supply"][fast_ramp]
    slow_current = np.interp(levels, slow["supply"][slow_ramp], slow[name][slow_ramp])
    ramp_current = 2 * slow_current - fast[name][fast_ramp]

    held = [record[name][record["time"] >= record["end"]] for record in (fast, slow)]
    if min(len(part) for part in held) == 0:
        raise MeasureError("a record has no point between the ramp's end and PD's release")
    levels = np.concatenate([levels, np.full(sum(len(part) for part in held), fast["final"])])
    return levels, np.concatenate([ramp_current, *held])


def measure_files(fast_path, slow_path):
    fast = powered_down(fast_path)
    slow = powered_down(slow_path)
    levels, current = conduction(fast, slow)
    peak = int(np.argmax(current))
    rld = max(np.max(fast["rld"]), np.max(slow["rld"]))
    vbn = max(np.max(fast["vbn"]), np.max(slow["vbn"]))
    total = np.max(fast["current"])

    # RLD's current into the cable and the patient on the 1 ms ramp, as the row's ramp has it,
    # displacement included, because the patient sees all of it
    output = np.max(np.abs(fast["output"]))

    # the bias's own branches, through its supply pin
    _, bias = conduction(fast, slow, "bias")
    return [("idd_ramp_na", current[peak] * 1e9), ("idd_ramp_vdd_v", levels[peak]),
            ("idd_total_na", total * 1e9), ("rld_peak_mv", rld * 1e3), ("vbn_peak_mv", vbn * 1e3),
            ("rld_ramp_na", output * 1e9), ("idd_bias_ramp_na", np.max(bias) * 1e9)]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("fast", help="record of the ramp")
    parser.add_argument("slow", help="record of the same ramp taking twice as long")
    args = parser.parse_args(argv)
    return run(lambda: measure_files(args.fast, args.slow))


if __name__ == "__main__":
    sys.exit(main())

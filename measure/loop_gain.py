#!/usr/bin/env python3
"""Loop gain, unity-gain frequency and phase margin from a wrdata .ac table."""

import argparse
import sys

import numpy as np

from wrdata import MeasureError, read_table, run


def measure_loop(frequency, loop, single=False):
    """Measure a complex loop gain sampled at increasing frequencies.

    Returns a dict with gain_db, ugf_hz, pm_deg, crossings (frequency, margin) and notes.
    With single, a loop gain that crosses 0 dB more than once is refused.
    """
    frequency = np.asarray(frequency, dtype=float)
    loop = np.asarray(loop, dtype=complex)
    if frequency[0] <= 0:
        raise MeasureError("first frequency is not positive")
    if np.any(loop == 0):
        raise MeasureError("loop gain is exactly zero at some frequency")

    magnitude_db = 20 * np.log10(np.abs(loop))
    phase_deg = np.degrees(np.unwrap(np.angle(loop)))

    # A negative or reactive loop gain at the first point means a sign slip in the
    # bench, and would turn the margin into nonsense, so refuse it.
    if abs(phase_deg[0]) > 45:
        raise MeasureError(
            f"phase at the first point is {phase_deg[0]:.1f} deg, not near 0 "
            "(loop gain must be positive real at DC)")
    if magnitude_db[0] <= 0:
        raise MeasureError(
            f"loop gain is {magnitude_db[0]:.2f} dB at the first point, below 0 dB")
    if magnitude_db[-1] >= 0:
        raise MeasureError(
            f"loop gain is still {magnitude_db[-1]:.2f} dB at the last point, no crossover")

    # every crossing of 0 dB, up or down
    above = magnitude_db > 0
    crossings = []
    for i in np.flatnonzero(above[:-1] != above[1:]):
        fraction = magnitude_db[i] / (magnitude_db[i] - magnitude_db[i + 1])
        log_f = np.log(frequency[i]) + fraction * (np.log(frequency[i + 1]) - np.log(frequency[i]))
        phase = phase_deg[i] + fraction * (phase_deg[i + 1] - phase_deg[i])
        crossings.append((float(np.exp(log_f)), float(180 + phase)))

    # A margin past 180 deg means that the phase passed +180 deg while the gain was above 0 dB,
    # which a loop broken where every path passes does not do. Its margin would be read modulo
    # 360 deg and could hide a loop that is short of margin, so refuse it.
    listing = ", ".join(f"{f / 1e6:.4g} MHz at {pm:.1f} deg" for f, pm in crossings)
    if any(not -180 <= pm <= 180 for _, pm in crossings):
        raise MeasureError(f"phase margin outside -180 to 180 deg ({listing}): the phase passed "
                           "+180 deg above 0 dB, so the loop is not broken where every path passes")

    notes = []
    if single and len(crossings) > 1:
        raise MeasureError(f"loop gain crosses 0 dB {len(crossings)} times ({listing}), "
                           "expected one crossing")
    if len(crossings) > 1:
        notes.append(f"loop gain crosses 0 dB {len(crossings)} times ({listing}); "
                     "reporting the lowest margin and the highest crossing")
    return {
        "gain_db": float(magnitude_db[0]),
        "ugf_hz": max(f for f, _ in crossings),
        "pm_deg": min(pm for _, pm in crossings),
        "crossings": crossings,
        "notes": notes,
    }


def combine_injections(voltage, current):
    """Loop gain from a voltage and a current injection at the same break.

    Each alone is off by the ratio of the impedances on either side of the break, and
    1/(1 + T) = 1/(1 + Tv) + 1/(1 + Ti) cancels it (Middlebrook's double injection).
    """
    voltage = np.asarray(voltage, dtype=complex)
    current = np.asarray(current, dtype=complex)
    denominator = voltage + current + 2
    if np.any(np.abs(denominator) < 1e-12 * (1 + np.abs(voltage) + np.abs(current))):
        raise MeasureError("voltage and current injections cancel, no loop gain")
    return (voltage * current - 1) / denominator


def check_positive_at_dc(path, loop):
    """Refuse an injection record that is not positive real at its first point.

    The combined loop gain can come out positive from a record whose sign is flipped, with a
    margin far from the true one, so each record is held to the sign on its own.
    """
    phase = np.degrees(np.angle(loop[0]))
    if abs(phase) > 45:
        raise MeasureError(
            f"{path}: phase at the first point is {phase:.1f} deg, not near 0 "
            "(an injection record must be positive real at DC on its own)")


def measure_file(path, current=None, single=False):
    table = read_table(path, 3)
    loop = table[:, 1] + 1j * table[:, 2]
    where = path
    if current is not None:
        other = read_table(current, 3)
        if other.shape != table.shape or not np.allclose(other[:, 0], table[:, 0], rtol=1e-9):
            raise MeasureError(f"{path} and {current}: frequencies differ")
        injected = other[:, 1] + 1j * other[:, 2]
        check_positive_at_dc(path, loop)
        check_positive_at_dc(current, injected)
        loop = combine_injections(loop, injected)
        where = f"{path} with {current}"
    try:
        return measure_loop(table[:, 0], loop, single)
    except MeasureError as error:
        raise MeasureError(f"{where}: {error}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("file", help="loop gain, or the voltage injection's with --current")
    parser.add_argument("--current", help="the current injection's loop gain at the same break")
    parser.add_argument("--single", action="store_true",
                        help="refuse a loop gain that crosses 0 dB more than once")
    args = parser.parse_args(argv)

    def figures():
        result = measure_file(args.file, args.current, args.single)
        for note in result["notes"]:
            print(note, file=sys.stderr)
        return [("gain_db", result["gain_db"]),
                ("ugf_mhz", result["ugf_hz"] / 1e6),
                ("pm_deg", result["pm_deg"])]

    return run(figures)


if __name__ == "__main__":
    sys.exit(main())

"""Strict reader for ngspice wrdata tables written with wr_singlescale and wr_vecnames."""

import math
import sys

import numpy as np


class MeasureError(Exception):
    pass


def measure_table(path, columns, measure):
    """measure(*columns) of the table in path, with the path on any MeasureError."""
    table = read_table(path, columns)
    try:
        return measure(*table.T)
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}")


def read_table(path, columns, min_rows=10):
    """Return the table in path as a (rows, columns) array, or raise MeasureError."""
    try:
        with open(path, encoding="ascii") as handle:
            text = handle.read()
    except FileNotFoundError:
        raise MeasureError(f"{path}: file not found")
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: cannot read ({error})")

    # ngspice ends every row with a newline, so a file without one was cut short
    if not text.endswith("\n"):
        raise MeasureError(f"{path}: last line has no newline, file truncated")
    lines = text[:-1].split("\n")

    # leading comments, then the header
    index = 0
    while index < len(lines) and lines[index].lstrip().startswith("#"):
        index += 1
    if index == len(lines):
        raise MeasureError(f"{path}: no header line")
    header = lines[index].split()
    if not header or _is_number(header[0]):
        raise MeasureError(f"{path}: line {index + 1}: expected a header of vector names")

    rows = []
    for number, line in enumerate(lines[index + 1:], start=index + 2):
        fields = line.split()
        if len(fields) != columns:
            raise MeasureError(
                f"{path}: line {number}: {len(fields)} columns, expected {columns}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}: line {number}: not a number in {line.strip()!r}")
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}: line {number}: value not finite")
        rows.append(values)

    if len(rows) < min_rows:
        raise MeasureError(f"{path}: {len(rows)} rows, need at least {min_rows}")
    table = np.array(rows, dtype=float)
    if np.any(np.diff(table[:, 0]) <= 0):
        bad = int(np.argmax(np.diff(table[:, 0]) <= 0))
        raise MeasureError(f"{path}: scale does not increase after row {bad + 1}")
    return table


def _is_number(token):
    try:
        float(token)
    except ValueError:
        return False
    return True


def format_figures(figures):
    """Render (name, value) pairs as 'name = value' lines, refusing any non-finite value."""
    lines = []
    for name, value in figures:
        if not math.isfinite(value):
            raise MeasureError(f"{name} is not finite")
        if isinstance(value, (int, np.integer)):
            lines.append(f"{name} = {int(value)}")
        else:
            lines.append(f"{name} = {float(value):.6g}")
    return "\n".join(lines) + "\n"


def run(measure):
    """Call measure() for its figures, print them and return the exit status."""
    try:
        text = format_figures(measure())
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    sys.stdout.write(text)
    return 0

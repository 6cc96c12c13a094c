"""Strict reader for ngspice run logs: printed figures and `show` tables written with altshow."""

import math
import re

from wrdata import MeasureError

BEGIN = "show table begin"
END = "show table end"

# a print or echo line, or a meas line with its at= or from= to= fields
FIGURE = re.compile(
    r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)(?:\s+(?:at|from|to)=\s*\S+)*\s*$")
DEVICE = re.compile(r"^(\S+):$")
MODEL = re.compile(r"^\s+model\s+= \S+$")
PARAMETER = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s+(\S+)$")


def read_lines(path):
    try:
        with open(path, encoding="utf-8", errors="replace") as handle:
            return handle.read().splitlines()
    except FileNotFoundError:
        raise MeasureError(f"{path}: file not found")
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error})")


def _number(text):
    try:
        value = float(text)
    except ValueError:
        return None
    return value if math.isfinite(value) else None


def printed_figures(lines):
    """Every 'name = number' line of the log outside its show tables, as a dict. A name printed
    twice, or printed with a value that is not a finite number, is an error."""
    figures = {}
    in_table = False
    for number, line in enumerate(lines, start=1):
        text = line.rstrip()
        if text.startswith(BEGIN) or text == END:
            in_table = text != END
            continue
        match = None if in_table else FIGURE.match(line)
        if not match:
            continue
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise MeasureError(f"line {number}: {name} is not a number ({text!r})")
        if not math.isfinite(value):
            raise MeasureError(f"line {number}: {name} is not finite")
        if name in figures:
            raise MeasureError(f"line {number}: {name} printed twice")
        figures[name] = value
    return figures


def show_tables(lines):
    """Every table between the begin and end markers, as (label, {device: {parameter: value}})."""
    tables = []
    current = None
    device = None
    for number, line in enumerate(lines, start=1):
        text = line.rstrip()
        if current is None:
            if text.startswith(BEGIN):
                current = (text[len(BEGIN):].strip(), {})
                device = None
            continue

        if text == END:
            tables.append(current)
            current = None
            continue
        if text.startswith(BEGIN):
            raise MeasureError(f"line {number}: table begins inside another table")
        if not text:
            continue

        # device name, its model, then one parameter a line
        match = DEVICE.match(text)
        if match:
            device = match.group(1).lower()
            if device in current[1]:
                raise MeasureError(f"line {number}: device {device} listed twice")
            current[1][device] = {}
            continue
        if MODEL.match(text) and device is not None:
            continue
        match = PARAMETER.match(text)
        value = _number(match.group(2)) if match else None
        if device is None or value is None:
            raise MeasureError(f"line {number}: unparsed row in the show table: {text.strip()!r}")
        current[1][device][match.group(1).lower()] = value

    if current is not None:
        raise MeasureError(f"show table {current[0]!r} has no end, log cut short")
    return tables

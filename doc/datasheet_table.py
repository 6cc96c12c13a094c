#!/usr/bin/env python3
"""Electrical characteristics table of the datasheet from a sign-off run's values.csv."""

import argparse
import csv
import math
import os
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TYPICAL = "tt_1v80_27c"
HEADER = ["row", "where", "value", "unit", "netlist"]

# Every cell is drawn, so each transistor bench simulates the extracted netlists of the cells
# it places. The model bench judges the real-number model.
SOURCES = {
    "open_loop": "extracted",
    "follower_step": "extracted",
    "offset": "extracted",
    "mismatch_yield": "extracted",
    "input_range": "extracted",
    "saturation": "extracted",
    "cm_loop": "extracted",
    "startup": "extracted",
    "bias_start": "extracted",
    "model": "model",
    "loff_thresholds": "extracted",
    "loff_steady": "extracted",
    "loff_dry": "extracted",
    "loff_open": "extracted",
    "pd_current": "extracted",
    "pd_rld": "extracted",
    "pd_wake": "extracted",
    "pd_toggle": "extracted",
    "pd_ramp": "extracted",
    "cm_offset": "extracted",
    "cm_margin": "extracted",
    "inner_loop": "extracted",
}

STATISTICS = {"3sigma": "mean and 3 sigma", "mean": "share of seeds", "sigma": "sigma",
              "sigma/mean": "sigma over mean"}


class TableError(Exception):
    pass


# configuration

def load_toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except FileNotFoundError:
        raise TableError(f"{path}: file not found")
    except tomllib.TOMLDecodeError as error:
        raise TableError(f"{path}: {error}")


def load_config(path, root):
    """Corners and specification rows of a configuration and the files that it includes,
    the included rows first."""
    config = load_toml(path)
    parts = []
    includes = config.get("include", [])
    for name in [includes] if isinstance(includes, str) else includes:
        parts.append(load_toml(os.path.join(root, name)))
    parts.append(config)
    corners = [corner["name"] for part in parts for corner in part.get("corner", [])]
    rows = [row for part in parts for row in part.get("spec", [])]
    if not corners:
        raise TableError(f"{path}: no corners")
    for row in rows:
        bench = row.get("figure", "").split(".")[0]
        if bench not in SOURCES:
            raise TableError(f"{path}: row {row.get('name')}: no source known for bench {bench!r}")
    return corners, rows


# values

def parse_where(text):
    """(corner, condition, statistic) from a where field such as 'tt_1v80_27c cload=120p' or
    'ss_1v60_m20c, 3sigma of 40 samples'."""
    head, _, statistic = text.partition(", ")
    tokens = head.split()
    if not tokens:
        raise TableError(f"empty where field {text!r}")
    return tokens[0], " ".join(tokens[1:]), statistic


def load_values(path):
    try:
        with open(path, encoding="utf-8", newline="") as handle:
            lines = [line for line in handle if not line.startswith("#")]
    except FileNotFoundError:
        raise TableError(f"{path}: file not found")
    reader = csv.reader(lines)
    header = next(reader, None)
    if header != HEADER:
        raise TableError(f"{path}: header is {header}, expected {HEADER}")
    values = []
    for number, fields in enumerate(reader, start=2):
        if len(fields) != len(HEADER):
            raise TableError(f"{path}: line {number}: {len(fields)} fields, expected {len(HEADER)}")
        row, where, value, unit, _ = fields
        try:
            number_value = float(value)
        except ValueError:
            raise TableError(f"{path}: line {number}: not a number: {value!r}")
        if not math.isfinite(number_value):
            raise TableError(f"{path}: line {number}: value not finite")
        try:
            corner, condition, statistic = parse_where(where)
        except TableError as error:
            raise TableError(f"{path}: line {number}: {error}")
        values.append({"row": row, "corner": corner, "condition": condition,
                       "statistic": statistic, "value": number_value, "unit": unit})
    if not values:
        raise TableError(f"{path}: no values")
    return values


# table

def number(value):
    text = f"{value:.4g}"
    if "e" in text:
        text = f"{value:.3e}"
    return text


def limit_text(row):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        return f"{number(low)} to {number(high)}"
    if low is not None:
        return f"at least {number(low)}"
    if high is not None:
        return f"at most {number(high)}"
    raise TableError(f"row {row['name']}: no limit")


def condition_text(row, condition, corners):
    parts = []
    for item in condition.split():
        key, _, value = item.partition("=")
        if key == "cload" and value.endswith("p"):
            parts.append(f"{value[:-1]} pF")
        else:
            parts.append(item)
    if "samples" in row:
        parts.append(f"{row['samples']} seeds, {STATISTICS.get(row.get('statistic'), 'every seed')}")
    if row.get("corners"):
        parts.append(", ".join(row["corners"]) + " only")
    else:
        parts.append(f"{len(corners)} corners")
    return ", ".join(parts)


def check_row(row, entries, corners):
    """Refuse a row whose values don't cover exactly its corners, or carry another unit."""
    name = row["name"]
    unit = row.get("unit", "")
    for entry in entries:
        if entry["unit"] != unit:
            raise TableError(f"row {name}: unit {entry['unit']!r}, expected {unit!r}")
    wanted = row.get("corners") or corners
    per_value = 2 if row.get("statistic") == "3sigma" else 1
    groups = {}
    for entry in entries:
        groups.setdefault(entry["condition"], []).append(entry)
    for condition, group in groups.items():
        seen = [entry["corner"] for entry in group]
        for corner in wanted:
            count = seen.count(corner)
            if count != per_value:
                where = f" ({condition})" if condition else ""
                raise TableError(f"row {name}: {count} values at {corner}{where}, "
                                 f"expected {per_value}")
        extra = sorted(set(seen) - set(wanted))
        if extra:
            raise TableError(f"row {name}: values at corners it is not judged at: {extra}")
    return groups


def summarise(row, condition, group, corners):
    values = [entry["value"] for entry in group]
    low, high = row.get("min"), row.get("max")
    failing = sorted({entry["corner"] for entry in group
                      if (low is not None and entry["value"] < low)
                      or (high is not None and entry["value"] > high)},
                     key=corners.index)
    typical = [entry["value"] for entry in group if entry["corner"] == TYPICAL]
    if failing and len(failing) == len({entry["corner"] for entry in group}) > 1:
        status = "missed at every corner"
    elif failing:
        status = "missed at " + ", ".join(failing)
    else:
        status = "met"
    if row.get("stretch"):
        status += ", stretch row"
    return {
        "about": row.get("about", row["name"]),
        "name": row["name"],
        "condition": condition_text(row, condition, corners),
        "min": number(min(values)),
        "typical": number(typical[0]) if len(typical) == 1 else "",
        "max": number(max(values)),
        "limit": limit_text(row),
        "unit": row.get("unit", ""),
        "source": SOURCES[row["figure"].split(".")[0]],
        "status": status,
        "missed": bool(failing),
    }


def build_lines(corners, rows, values, without=()):
    known = {row["name"] for row in rows}
    for name in without:
        if name not in known:
            raise TableError(f"--without {name}: no such row")
    for entry in values:
        if entry["row"] not in known:
            raise TableError(f"value for unknown row {entry['row']}")

    lines = []
    for row in rows:
        entries = [entry for entry in values if entry["row"] == row["name"]]
        if row["name"] in without:
            if entries:
                raise TableError(f"row {row['name']} has values but was left out with --without")
            continue
        if not entries:
            raise TableError(f"row {row['name']} has no value in this run")
        groups = check_row(row, entries, corners)
        for condition, group in groups.items():
            lines.append(summarise(row, condition, group, corners))
    return lines


def render(lines, config, without=()):
    out = [f".. Generated by doc/datasheet_table.py from the spec/values.csv of "
           f"signoff run {config}, do not edit.", ""]
    out += [".. list-table::", "   :header-rows: 1", ""]
    columns = ["Row", "Condition", "Min", "Typ", "Max", "Unit", "Limit", "Source", "Status"]
    out += [f"   {'*' if k == 0 else ' '} - {name}" for k, name in enumerate(columns)]
    for line in lines:
        status = f"**{line['status']}**" if line["missed"] else line["status"]
        cells = [f"{line['about']} ({line['name']})", line["condition"], line["min"],
                 line["typical"] or "n/a", line["max"], line["unit"], line["limit"], line["source"],
                 status]
        for k, cell in enumerate(cells):
            out.append(f"   {'*' if k == 0 else ' '} - {cell}")
    if without:
        out += ["", ".. Left out, with no figure in this run: " + ", ".join(without)]
    return "\n".join(out) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("values", help="spec/values.csv of a whole run")
    parser.add_argument("config", help="the configuration of that run, e.g. signoff/rld_driver.toml")
    parser.add_argument("out")
    parser.add_argument("--root", default=ROOT, help="folder that include paths start from")
    parser.add_argument("--without", action="append", default=[], metavar="ROW",
                        help="a row that this run has no figure for, left out of the table")
    args = parser.parse_args(argv)
    try:
        corners, rows = load_config(args.config, args.root)
        lines = build_lines(corners, rows, load_values(args.values), args.without)
        text = render(lines, args.config, args.without)
    except TableError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    with open(args.out, "w", encoding="utf-8") as handle:
        handle.write(text)
    for name in args.without:
        print(f"note: row {name} left out, with no figure in this run", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
"""Results table of the datasheet, in Markdown, from the spec/values.csv and report.json of signoff runs."""

import argparse
import csv
import fnmatch
import json
import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PENDING = ROOT / "signoff/pending"
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
STATUS = {"pass": "met", "fail": "missed"}
NETLISTS = {"layout": "extracted", "schematic": "schematic"}

# command benches whose figures come from no transistor netlist
BENCH_VIEWS = {"model": "model", "sequencer": "RTL in Icarus", "flow": "routed layout"}

COLUMNS = ["row", "what it holds", "limit", "unit", "min", "typ (tt)", "max", "view", "status", "run"]


class TableError(Exception):
    pass


def load_config(path):
    """Corners and rows of a configuration and its includes; each row carries whether it was included."""
    try:
        data = tomllib.loads(Path(path).read_text())
    except OSError as error:
        raise TableError(f"cannot read {path}: {error.strerror}") from error
    except tomllib.TOMLDecodeError as error:
        raise TableError(f"{path} is not TOML: {error}") from error
    corners, rows = [], []
    includes = data.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        included_corners, included_rows = load_config(ROOT / include)
        corners += included_corners
        rows += [dict(row, included=True) for row in included_rows]
    corners += [corner["name"] for corner in data.get("corner", [])]
    rows += [dict(row, included=row.get("included", False)) for row in data.get("spec", [])]
    for row in rows:
        if "name" not in row or "figure" not in row or not ("min" in row or "max" in row):
            raise TableError(f"{path}: a row lacks its name, figure or bound: {row}")
    return corners, rows


def read_values(path):
    """Lines of spec/values.csv as (row, where, value, unit, netlist)."""
    try:
        with open(path, newline="") as handle:
            lines = list(csv.reader(handle))
    except OSError as error:
        raise TableError(f"cannot read {path}: {error.strerror}") from error
    if not lines or lines[0] != VALUES_HEADER:
        raise TableError(f"{path} does not start with the header {','.join(VALUES_HEADER)}")
    entries = []
    for number, fields in enumerate(lines[1:], start=2):
        if not fields:
            continue
        if len(fields) != len(VALUES_HEADER):
            raise TableError(f"{path} line {number} has {len(fields)} fields, expected {len(VALUES_HEADER)}")
        row, where, value, unit, netlist = fields
        try:
            number_value = float(value)
        except ValueError:
            raise TableError(f"{path} line {number}: {value!r} is not a number") from None
        if math.isnan(number_value) or math.isinf(number_value):
            raise TableError(f"{path} line {number}: {value} is not finite")
        entries.append((row, where, number_value, unit, netlist))
    return entries


def corner_of(where, corners):
    """The corner that a values.csv 'where' begins with: 'tt', 'tt sample 3' or 'tt, sigma of 30 samples'."""
    for corner in sorted(corners, key=len, reverse=True):
        if where == corner or where.startswith(corner + " ") or where.startswith(corner + ","):
            return corner
    raise TableError(f"'{where}' names none of the corners {', '.join(corners)}")


def margin(row, value):
    """Distance from the nearer bound, negative when the value misses it."""
    margins = []
    if "min" in row:
        margins.append(value - float(row["min"]))
    if "max" in row:
        margins.append(float(row["max"]) - value)
    return min(margins)


def summary(row, entries):
    """Least and greatest value over every entry, and the worst entry at tt."""
    if not entries:
        return None, None, None
    values = [value for _, value in entries]
    at_tt = [value for corner, value in entries if corner == "tt"]
    typical = min(at_tt, key=lambda value: margin(row, value)) if at_tt else None
    return min(values), typical, max(values)


def limit_text(row):
    parts = []
    if "min" in row and "max" in row:
        parts.append(f"{row['min']:g} to {row['max']:g}")
    elif "min" in row:
        parts.append(f"at least {row['min']:g}")
    else:
        parts.append(f"at most {row['max']:g}")
    if row.get("stretch"):
        parts.append("(stretch)")
    return " ".join(parts)


def extracted_cells(run, bench):
    """Cells that the bench's runs simulated as extracted, from the comment lines of their cells.spice."""
    names = set()
    for path in (run / "spec" / bench).glob("*/cells.spice"):
        for line in path.read_text().splitlines():
            if line.startswith("* ") and ", extracted by " in line:
                names.add(line[2:].split(",")[0])
    return sorted(names)


def view_of(run, bench, netlists):
    if bench in BENCH_VIEWS:
        return BENCH_VIEWS[bench]
    if not netlists:
        return ""
    unknown = sorted(set(netlists) - set(NETLISTS))
    if unknown:
        raise TableError(f"bench {bench}: no view is known for netlist '{unknown[0]}'")
    views = sorted({NETLISTS[netlist] for netlist in netlists})
    if views == ["schematic"]:
        extracted = extracted_cells(run, bench)
        if extracted:
            return f"schematic, {' and '.join(extracted)} extracted"
    return " and ".join(views)


def pending_keys(path=PENDING):
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise TableError(f"cannot read {path}: {error.strerror}") from error
    return [line.split()[0] for line in lines if line.strip() and not line.startswith("#")]


def is_pending(name, row, keys):
    key = f"{name}:spec:{row}"
    return any(fnmatch.fnmatchcase(key, pattern) for pattern in keys)


def report_status(report, row):
    items = report.get("checks", {}).get("spec", {}).get("items")
    if items is None:
        raise TableError("the report has no spec check")
    for item in items:
        if item.get("name") == row:
            return item.get("status", "")
    raise TableError(f"the report's spec check has no item {row}")


def number(value):
    return "" if value is None else f"{value:.4g}"


def cell(text):
    return str(text).replace("|", "\\|")


def table(run, config, name, pending):
    """Markdown lines of one run: its rows with limit, min, typ, max, view and status."""
    corners, rows = load_config(config)
    entries = read_values(run / "spec" / "values.csv")
    try:
        report = json.loads((run / "report.json").read_text())
    except OSError as error:
        raise TableError(f"cannot read {run / 'report.json'}: {error.strerror}") from error
    except json.JSONDecodeError as error:
        raise TableError(f"{run / 'report.json'} is not JSON: {error}") from error

    known = {row["name"] for row in rows}
    strangers = sorted({entry[0] for entry in entries} - known)
    if strangers:
        raise TableError(f"{run / 'spec/values.csv'} holds rows that {config} lacks: {', '.join(strangers)}")

    lines = [
        f"Generated by `tools/datasheet_table.py` from `{shown(run)}` (signoff {report.get('version', '?')}, "
        f"verdict {report.get('verdict', '?')}).",
        "",
        "| " + " | ".join(COLUMNS) + " |",
        "|" + "---|" * len(COLUMNS),
    ]
    separated = not any(row["included"] for row in rows)
    for row in rows:
        if not separated and not row["included"]:
            lines.append("| *project rows* |" + " |" * (len(COLUMNS) - 1))
            separated = True
        mine = [entry for entry in entries if entry[0] == row["name"]]
        units = {entry[3] for entry in mine}
        if len(units) > 1:
            raise TableError(f"row {row['name']} is printed in more than one unit: {', '.join(sorted(units))}")
        least, typical, greatest = summary(row, [(corner_of(entry[1], corners), entry[2]) for entry in mine])
        bench = row["figure"].split(".")[0]
        view = view_of(run, bench, [entry[4] for entry in mine])
        if row.get("stretch"):
            # signoff gives stretch rows a note, not an item, so their bound is judged here
            values = [entry[2] for entry in mine]
            met = all(("min" not in row or value >= row["min"]) and ("max" not in row or value <= row["max"])
                      for value in values)
            status = ("met (stretch)" if met else "missed (stretch)") if mine else "not measured"
        else:
            status = report_status(report, row["name"])
            status = STATUS.get(status, status) if mine else "not measured"
        if is_pending(name, row["name"], pending):
            status += ", pending"
        unit = row.get("unit", "")
        fields = [f"`{row['name']}`", row.get("about", ""), limit_text(row), unit,
                  number(least), number(typical), number(greatest), view, status, name]
        lines.append("| " + " | ".join(cell(field) for field in fields) + " |")
    return lines


def blank_table(config, name):
    """The same table with its figures left blank, for a configuration that has no run yet."""
    _, rows = load_config(config)
    lines = [
        "| " + " | ".join(COLUMNS) + " |",
        "|" + "---|" * len(COLUMNS),
    ]
    separated = not any(row["included"] for row in rows)
    for row in rows:
        if not separated and not row["included"]:
            lines.append("| *project rows* |" + " |" * (len(COLUMNS) - 1))
            separated = True
        fields = [f"`{row['name']}`", row.get("about", ""), limit_text(row), row.get("unit", ""),
                  "", "", "", "", "", name]
        lines.append("| " + " | ".join(cell(field) for field in fields) + " |")
    return lines


def shown(path):
    try:
        return str(Path(path).resolve().relative_to(ROOT))
    except ValueError:
        return str(Path(path).resolve())


def config_of(run):
    """signoff/NAME.toml of the run's report, NAME being the configuration's name."""
    try:
        name = json.loads((run / "report.json").read_text())["name"]
    except OSError as error:
        raise TableError(f"cannot read {run / 'report.json'}: {error.strerror}") from error
    except (json.JSONDecodeError, KeyError) as error:
        raise TableError(f"{run / 'report.json'} gives no configuration name") from error
    if not re.fullmatch(r"[\w.-]+", name):
        raise TableError(f"{run / 'report.json'} names the configuration '{name}'")
    path = ROOT / "signoff" / f"{name}.toml"
    if not path.is_file():
        raise TableError(f"the run's configuration {path} is missing")
    return path, name


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", nargs="*", type=Path, help="finished signoff run folders, such as build/signoff/altseg")
    parser.add_argument("--blank", action="append", type=Path, default=[], metavar="CONFIG",
                        help="print the rows of a configuration with no figures")
    arguments = parser.parse_args(argv)
    if not arguments.runs and not arguments.blank:
        parser.error("give a run folder or --blank CONFIG")

    output = []
    try:
        pending = pending_keys()
        for run in arguments.runs:
            config, name = config_of(run)
            output += table(run, config, name, pending) + [""]
        for config in arguments.blank:
            output += blank_table(config, config.stem) + [""]
    except TableError as error:
        print(f"datasheet_table: {error}", file=sys.stderr)
        return 1
    print("\n".join(output).rstrip())
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
"""The column read at one corner as a short table: the read, the settle errors and the power against their rows."""

import argparse
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "altseg.limits.toml"
SHOWN = ["signal_mv", "dark_mv", "reset_settle_mv", "signal_settle_mv", "power_uw"]
LABELS = {
    "signal_mv": "bright (12,000 e-) minus dark read",
    "dark_mv": "dark read",
    "reset_settle_mv": "reset level error at its sample",
    "signal_settle_mv": "signal level error at its sample",
    "power_uw": "power per column",
}
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$")


class TableError(Exception):
    pass


def figures(log):
    try:
        lines = Path(log).read_text(errors="replace").splitlines()
    except OSError as error:
        raise TableError(f"cannot read {log}: {error.strerror}") from error
    found = {}
    for line in lines:
        match = FIGURE.match(line)
        if match and match.group(1) in SHOWN:
            found[match.group(1)] = float(match.group(2))
    missing = [name for name in SHOWN if name not in found]
    if missing:
        raise TableError(f"{log} prints no {', '.join(missing)}")
    return found


def limits(corner):
    """The locked row of each shown figure that holds at this corner, as text."""
    rows = tomllib.loads(LIMITS.read_text())["spec"]
    bounds = {}
    for row in rows:
        bench, _, name = row["figure"].partition(".")
        if bench != "column" or name not in SHOWN or corner not in row.get("corners", [corner]):
            continue
        if "min" in row:
            bounds[name] = (row["name"], f"at least {row['min']:g}", lambda value, least=row["min"]: value >= least)
        else:
            bounds[name] = (row["name"], f"at most {row['max']:g}", lambda value, most=row["max"]: value <= most)
    return bounds


def table(values, bounds, corner):
    header = ("figure", "unit", corner, "row", "limit", "")
    body = []
    for name in SHOWN:
        unit = name.rsplit("_", 1)[1].replace("uw", "uW").replace("mv", "mV")
        row, bound, holds = bounds.get(name, ("", "", None))
        verdict = "" if holds is None else ("met" if holds(values[name]) else "missed")
        body.append((LABELS[name], unit, f"{values[name]:.4g}", row, bound, verdict))
    widths = [max(len(line[index]) for line in [header, *body]) for index in range(len(header))]
    return "\n".join("  ".join(cell.ljust(width) for cell, width in zip(line, widths)).rstrip()
                     for line in [header, *body])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="the column bench's folder of one corner, holding run.log")
    parser.add_argument("--corner", default="tt")
    arguments = parser.parse_args(argv)
    try:
        values = figures(arguments.run / "run.log")
    except TableError as error:
        print(f"column_table: {error}", file=sys.stderr)
        return 1
    print(table(values, limits(arguments.corner), arguments.corner))
    return 0


if __name__ == "__main__":
    sys.exit(main())

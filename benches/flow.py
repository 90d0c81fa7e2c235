#!/usr/bin/env python3
"""Stock OpenROAD flow on the row sequencer: routing violations, worst slack, area and cell count."""

import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DESIGN = "sky130hd/row_sequencer/base"
CORNERS = ("slow", "fast")
EARLY_DERATE = 0.95
LATE_DERATE = 1.05


class FlowError(Exception):
    pass


def route_violations(route_log, drc_report):
    """Violations after the last detailed-route pass, from its log, and the entries of its final DRC report."""
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)", route_log)
    if not counts:
        raise FlowError("the detailed router's log has no count of violations")
    entries = sum(1 for line in drc_report.splitlines() if line.startswith("violation type:"))
    return max(int(counts[-1]), entries)


def final_figures(metrics):
    """Worst setup and hold slack over every loaded corner, area and instance count of the final report."""
    keys = {
        "setup": "finish__timing__setup__ws",
        "hold": "finish__timing__hold__ws",
        "area": "finish__design__instance__area__stdcell",
        "cells": "finish__design__instance__count__stdcell",
    }
    found = {}
    for name, key in keys.items():
        value = metrics.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise FlowError(f"{key} is missing or not a number in the final report: {value!r}")
        found[name] = value
    found["worst"] = min(found["setup"], found["hold"])
    return found


def report_inputs(report_log):
    """Corners and SDC that the final report's session read."""
    corners = dict(re.findall(r"^read_liberty -corner (\S+) (\S+)", report_log, re.MULTILINE))
    missing = [corner for corner in CORNERS if corner not in corners]
    if missing:
        raise FlowError("the final report did not load the corners " + ", ".join(missing))
    sdc = re.findall(r"^read_sdc (\S+)", report_log, re.MULTILINE)
    if len(sdc) != 1:
        raise FlowError(f"the final report read {len(sdc)} SDC files, one expected")
    return corners, sdc[0]


def derates(sdc):
    """Early and late derates of an SDC; each must be there, by 5% at least."""
    found = {}
    for side in ("early", "late"):
        values = re.findall(rf"^set_timing_derate\s+-{side}\s+(\S+)\s*$", sdc, re.MULTILINE)
        if len(values) != 1:
            raise FlowError(f"the SDC sets {len(values)} {side} derates, one expected")
        found[side] = float(values[0])
    if found["early"] > EARLY_DERATE or found["late"] < LATE_DERATE:
        raise FlowError(f"derates {found['early']} and {found['late']} are under 5%")
    return found


def read(path):
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    return path.read_text(errors="replace")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow")).resolve()
    work = folder / "orfs"
    folder.mkdir(parents=True, exist_ok=True)
    with open(folder / "flow.log", "w") as log:
        code = subprocess.run(["bash", str(ROOT / "flow" / "run.sh"), str(work)], stdout=log,
                              stderr=subprocess.STDOUT).returncode
    try:
        if code != 0:
            raise FlowError(f"flow/run.sh stopped with code {code}, see flow.log")
        logs, reports = work / "logs" / DESIGN, work / "reports" / DESIGN
        violations = route_violations(read(logs / "5_2_route.log"), read(reports / "5_route_drc.rpt"))
        corners, sdc = report_inputs(read(logs / "6_report.log"))
        derate = derates(read(Path(sdc)))
        try:
            metrics = json.loads(read(logs / "6_report.json"))
        except json.JSONDecodeError as error:
            raise FlowError(f"6_report.json does not parse: {error}") from None
        figures = final_figures(metrics)
    except FlowError as error:
        print(f"flow bench failed: {error}")
        return 1

    for corner, liberty in corners.items():
        print(f"corner {corner}: {Path(liberty).name}")
    print(f"derates: early {derate['early']}, late {derate['late']}")
    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {figures['setup']:.4f}")
    print(f"hold_slack_ns = {figures['hold']:.4f}")
    print(f"worst_slack_ns = {figures['worst']:.4f}")
    print(f"area_um2 = {figures['area']:.1f}")
    print(f"cell_count = {figures['cells']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

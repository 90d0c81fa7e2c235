#!/usr/bin/env python3
"""Benches whose absolute level a row judges, once at their own tolerance and once tighter."""

import argparse
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/altseg.toml"

# bench, the file that holds its transient, the corner, and the figures that rows judge or the
# datasheet quotes; swing's search finds its 10% gain loss only at its row's corner, ss_cold
BENCHES = {
    "column": ("benches/column.sp", "tt", ["signal_mv", "dark_mv", "reset_settle_mv", "signal_settle_mv", "power_uw",
                                     "settle_step_mv", "margin_tx_ns", "margin_en_ns", "fd_reset31_v"]),
    "history": ("benches/history.sp", "tt", ["lag_mv", "lag_dark_mv", "lag_bright_mv", "lag_saturated_mv"]),
    "swing": ("benches/swing.py", "ss_cold", ["out_mv", "out_dark_mv", "out_saturated_mv"]),
}

# Each reltol is ten times tighter and the maximum step of each transient 1 ns instead of 10 ns.
RELTOL = re.compile(r"reltol=([0-9.]+(?:[eE][-+]?[0-9]+)?)\b")
STEP = re.compile(r"(\btran .* 0 )10n\b")
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$")


class ConvergenceError(Exception):
    pass


def tighten(text, name):
    """The deck or bench script with every tolerance tightened; each kind must be found."""
    text, reltol = RELTOL.subn(lambda match: f"reltol={float(match.group(1)) / 10:g}", text)
    text, steps = STEP.subn(r"\g<1>1n", text)
    if reltol == 0 or steps == 0:
        raise ConvergenceError(f"{name}: found {reltol} reltol settings and {steps} transients with a 10 ns step")
    return text


def figures(folder):
    """name = number lines of every log in a bench's run folder."""
    found = {}
    for log in sorted(folder.rglob("*.log")):
        for line in log.read_text(errors="replace").splitlines():
            match = FIGURE.match(line)
            if match:
                found[match.group(1)] = float(match.group(2))
    return found


def copy_project(target):
    if target.exists():
        shutil.rmtree(target)
    files = subprocess.run(["git", "ls-files"], cwd=ROOT, capture_output=True, text=True, check=True).stdout.split()
    for name in files:
        (target / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(ROOT / name, target / name)
    for built in ("gds", "logic", "tables"):
        if not (ROOT / "build" / built).is_dir():
            raise ConvergenceError(f"build/{built} is missing; run make tables layout logic first")
        shutil.copytree(ROOT / "build" / built, target / "build" / built)


def simulate(project, bench, signoff, out):
    command = [signoff, "sim", CONFIG, bench, "--corner", BENCHES[bench][1], "-j", "1", "--out", str(out)]
    done = subprocess.run(command, cwd=project, capture_output=True, text=True)
    (out.parent / f"{out.name}.txt").write_text(" ".join(command) + "\n" + done.stdout + done.stderr)
    if done.returncode != 0 or "ngspice:" in done.stdout:
        raise ConvergenceError(f"{bench} in {project}: exit {done.returncode}, see {out.name}.txt")
    return figures(out)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("benches", nargs="*", default=list(BENCHES), help="benches to run, in order")
    parser.add_argument("--signoff", default="signoff")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "convergence", help="folder of the runs and the table")
    arguments = parser.parse_args(argv)
    out = arguments.out.resolve()
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    unknown = [bench for bench in arguments.benches if bench not in BENCHES]
    if unknown:
        print(f"convergence: no bench {', '.join(unknown)}", file=sys.stderr)
        return 2

    out.mkdir(parents=True, exist_ok=True)
    tight = out / "tight"
    rows = []
    failed = False
    try:
        copy_project(tight)
        for bench in arguments.benches:
            path = tight / BENCHES[bench][0]
            path.write_text(tighten(path.read_text(), BENCHES[bench][0]))
    except ConvergenceError as error:
        print(f"convergence: {error}", file=sys.stderr)
        return 1

    for bench in arguments.benches:
        try:
            base = simulate(ROOT, bench, arguments.signoff, out / f"{bench}_base")
            tighter = simulate(tight, bench, arguments.signoff, out / f"{bench}_tight")
        except ConvergenceError as error:
            print(f"convergence: {error}", file=sys.stderr)
            failed = True
            continue
        for name in BENCHES[bench][2]:
            if name not in base or name not in tighter:
                print(f"convergence: {bench}.{name} was not printed at both tolerances", file=sys.stderr)
                failed = True
                continue
            rows.append((f"{bench}.{name} at {BENCHES[bench][1]}", base[name], tighter[name], tighter[name] - base[name]))
        print(f"{bench}: done", flush=True)

    lines = [f"Convergence, commit {commit}, configuration {CONFIG}: each figure at its bench's own tolerance",
             "and at ten times tighter reltol with a 1 ns maximum step; the difference is its numerical uncertainty.",
             "",
             "| figure | own tolerance | tighter | difference |",
             "|---|---|---|---|"]
    lines += [f"| {name} | {base:.6g} | {tighter:.6g} | {difference:+.3g} |" for name, base, tighter, difference in rows]
    table = "\n".join(lines) + "\n"
    (out / "convergence.md").write_text(table)
    print(table)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
"""Lint, self-checking Icarus bench and reset test of the row sequencer and its decoder."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
MODULES = ["row_sequencer", "row_decoder"]
SOURCES = [ROOT / "rtl" / f"{module}.sv" for module in MODULES]
FRAME_CLOCKS = 1024 * 100

# counts the bench must reach before its mismatch count means anything
BENCH_NEEDS = {"clocks_checked": 3 * FRAME_CLOCKS, "wraps": 3, "mid_row_resets": 1, "edgeless_resets": 1,
               "reset_checks": 1, "off_edge_changes": None, "mismatches": None}
RESET_NEEDS = {"reset_checks": 100, "reset_changes": 1, "reset_unknowns": None, "reset_rows_wrong": None}

LINE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


class BenchError(Exception):
    pass


def lint_warnings(text):
    """Verilator's warnings and errors, each once; its closing 'Exiting due to' line is not counted."""
    count = 0
    for line in text.splitlines():
        if line.startswith("%Warning"):
            count += 1
        elif line.startswith("%Error") and not line.startswith("%Error: Exiting due to"):
            count += 1
    return count


def compile_warnings(text):
    return sum(1 for line in text.splitlines() if re.search(r"\b(warning|sorry)\b", line, re.IGNORECASE))


def summary(text, needs, done):
    """Integer figures of a testbench's closing lines. Each name in needs must be printed exactly once,
    at least as large as its value where one is given, and the run must have printed its done line."""
    if done not in text.splitlines():
        raise BenchError(f"no '{done}' line: the run stopped early")
    found = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if not match or match.group(1) not in needs:
            continue
        name, value = match.groups()
        if name in found:
            raise BenchError(f"{name} printed twice")
        try:
            found[name] = int(value)
        except ValueError:
            raise BenchError(f"{name} is not a count: {value!r}") from None
    missing = [name for name in needs if name not in found]
    if missing:
        raise BenchError("missing " + ", ".join(missing))
    short = [f"{name} {found[name]} of {least}" for name, least in needs.items()
             if least is not None and found[name] < least]
    if short:
        raise BenchError("too little covered: " + ", ".join(short))
    return found


def run(command, log, folder):
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    except FileNotFoundError:
        raise BenchError(f"{command[0]} is not installed") from None
    output = result.stdout + result.stderr
    (folder / log).write_text(output)
    return result.returncode, output


def simulate(name, testbench, needs, done, folder):
    """Compiles and runs one testbench; returns its figures and the compiler's warnings."""
    program = f"{name}.vvp"
    code, output = run(["iverilog", "-g2012", "-o", program, str(testbench), *map(str, SOURCES)],
                       f"{name}_compile.log", folder)
    if code != 0:
        raise BenchError(f"iverilog stopped with code {code}, see {name}_compile.log")
    warnings = compile_warnings(output)
    code, output = run(["vvp", "-n", program], f"{name}.log", folder)
    if code != 0:
        raise BenchError(f"vvp stopped with code {code}, see {name}.log")
    return summary(output, needs, done), warnings


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "sequencer")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    failures = 0
    broken = []

    # lint
    lint = 0
    for module, source in zip(MODULES, SOURCES):
        try:
            code, output = run(["verilator", "--lint-only", "-Wall", "--top-module", module, str(source)],
                               f"lint_{module}.log", folder)
        except BenchError as error:
            broken.append(f"lint of {module}: {error}")
            lint += 1
            continue
        found = lint_warnings(output)
        if code != 0 and found == 0:
            broken.append(f"lint of {module}: verilator stopped with code {code} and no warning")
            found = 1
        lint += found
    print(f"lint_warnings = {lint}")
    failures += lint

    # self-checking bench
    compile_total = 0
    try:
        figures, warnings = simulate("sequencer_tb", ROOT / "rtl" / "tb" / "sequencer_tb.sv", BENCH_NEEDS,
                                     "bench done", folder)
        print(f"clocks_checked = {figures['clocks_checked']}")
        print(f"mismatches = {figures['mismatches']}")
        failures += figures["mismatches"] + warnings
        compile_total = warnings
    except BenchError as error:
        broken.append(f"bench: {error}")
        failures += 1

    # reset test
    unknowns = None
    try:
        figures, warnings = simulate("reset_test", ROOT / "rtl" / "tb" / "reset_test.sv", RESET_NEEDS,
                                     "reset test done", folder)
        unknowns = figures["reset_unknowns"]
        # the power-up reset with no clock edge must begin the start row with its exposure
        failures += figures["reset_rows_wrong"] + warnings
        compile_total += warnings
    except BenchError as error:
        broken.append(f"reset test: {error}")
        failures += 1

    print(f"compile_warnings = {compile_total}")
    for problem in broken:
        print(f"sequencer bench failed: {problem}")
    print(f"failures = {failures}")
    if unknowns is not None:
        print(f"reset_unknowns = {unknowns}")
    return 1 if broken else 0


if __name__ == "__main__":
    sys.exit(main())

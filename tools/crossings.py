#!/usr/bin/env python3
"""Shortest benches of every block at the crossing corners, outside CI."""

import argparse
import datetime
import hashlib
import os
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

CONFIG = "tools/crossings.toml"
LAYOUT = Path("build/gds/segment.gds")
INPUTS = ["signoff/altseg.toml", "signoff/altseg.limits.toml", "benches/sink.sp", "benches/startup.sp",
          "benches/fpn.sp", "benches/lib", "cells", "layout"]


def corners(config):
    with open(config, "rb") as stream:
        return [corner["name"] for corner in tomllib.load(stream).get("corner", [])]


def runs(names, samples):
    # longest first, so that the workers end together
    for corner in names:
        yield f"{corner}_fpn_mismatch", "fpn", ["--samples", str(samples)], corner
    for corner in names:
        yield f"{corner}_sink", "sink", [], corner
        yield f"{corner}_startup", "startup", [], corner
        yield f"{corner}_fpn", "fpn", ["--samples", "0"], corner


def simulate(run, out, signoff, config):
    name, bench, extra, corner = run
    command = [signoff, "sim", config, bench, "--corner", corner, "-j", "1", "--out", str(out / name), *extra]
    done = subprocess.run(command, capture_output=True, text=True)
    text = " ".join(command) + "\n" + done.stdout + done.stderr + f"exit {done.returncode}\n"
    (out / f"{name}.txt").write_text(text)
    print(f"{name}: exit {done.returncode}", flush=True)
    return name, command, done.returncode, done.stdout + done.stderr


def git(*words):
    return subprocess.run(["git", *words], capture_output=True, text=True).stdout.strip()


def revision():
    return git("rev-parse", "--short", "HEAD") + " with uncommitted changes" * bool(git("status", "--porcelain", "--untracked-files=no"))


def state(config):
    digest = hashlib.sha256()
    for path in sorted({Path(config), *map(Path, INPUTS)}):
        for file in sorted([path] if path.is_file() else path.rglob("*")):
            if file.is_file():
                digest.update(str(file).encode() + b"\0" + file.read_bytes())
    return digest.hexdigest()


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", type=Path, default=Path("build/crossings"))
    parser.add_argument("--config", default=CONFIG)
    parser.add_argument("--corners", help="crossing corners, with commas between them (default: every one in the configuration)")
    parser.add_argument("--samples", type=int, default=10)
    parser.add_argument("--workers", type=int, default=3)
    parser.add_argument("--signoff", default=os.environ.get("SIGNOFF", "signoff"))
    args = parser.parse_args()
    os.chdir(Path(__file__).resolve().parent.parent)

    # The fpn bench reads the extracted segment, so a missing GDS would void every fpn run.
    if not LAYOUT.exists():
        sys.exit(f"{LAYOUT} is missing: run make layout first")
    known = corners(args.config)
    names = args.corners.split(",") if args.corners else known
    if unknown := [name for name in names if name not in known]:
        sys.exit(f"no crossing corner {', '.join(unknown)} in {args.config}")
    if not 1 <= args.workers <= 3:
        sys.exit("--workers takes 1 to 3, one ngspice process each")
    args.out.mkdir(parents=True, exist_ok=True)

    started = datetime.datetime.now(datetime.timezone.utc)
    before, built_from = state(args.config), revision()
    with ThreadPoolExecutor(args.workers) as pool:
        results = list(pool.map(lambda run: simulate(run, args.out, args.signoff, args.config), runs(names, args.samples)))

    # summary
    lines = [f"# crossings, started {started:%Y-%m-%d %H:%M} UTC at {built_from}", ""]
    failed = [name for name, _, code, _ in results if code]

    # A bench or cell edited during the run would mix two designs in one table.
    if state(args.config) != before:
        lines += ["A bench, cell, layout or configuration changed during the run, so these runs need not share one design.", ""]
        failed.append("inputs changed")
    for name, command, code, text in results:
        lines += [f"## {name}", "", "    " + " ".join(command), f"    exit {code}", ""]
        lines += ["    " + line for line in text.splitlines() if line.strip()] + [""]
    (args.out / "summary.md").write_text("\n".join(lines))
    print(f"{sum(not code for _, _, code, _ in results)} of {len(results)} runs passed; summary in {args.out / 'summary.md'}")
    if failed:
        print("failed or missed: " + ", ".join(failed))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
"""Linear CDS swing: a charge ramp on segment 0, and the output at which the gain from FD has fallen 10%."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BENCH_MODELS = ["ppd", "wires", "bus_wire", "segment_off", "driver", "ibias", "one_segment", "row_phases"]
GAIN_DROP = 0.10
WIRE_LINE = re.compile(r"^bus_wire_(r_ohm|c_ff) = [-+0-9.eE]+$")
ELECTRON = 1.602e-19
HISTORIES = {"dark": 0, "saturated": 30000}
WARM_PAIRS = 2
FIRST_ROW_US = 20.4


class SwingError(Exception):
    pass


def photocurrent(name, node, events):
    """PWL photocurrent: each (row start in us, charge) collected from 150 to 250 ns into the row."""
    points = ["0 0"]
    for start, charge in events:
        if charge == 0:
            continue
        amplitude = charge * ELECTRON / 99e-9
        points.append(f"{start + 0.15:.3f}u 0 {start + 0.151:.3f}u {amplitude:.6e} "
                      f"{start + 0.249:.3f}u {amplitude:.6e} {start + 0.25:.3f}u 0")
    return [f"{name} {node} 0 pwl(" + points[0]] + [f"+ {point}" for point in points[1:]] + ["+ )"]


def schedule(charges):
    """Pairs of rows: pixel 30 read with a history charge in row A, pixel 31 read with a ramp charge in row B."""
    pairs = [("warm", 0, 0)] * WARM_PAIRS
    for history, previous in HISTORIES.items():
        pairs += [(history, previous, charge) for charge in charges]
    return pairs


def deck(header, netlist, charges):
    pairs = schedule(charges)
    last_row_b = FIRST_ROW_US + 2 * len(pairs) - 1
    includes = [f".include {header}", f".include {netlist}"]
    includes += [f".include {ROOT}/benches/lib/{name}.sp" for name in BENCH_MODELS]
    events30 = [(FIRST_ROW_US + 2 * index, previous) for index, (_, previous, _) in enumerate(pairs)]
    events31 = [(FIRST_ROW_US + 2 * index + 1, charge) for index, (_, _, charge) in enumerate(pairs)]
    measures = []
    for index, (history, _, charge) in enumerate(pairs):
        if history == "warm":
            continue
        row_b = FIRST_ROW_US + 2 * index + 1
        measures += [
            f"meas tran fd_reset find v(xcol.xseg0.xpix31_fd) at={row_b + 0.39:.2f}u",
            f"meas tran fd_signal find v(xcol.xseg0.xpix31_fd) at={row_b + 0.87:.2f}u",
            f"meas tran cds find cdsout at={row_b + 0.95:.2f}u",
            f"echo \"point {index} {charge} $&fd_reset $&fd_signal $&cds\" >> swing_points_{history}.txt",
        ]
    return "\n".join([
        "altseg swing: charge ramp on pixel 31 of segment 0, each read after a dark or a saturated row",
        *includes,
        f".param t0={last_row_b}u",
        "Vsup vsup 0 pwl(0 0 100n {vdd})",
        "Vddl vddl 0 pwl(0 0 100n {vdd_logic})",
        f"Xphases in_rst30 in_tx30 in_sel30 in_rst in_tx in_sel in_seg in_shr in_shs in_en in_rd in_clamp row_phases t0={{t0}} pairs={len(pairs)}",
        "Xpd30 pd30 0 ppd ne=0",
        "Xpd31 pd31 0 ppd ne=0",
        *photocurrent("Iq30", "pd30", events30),
        *photocurrent("Iq31", "pd31", events31),
        "Xcol in_rst30 in_tx30 in_sel30 in_rst in_tx in_sel in_seg in_shr in_shs in_en in_rd in_clamp pd30 pd31 outr outs near vsup vddl one_segment",
        ".options reltol=1e-4 vntol=1e-7 abstol=1e-13 method=gear gmin=1e-15",
        ".save v(outr) v(outs) v(xcol.xseg0.xpix31_fd)",
        ".control",
        "set num_threads=1",
        f"tran 0.5n {last_row_b + 1:.2f}u 0 10n",
        "set wire_instance = xcol.xwire",
        "set wire_name = bus_wire",
        f"source {ROOT}/benches/lib/wire_report.ngs",
        "let cdsout = v(outr) - v(outs)",
        *measures,
        ".endc",
        ".end",
        "",
    ])


def read_points(path, count):
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise SwingError(f"cannot read {path}: {error.strerror}") from error
    points = []
    for line in lines:
        fields = line.split()
        if not fields:
            continue
        if fields[0] != "point" or len(fields) != 6:
            raise SwingError(f"unparsed line in {path}: {line}")
        try:
            charge, fd_reset, fd_signal, cds = (float(field) for field in fields[2:])
        except ValueError as error:
            raise SwingError(f"unparsed line in {path}: {line}") from error
        points.append((charge, fd_reset - fd_signal, cds))
    if len(points) != count:
        raise SwingError(f"{path} holds {len(points)} of {count} ramp points")
    return points


def linear_swing(points, drop=GAIN_DROP):
    """Output (V) at which the incremental gain from the FD step to the CDS output falls by drop.

    points are (charge, fd_step, output) in rising charge. The small-signal gain is that of the first
    interval; the gain of each later interval is placed at its midpoint output, and the crossing of
    (1 - drop) times the small-signal gain is interpolated between midpoints.
    """
    if len(points) < 3:
        raise SwingError("the ramp needs at least three points")
    if any(later[0] <= earlier[0] for earlier, later in zip(points, points[1:])):
        raise SwingError("the charges of the ramp must rise")
    gains = []
    for (_, step0, out0), (_, step1, out1) in zip(points, points[1:]):
        if step1 - step0 <= 0:
            gains.append((0.5 * (out0 + out1), 0.0))
        else:
            gains.append((0.5 * (out0 + out1), (out1 - out0) / (step1 - step0)))
    small_signal = gains[0][1]
    if small_signal <= 0:
        raise SwingError("the first step of the ramp has no positive gain")
    threshold = (1 - drop) * small_signal
    for (mid0, gain0), (mid1, gain1) in zip(gains, gains[1:]):
        if gain1 < threshold:
            if gain0 == gain1:
                return mid1, small_signal
            return mid0 + (threshold - gain0) * (mid1 - mid0) / (gain1 - gain0), small_signal
    raise SwingError("the gain never fell by 10% over the ramp, so the ramp must go further")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--top", type=int, default=36000, help="largest charge of the ramp (e-)")
    parser.add_argument("--steps", type=int, default=18, help="charge steps")
    arguments = parser.parse_args(argv)
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
    except KeyError as error:
        print(f"swing: {error.args[0]} is not set; run through signoff", file=sys.stderr)
        return 1

    charges = [round(arguments.top * index / arguments.steps) for index in range(arguments.steps + 1)]
    (folder / "swing.sp").write_text(deck(header, netlist, charges))
    for history in HISTORIES:
        (folder / f"swing_points_{history}.txt").unlink(missing_ok=True)
    result = subprocess.run(["ngspice", "-b", "swing.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "swing.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        print(f"swing: ngspice failed, see {folder / 'swing.log'}", file=sys.stderr)
        return 1
    wire = [line.strip() for line in result.stdout.splitlines() if WIRE_LINE.match(line.strip())]
    if len(wire) != 2:
        print(f"swing: the bus wire's R and C were not printed, see {folder / 'swing.log'}", file=sys.stderr)
        return 1
    swings = {}
    try:
        for history in HISTORIES:
            points = read_points(folder / f"swing_points_{history}.txt", len(charges))
            swings[history] = (linear_swing(points), points)
    except SwingError as error:
        print(f"swing: {error}", file=sys.stderr)
        return 1
    for history, ((swing, gain), points) in swings.items():
        for charge, step, output in points:
            print(f"# after a {history} row, {charge:.0f} e-: FD step {step * 1e3:.1f} mV, CDS output {output * 1e3:.1f} mV")
        print(f"out_{history}_mv = {swing * 1e3:.1f}")
        print(f"gain_fd_{history} = {gain:.4f}")
    worst = min(swing for (swing, _), _ in swings.values())
    print(f"out_mv = {worst * 1e3:.1f}")
    print("\n".join(wire))
    return 0


if __name__ == "__main__":
    sys.exit(main())

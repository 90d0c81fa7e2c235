#!/usr/bin/env python3
"""Linear CDS swing in charge: a charge ramp on segment 0, and the output, counted from the dark read, where the gain from charge has fallen 10%."""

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
    # Every measure has a name of its own, so a failed one leaves its point out instead of
    # repeating the last value, and read_points then fails on the count.
    measures = []
    for index, (history, _, charge) in enumerate(pairs):
        if history == "warm":
            continue
        row_b = FIRST_ROW_US + 2 * index + 1
        measures += [
            f"meas tran fd_reset_{index} find v(xcol.xseg0.xpix31_fd) at={row_b + 0.39:.2f}u",
            f"meas tran fd_signal_{index} find v(xcol.xseg0.xpix31_fd) at={row_b + 0.87:.2f}u",
            f"meas tran cds_{index} find cdsout at={row_b + 0.95:.2f}u",
            f"meas tran left_{index} find v(xpd31.charge) at={row_b + 0.55:.2f}u",
            f"echo \"point {index} {charge} $&fd_reset_{index} $&fd_signal_{index} $&cds_{index} $&left_{index}\""
            f" >> swing_points_{history}.txt",
        ]
    return "\n".join([
        "altseg swing: charge ramp on pixel 31 of segment 0, each read after a dark or a saturated row",
        *includes,
        f".param t0={last_row_b}u",
        "Vsup vsup 0 pwl(0 0 100n {vdd})",
        "Vddl vddl 0 pwl(0 0 100n {vdd_logic})",
        f"Xphases in_rst30 in_tx30 in_sel30 in_rst in_tx in_sel in_seg in_shr in_shs in_en in_rd in_txb in_clamp row_phases t0={{t0}} pairs={len(pairs)}",
        "Xpd30 pd30 light30 0 ppd_light",
        "Xpd31 pd31 light31 0 ppd_light",
        *photocurrent("Iq30", "light30", events30),
        *photocurrent("Iq31", "light31", events31),
        "Xcol in_rst30 in_tx30 in_sel30 in_rst in_tx in_sel in_seg in_shr in_shs in_en in_rd in_txb in_clamp pd30 pd31 outr outs near vsup vddl one_segment",
        ".options reltol=1e-4 vntol=1e-7 abstol=1e-13 method=gear gmin=1e-15",
        ".save v(outr) v(outs) v(xcol.xseg0.xpix31_fd) v(xpd31.charge)",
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


def read_points(path, charges):
    """(charge, FD step, CDS output, electrons left) of each ramp point, in the ramp's order."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise SwingError(f"cannot read {path}: {error.strerror}") from error
    points = []
    for line in lines:
        fields = line.split()
        if not fields:
            continue
        if fields[0] != "point" or len(fields) != 7:
            raise SwingError(f"unparsed line in {path}: {line}")
        try:
            charge, fd_reset, fd_signal, cds, left = (float(field) for field in fields[2:])
        except ValueError as error:
            raise SwingError(f"unparsed line in {path}: {line}") from error
        if any(value != value for value in (charge, fd_reset, fd_signal, cds, left)):
            raise SwingError(f"unparsed line in {path}: {line}")
        points.append((charge, fd_reset - fd_signal, cds, left * 1e4))
    if len(points) != len(charges):
        raise SwingError(f"{path} holds {len(points)} of {len(charges)} ramp points")
    if [point[0] for point in points] != [float(charge) for charge in charges]:
        raise SwingError(f"{path} holds charges out of the ramp's order")
    return points


def linear_swing(points, drop=GAIN_DROP):
    """Output from the dark read (V), charge (e-) and small-signal gain (V/e-) where the gain from charge falls by drop.

    points are (charge, output) in rising charge from 0 e-, the dark read. The small-signal gain is
    that of the first interval; the gain of each later interval is placed at its midpoint, and the
    crossing of (1 - drop) times the small-signal gain is interpolated between midpoints.
    """
    if len(points) < 3:
        raise SwingError("the ramp needs at least three points")
    if points[0][0] != 0:
        raise SwingError("the ramp must start with the dark read at 0 e-")
    if any(later[0] <= earlier[0] for earlier, later in zip(points, points[1:])):
        raise SwingError("the charges of the ramp must rise")
    dark = points[0][1]
    gains = []
    for (charge0, out0), (charge1, out1) in zip(points, points[1:]):
        gains.append((0.5 * (charge0 + charge1), 0.5 * (out0 + out1) - dark, (out1 - out0) / (charge1 - charge0)))
    small_signal = gains[0][2]
    if small_signal <= 0:
        raise SwingError("the first step of the ramp has no positive gain")
    threshold = (1 - drop) * small_signal
    for (charge0, mid0, gain0), (charge1, mid1, gain1) in zip(gains, gains[1:]):
        if gain1 < threshold:
            share = 1.0 if gain0 == gain1 else (threshold - gain0) / (gain1 - gain0)
            return mid0 + share * (mid1 - mid0), charge0 + share * (charge1 - charge0), small_signal
    raise SwingError("the gain never fell by 10% over the ramp, so the ramp must go further")


def worse_of(swings):
    """The history whose swing is the smaller, with its (output, charge, gain)."""
    if not swings:
        raise SwingError("no history was read")
    history = min(swings, key=lambda name: swings[name][0])
    return history, swings[history]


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
    swings, reads = {}, {}
    try:
        for history in HISTORIES:
            reads[history] = read_points(folder / f"swing_points_{history}.txt", charges)
            swings[history] = linear_swing([(charge, output) for charge, _, output, _ in reads[history]])
        worst, (output, full_well, gain) = worse_of(swings)
    except SwingError as error:
        print(f"swing: {error}", file=sys.stderr)
        return 1
    for history, points in reads.items():
        dark = points[0][2]
        for charge, step, cds, left in points:
            print(f"# after a {history} row, {charge:.0f} e-: FD step {step * 1e3:.1f} mV, CDS output "
                  f"{(cds - dark) * 1e3:.1f} mV from the dark read, {left:.1f} e- left after TX")
        print(f"out_{history}_mv = {swings[history][0] * 1e3:.1f}")
        print(f"full_well_{history}_e = {swings[history][1]:.0f}")
        print(f"gain_{history}_uv_per_e = {swings[history][2] * 1e6:.2f}")
        print(f"dark_{history}_mv = {dark * 1e3:.2f}")
    below = [(charge, left) for points in reads.values() for charge, _, _, left in points if 0 < charge <= full_well]
    print(f"# worse history: {worst}")
    print(f"full_well_e = {full_well:.0f}")
    print(f"gain_uv_per_e = {gain * 1e6:.2f}")
    print(f"left_ramp_max_e = {max(abs(left) for points in reads.values() for _, _, _, left in points):.2f}")
    print(f"left_to_full_well_pct = {max(100 * abs(left) / charge for charge, left in below):.4f}")
    print(f"out_mv = {output * 1e3:.1f}")
    print("\n".join(wire))
    return 0


if __name__ == "__main__":
    sys.exit(main())

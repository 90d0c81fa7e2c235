#!/usr/bin/env python3
"""Linear CDS swing: a charge ramp on segment 0, and the output at which the gain from FD has fallen 10%."""

import argparse
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BENCH_MODELS = ["ppd", "bus_wire", "segment_off", "driver", "ibias", "one_segment"]
GAIN_DROP = 0.10


class SwingError(Exception):
    pass


def deck(header, netlist, charges):
    includes = [f".include {header}", f".include {netlist}", f".include {ROOT}/cells/segment.spice"]
    includes += [f".include {ROOT}/benches/lib/{name}.sp" for name in BENCH_MODELS]
    runs = []
    for index, charge in enumerate(charges):
        runs += [
            f"alterparam ne={charge}",
            "reset",
            "tran 0.5n 25.37u 0 10n",
            "meas tran fd_reset find v(xcol.xseg0.xpix31.fd) at=24.79u",
            "meas tran fd_signal find v(xcol.xseg0.xpix31.fd) at=25.27u",
            "let cdsout = v(outr) - v(outs)",
            "meas tran cds find cdsout at=25.35u",
            f"echo \"point {index} {charge} $&fd_reset $&fd_signal $&cds\" >> swing_points.txt",
        ]
    return "\n".join([
        "altseg swing: charge ramp on segment 0, pixel 31",
        *includes,
        ".param t0=24.4u ne=0",
        "Vsup vsup 0 pwl(0 0 100n {vdd})",
        "Vddl vddl 0 pwl(0 0 100n {vdd_logic})",
        "Vrst in_rst 0 pwl(0 0 100n {vdd_logic} {t0+60n} {vdd_logic} {t0+61n} 0)",
        "Vtx in_tx 0 pwl(0 0 {t0-250n} 0 {t0-249n} {vdd_logic} {t0-170n} {vdd_logic} {t0-169n} 0 {t0+400n} 0 {t0+401n} {vdd_logic} {t0+480n} {vdd_logic} {t0+481n} 0)",
        "Vsel in_sel 0 pwl(0 0 {t0} 0 {t0+1n} {vdd_logic})",
        "Vseg in_seg 0 pwl(0 0 {t0} 0 {t0+1n} {vdd_logic})",
        "Vshr in_shr 0 pwl(0 0 {t0} 0 {t0+1n} {vdd_logic} {t0+400n} {vdd_logic} {t0+401n} 0)",
        "Vshs in_shs 0 pwl(0 0 {t0+410n} 0 {t0+411n} {vdd_logic} {t0+880n} {vdd_logic} {t0+881n} 0)",
        "Ven in_en 0 pwl(0 0 {t0} 0 {t0+1n} {vdd_logic} {t0+890n} {vdd_logic} {t0+891n} 0)",
        "Xpd pd 0 ppd ne={ne} tstart={t0-150n} tlen=100n",
        "Xcol in_rst in_tx in_sel in_seg in_shr in_shs in_en pd outr outs near vsup vddl one_segment",
        ".options reltol=1e-4 vntol=1e-7 abstol=1e-13 method=gear gmin=1e-15",
        ".save v(outr) v(outs) v(xcol.xseg0.xpix31.fd)",
        ".control",
        "set num_threads=1",
        *runs,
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
    points_file = folder / "swing_points.txt"
    points_file.unlink(missing_ok=True)
    result = subprocess.run(["ngspice", "-b", "swing.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "swing.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        print(f"swing: ngspice failed, see {folder / 'swing.log'}", file=sys.stderr)
        return 1
    try:
        points = read_points(points_file, len(charges))
        swing, gain = linear_swing(points)
    except SwingError as error:
        print(f"swing: {error}", file=sys.stderr)
        return 1
    for charge, step, output in points:
        print(f"# ramp {charge:.0f} e-: FD step {step * 1e3:.1f} mV, CDS output {output * 1e3:.1f} mV")
    print(f"gain_fd = {gain:.4f}")
    print(f"out_mv = {swing * 1e3:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

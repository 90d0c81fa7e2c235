#!/usr/bin/env python3
"""Settling time of sampled waveforms: the last time each leaves a band around its final level."""

import argparse
import math
import os
import sys


class SettleError(Exception):
    pass


def read_waveforms(path):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise SettleError(f"cannot read {path}: {error.strerror}") from error
    if len(lines) < 3:
        raise SettleError(f"{path} holds no waveform")
    header = lines[0]
    if header[0] != "time":
        raise SettleError(f"{path} does not start with a time column")
    columns = {name: [] for name in header}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise SettleError(f"{path} line {number} has {len(fields)} fields, expected {len(header)}")
        try:
            values = [float(field) for field in fields]
        except ValueError as error:
            raise SettleError(f"{path} line {number} is not numeric") from error
        if any(math.isnan(value) for value in values):
            raise SettleError(f"{path} line {number} holds nan")
        for name, value in zip(header, values):
            columns[name].append(value)
    times = columns.pop("time")
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise SettleError(f"{path} has a time column that does not rise")
    return times, columns


def settle_time(times, values, start, final_from, band):
    """Time after start at which the waveform last leaves final +- band, final being its mean after final_from."""
    if band <= 0:
        raise SettleError("the band must be positive")
    if not times[0] <= start < final_from < times[-1]:
        raise SettleError(f"start {start} and final_from {final_from} must lie inside the record "
                          f"({times[0]} to {times[-1]})")
    tail = [value for time, value in zip(times, values) if time >= final_from]
    if len(tail) < 2:
        raise SettleError("fewer than two points after final_from")
    final = sum(tail) / len(tail)
    if max(abs(value - final) for value in tail) > band:
        raise SettleError("the waveform is still outside the band after final_from")

    last_outside = None
    for index, (time, value) in enumerate(zip(times, values)):
        if time >= start and abs(value - final) > band:
            last_outside = index
    if last_outside is None:
        return 0.0, final

    # linear interpolation to the band edge between the last outside point and the next
    time0, value0 = times[last_outside], values[last_outside]
    time1, value1 = times[last_outside + 1], values[last_outside + 1]
    edge = final + band if value0 > final else final - band
    if value1 == value0:
        crossing = time1
    else:
        crossing = time0 + (edge - value0) * (time1 - time0) / (value1 - value0)
    crossing = min(max(crossing, time0), time1)
    return max(crossing - start, 0.0), final


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("file", help="wrdata file, relative to SIGNOFF_DIR when that is set")
    parser.add_argument("--start", type=float, required=True, help="time the step begins (s)")
    parser.add_argument("--final-from", type=float, required=True, help="the final level is the mean after this (s)")
    parser.add_argument("--band", type=float, default=1e-3, help="half-width of the band (V)")
    parser.add_argument("--column", action="append", required=True,
                        help="NAME=VECTOR, printed as settle_NAME_ns; the first is the reference of the ratio")
    parser.add_argument("--ratio", help="print settle_ratio under this name: the second column over the first")
    arguments = parser.parse_args(argv)

    path = arguments.file
    if os.environ.get("SIGNOFF_DIR") and not os.path.isabs(path):
        path = os.path.join(os.environ["SIGNOFF_DIR"], path)
    try:
        times, columns = read_waveforms(path)
        results = []
        for item in arguments.column:
            name, _, vector = item.partition("=")
            if not name or not vector:
                raise SettleError(f"--column {item} is not NAME=VECTOR")
            if vector not in columns:
                raise SettleError(f"{path} has no vector {vector} (it has {', '.join(columns)})")
            settle, final = settle_time(times, columns[vector], arguments.start, arguments.final_from, arguments.band)
            results.append(settle)
            print(f"settle_{name}_ns = {settle * 1e9:.3f}")
            print(f"final_{name}_v = {final:.6f}")
        if arguments.ratio:
            if len(results) != 2:
                raise SettleError("a ratio needs exactly two columns")
            if results[0] <= 0:
                raise SettleError("the reference column settled at once, so the ratio is undefined")
            print(f"{arguments.ratio} = {results[1] / results[0]:.4f}")
    except SettleError as error:
        print(f"settle_time: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

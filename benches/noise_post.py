#!/usr/bin/env python3
"""CDS read noise from .noise spectra plus kT/C, with on switches taken as 4kT/R_on."""

import argparse
import math
import os
import sys
from pathlib import Path

BOLTZMANN = 1.380649e-23
ELEMENTARY = ["frequency", "inoise_spectrum", "onoise_spectrum"]


class NoiseError(Exception):
    pass


def read_raw(path):
    """Read an ASCII ngspice raw file of one real plot: names and columns."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise NoiseError(f"cannot read {path}: {error.strerror}") from error
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError) as error:
        raise NoiseError(f"{path} is not an ASCII raw file") from error
    names = []
    for line in lines[start:start + count]:
        fields = line.split()
        if len(fields) < 2:
            raise NoiseError(f"{path}: unparsed variable line: {line}")
        names.append(fields[1])
    numbers = []
    for line in lines[values_at:]:
        fields = line.split()
        if not fields:
            continue
        try:
            numbers.append(float(fields[-1]))
        except ValueError as error:
            raise NoiseError(f"{path}: unparsed value line: {line}") from error
    if len(numbers) != count * points:
        raise NoiseError(f"{path} holds {len(numbers)} values, expected {count} x {points}")
    columns = {name: numbers[index::count] for index, name in enumerate(names)}
    if names[0] != "frequency":
        raise NoiseError(f"{path} is not a noise plot (first variable {names[0]})")
    return columns


def read_values(path):
    """Lines 'name value' written by the deck."""
    values = {}
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise NoiseError(f"cannot read {path}: {error.strerror}") from error
    for line in lines:
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2:
            raise NoiseError(f"{path}: unparsed line: {line}")
        try:
            values[fields[0]] = float(fields[1])
        except ValueError as error:
            raise NoiseError(f"{path}: unparsed line: {line}") from error
    return values


def gate_devices(text, subckt, gate):
    """Instances in SUBCKT of a netlist whose gate, the second terminal, is the net GATE.

    An extracted netlist numbers its devices anew, so a device is found by the net on its gate."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    found = []
    inside = False
    for line in lines:
        fields = line.split()
        if not fields:
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            inside = len(fields) > 1 and fields[1].lower() == subckt.lower()
        elif keyword == ".ends":
            inside = False
        elif inside and keyword[0] in "xm" and len(fields) > 3 and fields[2].lower() == gate.lower():
            found.append(keyword)
    return found


def resolve_gate(item, text):
    """PREFIX:SUBCKT:GATE to the device-path patterns PREFIX + instance + '.'."""
    fields = item.split(":")
    if len(fields) != 3 or not all(fields[1:]):
        raise NoiseError(f"{item} is not PREFIX:SUBCKT:GATE")
    prefix, subckt, gate = fields
    found = gate_devices(text, subckt, gate)
    if not found:
        raise NoiseError(f"no device in {subckt} has its gate on {gate}")
    return [f"{prefix}{name}.".lower() for name in found]


def device_totals(columns):
    """Per-device output spectra: every onoise vector that is not one generator of another device."""
    names = [name for name in columns if name.startswith("onoise") and name not in ELEMENTARY]
    totals = []
    for name in names:
        generator = any(name != other and name.startswith(other) and name[len(other)] in "._"
                        and "." not in name[len(other) + 1:] for other in names)
        if not generator:
            totals.append(name)
    return totals


def cds_weight(frequency, interval):
    return 4 * math.sin(math.pi * frequency * interval) ** 2


def integrate(frequencies, density_squared, interval):
    """Integral of S(f) 4 sin^2(pi f T) df by trapezoids."""
    total = 0.0
    weighted = [value * cds_weight(frequency, interval) for frequency, value in zip(frequencies, density_squared)]
    for index in range(len(frequencies) - 1):
        total += 0.5 * (weighted[index] + weighted[index + 1]) * (frequencies[index + 1] - frequencies[index])
    return total


def read_noise(columns, values, groups, replaced, probes, interval, temperature, dropped=()):
    """Mean-square CDS noise of each part, in V^2, and the names of the dropped devices."""
    frequencies = columns["frequency"]
    if any(later <= earlier for earlier, later in zip(frequencies, frequencies[1:])):
        raise NoiseError("the frequencies do not rise")
    parts = {name: 0.0 for name, _ in groups}
    parts.update({"switch": 0.0, "other": 0.0, "bench": 0.0})
    seen_replaced = set()
    seen_probes = set()
    skipped = []
    for name in device_totals(columns):
        device = name[len("onoise"):].lstrip("._").lower()
        spectrum = columns[name]
        if any(key in device for key in dropped):
            skipped.append(device)
            continue
        if any(key in device for key in replaced):
            seen_replaced.update(key for key in replaced if key in device)
            continue
        probe = device if device in probes else None
        if any(math.isnan(value) for value in spectrum):
            raise NoiseError(f"{name} holds nan, and it is not an on switch that is replaced")
        squared = [value * value for value in spectrum]
        if probe:
            seen_probes.add(probe)
            resistance_probe, on_key, probe_part = probes[probe]
            if on_key not in values or values[on_key] <= 0:
                raise NoiseError(f"no positive on-resistance {on_key} for probe {probe}")
            scale = resistance_probe / values[on_key]
            parts[probe_part] = parts.get(probe_part, 0.0) + scale * integrate(frequencies, squared, interval)
            continue
        part = next((group for group, pattern in groups if pattern in device), "other")
        if "rhold" in device or "xpd" in device.split("."):
            part = "bench"
        parts[part] += integrate(frequencies, squared, interval)
    missing = [key for key in replaced if key not in seen_replaced]
    missing += [key for key in probes if key not in seen_probes]
    if missing:
        raise NoiseError(f"no noise vector for {', '.join(missing)}")
    if "c_hold" not in values or values["c_hold"] <= 0:
        raise NoiseError("no positive hold capacitance c_hold")
    parts["ktc"] = 2 * BOLTZMANN * (temperature + 273.15) / values["c_hold"]
    return parts, skipped


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--spectra", default="noise_spectra.raw")
    parser.add_argument("--values", default="noise_values.txt")
    parser.add_argument("--interval", type=float, default=480e-9, help="time between the two samples (s)")
    parser.add_argument("--group", action="append", default=[], help="NAME=PATTERN of device paths")
    parser.add_argument("--replaced", action="append", default=[], help="on switch whose own noise is dropped")
    parser.add_argument("--netlist", default="cells.spice", help="netlist in which --group-gate and --replaced-gate look")
    parser.add_argument("--group-gate", action="append", default=[],
                        help="NAME=PREFIX:SUBCKT:GATE, the devices of SUBCKT gated by GATE, for an extracted cell")
    parser.add_argument("--replaced-gate", action="append", default=[],
                        help="PREFIX:SUBCKT:GATE, on switches of an extracted cell found by their gate")
    parser.add_argument("--dropped", action="append", default=[],
                        help="devices left out, such as logic drivers whose rail-held gates reach the output only by coupling")
    parser.add_argument("--probe", action="append", default=[],
                        help="NAME=OHMS=KEY[=PART]: probe resistor across an on device, scaled to 4kT/R_on from KEY "
                             "and counted in PART (default switch)")
    arguments = parser.parse_args(argv)

    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        if "SIGNOFF_TEMP" not in os.environ:
            raise NoiseError("SIGNOFF_TEMP is not set; run through signoff")
        temperature = float(os.environ["SIGNOFF_TEMP"])
        groups = []
        for item in arguments.group:
            name, _, pattern = item.partition("=")
            if not name or not pattern:
                raise NoiseError(f"--group {item} is not NAME=PATTERN")
            groups.append((name, pattern.lower()))
        replaced = [key.lower() for key in arguments.replaced]
        if arguments.group_gate or arguments.replaced_gate:
            try:
                text = (folder / arguments.netlist).read_text()
            except OSError as error:
                raise NoiseError(f"cannot read {arguments.netlist}: {error.strerror}") from error
            for item in arguments.group_gate:
                name, _, where = item.partition("=")
                if not name or not where:
                    raise NoiseError(f"--group-gate {item} is not NAME=PREFIX:SUBCKT:GATE")
                groups.extend((name, pattern) for pattern in resolve_gate(where, text))
            for item in arguments.replaced_gate:
                replaced.extend(resolve_gate(item, text))
        probes = {}
        for item in arguments.probe:
            fields = item.split("=")
            if len(fields) not in (3, 4):
                raise NoiseError(f"--probe {item} is not NAME=OHMS=KEY[=PART]")
            try:
                ohms = float(fields[1])
            except ValueError as error:
                raise NoiseError(f"--probe {item}: {fields[1]} is not a resistance") from error
            probes[fields[0].lower()] = (ohms, fields[2], fields[3] if len(fields) == 4 else "switch")
        columns = read_raw(folder / arguments.spectra)
        values = read_values(folder / arguments.values)
        parts, skipped = read_noise(columns, values, groups, replaced,
                                    probes, arguments.interval, temperature,
                                    [key.lower() for key in arguments.dropped])
        gain = values.get("gain_uv_per_e")
        if gain is None or gain <= 0:
            raise NoiseError("no positive conversion gain gain_uv_per_e")
    except NoiseError as error:
        print(f"noise_post: {error}", file=sys.stderr)
        return 1

    total = sum(value for name, value in parts.items() if name != "bench")
    print("# read noise is an estimate from .noise plus kT/C, not a periodic noise analysis;")
    print("# on switches and the level shifters' fully-on output NMOS are taken as 4kT/R_on at their")
    print("# operating point, the hold switches as kT/C")
    if skipped:
        print(f"# left out: {len(skipped)} devices matching {', '.join(arguments.dropped)}")
    for name, value in parts.items():
        print(f"noise_{name}_uv = {math.sqrt(value) * 1e6:.2f}")
    read_uv = math.sqrt(total) * 1e6
    print(f"read_uv = {read_uv:.2f}")
    print(f"read_e = {read_uv / gain:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

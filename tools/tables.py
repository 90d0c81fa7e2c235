#!/usr/bin/env python3
"""Sizing tables for altseg: gm/ID, intrinsic gain, capacitance and switch on-resistance from ngspice sweeps."""

import argparse
import csv
import os
import subprocess
import sys
import tempfile
from pathlib import Path

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
LIBRARY = f"{PDK_ROOT}/sky130A/libs.tech/combined/sky130.lib.spice"

# device, polarity, lengths (um), gate sweep top (V), drain bias (V), body biases (V)
DEVICES = {
    "nfet_g5v0d10v5": ("n", [0.5, 1.0, 2.0, 4.0], 3.3, 1.0, [0.0, 1.2]),
    "pfet_g5v0d10v5": ("p", [0.5, 1.0, 2.0], 3.3, 1.0, [0.0]),
    "nfet_05v0_nvt": ("n", [0.9, 2.0], 3.3, 1.0, [0.0, 2.5]),
    "nfet_01v8": ("n", [0.15, 0.5], 1.8, 0.9, [0.0]),
    "pfet_01v8": ("p", [0.15, 0.5], 1.8, 0.9, [0.0]),
}
WIDTH = 2.0
DIFFUSION = 0.29
SWEEP_STEP = 0.025

# on-resistance corners: name, process, VDD, temperature
SWITCH_CORNERS = [
    ("tt", "tt", 3.3, 27),
    ("ss_cold", "ss", 3.135, -20),
    ("ss_hot", "ss", 3.135, 85),
    ("ff_hot", "ff", 3.465, 85),
]
SWITCH_LEVELS = [round(0.1 * i, 2) for i in range(3, 23)]

GMID_COLUMNS = ["l_um", "vsb_v", "vgs_v", "id_ua_per_um", "gm_id", "gm_gds", "vth_v", "cgg_ff_per_um"]




def run_ngspice(deck, folder):
    path = Path(folder) / "deck.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True, timeout=600)
    if result.returncode != 0 or "error" in result.stdout.lower() and "no error" not in result.stdout.lower():
        sys.exit(f"tables: ngspice failed in {folder}:\n{result.stdout[-2000:]}\n{result.stderr[-2000:]}")
    return result.stdout



def gmid_table(device, folder):
    polarity, lengths, top, drain, bodies = DEVICES[device]
    sign = 1 if polarity == "n" else -1
    lines = [f"gm/ID sweep of {device}", f".lib {LIBRARY} tt", ".temp 27"]
    lines += [f"Vg g 0 0", f"Vd d 0 {sign * drain}", "Vb b 0 0"]
    for index, length in enumerate(lengths):
        area = WIDTH * DIFFUSION
        perimeter = 2 * (WIDTH + DIFFUSION)
        lines.append(f"Vm{index} d d{index} 0")
        lines.append(
            f"Xd{index} d{index} g 0 b sky130_fd_pr__{device} w={WIDTH} l={length} "
            f"ad={area:.4f} as={area:.4f} pd={perimeter:.4f} ps={perimeter:.4f}"
        )
    names = []
    saves = []
    for index in range(len(lengths)):
        base = f"@m.xd{index}.msky130_fd_pr__{device}"
        for quantity in ["id", "gm", "gds", "vth", "cgg"]:
            saves.append(f"{base}[{quantity}]")
            names.append((index, quantity))
    lines.append(".save " + " ".join(saves))
    lines.append(".control")
    lines.append("set num_threads=1")
    lines.append("set wr_singlescale")
    for body in bodies:
        tag = f"{body:.2f}".replace(".", "p")
        lines.append(f"alter vb dc={-sign * body}")
        lines.append(f"dc vg 0 {sign * top} {sign * SWEEP_STEP}")
        lines.append(f"wrdata gmid_{tag}.txt " + " ".join(saves))
    lines += [".endc", ".end"]
    run_ngspice("\n".join(lines) + "\n", folder)

    table = []
    for body in bodies:
        tag = f"{body:.2f}".replace(".", "p")
        rows = read_wrdata_single(Path(folder) / f"gmid_{tag}.txt", len(saves))
        for row in rows:
            gate = abs(row[0])
            values = dict(zip(names, row[1:]))
            for index, length in enumerate(lengths):
                current = abs(values[(index, "id")])
                gm = abs(values[(index, "gm")])
                gds = abs(values[(index, "gds")])
                if current < 1e-12:
                    continue
                table.append([
                    length, body, round(gate, 4),
                    current / WIDTH * 1e6,
                    gm / current,
                    gm / gds if gds > 0 else float("inf"),
                    abs(values[(index, "vth")]),
                    abs(values[(index, "cgg")]) / WIDTH * 1e15,
                ])
    return table


def read_wrdata_single(path, count):
    """wrdata with wr_singlescale: one scale column, then one column a vector."""
    rows = []
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if not fields:
                continue
            try:
                numbers = [float(field) for field in fields]
            except ValueError:
                sys.exit(f"tables: unparsed line in {path}: {line.strip()}")
            if len(numbers) != count + 1:
                sys.exit(f"tables: {path} has {len(numbers)} columns, expected {count + 1}")
            rows.append(numbers)
    if not rows:
        sys.exit(f"tables: {path} is empty")
    return rows


def capacitance_table(folder):
    """Junction capacitance per area and per perimeter, and gate overlap per width, at 1 V reverse bias."""
    table = []
    for device, (polarity, lengths, top, drain, bodies) in DEVICES.items():
        sign = 1 if polarity == "n" else -1
        length = lengths[0]
        # two geometries separate the area and sidewall terms
        geometries = [(10.0, 10.0 * DIFFUSION, 2 * (10.0 + DIFFUSION)), (10.0, 10.0 * 2.0, 2 * (10.0 + 2.0))]
        lines = [f"capacitance of {device}", f".lib {LIBRARY} tt", ".temp 27", f"Vd d 0 {sign * 1.0}", "Vg g 0 0"]
        saves = []
        for index, (width, area, perimeter) in enumerate(geometries):
            lines.append(
                f"Xd{index} d g 0 0 sky130_fd_pr__{device} w={width} l={length} "
                f"ad={area:.4f} as={area:.4f} pd={perimeter:.4f} ps={perimeter:.4f}"
            )
            base = f"@m.xd{index}.msky130_fd_pr__{device}"
            saves += [f"{base}[capbd]", f"{base}[cgdo]"]
        lines.append(".save " + " ".join(saves))
        lines += [".control", "set num_threads=1", "op"]
        lines += [f"print {name}" for name in saves]
        lines += [".endc", ".end"]
        output = run_ngspice("\n".join(lines) + "\n", folder)
        values = parse_prints(output, saves)
        (w0, a0, p0), (w1, a1, p1) = geometries
        c0 = values[saves[0]]
        c1 = values[saves[2]]
        # c = cj*a + cjsw*p, two equations
        determinant = a0 * p1 - a1 * p0
        cj = (c0 * p1 - c1 * p0) / determinant
        cjsw = (a0 * c1 - a1 * c0) / determinant
        table.append([device, length, cj * 1e15, cjsw * 1e15, values[saves[1]] / w0 * 1e15])
    return table


def parse_prints(output, names):
    values = {}
    for line in output.splitlines():
        if "=" not in line:
            continue
        key, _, value = line.partition("=")
        key = key.strip().lower()
        for name in names:
            if key == name.lower():
                try:
                    values[name] = float(value.split()[0])
                except (ValueError, IndexError):
                    sys.exit(f"tables: unparsed value for {name}: {line}")
    missing = [name for name in names if name not in values]
    if missing:
        sys.exit(f"tables: ngspice printed no value for {', '.join(missing)}")
    return values


def switch_table(folder):
    """R_on*W of an nfet_g5v0d10v5 switch with its gate at VDD, 10 mV across it, against the source level."""
    table = []
    for name, process, supply, temperature in SWITCH_CORNERS:
        lines = [f"switch resistance at {name}", f".lib {LIBRARY} {process}", f".temp {temperature}"]
        lines += [f"Vg g 0 {supply}", "Vs s 0 1", "Vx d s 0.01"]
        area = WIDTH * DIFFUSION
        perimeter = 2 * (WIDTH + DIFFUSION)
        lines.append(
            f"Xd0 d g s 0 sky130_fd_pr__nfet_g5v0d10v5 w={WIDTH} l=0.5 "
            f"ad={area:.4f} as={area:.4f} pd={perimeter:.4f} ps={perimeter:.4f}"
        )
        lines += [".control", "set num_threads=1", "set wr_singlescale"]
        lines.append(f"dc vs {SWITCH_LEVELS[0]} {SWITCH_LEVELS[-1]} 0.1")
        lines.append("wrdata ron.txt -i(vx)")
        lines += [".endc", ".end"]
        run_ngspice("\n".join(lines) + "\n", folder)
        for row in read_wrdata_single(Path(folder) / "ron.txt", 1):
            level, current = row
            resistance_w = 0.01 / current * WIDTH / 1e3 if current > 0 else float("inf")
            table.append([name, round(level, 3), resistance_w])
    return table


def write_csv(path, header, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(header)
        for row in rows:
            writer.writerow([f"{value:.5g}" if isinstance(value, float) else value for value in row])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/tables")
    arguments = parser.parse_args()
    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)

    with tempfile.TemporaryDirectory() as folder:
        for device in DEVICES:
            write_csv(out / f"gmid_{device}.csv", GMID_COLUMNS, gmid_table(device, folder))
        write_csv(out / "capacitance.csv",
                  ["device", "l_um", "cj_ff_per_um2", "cjsw_ff_per_um", "cgdo_ff_per_um"],
                  capacitance_table(folder))
        write_csv(out / "switch_ron.csv", ["corner", "source_v", "ron_kohm_um"], switch_table(folder))
    print(f"tables written to {out}")


if __name__ == "__main__":
    main()

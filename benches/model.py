#!/usr/bin/env python3
"""Column model against the transistors: block simulations at the corner, the model, and one transistor read."""

import math
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"

# This file is benches/model.py, so the model package is imported with the benches folder off the
# path, and the measurements beside this file after it.
sys.path[:] = [str(ROOT)] + [entry for entry in sys.path if Path(entry or ".").resolve() != BENCHES]
from model import blocks, noise, settling, transfer, wakeup  # noqa: E402
from model.blocks import BlockError  # noqa: E402
from model.settling import ModelError  # noqa: E402

sys.path.append(str(BENCHES))
import noise_post  # noqa: E402
import settle_time  # noqa: E402

CHARGE = 20000
# the INL ramp's top: the full well, the swing's 10% gain point at ss_cold (17,684 e- in the CI run of
# 2f69f83, with the shutter's TX boost), rounded down
FULL_WELL = 17600
CURVE_STEP = 2500
RAMP_STEPS = 64
BRIGHT = 12000
CDS_INTERVAL = 480e-9
WAKE_JUDGED = 100e-9
GATE_STEP = 10e-9
HOLD_TOLERANCE = 10e-3


def environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_VDD_LOGIC", "SIGNOFF_TEMP"]
    missing = [name for name in names if name not in os.environ]
    if missing:
        raise ModelError(f"{', '.join(missing)} not set; run through signoff")
    return {name: os.environ[name] for name in names}


def transistor_read(folder, header, netlist, vdd):
    """The read's FD levels and the settling times of its reset and signal levels."""
    text, last_pair, row = blocks.read_deck(header, netlist, CHARGE)
    blocks.run(folder, "read", text)
    times, traces = blocks.table(folder / "read.txt", blocks.READ_COLUMNS)
    outr, outs, _, fd30, fd31, clamp, tx30, shs, shr = traces

    # every edge that sets a step must be where the judged row puts it
    half = vdd / 2
    edges = [("CLAMP", clamp, row + blocks.CLAMP_FALLS, False), ("SHR", shr, row + blocks.TX_RISES, False),
             ("TX", tx30, row + blocks.TX_FALLS, False), ("SHS", shs, row + blocks.SHS_CLOSES, True)]
    for name, trace, nominal, rising in edges:
        edge = blocks.crossing(times, trace, half, nominal - 5e-9, rising)
        if edge > nominal + 5e-9:
            raise BlockError(f"{name} crossed vdd/2 at {(edge - row) * 1e9:.1f} ns into the judged row, "
                             f"{(nominal - row) * 1e9:.0f} ns expected")

    def window(trace, start, stop):
        kept = [(time, value) for time, value in zip(times, trace) if start <= time <= stop]
        return [time for time, _ in kept], [value for _, value in kept]

    reset_times, reset_trace = window(outr, row, row + blocks.TX_RISES - 1e-9)
    signal_times, signal_trace = window(outs, row + blocks.TX_FALLS - 5e-9, times[-1])
    try:
        reset_settle, reset_final = settle_time.settle_time(
            reset_times, reset_trace, row + blocks.CLAMP_FALLS, row + blocks.TX_RISES - 150e-9, settling.BAND)
        signal_settle, signal_final = settle_time.settle_time(
            signal_times, signal_trace, row + blocks.TX_FALLS, times[-1] - 200e-9, settling.BAND)
    except settle_time.SettleError as error:
        raise BlockError(f"transistor read: {error}") from error

    levels = {
        "clamp": blocks.at(times, fd30, row + blocks.CLAMP_FALLS - 5e-9),
        "reset": blocks.at(times, fd30, row + blocks.TX_RISES - 10e-9),
        "tx": blocks.at(times, fd30, row + blocks.TX_FALLS - 1e-9),
        "signal": blocks.at(times, fd30, times[-1] - 10e-9),
        "previous": blocks.at(times, fd31, last_pair + 870e-9),
    }
    return {"levels": levels, "reset_settle": reset_settle, "signal_settle": signal_settle,
            "reset_final": reset_final, "signal_final": signal_final}


def positive(values, names, source):
    for name in names:
        if values[name] <= 0:
            raise BlockError(f"{source}: {name} is {values[name]:.4g}, which is not physical")


def read_path(pixel, capacitance, level, extracted, wire_model):
    """Parameters of the read path at one FD level, each from a block simulation."""
    positive(pixel, [f"{level}_{name}" for name in ("current", "gm", "gmb", "cgs", "gds_sel", "gds_seg")], "pixel")
    positive(capacitance, [f"{level}_{name}" for name in ("c_bus", "c_near", "c_far", "c_fd")], "capacitance")
    current = pixel[f"{level}_current"]
    path = {
        "current": current,
        "g_follower": settling.follower_conductance(pixel[f"{level}_gm"], pixel[f"{level}_gmb"],
                                                    pixel[f"{level}_cgs"], capacitance[f"{level}_c_fd"]),
        "r_sel": 1 / pixel[f"{level}_gds_sel"],
        "r_seg": 1 / pixel[f"{level}_gds_seg"],
        "g_sel": pixel[f"{level}_g_sel"],
        "g_seg": pixel[f"{level}_g_seg"],
        "r_wire": (pixel[f"{level}_far"] - pixel[f"{level}_bus"]) / current,
        "c_bus": capacitance[f"{level}_c_bus"],
        "c_near": capacitance[f"{level}_c_near"],
        "c_far": capacitance[f"{level}_c_far"],
    }
    path["c_wire"] = path["c_bus"] - path["c_near"] - path["c_far"]
    path["r_hold"], path["c_hold"] = blocks.hold_branch(
        capacitance[f"{level}_open_re"], capacitance[f"{level}_open_im"],
        capacitance[f"{level}_closed_re"], capacitance[f"{level}_closed_im"], blocks.HOLD_FREQUENCY)
    positive(path, ["r_wire", "r_hold", "c_hold"], f"read path at the {level} level")
    if path["c_far"] < extracted:
        raise BlockError(f"the selected segment's capacitance ({path['c_far'] * 1e15:.1f} fF) is less "
                         f"than its extracted wiring ({extracted * 1e15:.1f} fF)")
    if path["c_wire"] < wire_model:
        raise BlockError(f"the bus between its ends ({path['c_wire'] * 1e15:.1f} fF) holds less than "
                         f"the wire model's capacitance ({wire_model * 1e15:.1f} fF)")

    path["r_source"] = settling.source_resistance(path["g_follower"], 1 / path["r_sel"], path["g_sel"],
                                                  1 / path["r_seg"], path["g_seg"])
    wire = (path["r_wire"], path["c_far"], path["c_wire"], path["c_near"])
    path["tau_open"] = settling.time_constant(path["r_source"], *wire)
    path["tau_closed"] = settling.time_constant(path["r_source"], *wire, path["c_hold"], path["r_hold"])
    return path


def wake(folder, header, netlist_text, netlist, sink, vdd, enable_at):
    """The model's wake error from the sink's parameters measured apart, and the transistors' own
    wake in the sink block's transient, both at WAKE_JUDGED after EN rises against the held-on current."""
    current = sink["on_current"]
    gate_move = sink["gate_gate"] - sink["on_gate"]
    cascode_move = sink["cascode_cascode"] - sink["on_cascode"]
    if gate_move <= 0 or cascode_move <= 0 or current <= 0:
        raise BlockError("the sink's gates did not rise under a test current, or it carries no current")
    r_diode = (sink["gate_diode"] - sink["on_diode"]) / GATE_STEP
    r_filter = gate_move / GATE_STEP - r_diode
    parameters = {
        "r_filter": r_filter,
        "r_diode": r_diode,
        "c_gate": sink["gate_capacitance"],
        "gm_over_i": (sink["gate_current"] - current) / gate_move / current,
        "cascode_gain": (sink["cascode_current"] - current) / cascode_move / current,
        "tau_cascode": cascode_move / (10 * GATE_STEP) * sink["cascode_capacitance"],
        "cascode_step": sink["on_cascode"] - sink["off_cascode"],
    }
    parameters["tau_filter"] = wakeup.filter_time_constant(r_filter, r_diode, parameters["c_gate"])
    parameters["cascode_charge"] = parameters["cascode_step"] * sink["cascode_capacitance"]

    # M1 leaves triode as VX rises to its on level, and Md's channel forms as ENB falls
    groups = {"m1": "XM1", "md": "XMd"}
    moves = {"VX": (sink["off_vx"], sink["on_vx"]), "ENB": (vdd, 0.0), "EN": (0.0, vdd)}
    text = blocks.gate_charge_deck(header, netlist_text, netlist, groups, moves, sink["on_gate"])
    charges = blocks.values(blocks.run(folder, "gate_charge", text), [f"{name}_charge" for name in groups],
                            "gate charge")
    parameters["charges"] = {name: charges[f"{name}_charge"] for name in groups}
    parameters["kick"] = wakeup.kick(parameters["charges"], parameters["c_gate"])
    error = wakeup.wake_error(WAKE_JUDGED, parameters["kick"], parameters["tau_filter"], parameters["gm_over_i"],
                              parameters["cascode_step"], parameters["cascode_gain"], parameters["tau_cascode"])

    times, (enable, sink_current) = blocks.table(folder / "sink_wake.txt", ["v(en)", "i(vsink)"])
    rise = blocks.crossing(times, enable, vdd / 2, enable_at - 1e-9, True)
    if rise > enable_at + 5e-9:
        raise BlockError(f"EN rose at {rise * 1e9:.1f} ns, {enable_at * 1e9:.0f} ns expected")
    transistor_error = (blocks.at(times, sink_current, rise + WAKE_JUDGED) - current) / current
    return parameters, error, transistor_error


def fd_curve(folder, header, netlist, vdd):
    """FD's reset and signal levels for each charge of the curve, from the pixel block's reads."""
    charges = sorted(set(range(0, CHARGE + 1, CURVE_STEP)) | {FULL_WELL})
    text, starts = blocks.fd_curve_deck(header, netlist, charges)
    blocks.run(folder, "fd_curve", text)
    times, (fd, tx, well) = blocks.table(folder / "fd_curve.txt", ["v(xseg0.xpix31_fd)", "v(tx)", "v(xpd.charge)"])
    resets, signals, left = [], [], []
    for charge, start in zip(charges, starts):
        if blocks.at(times, tx, start + 470e-9) < vdd / 2 or blocks.at(times, tx, start + 870e-9) > vdd / 10:
            raise BlockError(f"TX did not pulse in the row of {charge} e- at {start * 1e6:.2f} us")
        resets.append((charge, blocks.at(times, fd, start + 390e-9)))
        signals.append((charge, blocks.at(times, fd, start + 870e-9)))
        left.append(1e4 * blocks.at(times, well, start + 550e-9))
    # photodiode's charge node, 1 V for 10,000 e-
    print(f"model_curve_left_max_e = {max(abs(value) for value in left):.2f}")
    return resets, signals


def cds_transfer(resets, signals, follower, top):
    """The model's CDS output over a 64-step ramp from 0 to top."""
    return [(charge, transfer.cds_output(charge, resets, signals, follower))
            for charge in transfer.ramp(top, RAMP_STEPS)]


def noise_parts(folder, pixel, path, temperature, level):
    """Mean-square CDS noise of each part, from the pixel block's .noise and the model's bus pole."""
    if abs(pixel["noise_fd"] - level) > HOLD_TOLERANCE:
        raise BlockError(f"pixel: FD sat at {pixel['noise_fd']:.4f} V for .noise, not at {level:.4f} V")
    try:
        columns = noise_post.read_raw(folder / "pixel_noise.raw")
    except noise_post.NoiseError as error:
        raise BlockError(str(error)) from error
    frequencies = columns["frequency"]
    groups = [("sf", "xpix.xsf."), ("switch", "xwire."), ("sink", "xsink."), ("sink", "xbias.")]
    replaced = ["xpix.xsel.", "xpix.xsw."]
    parts = {"sf": 0.0, "sink": 0.0, "switch": 0.0, "other": 0.0}
    seen = {pattern: 0 for _, pattern in groups}
    for name in noise_post.device_totals(columns):
        device = name[len("onoise"):].lstrip("._").lower()
        if any(key in device for key in replaced) or "rhold" in device:
            continue
        for _, pattern in groups:
            seen[pattern] += pattern in device
        spectrum = columns[name]
        if any(math.isnan(value) for value in spectrum):
            raise BlockError(f"{name} holds nan, and it is not an on switch that the model replaces")
        part = next((group for group, pattern in groups if pattern in device), "other")
        parts[part] += noise.cds_noise(frequencies, [value * value for value in spectrum], path["tau_closed"],
                                       CDS_INTERVAL)
    # a part without its spectra would only make the sum smaller
    missing = [f"{part} ({pattern})" for part, pattern in groups if not seen[pattern]]
    if missing:
        raise BlockError(f"pixel_noise.raw holds no device spectrum of {', '.join(missing)}")
    switches = noise.resistor_density(path["r_sel"] + path["r_seg"], temperature)
    parts["switch"] += noise.cds_noise(frequencies, [switches] * len(frequencies), path["tau_closed"], CDS_INTERVAL)
    parts["ktc"] = noise.ktc(path["c_hold"], temperature)
    return parts


def main():
    try:
        env = environment()
        folder = Path(env["SIGNOFF_DIR"])
        header, netlist = env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"]
        vdd, vdd_logic, temperature = (float(env[name]) for name in ("SIGNOFF_VDD", "SIGNOFF_VDD_LOGIC", "SIGNOFF_TEMP"))

        # netlist capacitance, for the checks on the simulated capacitance
        try:
            netlist_text = Path(netlist).read_text()
            column_text = (blocks.LIBRARY / "one_segment.sp").read_text()
        except OSError as error:
            raise BlockError(f"cannot read {error.filename}: {error.strerror}") from error
        extracted = blocks.wiring_capacitance(netlist_text, "segment", ["GBUS", "lbus"])
        drawn = blocks.drawn_sections(column_text)
        wire = blocks.values(blocks.run(folder, "wire", blocks.wire_deck(header, netlist, drawn)), ["r", "c"], "wire")
        positive(wire, ["r", "c"], "wire")
        r_wire_model, c_wire_model = wire["r"], wire["c"]

        read = transistor_read(folder, header, netlist, vdd)
        levels = read["levels"]

        # photodiode and FD charge-to-voltage curve
        resets, signals = fd_curve(folder, header, netlist, vdd)

        # pixel operating points, follower transfer and .noise
        pixel_levels = {name: levels[name] for name in ("reset", "tx", "signal", "previous")}
        lowest = min([level for _, level in signals] + list(pixel_levels.values()))
        highest = max([level for _, level in resets] + list(pixel_levels.values()))
        sweep = (lowest - 0.1, highest + 0.1, 0.02)
        text = blocks.pixel_deck(header, netlist, vdd, pixel_levels, sweep, levels["clamp"], levels["signal"])
        pixel = blocks.values(blocks.run(folder, "pixel", text), blocks.pixel_names(pixel_levels), "pixel")
        scale, (bus, _) = blocks.table(folder / "pixel_transfer.txt", ["v(near)", "v(xpix.sfs)"])
        follower_transfer = list(zip(scale, bus))

        # capacitance on the extracted segment
        bus_levels = {"reset": pixel["reset_bus"], "signal": pixel["signal_bus"]}
        fd_levels = {name: (pixel[f"{name}_fd"], pixel[f"{name}_source"], pixel["signal_bus"])
                     for name in ("reset", "signal")}
        text = blocks.capacitance_deck(header, netlist, vdd, bus_levels, fd_levels)
        capacitance = blocks.values(blocks.run(folder, "capacitance", text),
                                    blocks.capacitance_names(bus_levels, fd_levels), "capacitance")
        for name, (level, _, _) in fd_levels.items():
            if abs(capacitance[f"{name}_fd_dc"] - level) > HOLD_TOLERANCE:
                raise BlockError(f"capacitance: FD sat at {capacitance[f'{name}_fd_dc']:.4f} V, "
                                 f"not at the {name} level {level:.4f} V")

        # sink, waking with the bus clamped as at the start of a row
        enable_at = 100e-9
        text = blocks.sink_deck(header, netlist, vdd_logic, pixel["clamped_bus"], enable_at, step=GATE_STEP)
        sink = blocks.values(blocks.run(folder, "sink", text), blocks.SINK_NAMES, "sink")

        # the clamp's release
        text = blocks.clamp_kick_deck(header, netlist, vdd)
        clamp = blocks.values(blocks.run(folder, "clamp_kick", text), ["kick_charge"], "clamp_kick")

        # the model
        signal_path = read_path(pixel, capacitance, "signal", extracted, c_wire_model)
        reset_path = read_path(pixel, capacitance, "reset", extracted, c_wire_model)
        signal_time, signal_error, shared = settling.signal_settling(
            pixel["tx_bus"], pixel["signal_bus"], pixel["previous_bus"], blocks.SHS_CLOSES - blocks.TX_FALLS,
            signal_path["current"], signal_path["c_bus"], signal_path["c_hold"],
            signal_path["tau_open"], signal_path["tau_closed"], blocks.TIMELINE_SIGNAL_SAMPLE)
        released_bus = pixel["clamped_bus"] + clamp["kick_charge"] / (reset_path["c_bus"] + reset_path["c_hold"])
        reset_time, reset_error = settling.reset_settling(
            released_bus, pixel["reset_bus"], reset_path["current"],
            reset_path["c_bus"] + reset_path["c_hold"], reset_path["tau_closed"], blocks.TIMELINE_RESET_SAMPLE)
        signal_pct = settling.settle_error([(signal_time, read["signal_settle"])])
        reset_pct = settling.settle_error([(reset_time, read["reset_settle"])])
        worst_pct = settling.settle_error([(signal_time, read["signal_settle"]), (reset_time, read["reset_settle"])])

        wake_parameters, wake_error, transistor_wake = wake(folder, header, netlist_text, netlist, sink, vdd, enable_at)
        outputs = cds_transfer(resets, signals, follower_transfer, FULL_WELL)
        inl_end_point, inl_best_fit = transfer.inl(outputs)
        with open(folder / "model_transfer.csv", "w") as table:
            table.write("charge_e,cds_v\n")
            table.writelines(f"{charge:.1f},{output:.6f}\n" for charge, output in outputs)
        inl_bright, _ = transfer.inl(cds_transfer(resets, signals, follower_transfer, BRIGHT))
        read_level = transfer.interpolate(signals, CHARGE)
        parts = noise_parts(folder, pixel, signal_path, temperature, levels["signal"])
    except ModelError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    print("# block_*: block simulations at this corner, with the pixel, sink and CDS as schematics and the")
    print("# extracted segment for C_bus, C_far, C_FD and FD's charge-to-voltage curve; model_*: the model;")
    print(f"# transistor_*: the read of {CHARGE} e- on pixel 30 of segment 0 after dark rows, segment extracted")
    for name, path in (("signal", signal_path), ("reset", reset_path)):
        print(f"block_i_sink_{name}_ua = {path['current'] * 1e6:.3f}")
        print(f"block_c_bus_{name}_pf = {path['c_bus'] * 1e12:.4f}")
        print(f"block_c_far_{name}_ff = {path['c_far'] * 1e15:.2f}")
        print(f"block_c_near_{name}_ff = {path['c_near'] * 1e15:.2f}")
        print(f"block_c_hold_{name}_ff = {path['c_hold'] * 1e15:.2f}")
        print(f"block_r_hold_{name}_ohm = {path['r_hold']:.0f}")
        print(f"block_gm_{name}_us = {pixel[f'{name}_gm'] * 1e6:.3f}")
        print(f"block_gmb_{name}_us = {pixel[f'{name}_gmb'] * 1e6:.3f}")
        print(f"block_cgs_{name}_ff = {pixel[f'{name}_cgs'] * 1e15:.4f}")
        print(f"block_c_fd_{name}_ff = {capacitance[f'{name}_c_fd'] * 1e15:.4f}")
        print(f"block_r_sel_{name}_ohm = {path['r_sel']:.0f}")
        print(f"block_r_seg_{name}_ohm = {path['r_seg']:.0f}")
        print(f"block_g_sel_{name}_us = {path['g_sel'] * 1e6:.3f}")
        print(f"block_g_seg_{name}_us = {path['g_seg'] * 1e6:.3f}")
        print(f"block_r_wire_{name}_ohm = {path['r_wire']:.0f}")
        print(f"model_r_source_{name}_ohm = {path['r_source']:.0f}")
        print(f"model_g_follower_{name}_us = {path['g_follower'] * 1e6:.3f}")
        print(f"model_tau_open_{name}_ns = {path['tau_open'] * 1e9:.3f}")
        print(f"model_tau_closed_{name}_ns = {path['tau_closed'] * 1e9:.3f}")
    print(f"# extracted GBUS and LBUS wiring {extracted * 1e15:.1f} fF; the bus wire at this corner, "
          f"its {drawn} drawn sections without capacitance:")
    print(f"bus_wire_r_ohm = {r_wire_model:.1f}")
    print(f"bus_wire_c_ff = {c_wire_model * 1e15:.1f}")
    print(f"block_clamped_bus_v = {pixel['clamped_bus']:.5f}")
    print(f"block_clamp_kick_fc = {1e15 * clamp['kick_charge']:.3f}")
    print(f"model_released_bus_v = {released_bus:.5f}")
    print(f"block_reset_bus_v = {pixel['reset_bus']:.5f}")
    print(f"block_tx_bus_v = {pixel['tx_bus']:.5f}")
    print(f"block_signal_bus_v = {pixel['signal_bus']:.5f}")
    print(f"block_previous_bus_v = {pixel['previous_bus']:.5f}")
    print(f"model_shared_error_mv = {shared * 1e3:.2f}")
    print(f"transistor_reset_final_v = {read['reset_final']:.5f}")
    print(f"transistor_signal_final_v = {read['signal_final']:.5f}")
    print(f"transistor_settle_reset_ns = {read['reset_settle'] * 1e9:.2f}")
    print(f"model_settle_reset_ns = {reset_time * 1e9:.2f}")
    print(f"transistor_settle_signal_ns = {read['signal_settle'] * 1e9:.2f}")
    print(f"model_settle_signal_ns = {signal_time * 1e9:.2f}")
    print(f"settle_error_reset_pct = {reset_pct:.2f}")
    print(f"settle_error_signal_pct = {signal_pct:.2f}")
    print(f"settle_error_pct = {worst_pct:.2f}")
    print(f"model_reset_settle_mv = {abs(reset_error) * 1e3:.6f}")
    print(f"model_signal_settle_mv = {abs(signal_error) * 1e3:.6f}")

    print(f"block_sink_on_ua = {sink['on_current'] * 1e6:.3f}")
    print(f"block_r_filter_mohm = {wake_parameters['r_filter'] * 1e-6:.4f}")
    print(f"block_r_diode_kohm = {wake_parameters['r_diode'] * 1e-3:.2f}")
    print(f"block_c_gate_pf = {wake_parameters['c_gate'] * 1e12:.4f}")
    print(f"block_gm_over_i = {wake_parameters['gm_over_i']:.3f}")
    for name, charge in wake_parameters["charges"].items():
        print(f"block_{name}_gate_charge_fc = {charge * 1e15:.4f}")
    print(f"block_cascode_charge_fc = {wake_parameters['cascode_charge'] * 1e15:.3f}")
    print(f"model_kick_mv = {wake_parameters['kick'] * 1e3:.4f}")
    print(f"model_tau_filter_us = {wake_parameters['tau_filter'] * 1e6:.4f}")
    print(f"model_tau_cascode_ns = {wake_parameters['tau_cascode'] * 1e9:.3f}")
    print("# wake 100 ns after EN against the held-on current, signed: the model from the charges above,")
    print("# the transistors from the sink block's own transient after a long off time")
    print(f"model_wake_signed_pct = {100 * wake_error:.4f}")
    print(f"transistor_wake_signed_pct = {100 * transistor_wake:.4f}")
    print(f"transistor_wake_pct = {100 * abs(transistor_wake):.4f}")
    print(f"model_wake_pct = {100 * abs(wake_error):.4f}")
    print(f"wake_difference_pct = {100 * abs(wake_error - transistor_wake):.4f}")

    print(f"block_fd_curve_v = {read_level:.4f}")
    print(f"transistor_fd_read_v = {levels['signal']:.4f}")

    for charge, output in outputs[::8]:
        print(f"# model CDS output at {charge:.0f} e-: {output * 1e3:.2f} mV")
    print(f"model_inl_best_fit_pct = {inl_best_fit:.4f}")
    print(f"model_inl_{BRIGHT}_pct = {inl_bright:.4f}")
    print(f"inl_pct = {inl_end_point:.4f}")

    print("# read noise: the model's estimate from the pixel block's .noise through the model's bus pole,")
    print("# with CDS weighting and kT/C; SEL and SEG as 4kT R_on; the level shifters are not in it")
    for name, value in parts.items():
        print(f"model_noise_{name}_uv = {math.sqrt(value) * 1e6:.1f}")
    print(f"model_read_noise_uv = {math.sqrt(sum(parts.values())) * 1e6:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

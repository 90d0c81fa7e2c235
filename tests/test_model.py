import importlib.util
import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import blocks, noise, settling, transfer, wakeup  # noqa: E402
from model.settling import ModelError  # noqa: E402

CASES = Path(__file__).parent / "cases"


# settling

def test_pure_rc_takes_tau_log_of_the_step():
    assert settling.time_to_band(-0.3, 1.0, 29e-9) == pytest.approx(29e-9 * math.log(300), rel=1e-9)
    assert settling.time_to_band(0.3, 1e9, 29e-9) == pytest.approx(29e-9 * math.log(300), rel=1e-9)


def test_pure_slew_takes_charge_over_current():
    current, capacitance, step = 10e-6, 1e-12, 0.5
    time = settling.time_to_band(step, current / capacitance, 1e-15)
    assert time == pytest.approx(capacitance * step / current, rel=0.005)


def test_slew_then_exponential():
    # 10 mV/ns and 20 ns: slew from 0.5 V to 0.2 V in 30 ns, then 20 ns ln(200)
    time = settling.time_to_band(0.5, 1e7, 20e-9)
    assert time == pytest.approx(30e-9 + 20e-9 * math.log(200), rel=1e-9)
    assert settling.error_after(0.5, time, 1e7, 20e-9) == pytest.approx(1e-3, rel=1e-6)
    assert settling.error_after(0.5, 10e-9, 1e7, 20e-9) == pytest.approx(0.4, rel=1e-9)


def test_follower_conductance_counts_fd_following_the_source():
    assert settling.follower_conductance(100e-6, 20e-6, 1e-15, 4e-15) == pytest.approx(95e-6, rel=1e-9)
    assert settling.follower_conductance(100e-6, 20e-6, 2e-15, 4e-15) == pytest.approx(70e-6, rel=1e-9)


def test_elmore_time_constant():
    tau = settling.time_constant(12e3, 3e3, 0.1e-12, 1e-12, 0.2e-12, 0.4e-12, 1e3)
    expected = 12e3 * 1.7e-12 + 3e3 * (0.5e-12 + 0.2e-12 + 0.4e-12) + 1e3 * 0.4e-12
    assert tau == pytest.approx(expected, rel=1e-12)


def test_source_resistance_is_the_series_sum_without_switch_transconductance():
    assert settling.source_resistance(1e-4, 1e-3, 0.0, 5e-4, 0.0) == pytest.approx(1e4 + 1e3 + 2e3, rel=1e-12)


def test_switch_transconductance_lowers_the_source_resistance():
    follower, gds, g = 1e-4, 4e-4, 4e-5
    # the three branch currents with the bus at 1 V: i = -follower v1 = gds (v1 - v2) - g v2 = gds (v2 - 1) - g
    # solved for v1, v2 and i by elimination
    rows = [[follower, 0.0, 1.0, 0.0], [gds, -(gds + g), -1.0, 0.0], [0.0, gds, -1.0, gds + g]]
    for pivot in range(3):
        for row in range(3):
            if row != pivot:
                factor = rows[row][pivot] / rows[pivot][pivot]
                rows[row] = [value - factor * base for value, base in zip(rows[row], rows[pivot])]
    current = rows[2][3] / rows[2][2]
    resistance = settling.source_resistance(follower, gds, g, gds, g)
    assert resistance == pytest.approx(-1 / current, rel=1e-9)
    assert resistance < 1 / follower + 2 / gds


def test_charge_share_weights_by_capacitance():
    assert settling.charge_share(1.0, 3e-12, 2.0, 1e-12) == pytest.approx(1.25)


def test_signal_settling_after_the_hold_joins_in_both_directions():
    # the bus is at its final level when the hold joins, so only the shared step remains
    above, below = [settling.signal_settling(0.8, 0.8, hold, 10e-9, 12e-6, 1.2e-12, 0.4e-12, 20e-9, 25e-9, 400e-9)
                    for hold in (1.2, 0.4)]
    step = 0.4 * 0.4e-12 / 1.6e-12
    assert above[2] == pytest.approx(step)
    assert below[2] == pytest.approx(-step)
    # above: 0.1 V is under the knee of 7.5 mV/ns x 25 ns, so both decay alike
    assert above[0] == pytest.approx(10e-9 + 25e-9 * math.log(step / 1e-3), rel=1e-9)
    assert below[0] == pytest.approx(above[0], rel=1e-9)
    assert above[1] == pytest.approx(step * math.exp(-390e-9 / 25e-9), rel=1e-9)


def test_signal_settling_slews_a_large_shared_step_down():
    time, _, shared = settling.signal_settling(0.8, 0.5, 1.2, 10e-9, 12e-6, 1.2e-12, 0.4e-12, 20e-9, 25e-9, 400e-9)
    assert shared > 7.5e6 * 25e-9
    assert time == pytest.approx(10e-9 + settling.time_to_band(shared, 12e-6 / 1.6e-12, 25e-9), rel=1e-9)


def test_reset_settling_known_answer():
    time, error = settling.reset_settling(1.8, 1.3, 12e-6, 1.2e-12, 20e-9, 330e-9)
    rate = 12e-6 / 1.2e-12
    assert time == pytest.approx((0.5 - rate * 20e-9) / rate + 20e-9 * math.log(rate * 20e-9 / 1e-3), rel=1e-9)
    assert error == pytest.approx(rate * 20e-9 * math.exp(-(330e-9 - 30e-9) / 20e-9), rel=1e-9)


def test_settle_error_takes_the_worse_in_either_order():
    fast, slow = (100e-9, 110e-9), (250e-9, 200e-9)
    assert settling.settle_error([fast, slow]) == pytest.approx(25.0)
    assert settling.settle_error([slow, fast]) == pytest.approx(25.0)


@pytest.mark.parametrize("arguments", [
    (-100e-6, 20e-6, 1e-15, 4e-15),
    (100e-6, 20e-6, -1e-15, 4e-15),
    (100e-6, 20e-6, 5e-15, 4e-15),
    (100e-6, 20e-6, 1e-15, float("nan")),
])
def test_unphysical_follower_fails(arguments):
    with pytest.raises(ModelError):
        settling.follower_conductance(*arguments)


def test_negative_capacitance_fails():
    with pytest.raises(ModelError):
        settling.time_constant(12e3, 3e3, 0.1e-12, -1e-12, 0.2e-12)


# wake-up

def test_wake_error_known_answer():
    error = wakeup.wake_error(100e-9, 2e-3, 1.8e-6, 15.0, 0.0, 0.05, 10e-9)
    assert error == pytest.approx(15 * 2e-3 * math.exp(-100 / 1800), rel=1e-9)
    assert wakeup.kick_at_wake(2e-3 * math.exp(-60 / 1800), 60e-9, 1.8e-6) == pytest.approx(2e-3, rel=1e-9)


def test_cascode_recovery_lowers_the_current():
    error = wakeup.wake_error(20e-9, 0.0, 1.8e-6, 15.0, 1.0, 0.05, 10e-9)
    assert error == pytest.approx(-0.05 * math.exp(-2), rel=1e-9)


# transfer

def test_cds_output_from_the_curves():
    resets = [(0, 2.5), (20000, 2.5)]
    signals = [(0, 2.45), (10000, 1.95), (20000, 1.55)]
    follower = [(1.0, 0.2), (3.0, 1.8)]
    # 0.8 V of bus per volt of FD: (2.5 - 1.95) x 0.8 at 10,000 e-, halfway to 20,000 e- in between
    assert transfer.cds_output(10000, resets, signals, follower) == pytest.approx(0.44, rel=1e-9)
    assert transfer.cds_output(15000, resets, signals, follower) == pytest.approx(0.8 * 0.75, rel=1e-9)


def test_transfer_outside_the_simulated_range_fails():
    with pytest.raises(ModelError, match="outside the simulated range"):
        transfer.cds_output(25000, [(0, 2.5), (20000, 2.5)], [(0, 2.45), (20000, 1.55)], [(1.0, 0.2), (3.0, 1.8)])
    with pytest.raises(ModelError, match="outside the simulated range"):
        transfer.cds_output(10000, [(0, 2.5), (20000, 2.5)], [(0, 2.45), (20000, 1.55)], [(2.1, 0.2), (3.0, 1.8)])


def test_inl_of_a_bow():
    outputs = [(x / 64, x / 64 + 0.04 * (x / 64) * (1 - x / 64)) for x in range(65)]
    end_point, best_fit = transfer.inl(outputs)
    assert end_point == pytest.approx(100 * 0.01, rel=1e-6)
    assert best_fit == pytest.approx(100 * 0.04 / 6, rel=0.02)
    assert transfer.inl([(x, 2 * x) for x in range(10)]) == pytest.approx((0.0, 0.0), abs=1e-9)


def test_falling_transfer_fails():
    with pytest.raises(ModelError):
        transfer.inl([(x, -x) for x in range(10)])


# noise

def test_white_noise_through_the_bus_pole_after_cds():
    tau, interval, density = 25e-9, 480e-9, 1e-15
    frequencies = [10 ** (index / 200) for index in range(0, 2201)]
    total = noise.cds_noise(frequencies, [density] * len(frequencies), tau, interval)
    expected = density / (2 * tau) * (1 - math.exp(-interval / tau))
    assert total == pytest.approx(expected, rel=0.01)


def test_ktc_of_two_samples():
    assert noise.ktc(400e-15, 27) == pytest.approx(2 * 1.380649e-23 * 300.15 / 400e-15)


def test_negative_density_fails():
    with pytest.raises(ModelError):
        noise.cds_noise([1.0, 2.0], [1e-15, -1e-15], 25e-9, 480e-9)


# block results

def test_hold_branch_from_admittances():
    frequency, resistance, capacitance = 20e6, 1400.0, 400e-15
    omega = 2 * math.pi * frequency
    branch = 1j * omega * capacitance / (1 + 1j * omega * capacitance * resistance)
    found = blocks.hold_branch(1e-9, 5e-6, 1e-9 + branch.real, 5e-6 + branch.imag, frequency)
    assert found == pytest.approx((resistance, capacitance), rel=1e-9)


def test_block_values_are_read():
    log = "value_signal_gm = 1.2345678901e-04\nother line\nvalue_signal_cgs = 1.24e-15\n"
    assert blocks.values(log, ["signal_gm", "signal_cgs"], "pixel") == {"signal_gm": 1.2345678901e-4,
                                                                         "signal_cgs": 1.24e-15}


def test_missing_or_garbled_block_value_fails():
    with pytest.raises(blocks.BlockError, match="no value for signal_cgs"):
        blocks.values("value_signal_gm = 1.3e-04\n", ["signal_gm", "signal_cgs"], "pixel")
    with pytest.raises(blocks.BlockError, match="not a number"):
        blocks.values((CASES / "model_pixel_garbled.log").read_text(), ["signal_gm"], "pixel")
    with pytest.raises(blocks.BlockError, match="nan"):
        blocks.values("value_signal_gm = nan\n", ["signal_gm"], "pixel")
    with pytest.raises(blocks.BlockError, match="twice"):
        blocks.values("value_a = 1\nvalue_a = 2\n", ["a"], "pixel")


def test_extracted_wiring_is_summed_and_a_negative_capacitor_fails():
    text = (CASES / "model_segment.spice").read_text()
    assert blocks.wiring_capacitance(text, "segment", ["GBUS", "lbus"]) == pytest.approx(3.0e-17 + 2.5e-15 + 4e-17)
    with pytest.raises(blocks.BlockError, match="negative capacitance"):
        blocks.wiring_capacitance(text, "segment_bad", ["GBUS"])
    with pytest.raises(blocks.BlockError, match="not a SPICE number"):
        blocks.wiring_capacitance(text, "segment_garbled", ["GBUS"])


def test_wire_deck_takes_the_drawn_sections():
    text = blocks.wire_deck("header.spice", "cells.spice", 1)
    assert "wires.sp" in text and text.index("wires.sp") < text.index("bus_wire.sp")
    assert text.count("bus_wire drawn=1") == 2
    assert "print value_r" in text and "print value_c" in text


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "read.txt"
    path.write_text(" time v(outs)\n 0 1.0\n 1e-9 oops\n 2e-9 1.0\n")
    with pytest.raises(blocks.BlockError, match="not numeric"):
        blocks.table(path, ["v(outs)"])
    path.write_text(" time v(outs)\n 0 1.0\n 1e-9 1.0\n 2e-9 1.0\n")
    with pytest.raises(blocks.BlockError, match="no column"):
        blocks.table(path, ["v(outr)"])


def test_missing_edge_fails():
    times = [index * 1e-9 for index in range(100)]
    with pytest.raises(blocks.BlockError, match="no falling crossing"):
        blocks.crossing(times, [3.3] * 100, 1.65, 0.0, False)


def bench():
    spec = importlib.util.spec_from_file_location("model_bench", Path(__file__).resolve().parents[1] / "benches" / "model.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def block_results(level="signal"):
    pixel = {f"{level}_{name}": value for name, value in [
        ("current", 13e-6), ("gm", 130e-6), ("gmb", 20e-6), ("cgs", 2e-15), ("gds_sel", 8e-4), ("gds_seg", 8e-4),
        ("g_sel", 6e-6), ("g_seg", 6e-6), ("far", 0.82), ("bus", 0.78)]}
    capacitance = {f"{level}_{name}": value for name, value in [
        ("c_bus", 1.25e-12), ("c_near", 50e-15), ("c_far", 140e-15), ("c_fd", 5e-15),
        ("open_re", 1e-9), ("open_im", 6e-6)]}
    omega = 2 * math.pi * blocks.HOLD_FREQUENCY
    branch = 1j * omega * 400e-15 / (1 + 1j * omega * 400e-15 * 700)
    capacitance[f"{level}_closed_re"] = 1e-9 + branch.real
    capacitance[f"{level}_closed_im"] = 6e-6 + branch.imag
    return pixel, capacitance


def test_bench_read_path_from_block_results():
    pixel, capacitance = block_results()
    path = bench().read_path(pixel, capacitance, "signal", 86e-15, 1.0e-12)
    assert path["c_hold"] == pytest.approx(400e-15, rel=1e-9)
    assert path["c_wire"] == pytest.approx(1.06e-12, rel=1e-9)
    assert path["r_wire"] == pytest.approx(0.04 / 13e-6, rel=1e-9)
    assert path["tau_closed"] > path["tau_open"] > 0


def test_bench_fails_on_a_negative_capacitance():
    pixel, capacitance = block_results()
    capacitance["signal_c_far"] = -140e-15
    with pytest.raises(blocks.BlockError, match="c_far"):
        bench().read_path(pixel, capacitance, "signal", 86e-15, 1.0e-12)


def test_bench_fails_when_the_bus_holds_less_than_the_wire_model():
    pixel, capacitance = block_results()
    with pytest.raises(blocks.BlockError, match="wire model"):
        bench().read_path(pixel, capacitance, "signal", 86e-15, 1.2e-12)

import json
import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import datasheet_table  # noqa: E402
import plot_datasheet  # noqa: E402

CASES = Path(__file__).parent / "cases"


def write_wrdata(path, times, columns):
    names = list(columns)
    with open(path, "w") as handle:
        handle.write(" time " + " ".join(names) + "\n")
        for index, time in enumerate(times):
            handle.write(f" {time:.10e} " + " ".join(f"{columns[name][index]:.10e}" for name in names) + "\n")


def wake(amplitude, tau=20e-9, rise=30e-6, final=12e-6, vdd=3.3, falling=False):
    """A sink current that steps on with EN and decays to final, sampled every 1 ns."""
    times = [rise - 100e-9 + index * 1e-9 for index in range(981)]
    enable, current = [], []
    for time in times:
        # EN ramps over 2 ns centred on rise
        share = min(max((time - rise) / 2e-9 + 0.5, 0.0), 1.0)
        enable.append(vdd * (1 - share if falling else share))
        current.append(0.0 if time < rise else final * (1 + amplitude * math.exp(-(time - rise) / tau)))
    return times, {"i_sink": current, "v_en": enable}


# model ramp and swing points

def test_model_transfer_reads_its_ramp(tmp_path):
    path = tmp_path / "model_transfer.csv"
    path.write_text("charge_e,cds_v\n0,0.03\n600,0.05\n1200,0.07\n")
    assert plot_datasheet.read_model_transfer(path) == [(0, 0.03), (600, 0.05), (1200, 0.07)]


def test_model_transfer_with_swapped_columns_fails(tmp_path):
    path = tmp_path / "model_transfer.csv"
    path.write_text("cds_v,charge_e\n0.03,0\n0.05,600\n")
    with pytest.raises(plot_datasheet.PlotError, match="header"):
        plot_datasheet.read_model_transfer(path)


def test_model_transfer_garbled_or_falling_fails(tmp_path):
    path = tmp_path / "model_transfer.csv"
    path.write_text("charge_e,cds_v\n0,0.03\n600,nan?\n")
    with pytest.raises(plot_datasheet.PlotError, match="not numeric"):
        plot_datasheet.read_model_transfer(path)
    path.write_text("charge_e,cds_v\n600,0.05\n0,0.03\n")
    with pytest.raises(plot_datasheet.PlotError, match="do not rise"):
        plot_datasheet.read_model_transfer(path)


def test_missing_model_ramp_stops_the_script(tmp_path, capsys):
    (tmp_path / "spec").mkdir()
    assert plot_datasheet.main([str(tmp_path), "--plot", "transfer", "--out", str(tmp_path / "png")]) == 1
    assert plot_datasheet.MODEL_TRANSFER in capsys.readouterr().err
    assert not (tmp_path / "png").exists()


def test_swing_points_give_charge_and_output(tmp_path):
    path = tmp_path / "swing_points_dark.txt"
    path.write_text("point 2 0 2.70 2.70 0.031 0.0\npoint 4 2000 2.70 2.57 0.128 0.0\n")
    assert plot_datasheet.read_swing_points(path) == [(0, 0.031), (2000, 0.128)]


def test_garbled_swing_points_fail():
    with pytest.raises(plot_datasheet.PlotError, match="not numeric"):
        plot_datasheet.read_swing_points(CASES / "swing_points_garbled.txt")


# sink wake-up

def test_wake_error_known_answer(tmp_path):
    times, columns = wake(0.05)
    path = tmp_path / "sink_wake.txt"
    write_wrdata(path, times, columns)
    times, columns = plot_datasheet.read_waveforms(path, ["i_sink", "v_en"])
    after, error = plot_datasheet.wake_error(times, columns, 12e-6)
    assert plot_datasheet.value_at(after, error, 100e-9) == pytest.approx(5 * math.exp(-5), rel=0.02)
    assert after[0] == pytest.approx(-100e-9, abs=0.1e-9)


def test_wake_error_scales_with_the_kick():
    small = wake(0.05)
    large = wake(0.10)
    errors = []
    for times, columns in (small, large):
        after, error = plot_datasheet.wake_error(times, columns, 12e-6)
        errors.append(plot_datasheet.value_at(after, error, 100e-9))
    assert errors[1] == pytest.approx(2 * errors[0], rel=0.01)


def test_wake_error_sign_follows_the_current():
    times, columns = wake(-0.05)
    after, error = plot_datasheet.wake_error(times, columns, 12e-6)
    assert plot_datasheet.value_at(after, error, 100e-9) < 0


def test_falling_enable_is_refused():
    times, columns = wake(0.05, falling=True)
    with pytest.raises(plot_datasheet.PlotError, match="does not rise"):
        plot_datasheet.wake_error(times, columns, 12e-6)


def test_held_current_is_the_last_point_with_enable_high():
    times = [index * 1e-9 for index in range(11)]
    current = [12e-6 + (10 - index) * 1e-9 for index in range(11)]
    final, drift = plot_datasheet.held_current(times, {"i_sink": current, "v_en": [3.3] * 11})
    assert final == pytest.approx(12e-6)
    assert drift == pytest.approx(10e-9 / 12e-6)
    with pytest.raises(plot_datasheet.PlotError, match="not held high"):
        plot_datasheet.held_current(times, {"i_sink": current, "v_en": [0.0] + [3.3] * 10})


def test_wake_file_without_enable_fails(tmp_path):
    times, columns = wake(0.05)
    path = tmp_path / "sink_wake.txt"
    write_wrdata(path, times, {"i_sink": columns["i_sink"]})
    with pytest.raises(plot_datasheet.PlotError, match="no vector v_en"):
        plot_datasheet.read_waveforms(path, ["i_sink", "v_en"])


# noise parts

def test_noise_parts_from_the_post_log(tmp_path):
    path = tmp_path / "post.log"
    path.write_text("# read noise is an estimate\nnoise_sf_uv = 288.09\nnoise_ktc_uv = 142.47\n"
                    "read_uv = 321.40\nread_e = 9.5\n")
    parts, read = plot_datasheet.read_noise_parts(path)
    assert parts == {"sf": 288.09, "ktc": 142.47}
    assert read == 321.40


def test_noise_log_without_total_or_garbled_fails(tmp_path):
    path = tmp_path / "post.log"
    path.write_text("noise_sf_uv = 288.09\n")
    with pytest.raises(plot_datasheet.PlotError, match="no read_uv"):
        plot_datasheet.read_noise_parts(path)
    path.write_text("noise_sf_uv 288.09\nread_uv = 300\n")
    with pytest.raises(plot_datasheet.PlotError, match="unparsed"):
        plot_datasheet.read_noise_parts(path)
    with pytest.raises(plot_datasheet.PlotError, match="cannot read"):
        plot_datasheet.read_noise_parts(tmp_path / "absent.log")


def test_view_names_the_extracted_cell(tmp_path):
    folder = tmp_path / "spec" / "noise" / "tt"
    folder.mkdir(parents=True)
    (folder / "cells.spice").write_text("* The cells of bench noise\n* segment, extracted by Magic\n.subckt segment\n")
    assert plot_datasheet.view(tmp_path, "noise", "tt") == "schematic, segment extracted"
    (folder / "cells.spice").write_text("* The cells of bench noise\n* sink\n.subckt sink\n")
    assert plot_datasheet.view(tmp_path, "noise", "tt") == "schematic"


# results table

CORNERS = ["tt", "ss", "ss_hot"]


def test_corner_of_takes_the_longest_name():
    assert datasheet_table.corner_of("ss_hot", CORNERS) == "ss_hot"
    assert datasheet_table.corner_of("ss sample 3", CORNERS) == "ss"
    assert datasheet_table.corner_of("ss_hot, sigma of 30 samples", CORNERS) == "ss_hot"
    with pytest.raises(datasheet_table.TableError, match="none of the corners"):
        datasheet_table.corner_of("nokit", CORNERS)


@pytest.mark.parametrize("order", [1, -1])
def test_typical_is_the_worst_sample_at_tt(order):
    entries = [("tt", 1.9), ("tt", 1.2), ("ss_hot", 0.8), ("ss_hot", 2.5)][::order]
    assert datasheet_table.summary({"min": 0}, entries) == (0.8, 1.2, 2.5)
    assert datasheet_table.summary({"max": 3}, entries) == (0.8, 1.9, 2.5)


def test_limit_text():
    assert datasheet_table.limit_text({"min": 600}) == "at least 600"
    assert datasheet_table.limit_text({"max": 0.5, "stretch": True}) == "at most 0.5 (stretch)"
    assert datasheet_table.limit_text({"min": 1, "max": 2}) == "1 to 2"


def make_run(tmp_path, values, items):
    config = tmp_path / "demo.toml"
    config.write_text(
        '[[corner]]\nname = "tt"\n[[corner]]\nname = "ss_hot"\n'
        '[[spec]]\nname = "drop"\nfigure = "bench.drop_mv"\nmax = 50\nunit = "mV"\nabout = "switch drop"\n'
        '[[spec]]\nname = "swing"\nfigure = "bench.out_mv"\nmin = 600\nunit = "mV"\nabout = "swing"\n')
    run = tmp_path / "run"
    (run / "spec").mkdir(parents=True, exist_ok=True)
    (run / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n" + values)
    report = {"version": "test", "verdict": "FAIL",
              "checks": {"spec": {"items": [{"name": name, "status": status} for name, status in items]}}}
    (run / "report.json").write_text(json.dumps(report))
    return run, config


def test_table_from_a_run(tmp_path):
    run, config = make_run(tmp_path, "drop,ss_hot,44.7,mV,layout\ndrop,tt,39.5,mV,layout\n",
                           [("drop", "pass"), ("swing", "fail")])
    lines = datasheet_table.table(run, config, "demo", [])
    drop = next(line for line in lines if line.startswith("| `drop`"))
    assert "| at most 50 | mV | 39.5 | 39.5 | 44.7 | extracted | met | demo |" in drop
    swing = next(line for line in lines if line.startswith("| `swing`"))
    assert "not measured" in swing
    lines = datasheet_table.table(run, config, "demo", ["demo:spec:swing"])
    assert "not measured, pending" in next(line for line in lines if line.startswith("| `swing`"))


def test_table_with_garbled_values_or_missing_report_item_fails(tmp_path):
    run, config = make_run(tmp_path, "drop,tt,about 40,mV,layout\n", [("drop", "pass"), ("swing", "fail")])
    with pytest.raises(datasheet_table.TableError, match="not a number"):
        datasheet_table.table(run, config, "demo", [])
    run, config = make_run(tmp_path, "drop,tt,40,mV,layout\n", [("drop", "pass")])
    with pytest.raises(datasheet_table.TableError, match="no item swing"):
        datasheet_table.table(run, config, "demo", [])
    (run / "spec" / "values.csv").unlink()
    with pytest.raises(datasheet_table.TableError, match="cannot read"):
        datasheet_table.table(run, config, "demo", [])

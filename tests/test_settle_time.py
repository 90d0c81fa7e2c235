import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import settle_time  # noqa: E402

CASES = Path(__file__).parent / "cases"


def exponential(amplitude, tau, start=100e-9, final=0.6, stop=3e-6, step=0.5e-9):
    times = [index * step for index in range(int(stop / step) + 1)]
    values = [final if time < start else final + amplitude * math.exp(-(time - start) / tau) for time in times]
    return times, values


def write(path, times, columns):
    names = list(columns)
    with open(path, "w") as handle:
        handle.write(" time " + " ".join(names) + "\n")
        for index, time in enumerate(times):
            handle.write(f" {time:.9e} " + " ".join(f"{columns[name][index]:.9e}" for name in names) + "\n")


def test_falling_exponential_known_answer():
    times, values = exponential(-0.3, 29e-9)
    settle, final = settle_time.settle_time(times, values, 100e-9, 2.5e-6, 1e-3)
    assert settle == pytest.approx(29e-9 * math.log(300), rel=0.01)
    assert final == pytest.approx(0.6, abs=1e-6)


def test_rising_step_is_not_taken_as_settled():
    times, values = exponential(0.3, 29e-9)
    settle, _ = settle_time.settle_time(times, values, 100e-9, 2.5e-6, 1e-3)
    assert settle == pytest.approx(29e-9 * math.log(300), rel=0.01)


def test_band_edge_scales_time():
    times, values = exponential(-0.3, 29e-9)
    wide, _ = settle_time.settle_time(times, values, 100e-9, 2.5e-6, 2e-3)
    narrow, _ = settle_time.settle_time(times, values, 100e-9, 2.5e-6, 1e-3)
    assert narrow - wide == pytest.approx(29e-9 * math.log(2), rel=0.02)


def test_ratio_in_both_orders(tmp_path, capsys):
    times, fast = exponential(-0.3, 20e-9)
    _, slow = exponential(-0.3, 60e-9)
    path = tmp_path / "outs.txt"
    write(path, times, {"v(a)": fast, "v(b)": slow})
    assert settle_time.main([str(path), "--start", "100e-9", "--final-from", "2.5e-6",
                             "--column", "seg=v(a)", "--column", "conv=v(b)", "--ratio", "settle_ratio"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["settle_ratio"]) == pytest.approx(3.0, rel=0.02)
    assert settle_time.main([str(path), "--start", "100e-9", "--final-from", "2.5e-6",
                             "--column", "seg=v(b)", "--column", "conv=v(a)", "--ratio", "settle_ratio"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["settle_ratio"]) == pytest.approx(1 / 3.0, rel=0.02)


def test_still_moving_at_the_end_fails():
    times, values = exponential(-0.3, 1e-6)
    with pytest.raises(settle_time.SettleError, match="still outside"):
        settle_time.settle_time(times, values, 100e-9, 2.5e-6, 1e-3)


def test_missing_file_fails(tmp_path, capsys):
    assert settle_time.main([str(tmp_path / "none.txt"), "--start", "1e-9", "--final-from", "2e-9",
                             "--column", "seg=v(outs_seg)"]) == 1
    assert "cannot read" in capsys.readouterr().err


def test_garbled_line_fails(capsys):
    assert settle_time.main([str(CASES / "settle_garbled.txt"), "--start", "0", "--final-from", "1e-9",
                             "--column", "seg=v(outs_seg)"]) == 1
    assert "not numeric" in capsys.readouterr().err


def test_short_row_fails(capsys):
    assert settle_time.main([str(CASES / "settle_short_row.txt"), "--start", "0", "--final-from", "1e-9",
                             "--column", "seg=v(outs_seg)"]) == 1
    assert "fields" in capsys.readouterr().err


def test_missing_vector_fails(tmp_path, capsys):
    times, values = exponential(-0.3, 29e-9)
    path = tmp_path / "outs.txt"
    write(path, times, {"v(a)": values})
    assert settle_time.main([str(path), "--start", "100e-9", "--final-from", "2.5e-6",
                             "--column", "seg=v(b)"]) == 1
    assert "no vector" in capsys.readouterr().err

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import swing  # noqa: E402

CASES = Path(__file__).parent / "cases"


def soft_clip(gain, knee, steps=30, top=30000, dark=0.0):
    """Output linear in charge up to knee (e-), then bending flat: gain falls past the knee."""
    points = []
    for index in range(steps + 1):
        charge = top * index / steps
        excess = max(charge - knee, 0.0)
        points.append((charge, dark + gain * (charge - excess) + gain * excess / (1 + excess / 4000)))
    return points


def test_linear_then_bend_known_answer():
    output, full_well, small_signal = swing.linear_swing(soft_clip(gain=40e-6, knee=16000))
    assert small_signal == pytest.approx(40e-6)
    # the gain past the knee is 1/(1 + x/4000)^2 of the small-signal gain, 0.9 of it 216 e- past the knee, found within a step of 1,000 e-
    assert 15500 < full_well < 17000
    assert output == pytest.approx(40e-6 * full_well, rel=0.03)


def test_counted_from_the_dark_read():
    plain = swing.linear_swing(soft_clip(gain=40e-6, knee=16000))
    lifted = swing.linear_swing(soft_clip(gain=40e-6, knee=16000, dark=0.030))
    assert lifted == pytest.approx(plain)


def test_factor_two_in_knee_moves_the_swing():
    low, _, _ = swing.linear_swing(soft_clip(gain=40e-6, knee=16000))
    high, _, _ = swing.linear_swing(soft_clip(gain=40e-6, knee=8000))
    assert low == pytest.approx(2 * high, rel=0.1)


def test_ramp_must_start_dark():
    with pytest.raises(swing.SwingError, match="dark read"):
        swing.linear_swing(soft_clip(gain=40e-6, knee=16000)[1:])


def test_sign_of_the_output_matters():
    points = [(charge, -output) for charge, output in soft_clip(gain=40e-6, knee=16000)]
    with pytest.raises(swing.SwingError, match="no positive gain"):
        swing.linear_swing(points)


def test_never_bends_fails():
    with pytest.raises(swing.SwingError, match="never fell"):
        swing.linear_swing(soft_clip(gain=40e-6, knee=60000))


def test_charges_out_of_order_fail():
    points = soft_clip(gain=40e-6, knee=16000)
    points[3], points[4] = points[4], points[3]
    with pytest.raises(swing.SwingError, match="must rise"):
        swing.linear_swing(points)


def test_worse_of_dark_smaller():
    swings = {"dark": (0.61, 16000, 40e-6), "saturated": (0.64, 16500, 40e-6)}
    assert swing.worse_of(swings) == ("dark", (0.61, 16000, 40e-6))


def test_worse_of_saturated_smaller():
    swings = {"dark": (0.64, 16500, 40e-6), "saturated": (0.61, 16000, 40e-6)}
    assert swing.worse_of(swings) == ("saturated", (0.61, 16000, 40e-6))


def test_worse_of_nothing_read_fails():
    with pytest.raises(swing.SwingError, match="no history"):
        swing.worse_of({})


def test_read_points_garbled(tmp_path):
    with pytest.raises(swing.SwingError, match="unparsed"):
        swing.read_points(CASES / "swing_points_garbled.txt", [0, 2000])


def test_read_points_missing_run(tmp_path):
    path = tmp_path / "points.txt"
    path.write_text("point 0 0 2.70 2.70 0.001 0.0\n")
    with pytest.raises(swing.SwingError, match="1 of 2"):
        swing.read_points(path, [0, 2000])


def test_read_points_charge_out_of_place(tmp_path):
    path = tmp_path / "points.txt"
    path.write_text("point 0 0 2.70 2.70 0.001 0.0\npoint 1 4000 2.70 2.50 0.160 0.0\n")
    with pytest.raises(swing.SwingError, match="order"):
        swing.read_points(path, [0, 2000])


def test_read_points_electrons_left(tmp_path):
    path = tmp_path / "points.txt"
    path.write_text("point 0 0 2.70 2.70 0.001 0.0\npoint 1 2000 2.70 2.60 0.081 0.0012\n")
    points = swing.read_points(path, [0, 2000])
    assert points[1][3] == pytest.approx(12.0)


def test_read_points_missing_file(tmp_path):
    with pytest.raises(swing.SwingError, match="cannot read"):
        swing.read_points(tmp_path / "none.txt", [0, 2000])


def test_main_outside_signoff_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert swing.main([]) == 1
    assert "not set" in capsys.readouterr().err

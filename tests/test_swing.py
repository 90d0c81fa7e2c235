import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import swing  # noqa: E402

CASES = Path(__file__).parent / "cases"


def soft_clip(gain, knee, steps=30, top=1.5):
    """Output linear in the FD step up to knee, then bending flat: gain falls past the knee."""
    points = []
    for index in range(steps + 1):
        step = top * index / steps
        output = gain * step if step <= knee else gain * knee + gain * (step - knee) / (1 + 4 * (step - knee))
        points.append((1000.0 * index, step, output))
    return points


def test_linear_then_bend_known_answer():
    points = soft_clip(gain=0.75, knee=0.8)
    output, small_signal = swing.linear_swing(points)
    assert small_signal == pytest.approx(0.75)
    # the gain past the knee is 0.75/(1+4x)^2, which reaches 0.9 of 0.75 about 13 mV of FD past the knee
    assert 0.60 < output < 0.62


def test_factor_two_in_gain_moves_the_swing():
    low, _ = swing.linear_swing(soft_clip(gain=0.75, knee=0.8))
    high, _ = swing.linear_swing(soft_clip(gain=0.75, knee=0.4))
    assert low == pytest.approx(2 * high, rel=0.1)


def test_sign_of_the_output_matters():
    points = [(charge, step, -output) for charge, step, output in soft_clip(gain=0.75, knee=0.8)]
    with pytest.raises(swing.SwingError, match="no positive gain"):
        swing.linear_swing(points)


def test_never_bends_fails():
    points = soft_clip(gain=0.75, knee=5.0)
    with pytest.raises(swing.SwingError, match="never fell"):
        swing.linear_swing(points)


def test_charges_out_of_order_fail():
    points = soft_clip(gain=0.75, knee=0.8)
    points[3], points[4] = points[4], points[3]
    with pytest.raises(swing.SwingError, match="must rise"):
        swing.linear_swing(points)


def test_read_points_garbled(tmp_path):
    with pytest.raises(swing.SwingError, match="unparsed"):
        swing.read_points(CASES / "swing_points_garbled.txt", 2)


def test_read_points_missing_run(tmp_path):
    path = tmp_path / "points.txt"
    path.write_text("point 0 0 2.70 2.70 0.001\n")
    with pytest.raises(swing.SwingError, match="1 of 2"):
        swing.read_points(path, 2)


def test_read_points_missing_file(tmp_path):
    with pytest.raises(swing.SwingError, match="cannot read"):
        swing.read_points(tmp_path / "none.txt", 2)


def test_main_outside_signoff_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert swing.main([]) == 1
    assert "not set" in capsys.readouterr().err

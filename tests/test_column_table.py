import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import column_table  # noqa: E402

LOG = """ngspice log
signal_mv = 406.1
dark_mv = 30.2
reset_settle_mv = 0.09
signal_settle_mv = 0.04
power_uw = 61.7
"""


def test_table_holds_each_figure_with_its_row(tmp_path):
    (tmp_path / "run.log").write_text(LOG)
    values = column_table.figures(tmp_path / "run.log")
    text = column_table.table(values, column_table.limits("tt"), "tt")
    lines = text.splitlines()
    assert len(lines) == 6
    assert "406.1" in lines[1] and "at least 300" in lines[1]
    assert "61.7" in lines[5] and "at most 70" in lines[5] and lines[5].endswith("met")
    values["power_uw"] = 75.0
    assert column_table.table(values, column_table.limits("tt"), "tt").splitlines()[5].endswith("missed")


def test_a_missing_figure_fails(tmp_path):
    (tmp_path / "run.log").write_text(LOG.replace("power_uw = 61.7\n", ""))
    with pytest.raises(column_table.TableError, match="power_uw"):
        column_table.figures(tmp_path / "run.log")


def test_a_missing_log_fails(tmp_path):
    with pytest.raises(column_table.TableError, match="cannot read"):
        column_table.figures(tmp_path / "run.log")

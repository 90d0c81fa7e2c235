import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import flow  # noqa: E402
import sequencer  # noqa: E402

LINT_TWO = """%Warning-WIDTHEXPAND: rtl/row_sequencer.sv:40:30: Operator EQ expects 32 bits
                      ... For warning description see https://verilator.org/warn/WIDTHEXPAND
%Warning-UNUSEDSIGNAL: rtl/row_decoder.sv:9:30: Signal is not used: 'shutter_tx'
%Error: Exiting due to 2 warning(s)
"""

LINT_CLEAN = """- V e r i l a t i o n   R e p o r t: Verilator 5.046
- Verilator: Built from 0.031 MB sources in 2 modules
"""

NEEDS = {"clocks_checked": 307200, "wraps": 3, "mismatches": None}
DONE = "bench done"


def bench_text(clocks=329901, wraps=5, mismatches=4, done=True):
    lines = [f"clocks_checked = {clocks}", "frames_checked = 3.222", f"wraps = {wraps}", f"mismatches = {mismatches}"]
    return "\n".join(lines + ([DONE] if done else [])) + "\n"


def test_lint_counts_each_warning_once():
    assert sequencer.lint_warnings(LINT_TWO) == 2


def test_lint_clean_report_counts_nothing():
    assert sequencer.lint_warnings(LINT_CLEAN) == 0


def test_lint_error_counts():
    assert sequencer.lint_warnings("%Error: rtl/row_decoder.sv:3:1: syntax error\n") == 1


def test_compile_warnings():
    text = "rtl/tb/x.sv:3: warning: Port 2 (b) of y expects 4 bits, got 2.\nrtl/tb/x.sv:9: sorry: constant selects\n"
    assert sequencer.compile_warnings(text) == 2
    assert sequencer.compile_warnings("") == 0


def test_summary_known_answer():
    found = sequencer.summary(bench_text(), NEEDS, DONE)
    assert found == {"clocks_checked": 329901, "wraps": 5, "mismatches": 4}


def test_summary_zero_mismatches_is_read_as_zero():
    assert sequencer.summary(bench_text(mismatches=0), NEEDS, DONE)["mismatches"] == 0


def test_summary_without_done_line_fails():
    with pytest.raises(sequencer.BenchError):
        sequencer.summary(bench_text(done=False), NEEDS, DONE)


def test_summary_missing_figure_fails():
    text = bench_text().replace("wraps = 5\n", "")
    with pytest.raises(sequencer.BenchError):
        sequencer.summary(text, NEEDS, DONE)


def test_summary_garbled_figure_fails():
    text = bench_text().replace("mismatches = 4", "mismatches = x4")
    with pytest.raises(sequencer.BenchError):
        sequencer.summary(text, NEEDS, DONE)


def test_summary_repeated_figure_fails():
    with pytest.raises(sequencer.BenchError):
        sequencer.summary(bench_text() + "mismatches = 0\n", NEEDS, DONE)


@pytest.mark.parametrize("clocks, wraps", [(307199, 5), (329901, 2)])
def test_summary_short_run_fails(clocks, wraps):
    with pytest.raises(sequencer.BenchError):
        sequencer.summary(bench_text(clocks=clocks, wraps=wraps), NEEDS, DONE)


def test_missing_tools_fail(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert sequencer.main() == 1
    lines = capsys.readouterr().out.splitlines()
    failures = [int(line.split("=")[1]) for line in lines if line.startswith("failures = ")]
    assert failures and failures[0] >= 4
    assert not any(line.startswith("reset_unknowns") for line in lines)


ROUTE_LOG = """[INFO DRT-0195] Start 0th optimization iteration.
    Completing 100% with 20 violations.
[INFO DRT-0199]   Number of violations = {first}.
[INFO DRT-0195] Start 1st optimization iteration.
    Completing 100% with 0 violations.
[INFO DRT-0199]   Number of violations = {last}.
[INFO DRT-0198] Complete detail routing.
"""

DRC_TWO = """violation type: Short
\tsrcs: net12 net40
\tbbox = ( 20.1, 30.2 ) - ( 20.4, 30.5 ) on Layer met1
violation type: Metal Spacing
\tsrcs: net7 net9
\tbbox = ( 11.0, 5.2 ) - ( 11.1, 5.4 ) on Layer met2
"""

# the report step's log, paths shortened to the flow's own folders
REPORT_LOG = """read_liberty -corner slow lib/sky130_fd_sc_hd__ss_100C_1v60.lib
read_liberty -corner fast lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
read_db results/sky130hd/row_sequencer/base/6_1_fill.odb
read_sdc results/sky130hd/row_sequencer/base/6_1_fill.sdc
"""

SDC = """create_clock -name clk -period 10.0000 [get_ports {clk}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
"""


def metrics(setup=4.3874, hold=0.2546):
    return {"finish__timing__setup__ws": setup, "finish__timing__hold__ws": hold,
            "finish__design__instance__area__stdcell": 3752.35, "finish__design__instance__count__stdcell": 431}


def test_route_takes_the_last_pass():
    assert flow.route_violations(ROUTE_LOG.format(first=20, last=0), "") == 0
    assert flow.route_violations(ROUTE_LOG.format(first=0, last=20), "") == 20


def test_route_counts_report_entries():
    assert flow.route_violations(ROUTE_LOG.format(first=20, last=0), DRC_TWO) == 2


def test_route_log_without_count_fails():
    with pytest.raises(flow.FlowError):
        flow.route_violations("[INFO DRT-0198] Complete detail routing.\n", "")


def test_final_figures_known_answer():
    found = flow.final_figures(metrics())
    assert found["worst"] == pytest.approx(0.2546)
    assert found["area"] == pytest.approx(3752.35)
    assert found["cells"] == 431


@pytest.mark.parametrize("setup, hold", [(-0.3, 0.2), (0.2, -0.3)])
def test_final_figures_worst_in_both_orders(setup, hold):
    assert flow.final_figures(metrics(setup, hold))["worst"] == pytest.approx(-0.3)


@pytest.mark.parametrize("value", [None, "N/A", float("nan"), True])
def test_final_figures_garbled_slack_fails(value):
    with pytest.raises(flow.FlowError):
        flow.final_figures(metrics(hold=value))


def test_final_figures_missing_key_fails():
    data = metrics()
    del data["finish__timing__hold__ws"]
    with pytest.raises(flow.FlowError):
        flow.final_figures(data)


def test_report_inputs_known_answer():
    corners, sdc = flow.report_inputs(REPORT_LOG)
    assert set(corners) == {"slow", "fast"}
    assert sdc.endswith("6_1_fill.sdc")


@pytest.mark.parametrize("cut", ["read_liberty -corner fast", "read_sdc"])
def test_report_inputs_missing_fails(cut):
    text = "\n".join(line for line in REPORT_LOG.splitlines() if not line.startswith(cut))
    with pytest.raises(flow.FlowError):
        flow.report_inputs(text)


def test_derates_known_answer():
    assert flow.derates(SDC) == {"early": 0.95, "late": 1.05}


@pytest.mark.parametrize("text", [
    SDC.replace("set_timing_derate -late 1.0500\n", ""),
    SDC.replace("-early 0.9500", "-early 0.9700"),
    SDC.replace("-late 1.0500", "-late 1.0200"),
    SDC + "set_timing_derate -early 0.9000\n",
])
def test_derates_weak_or_missing_fail(text):
    with pytest.raises(flow.FlowError):
        flow.derates(text)

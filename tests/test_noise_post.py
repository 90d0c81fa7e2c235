import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import noise_post  # noqa: E402

CASES = Path(__file__).parent / "cases"
INTERVAL = 480e-9


def grid(points_per_decade=200, start=1.0, stop=1e10):
    count = int(points_per_decade * math.log10(stop / start)) + 1
    return [start * 10 ** (index / points_per_decade) for index in range(count)]


def single_pole(frequencies, density, corner):
    return [math.sqrt(density / (1 + (frequency / corner) ** 2)) for frequency in frequencies]


def exact_single_pole(density, corner, interval=INTERVAL):
    """Integral of S0/(1+(f/fc)^2) 4 sin^2(pi f T) df from 0 to infinity."""
    return density * math.pi * corner * (1 - math.exp(-2 * math.pi * corner * interval))


def columns_with(**spectra):
    frequencies = grid()
    columns = {"frequency": frequencies, "inoise_spectrum": [0.0] * len(frequencies),
               "onoise_spectrum": [0.0] * len(frequencies)}
    for name, (density, corner) in spectra.items():
        columns[name] = single_pole(frequencies, density, corner)
    return columns


VALUES = {"c_hold": 400e-15, "ron_sel": 2000.0, "gain_uv_per_e": 40.0}


def test_single_pole_known_answer():
    columns = columns_with(**{"onoise.m.xcol.xseg0.xpix31.xsf.msky130_fd_pr__nfet_g5v0d10v5": (1e-14, 5e6)})
    parts, _ = noise_post.read_noise(columns, VALUES, [("sf", "xpix31.xsf.")], [], {}, INTERVAL, 27)
    assert parts["sf"] == pytest.approx(exact_single_pole(1e-14, 5e6), rel=0.02)


def test_cds_weighting_removes_low_frequencies():
    columns = columns_with(onoise_r1=(1e-12, 1e3))
    parts, _ = noise_post.read_noise(columns, VALUES, [], [], {}, INTERVAL, 27)
    assert parts["other"] == pytest.approx(exact_single_pole(1e-12, 1e3), rel=0.02)
    assert parts["other"] < 1e-12 * 1e3 * 0.01


def test_generators_are_not_counted_twice():
    columns = columns_with(onoise_r1=(1e-14, 5e6), onoise_r1_thermal=(1e-14, 5e6))
    parts, _ = noise_post.read_noise(columns, VALUES, [], [], {}, INTERVAL, 27)
    assert parts["other"] == pytest.approx(exact_single_pole(1e-14, 5e6), rel=0.02)


def test_probe_scaled_to_switch_resistance():
    # a 1 Gohm probe across a 2 kohm switch: the switch makes 5e5 times the probe's noise power
    columns = columns_with(onoise_rprobe_sel=(1e-20, 5e6))
    parts, _ = noise_post.read_noise(columns, VALUES, [], [], {"rprobe_sel": (1e9, "ron_sel", "switch")}, INTERVAL, 27)
    assert parts["switch"] == pytest.approx(5e5 * exact_single_pole(1e-20, 5e6), rel=0.02)


def test_probe_counted_in_its_own_part():
    # a level shifter's output NMOS at 500 ohm: 2e6 times the probe's noise power, in ls
    columns = columns_with(onoise_rprobe_shr=(1e-20, 5e6), **{
        "onoise.m.xcol.xl_shs.xpo.msky130_fd_pr__pfet_g5v0d10v5": (1e-14, 5e6)})
    values = dict(VALUES, ron_ls_shr=500.0)
    parts, _ = noise_post.read_noise(columns, values, [("ls", ".xl_")], [],
                                     {"rprobe_shr": (1e9, "ron_ls_shr", "ls")}, INTERVAL, 27)
    expected = (2e6 * 1e-20 + 1e-14) * math.pi * 5e6 * (1 - math.exp(-2 * math.pi * 5e6 * INTERVAL))
    assert parts["ls"] == pytest.approx(expected, rel=0.02)
    assert parts["switch"] == 0.0


def test_probe_names_match_whole_in_both_orders():
    # rprobe_sel is a prefix of rprobe_sel30, and each must take its own on-resistance
    columns = columns_with(onoise_rprobe_sel=(1e-20, 5e6), onoise_rprobe_sel30=(1e-20, 5e6))
    values = dict(VALUES, ron_ls_sel30=4000.0)
    probes = [("rprobe_sel", (1e9, "ron_sel", "switch")), ("rprobe_sel30", (1e9, "ron_ls_sel30", "ls"))]
    for order in (probes, list(reversed(probes))):
        parts, _ = noise_post.read_noise(columns, values, [], [], dict(order), INTERVAL, 27)
        assert parts["switch"] == pytest.approx(2 * parts["ls"], rel=1e-6)


def test_ktc_of_two_samples():
    columns = columns_with()
    parts, _ = noise_post.read_noise(columns, VALUES, [], [], {}, INTERVAL, 85)
    assert parts["ktc"] == pytest.approx(2 * 1.380649e-23 * 358.15 / 400e-15, rel=1e-6)


def test_groups_take_the_first_match_in_both_orders():
    columns = columns_with(**{"onoise.m.xcol.xsink.xm1.msky130_fd_pr__nfet_g5v0d10v5": (4e-14, 5e6),
                              "onoise.m.xcol.xseg0.xpix31.xsf.msky130_fd_pr__nfet_g5v0d10v5": (1e-14, 5e6)})
    groups = [("sf", "xpix31.xsf."), ("sink", ".xsink.")]
    parts, _ = noise_post.read_noise(columns, VALUES, groups, [], {}, INTERVAL, 27)
    assert parts["sink"] == pytest.approx(4 * parts["sf"], rel=1e-6)
    parts, _ = noise_post.read_noise(columns, VALUES, list(reversed(groups)), [], {}, INTERVAL, 27)
    assert parts["sink"] == pytest.approx(4 * parts["sf"], rel=1e-6)


def test_replaced_switch_is_dropped_and_nan_elsewhere_fails():
    columns = columns_with(**{"onoise.m.xcol.xcds.xss.msky130_fd_pr__nfet_g5v0d10v5": (1e-14, 5e6)})
    name = "onoise.m.xcol.xcds.xss.msky130_fd_pr__nfet_g5v0d10v5"
    columns[name] = [float("nan")] * len(columns["frequency"])
    parts, _ = noise_post.read_noise(columns, VALUES, [], ["xcds.xss."], {}, INTERVAL, 27)
    assert parts["other"] == 0.0
    with pytest.raises(noise_post.NoiseError, match="nan"):
        noise_post.read_noise(columns, VALUES, [], [], {}, INTERVAL, 27)


def test_replaced_switch_missing_fails():
    with pytest.raises(noise_post.NoiseError, match="no noise vector"):
        noise_post.read_noise(columns_with(), VALUES, [], ["xcds.xss."], {}, INTERVAL, 27)


def test_missing_hold_capacitance_fails():
    with pytest.raises(noise_post.NoiseError, match="c_hold"):
        noise_post.read_noise(columns_with(), {"ron_sel": 2000.0}, [], [], {}, INTERVAL, 27)


def test_garbled_raw_fails():
    with pytest.raises(noise_post.NoiseError, match="unparsed"):
        noise_post.read_raw(CASES / "noise_garbled_raw.txt")


def test_missing_raw_fails(tmp_path):
    with pytest.raises(noise_post.NoiseError, match="cannot read"):
        noise_post.read_raw(tmp_path / "none.raw")


def test_main_without_temperature_fails(monkeypatch, capsys, tmp_path):
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert noise_post.main([]) == 1
    assert "SIGNOFF_TEMP" in capsys.readouterr().err


def test_main_with_garbled_probe_fails(monkeypatch, capsys, tmp_path):
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert noise_post.main(["--probe", "rprobe_shr=1e9"]) == 1
    assert "NAME=OHMS=KEY" in capsys.readouterr().err


EXTRACTED = """* segment, extracted
.subckt segment PD31 TX31 RST31 SEL31 SEG GBUS VDD VSS
X0 xpix21_sfs xpix21_fd VDD VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.381 pd=2.73
+ as=0.34 ps=2.4 w=2 l=0.5
X2 xpix31_sfs xpix31_fd VDD VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5
X3 lbus SEL31 xpix31_sfs VSS sky130_fd_pr__nfet_g5v0d10v5 w=2.4 l=0.5
X20 lbus SEG GBUS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2.4 l=0.5
.ends
.subckt other A B
X2 A xpix31_fd B B sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1
.ends
"""


def test_gate_finds_the_extracted_device():
    assert noise_post.resolve_gate("xseg0.:segment:xpix31_fd", EXTRACTED) == ["xseg0.x2."]
    assert noise_post.resolve_gate("xseg0.:segment:SEG", EXTRACTED) == ["xseg0.x20."]


def test_gate_pattern_does_not_catch_a_longer_number():
    columns = columns_with(**{"onoise.m.xcol.xseg0.x2.msky130_fd_pr__nfet_g5v0d10v5": (1e-14, 5e6),
                              "onoise.m.xcol.xseg0.x20.msky130_fd_pr__nfet_g5v0d10v5": (1e-14, 5e6)})
    groups = [("sf", pattern) for pattern in noise_post.resolve_gate("xseg0.:segment:xpix31_fd", EXTRACTED)]
    parts, _ = noise_post.read_noise(columns, VALUES, groups, [], {}, INTERVAL, 27)
    assert parts["sf"] == pytest.approx(exact_single_pole(1e-14, 5e6), rel=0.02)
    assert parts["other"] == pytest.approx(parts["sf"], rel=1e-9)


def test_gate_that_no_device_has_fails():
    with pytest.raises(noise_post.NoiseError):
        noise_post.resolve_gate("xseg0.:segment:xpix7_fd", EXTRACTED)

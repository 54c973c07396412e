import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))

import skew  # noqa: E402
from spice_run import SimulationError  # noqa: E402

HEADER = """.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.include /kit/continuous/parameters_fet_tt.spice
.option seed=1 
.temp 27
.param vdd=1.8
"""


def test_mismatch_header_switches_and_seeds():
    text = skew.mismatch_header(HEADER, 7)
    assert ".param MC_MM_SWITCH=1\n" in text
    assert ".param MC_PR_SWITCH=0\n" in text
    assert ".option seed=7 " in text
    assert ".option seed=1 " not in text


@pytest.mark.parametrize("broken", [HEADER.replace(".param MC_MM_SWITCH=0\n", ""),
                                    HEADER.replace(".option seed=1 \n", ""),
                                    HEADER + ".param MC_MM_SWITCH=0\n"])
def test_mismatch_header_garbled_fails(broken):
    with pytest.raises(SimulationError):
        skew.mismatch_header(broken, 3)


def test_mismatch_seed_zero_fails():
    with pytest.raises(SimulationError):
        skew.mismatch_header(HEADER, 0)


def test_set_params_replaces_one_name():
    deck = ".param held=14\n.param span=100 steps=11\n.param centre0=0 centre1=0\n"
    text = skew.set_params(deck, {"held": 9, "steps": 7, "centre1": -3.25}, "deck")
    assert ".param held=9\n" in text
    assert ".param span=100 steps=7\n" in text
    assert ".param centre0=0 centre1=-3.25\n" in text


def test_set_params_missing_name_fails():
    with pytest.raises(SimulationError):
        skew.set_params(".param held=14\n", {"span": 12}, "deck")


def figures(offset):
    return {name: 10.0 * k + offset for k, name in enumerate(skew.NAMES)}


def test_spread_known_answer():
    nominal = figures(0.0)
    samples = [figures(-2.0), figures(0.0), figures(2.0)]
    result = skew.spread(nominal, samples)
    assert result["skew_0_rise_ps"] == pytest.approx(0.0)
    assert result["skew_270_fall_ps"] == pytest.approx(70.0)
    assert result["skew_0_rise_sigma_ps"] == pytest.approx(2.0)
    assert result["skew_90_fall_sigma_ps"] == pytest.approx(2.0)


def test_spread_keeps_nominal_sign():
    nominal = {name: -5.0 for name in skew.NAMES}
    result = skew.spread(nominal, [figures(1.0), figures(4.0)])
    assert result["skew_180_rise_ps"] == -5.0


def test_spread_one_edge_moves_alone():
    samples = [figures(0.0), figures(0.0)]
    samples[1]["skew_90_fall_ps"] += 6.0
    result = skew.spread(figures(0.0), samples)
    assert result["skew_90_fall_sigma_ps"] == pytest.approx(6.0 / 2 ** 0.5)
    assert result["skew_90_rise_sigma_ps"] == 0.0


def test_spread_missing_figure_fails():
    samples = [figures(0.0), figures(1.0)]
    del samples[1]["skew_180_fall_ps"]
    with pytest.raises(SimulationError):
        skew.spread(figures(0.0), samples)


def test_spread_needs_two_samples():
    with pytest.raises(SimulationError):
        skew.spread(figures(0.0), [figures(0.0)])


def write_record(path, corners=("tt", "ss"), samples=16, skip=None, extra=""):
    lines = ["# recorded spread"]
    for index, corner in enumerate(corners):
        lines.append(f"{corner} skew_samples {samples}")
        for number, name in enumerate(skew.NAMES):
            sigma = name.replace("_ps", "_sigma_ps")
            if sigma != skip:
                lines.append(f"{corner} {sigma} {1.0 + number + 10 * index}")
    path.write_text("\n".join(lines) + "\n" + extra)
    return path


def test_record_is_read_for_its_own_corner(tmp_path):
    path = write_record(tmp_path / "record.txt")
    tt = skew.read_record("tt", path)
    ss = skew.read_record("ss", path)
    assert tt["skew_0_rise_sigma_ps"] == 1.0 and ss["skew_0_rise_sigma_ps"] == 11.0
    assert tt["skew_270_fall_sigma_ps"] == 8.0 and ss["skew_270_fall_sigma_ps"] == 18.0
    assert tt["skew_samples"] == 16


def test_record_fails_when_missing_or_garbled(tmp_path):
    with pytest.raises(SimulationError):
        skew.read_record("tt", tmp_path / "none.txt")
    with pytest.raises(SimulationError):
        skew.read_record("ff", write_record(tmp_path / "a.txt"))
    with pytest.raises(SimulationError):
        skew.read_record("tt", write_record(tmp_path / "b.txt", skip="skew_90_fall_sigma_ps"))
    with pytest.raises(SimulationError):
        skew.read_record("tt", write_record(tmp_path / "c.txt", extra="tt skew_0_rise_sigma_ps lots\n"))
    with pytest.raises(SimulationError):
        skew.read_record("tt", write_record(tmp_path / "d.txt", extra="tt skew_0_rise_sigma_ps -1\n"))
    with pytest.raises(SimulationError):
        skew.read_record("tt", write_record(tmp_path / "e.txt", samples=1))

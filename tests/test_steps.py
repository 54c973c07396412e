from fractions import Fraction
from pathlib import Path

import pytest

from model import steps

ROOT = Path(__file__).resolve().parents[1]

cases = steps.cases

INSIDE = dict(cases.SPREADS["budget"])
# 7 ps past A after a run at +7/16 UI
BEYOND = {"early": 33.0, "single": 33.0, "run": 46.0}


def test_duty_terms_on_odd_bits_only():
    bits = cases.bits_from("0110")
    shifts = [0.0, 10.0, 0.0, -10.0, 0.0]
    # edge k lies between bit k-1 and bit k; late edges into odd bits take 2.5, early edges out of them 7.5
    assert steps.add_duty(shifts, bits, (2.5, 7.5)) == [0.0, 12.5, 0.0, -10.0, 0.0]
    assert steps.add_duty([0.0, -10.0, 20.0, 0.0, 0.0], bits, (2.5, 7.5)) == [0.0, -10.0, 20.0, 0.0, 0.0]
    assert steps.add_duty([0.0, 0.0, -10.0, 0.0, -5.0], bits, (2.5, 7.5)) == [0.0, 0.0, -17.5, 0.0, -12.5]


@pytest.mark.parametrize("duty", [(-1.0, 7.5), (2.5, float("nan")), 7.5])
def test_bad_duty_terms_fail(duty):
    with pytest.raises((steps.StepsError, TypeError)):
        steps.add_duty([0.0, 10.0, 0.0], cases.bits_from("01"), duty)


def test_frames_carry_the_samples():
    bits = cases.burst_bits(0)[:16]
    frames = steps.burst(bits, Fraction(0), [0.0] * 17, 0, 0)
    assert len(frames) == 4
    # q90 of data frame 1 holds A(0), A(2), A(4), A(6) and q270 the odd bits
    assert frames[1][1] == bits[0:8:2]
    assert frames[1][3] == bits[1:8:2]
    assert frames[2][1] == bits[8:16:2]
    # preamble and postamble frames show the idle level
    assert frames[0][1] == [0, 0, 0, 0] and frames[3][3] == [0, 0, 0, 0]


def test_gate_set_size():
    bursts = steps.gate_bursts(Fraction(7, 16), INSIDE, (2.5, 7.5))
    patterns = len(cases.PATTERNS) * len(cases.IDLE_LEVELS) * len(cases.PROFILES + cases.SIGNED_PROFILES)
    assert len(bursts) == 3 * patterns
    assert sum(name.endswith(":primer") for name, _, _ in bursts) == patterns


@pytest.fixture(scope="module")
def image(tmp_path_factory):
    return steps.compile_rx(tmp_path_factory.mktemp("steps"))


@pytest.mark.parametrize("step", [Fraction(7, 16), Fraction(-7, 16)])
def test_inside_the_budget_every_burst_is_read(image, tmp_path, step):
    missed, count = steps.read_step(step, INSIDE, (0.0, 0.0), tmp_path, image)
    assert count == 192
    assert missed == []


def test_lag_past_a_is_misread_only_late(image, tmp_path):
    late, _ = steps.read_step(Fraction(7, 16), BEYOND, (0.0, 0.0), tmp_path, image)
    early, _ = steps.read_step(Fraction(-7, 16), BEYOND, (0.0, 0.0), tmp_path, image)
    assert late and not early
    assert all(name.startswith("+7/16:") for name in late)


def test_late_duty_term_alone_pushes_late_edges_past_a(image, tmp_path):
    # 39 ps after a run plus 2.5 ps passes A at +7/16 UI, and the early side keeps 33 ps
    late, _ = steps.read_step(Fraction(7, 16), INSIDE, (2.5, 0.0), tmp_path, image)
    early, _ = steps.read_step(Fraction(-7, 16), INSIDE, (2.5, 0.0), tmp_path, image)
    assert late and not early


def test_early_duty_term_alone_pushes_early_edges_past_a(image, tmp_path):
    # 33 ps early plus 7.5 ps passes A at -7/16 UI
    early, _ = steps.read_step(Fraction(-7, 16), INSIDE, (0.0, 7.5), tmp_path, image)
    late, _ = steps.read_step(Fraction(7, 16), INSIDE, (0.0, 7.5), tmp_path, image)
    assert early and not late


def test_bad_spread_fails():
    with pytest.raises(steps.StepsError):
        steps.gate_bursts(Fraction(0), {"early": 10.0, "single": 12.0}, (0.0, 0.0))
    with pytest.raises(steps.StepsError):
        steps.gate_bursts(Fraction(0), {"early": 10.0, "single": 12.0, "run": 11.0}, (0.0, 0.0))
    with pytest.raises(steps.StepsError):
        steps.gate_bursts(Fraction(0), {"early": float("nan"), "single": 12.0, "run": 14.0}, (0.0, 0.0))


@pytest.mark.parametrize("text", ["1 0 0 0 1\n1 1 0 1\n", "1 0 0 0 1\n1 2 0 1 1\n", "1 0 0 3 1\n",
                                  "1 0 0 0 1\n1 1 0 x 1\n"])
def test_garbled_picks_fail(tmp_path, text):
    path = tmp_path / "picks.txt"
    path.write_text(text)
    with pytest.raises(steps.StepsError):
        steps.read_picks(path, 1)


def test_missing_picks_or_bursts_fail(tmp_path):
    with pytest.raises(steps.StepsError):
        steps.read_picks(tmp_path / "none.txt", 1)
    path = tmp_path / "picks.txt"
    path.write_text("1 0 0 1 1\n1 1 0 0 1\n")
    assert steps.read_picks(path, 1) == {1: [1, 0]}
    with pytest.raises(steps.StepsError):
        steps.read_picks(path, 2)

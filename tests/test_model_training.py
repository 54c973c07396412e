import numpy as np
import pytest

from model import training


def linear_curve(base=250.0, step=5.0):
    """Each stage base + step * code, equal rise and fall: 2D reaches 625 ps between codes 12 and 13."""
    delay = base + step * np.arange(32)
    return np.column_stack([delay, delay, delay, delay])


OUTPUT = ("training ended: locked\ntrain_clocks = 212\ntrain_locked = 1\ntrain_status = 1\n"
          "dll_code1 = 7\ndll_code2 = 6\n")


def test_parse_output():
    assert training.parse(OUTPUT) == {"train_clocks": 212, "train_locked": 1, "train_status": 1,
                                      "dll_code1": 7, "dll_code2": 6}


@pytest.mark.parametrize("text", [
    "",
    OUTPUT.replace("train_clocks = 212\n", ""),
    OUTPUT.replace("train_clocks = 212", "train_clocks = 21.5"),
    OUTPUT.replace("dll_code1 = 7", "dll_code1 = 32"),
    OUTPUT.replace("train_locked = 1", "train_locked = 2"),
    OUTPUT.replace("train_clocks = 212", "train_clocks = nan"),
    OUTPUT.replace("train_clocks = 212", "train_clocks = -3"),
])
def test_parse_rejects_missing_or_garbled_output(text):
    with pytest.raises(training.TrainingError):
        training.parse(text)


def test_held_error_and_half_step():
    curve = linear_curve()
    # stage 1 at code 13 is 315 ps, the loop centres on (625 - 2) / 2
    assert training.held_error_ps(curve, 13, 13, -2.0) == pytest.approx(3.5)
    assert training.held_error_ps(curve, 12, 13, +4.0) == pytest.approx(4.5)
    assert training.half_step_ps(curve, 13) == pytest.approx(2.5)
    curve[14, :2] += 3.0
    assert training.half_step_ps(curve, 13) == pytest.approx(4.0)
    assert training.half_step_ps(curve, 14) == pytest.approx(4.0)
    assert training.half_step_ps(curve, 31) == pytest.approx(2.5)


def test_rtl_locks_where_the_curve_crosses(tmp_path):
    result = training.train(linear_curve(), tmp_path, 0.0, 0.0)
    assert {result["dll_code1"], result["dll_code2"]} <= {12, 13}
    assert 0 < result["train_clocks"] <= 2000


def test_detector_offset_moves_the_lock_the_right_way(tmp_path):
    # early is reported up to 30 ps late, so the loop settles 30 ps longer: three codes up
    late = training.train(linear_curve(), tmp_path, 30.0, 0.0, name="late")
    early = training.train(linear_curve(), tmp_path, -30.0, 0.0, name="early")
    assert late["dll_code1"] in (15, 16)
    assert early["dll_code1"] in (9, 10)


def test_noise_is_seeded(tmp_path):
    first = training.train(linear_curve(), tmp_path, 0.0, 4.0, seed=3, name="first")
    again = training.train(linear_curve(), tmp_path, 0.0, 4.0, seed=3, name="again")
    assert first == again


def test_bad_detector_figures_fail(tmp_path):
    with pytest.raises(training.TrainingError):
        training.train(linear_curve(), tmp_path, float("nan"), 0.0)
    with pytest.raises(training.TrainingError):
        training.train(linear_curve(), tmp_path, 0.0, -1.0)


def test_failed_calibration_fails(tmp_path):
    # twice the shortest code is already past the half period
    with pytest.raises(training.SimulationError, match="did not lock"):
        training.train(linear_curve(base=330.0), tmp_path, 0.0, 0.0)


def test_held_error_keeps_its_sign_when_asked():
    curve = linear_curve()
    assert training.held_error_ps(curve, 12, 12, 0.0, signed=True) == pytest.approx(-2.5)
    assert training.held_error_ps(curve, 13, 13, 0.0, signed=True) == pytest.approx(2.5)
    with pytest.raises(training.TrainingError):
        training.held_error_ps(curve, 32, 12, 0.0)


@pytest.mark.parametrize("early, late, model", [(1, 1, ("normal", "none")), (0, 0, ("inverted", "none")),
                                                (1, 0, ("normal", "early")), (0, 1, ("normal", "late"))])
def test_detector_model_from_the_loop_decisions(early, late, model):
    assert training.detector_model({"loop_early_minus2": early, "loop_late_plus2": late}) == model


def test_inverted_or_stuck_detector_never_locks(tmp_path):
    for sense, stuck in (("inverted", "none"), ("normal", "early"), ("normal", "late")):
        result = training.train(linear_curve(), tmp_path, 0.0, 0.0, name=f"{sense}_{stuck}", sense=sense,
                                stuck=stuck, must_lock=False)
        assert result["train_locked"] == 0
        assert result["train_clocks"] <= 2000


def test_trace_follows_the_search_to_the_held_code(tmp_path):
    trace = tmp_path / "trace.txt"
    result = training.train(linear_curve(), tmp_path, 0.0, 0.0, trace=trace)
    rows = training.read_trace(trace, result["train_clocks"])
    assert rows[0][1:3] == [0, 0]
    assert max(row[1] for row in rows) >= result["dll_code1"]
    # the search steps up one code at a time until it reaches the held code
    codes = [row[2] for row in rows]
    search = codes[:codes.index(result["dll_code2"]) + 1]
    assert all(later - earlier in (0, 1) for earlier, later in zip(search, search[1:]))
    early = [row[3] for row in rows if row[2] == 0]
    assert early and all(early)


@pytest.mark.parametrize("text", [
    "# clock code1 code2 pd_early\n0 0 0 1\n1 0 0 1\n",
    "0 0 0 1\n2 0 0 1\n1 0 0 1\n",
    "0 0 0 1\n1 0 x 1\n2 0 0 1\n",
    "0 0 0 1\n1 0 32 1\n2 0 0 1\n",
    "0 0 0 1\n1 0 0 2\n2 0 0 1\n",
    "0 0 0 1\n1 0 0\n2 0 0 1\n",
])
def test_trace_reader_rejects_short_or_garbled_traces(tmp_path, text):
    path = tmp_path / "trace.txt"
    path.write_text(text)
    with pytest.raises(training.TrainingError):
        training.read_trace(path, 3)
    with pytest.raises(OSError):
        training.read_trace(tmp_path / "none.txt", 3)

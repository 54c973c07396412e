import subprocess

import pytest

from model.reference import expected_training
from sim.logic_bench import (STATUS, TRAINING_TIMEOUT, TRAIN_SOURCES, BenchError, compile_harness,
                             parse_train, run_train, write_curve_table)


def linear(code):
    # stage delays of 100 + 10 * code put 620 ps at code 21 and 640 ps at code 22
    return 100.0 + 10.0 * code


@pytest.fixture(scope="module")
def image(tmp_path_factory):
    return compile_harness(TRAIN_SOURCES, tmp_path_factory.mktemp("train") / "train_tb.vvp", "train_tb")


@pytest.fixture(scope="module")
def short_timeout_image(tmp_path_factory):
    output = tmp_path_factory.mktemp("train_timeout") / "train_tb.vvp"
    command = ["iverilog", "-g2012", "-grelative-include", "-s", "train_tb", "-Ptrain_tb.TIMEOUT=100", "-o", str(output)]
    subprocess.run(command + [str(source) for source in TRAIN_SOURCES], check=True, capture_output=True)
    return output


def curve_file(tmp_path, first=linear, second=linear, changes=None):
    curve = {code: (first(code), second(code)) for code in range(32)}
    curve.update(changes or {})
    path = tmp_path / "curve.txt"
    write_curve_table(curve, path, "test curve")
    return path, curve


def test_linear_curve_locks(image, tmp_path):
    path, curve = curve_file(tmp_path)
    figures = run_train(image, path)
    assert expected_training(curve) == ("locked", 21)
    assert (figures["train_status"], figures["train_locked"]) == (STATUS["locked"], 1)
    assert (figures["dll_code1"], figures["dll_code2"]) == (21, 21)

    # 23 search decisions, the split and two checks of nine clocks each, after the strobe check
    assert 23 * 9 + 9 + 2 * 9 < figures["train_clocks"] < 23 * 9 + 9 + 2 * 9 + 20


def test_split_picks_upper(image, tmp_path):
    # 615 ps at code 20 and 631 ps at 21, stage 1 at 20 with stage 2 at 21 gives 619 ps (early)
    path, curve = curve_file(tmp_path, lambda code: 150 + 12 * code, lambda code: 145 + 4 * code)
    figures = run_train(image, path)
    assert expected_training(curve) == ("locked", 21)
    assert (figures["dll_code1"], figures["dll_code2"], figures["train_locked"]) == (21, 21, 1)


@pytest.mark.parametrize("offset, code", [(15, 22), (-15, 20)])
def test_detector_offset_moves_the_code(image, tmp_path, offset, code):
    # early below 640 ps holds code 22 (630 ps at the split is early), below 610 ps code 20
    path, _ = curve_file(tmp_path)
    figures = run_train(image, path, f"+pd_offset_ps={offset}")
    assert (figures["dll_code1"], figures["dll_code2"], figures["train_locked"]) == (code, code, 1)


def test_noise_is_seeded(image, tmp_path):
    path, _ = curve_file(tmp_path)
    runs = [run_train(image, path, "+pd_sigma_ps=8", f"+seed={seed}") for seed in (3, 3, 4)]
    assert runs[0] == runs[1]
    assert all(run["train_locked"] == 1 and abs(run["dll_code1"] - 21) <= 1 for run in runs)


@pytest.mark.parametrize("plusarg, status", [("+stuck=early", "early at code 31"),
                                             ("+stuck=late", "late at code 0"),
                                             ("+strobe=off", "no strobe")])
def test_failed_calibration(image, tmp_path, plusarg, status):
    path, _ = curve_file(tmp_path)
    figures = run_train(image, path, plusarg)
    assert figures["train_status"] == STATUS[status]
    assert figures["train_locked"] == 0
    assert 0 < figures["train_clocks"] <= TRAINING_TIMEOUT


def test_top_code_still_early(image, tmp_path):
    path, curve = curve_file(tmp_path, lambda code: 150 + 4 * code, lambda code: 150 + 4 * code)
    figures = run_train(image, path)
    assert expected_training(curve)[0] == "early at code 31"
    assert (figures["train_status"], figures["train_locked"]) == (STATUS["early at code 31"], 0)
    assert (figures["dll_code1"], figures["dll_code2"]) == (31, 31)


def test_no_settle_when_the_curve_turns_back(image, tmp_path):
    # code 23 falls below the half period again, so the check two codes above fails
    path, curve = curve_file(tmp_path, changes={23: (300.0, 300.0)})
    figures = run_train(image, path)
    assert expected_training(curve) == ("no settle", 21)
    assert (figures["train_status"], figures["train_locked"]) == (STATUS["no settle"], 0)


def test_time_out(short_timeout_image, tmp_path):
    path, _ = curve_file(tmp_path)
    figures = run_train(short_timeout_image, path)
    assert (figures["train_status"], figures["train_locked"], figures["train_clocks"]) == (STATUS["time-out"], 0, 100)


def test_expected_training_known_answers():
    curve = {code: (linear(code), linear(code)) for code in range(32)}
    assert expected_training(curve) == ("locked", 21)
    late = {code: (320.0 + code, 320.0 + code) for code in range(32)}
    assert expected_training(late) == ("late at code 0", 0)

    # stage 1 at 20 with stage 2 at 21 gives 627 ps (late), so the lower code is held
    lower = {code: (145.0 + 4 * code, 150.0 + 12 * code) for code in range(32)}
    assert expected_training(lower) == ("locked", 20)


@pytest.mark.parametrize("kind", ["missing figure", "garbled figure", "empty"])
def test_parse_train_rejects(kind):
    text = "training ended: locked\ntrain_clocks = 245\ntrain_locked = 1\ntrain_status = 1\n" \
           "dll_code1 = 21\ndll_code2 = 21\n"
    if kind == "missing figure":
        text = text.replace("dll_code2 = 21\n", "")
    elif kind == "garbled figure":
        text = text.replace("train_clocks = 245", "train_clocks = 24x5")
    else:
        text = ""
    with pytest.raises(BenchError):
        parse_train(text)


def test_bad_inputs_fail(image, tmp_path):
    path, _ = curve_file(tmp_path)
    with pytest.raises(BenchError):
        run_train(image, tmp_path / "absent.txt")
    with pytest.raises(BenchError):
        run_train(image, path, "+stuck=sideways")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(path.read_text().replace("\n5 ", "\n5x "))
    with pytest.raises(BenchError):
        run_train(image, garbled)

import pytest

from model.reference import burst_frames, prbs7_bits, prbs_words_text, step_samples, words_text
from sim.logic_bench import DLL_TRAIN_SOURCES, LANE_RX_SOURCES, compile_harness, run_harness


@pytest.fixture(scope="module")
def lane_image(tmp_path_factory):
    return compile_harness(LANE_RX_SOURCES, tmp_path_factory.mktemp("lane") / "lane_rx_tb.vvp")


@pytest.fixture(scope="module")
def dll_image(tmp_path_factory):
    return compile_harness(DLL_TRAIN_SOURCES, tmp_path_factory.mktemp("dll") / "dll_train_tb.vvp")


def test_lane_step_zero_reads_prbs(lane_image, tmp_path):
    words = tmp_path / "words.txt"
    picks = tmp_path / "picks.txt"
    words.write_text(prbs_words_text(burst_count=2, words=4, step_ui=0))

    code, figures, output = run_harness(lane_image, f"+words={words}", f"+picks={picks}")
    assert code == 0, output
    assert figures == {"errors": 0, "bits": 128}, output

    reference = prbs7_bits(128)
    lines = picks.read_text().split("\n")
    assert lines[-1] == ""
    rows = [[int(field) for field in line.split()] for line in lines[:-1]]
    assert len(rows) == 128
    for index, (burst, bit, sent, received, pick) in enumerate(rows):
        assert burst == 1 + index // 64
        assert bit == index % 64
        assert sent == reference[index]
        assert received == sent
        assert pick in (0, 1, 2)


def test_lane_counts_one_flipped_bit(lane_image, tmp_path):
    bits = prbs7_bits(128)
    bits[64 + 10] ^= 1
    bursts = []
    for number in range(2):
        sample_a, sample_b = step_samples(bits[64 * number:64 * (number + 1)], 0)
        bursts.append(burst_frames(4, sample_a, sample_b))
    words = tmp_path / "words.txt"
    words.write_text(words_text(bursts))

    code, figures, output = run_harness(lane_image, f"+words={words}")
    assert code == 0, output
    assert figures == {"errors": 1, "bits": 128}, output


def garble(text, kind):
    lines = text.split("\n")
    data = [i for i, line in enumerate(lines) if line and not line.startswith("#")]
    first = data[0]
    if kind == "bad character":
        lines[first + 2] = lines[first + 2].replace("0", "2", 1)
    elif kind == "short field":
        fields = lines[first + 2].split()
        fields[3] = fields[3][:3]
        lines[first + 2] = " ".join(fields)
    elif kind == "missing field":
        lines[first + 2] = " ".join(lines[first + 2].split()[:5])
    elif kind == "extra field":
        lines[first + 2] += " 0000"
    elif kind == "frame skipped":
        del lines[first + 3]
    elif kind == "frame number text":
        fields = lines[first + 2].split()
        fields[1] = "2x"
        lines[first + 2] = " ".join(fields)
    elif kind == "no postamble":
        del lines[data[-1]]
    elif kind == "empty":
        lines = ["# nothing here", ""]
    return "\n".join(lines)


@pytest.mark.parametrize("kind", ["bad character", "short field", "missing field", "extra field",
                                  "frame skipped", "frame number text", "no postamble", "empty"])
def test_lane_garbled_file_fails(lane_image, tmp_path, kind):
    words = tmp_path / "words.txt"
    words.write_text(garble(prbs_words_text(), kind))
    code, figures, output = run_harness(lane_image, f"+words={words}")
    assert code != 0, output
    assert "errors" not in figures


def test_lane_missing_file_fails(lane_image, tmp_path):
    code, figures, output = run_harness(lane_image, f"+words={tmp_path / 'absent.txt'}")
    assert code != 0 and not figures, output
    code, figures, output = run_harness(lane_image)
    assert code != 0 and not figures, output


def curve_text(stage1, stage2):
    lines = ["# code stage1_ps stage2_ps"]
    lines += [f"{code} {stage1(code):.2f} {stage2(code):.2f}" for code in range(32)]
    return "\n".join(lines) + "\n"


def test_dll_linear_curve(dll_image, tmp_path):
    # 620 ps at code 21 and 640 ps at 22, and the split codes give 630 ps (late)
    curve = tmp_path / "curve.txt"
    curve.write_text(curve_text(lambda code: 100 + 10 * code, lambda code: 100 + 10 * code))
    code, figures, output = run_harness(dll_image, f"+curve={curve}")
    assert code == 0, output
    assert figures == {"dll_code1": 21, "dll_code2": 21, "dll_locked": 1,
                       "dll_clocks": 24 * 9}, output


def test_dll_split_picks_upper(dll_image, tmp_path):
    # 615 ps at code 20 and 631 ps at 21, stage 1 at 20 with stage 2 at 21 gives 619 (early)
    curve = tmp_path / "curve.txt"
    curve.write_text(curve_text(lambda code: 150 + 12 * code, lambda code: 145 + 4 * code))
    code, figures, output = run_harness(dll_image, f"+curve={curve}")
    assert code == 0, output
    assert (figures["dll_code1"], figures["dll_code2"], figures["dll_locked"]) == (21, 21, 1), output


def test_dll_late_at_code_zero(dll_image, tmp_path):
    curve = tmp_path / "curve.txt"
    curve.write_text(curve_text(lambda code: 320 + code, lambda code: 320 + code))
    code, figures, output = run_harness(dll_image, f"+curve={curve}")
    assert code == 0, output
    assert (figures["dll_code1"], figures["dll_code2"], figures["dll_locked"]) == (0, 0, 0), output
    assert "late at code 0" in output


@pytest.mark.parametrize("kind", ["short", "duplicate", "garbled number", "negative delay"])
def test_dll_bad_curve_fails(dll_image, tmp_path, kind):
    lines = curve_text(lambda code: 100 + 10 * code, lambda code: 100 + 10 * code).split("\n")
    if kind == "short":
        lines = lines[:20]
    elif kind == "duplicate":
        lines[5] = lines[4]
    elif kind == "garbled number":
        lines[7] = "6 160.0x 160.0"
    elif kind == "negative delay":
        lines[9] = "8 -180.0 180.0"
    curve = tmp_path / "curve.txt"
    curve.write_text("\n".join(lines))
    code, figures, output = run_harness(dll_image, f"+curve={curve}")
    assert code != 0, output
    assert not figures, output


def test_dll_missing_file_fails(dll_image, tmp_path):
    code, figures, output = run_harness(dll_image, f"+curve={tmp_path / 'absent.txt'}")
    assert code != 0 and not figures, output

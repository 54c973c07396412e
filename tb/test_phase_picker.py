import json
import os
import shutil
import subprocess
from fractions import Fraction
from pathlib import Path

import cocotb
import pytest
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge

from model import picker_cases as pc

TB = Path(__file__).resolve().parent
ROOT = TB.parent

RTL = ROOT / "rtl" / "phase_picker.sv"
LATENCY = 1

# misses beyond the budget: each misread word has the same samples, up to its
# look-ahead sample, as a different word inside the budget, so no rule with one
# word of look-ahead reads both
STACKED_LAG = "every run edge at 54 ps lands 15 ps past A at +7/16"
MISSES = {
    "stacked:+7/16:pairs:idle0:late": STACKED_LAG + ", same samples as a word at -7/16",
    "stacked:+7/16:pairs:idle0:wide": STACKED_LAG + ", same samples as a word at -7/16",
    "stacked:+7/16:pairs:idle1:late": STACKED_LAG + ", same samples as a word at -7/16",
    "stacked:+7/16:pairs:idle1:wide": STACKED_LAG + ", same samples as a word at -7/16",
    "stacked:+7/16:runs:idle0:late": STACKED_LAG + ", same samples as a word at -7/16",
    "stacked:+7/16:runs:idle0:wide": STACKED_LAG + ", same samples as a word at -7/16",
    "stacked:+7/16:runs:idle1:late": STACKED_LAG + ", same samples as a word at -7/16",
    "stacked:+7/16:runs:idle1:wide": STACKED_LAG + ", same samples as a word at -7/16",
    "stacked:+7/16:pairs:idle0:alternate": "every other run edge 15 ps past A, same samples as a word at step 0",
    "stacked:+7/16:pairs:idle1:alternate": "every other run edge 15 ps past A, same samples as a word at step 0",
    "stacked:+7/16:runs:idle0:alternate": "every other run edge 15 ps past A, same samples as a word at step 0",
    "stacked:+7/16:runs:idle1:alternate": "every other run edge 15 ps past A, same samples as a word at step 0",
    "stacked:+7/16:prbs7:idle0:alternate": "a run edge 15 ps past A in word 0, whose samples match a word at "
                                           "step 0, and the first single-sample run at B only in word 2",
}

# beyond 7/16 UI an edge inside the budget reaches A, and the samples are those
# of another word at a step inside the steps row
BAND_MISSES = {
    "band:+15/32:1100:idle0": "the edge out of idle lags 25 ps past A(0), same samples as 0100 at step 0",
    "band:-15/32:0111:idle0": "the edge after bit 0 comes 33 ps early, before A(0), same samples as 1111 "
                              "at step 0",
}

GATE = pc.gate_cases()
REVIEW = pc.review_cases()
BAND = pc.band_cases()
LANE = pc.lane_bursts(0) + pc.lane_bursts(1)
EVERY = GATE + REVIEW + BAND + LANE


def encode(case):
    return {"name": case["name"], "words": [[int(first), a, b] for first, a, b in case["words"]]}


# cocotb side

def unknown(handle):
    return not handle.value.is_resolvable


async def start(dut):
    cocotb.start_soon(Clock(dut.clk, 10, unit="ns").start())
    dut.rst_n.value = 0
    dut.word_valid.value = 0
    dut.first_word.value = 0
    dut.a.value = 0
    dut.b.value = 0
    for _ in range(3):
        await RisingEdge(dut.clk)
    dut.rst_n.value = 1
    await RisingEdge(dut.clk)


async def read_bursts(dut, bursts, gap=2):
    """Drive each burst's words on consecutive clocks and collect the picker's words."""
    results = []
    for burst in bursts:
        words = []
        for first_word, a_word, b_word in burst["words"]:
            await FallingEdge(dut.clk)
            dut.word_valid.value = 1
            dut.first_word.value = first_word
            dut.a.value = a_word
            dut.b.value = b_word
            await RisingEdge(dut.clk)
            await ReadOnly()
            assert int(dut.out_valid.value) == 1
            words.append([int(dut.data.value), int(dut.pick.value)])
        await FallingEdge(dut.clk)
        dut.word_valid.value = 0
        dut.first_word.value = 0
        for _ in range(gap):
            await RisingEdge(dut.clk)
            await ReadOnly()
            assert int(dut.out_valid.value) == 0
        results.append({"name": burst["name"], "words": words})
    return results


@cocotb.test()
async def read_case_list(dut):
    bursts = json.loads(Path(os.environ["PICKER_CASES"]).read_text())
    await start(dut)
    results = await read_bursts(dut, bursts)
    Path(os.environ["PICKER_RESULTS"]).write_text(json.dumps(results))


@cocotb.test()
async def outputs_known_through_reset(dut):
    dut.rst_n.value = 0
    dut.word_valid.value = 0
    cocotb.start_soon(Clock(dut.clk, 10, unit="ns").start())

    # a and b stay undriven until the first word
    for _ in range(4):
        await RisingEdge(dut.clk)
        await ReadOnly()
        assert not any(unknown(h) for h in (dut.out_valid, dut.data, dut.pick))
    await RisingEdge(dut.clk)
    dut.rst_n.value = 1
    for _ in range(4):
        await RisingEdge(dut.clk)
        await ReadOnly()
        assert not any(unknown(h) for h in (dut.out_valid, dut.data, dut.pick))
        assert int(dut.out_valid.value) == 0
        assert int(dut.pick.value) == 0x55555555


@cocotb.test()
async def out_valid_follows_by_one_clock(dut):
    await start(dut)
    for hold in range(4):
        dut.word_valid.value = 1
        dut.first_word.value = 1
        dut.a.value = 0x1234
        dut.b.value = 0x2468
        await RisingEdge(dut.clk)
        dut.word_valid.value = 0
        for delay in range(1, 4):
            await ReadOnly()
            assert int(dut.out_valid.value) == (1 if delay == LATENCY else 0)
            assert int(dut.data.value) == 0x1234
            await RisingEdge(dut.clk)
        for _ in range(hold):
            await RisingEdge(dut.clk)


# pytest side

def run_cocotb(work, testcase, extra_env=None):
    from cocotb_tools.runner import get_runner

    runner = get_runner("icarus")
    runner.build(sources=[RTL], hdl_toplevel="phase_picker", build_dir=work / "sim_build",
                 always=True, timescale=("1ns", "1ps"), build_args=["-Wall"])
    xml = runner.test(hdl_toplevel="phase_picker", test_module="test_phase_picker",
                      testcase=testcase, build_dir=work / "sim_build", test_dir=TB,
                      extra_env=extra_env or {}, results_xml=str(work / f"{testcase}.xml"))
    from cocotb_tools.runner import get_results

    total, failed = get_results(xml)
    assert total == 1 and failed == 0, f"{testcase}: {failed} of {total} failed"


@pytest.fixture(scope="module")
def rtl_words(tmp_path_factory):
    work = tmp_path_factory.mktemp("phase_picker")
    bursts = EVERY
    (work / "cases.json").write_text(json.dumps([encode(case) for case in bursts]))
    run_cocotb(work, "read_case_list", {"PICKER_CASES": str(work / "cases.json"),
                                        "PICKER_RESULTS": str(work / "results.json")})
    results = json.loads((work / "results.json").read_text())
    return {result["name"]: result["words"] for result in results}


def rtl_burst(rtl_words, name):
    bits, picks = [], []
    for data, pick in rtl_words[name]:
        bits += pc.to_bits(data, pc.WORD_BITS)
        picks += [(pick >> (2 * i)) & 3 for i in range(pc.WORD_BITS)]
    return bits, picks


def errors(bits, sent):
    return sum(got != want for got, want in zip(bits, sent)) + abs(len(bits) - len(sent))


def gate_params():
    params = []
    for case in GATE:
        marks = []
        if case["name"] in MISSES:
            marks = [pytest.mark.xfail(reason=MISSES[case["name"]], strict=True)]
        params.append(pytest.param(case, id=case["name"], marks=marks))
    return params


@pytest.mark.parametrize("case", gate_params())
def test_first_burst(rtl_words, case):
    bits, _ = rtl_burst(rtl_words, case["name"])
    assert errors(bits, case["bits"]) == 0


@pytest.mark.parametrize("case", REVIEW, ids=[case["name"] for case in REVIEW])
def test_review_case(rtl_words, case):
    bits, _ = rtl_burst(rtl_words, case["name"])
    assert errors(bits, case["bits"]) == 0


def band_params():
    return [pytest.param(case, id=case["name"],
                         marks=[pytest.mark.xfail(reason=BAND_MISSES[case["name"]], strict=True)])
            for case in BAND]


@pytest.mark.parametrize("case", band_params())
def test_band_beyond_seven_sixteenths(rtl_words, case):
    bits, _ = rtl_burst(rtl_words, case["name"])
    assert errors(bits, case["bits"]) == 0


@pytest.mark.parametrize("idle", pc.IDLE_LEVELS)
def test_lane_bursts(rtl_words, idle):
    first, second = pc.lane_bursts(idle)
    bits_first, picks_first = rtl_burst(rtl_words, first["name"])
    bits_second, picks_second = rtl_burst(rtl_words, second["name"])
    assert errors(bits_first + bits_second, first["bits"] + second["bits"]) == 0
    assert len(bits_first + bits_second) == 128

    # inside the budget no single-sample run at B appears, so A decides every bit
    assert set(picks_first + picks_second) == {pc.PICK_A}


def test_rtl_matches_reference(rtl_words):
    for case in EVERY:
        expected = pc.read_burst(case["words"])
        assert rtl_burst(rtl_words, case["name"]) == expected, case["name"]


def test_every_case_read(rtl_words):
    assert len(rtl_words) == len(EVERY)
    assert all(len(rtl_words[case["name"]]) == len(case["words"]) for case in EVERY)


def test_pick_names_the_deciding_sample(rtl_words):
    codes = {pc.PICK_EARLY_B: 0, pc.PICK_A: 0, pc.PICK_LATE_B: 0}
    for case in EVERY:
        for (_, a_word, b_word), (data, pick) in zip(case["words"], rtl_words[case["name"]]):
            code = pick & 3
            assert pick == code * 0x55555555, case["name"]
            named = {pc.PICK_EARLY_B: b_word & 0xFFFF, pc.PICK_A: a_word, pc.PICK_LATE_B: b_word >> 1}
            assert data == named[code], case["name"]
            codes[code] += 1

    # late B only after a single-sample run at B, which the budget never produces
    assert codes[pc.PICK_LATE_B] > 0
    budget = [case for case in GATE if case["spread"] == "budget"]
    assert all(pick == 0x55555555 for case in budget for _, pick in rtl_words[case["name"]])


def test_reset_and_latency(tmp_path):
    run_cocotb(tmp_path, "outputs_known_through_reset")
    run_cocotb(tmp_path, "out_valid_follows_by_one_clock")


def test_synthesises_with_yosys(tmp_path):
    yosys = shutil.which("yosys")
    assert yosys, "yosys not found"
    script = f"read_verilog -sv {RTL}; synth -top phase_picker; check -assert; stat"
    run = subprocess.run([yosys, "-q", "-p", script], cwd=tmp_path, capture_output=True, text=True,
                         env={**os.environ, "TMPDIR": "/tmp"})
    assert run.returncode == 0, run.stderr[-2000:]


# the model itself

def test_budget_keeps_a_inside_the_eye():
    budget = pc.SPREADS["budget"]
    assert budget["early"] == pytest.approx(33.0)

    # at +-7/16 sample A sits 1/16 UI from the mean crossing
    assert pc.UI_PS / 16 - budget["run"] == pytest.approx(0.0625)
    assert pc.UI_PS / 16 - budget["early"] == pytest.approx(6.0625)
    assert pc.SPREADS["stacked"]["run"] > pc.UI_PS / 16

    # at 15/32 the same spread reaches A from both sides
    band = float(pc.BAND_STEP) * pc.UI_PS
    assert pc.UI_PS / 2 - band < budget["early"] < budget["run"]


def test_sampling_known_answers():
    bits = pc.bits_from("0110")
    a, b = pc.sample_burst(bits, Fraction(0), [0.0, 10.0, 0.0, -10.0, 0.0], 0, 0)
    assert a == bits
    assert b == [0, 0, 1, 0, 0]
    a, b = pc.sample_burst(bits, Fraction(3, 8), [0.0] * 5, 0, 0)
    assert (a, b) == (bits, [0, 0, 1, 1, 0])
    a, b = pc.sample_burst(bits, Fraction(-3, 8), [0.0] * 5, 0, 0)
    assert (a, b) == (bits, [0, 1, 1, 0, 0])

    # a lag of 80 ps at +3/8 moves the edge past A(1)
    a, b = pc.sample_burst(bits, Fraction(3, 8), [0.0, 80.0, 0.0, 0.0, 0.0], 0, 0)
    assert a == [0, 0, 1, 0]


def test_sampling_rejects_bad_input():
    with pytest.raises(ValueError):
        pc.sample_burst([0, 1, 0], Fraction(0), [0.0, 400.0, -400.0, 0.0], 0, 0)
    with pytest.raises(ValueError):
        pc.frames([0] * 15, [0] * 16)
    with pytest.raises(ValueError):
        pc.bits_from("0012")
    with pytest.raises(ValueError):
        pc.extreme_shifts([0, 1], 0, 0, "sideways", pc.SPREADS["budget"])


def test_extreme_profiles():
    bits = pc.bits_from("0010")
    spread = {"early": 20.0, "single": 30.0, "run": 50.0}
    assert pc.extreme_shifts(bits, 0, 0, "late", spread) == [0.0, 0.0, 50.0, 30.0, 0.0]
    assert pc.extreme_shifts(bits, 0, 0, "early", spread) == [0.0, 0.0, -20.0, -20.0, 0.0]
    assert pc.extreme_shifts(bits, 0, 0, "wide", spread) == [0.0, 0.0, 50.0, -20.0, 0.0]
    assert pc.extreme_shifts(bits, 0, 0, "inverted", spread) == [0.0, 0.0, -20.0, 30.0, 0.0]


def test_signed_profiles():
    # lag 20 * (1 - 2^(1-n)) after a run of n, then +-20 by a seeded sign
    bits = pc.bits_from("1110100")
    spread = {"early": 20.0, "single": 20.0, "run": 40.0}
    seen = set()
    for seed in range(8):
        shifts = pc.extreme_shifts(bits, 0, 0, "signed1", spread, seed)
        assert shifts == pc.extreme_shifts(bits, 0, 0, "signed1", spread, seed)
        assert abs(shifts[0] - 20.0) == 20.0
        assert abs(shifts[3] - 15.0) == 20.0
        assert abs(shifts[4]) == abs(shifts[5]) == 20.0
        assert shifts[1] == shifts[2] == shifts[6] == shifts[7] == 0.0
        seen.add(tuple(shifts[k] > 15.0 for k in (0, 3, 4, 5)))
    assert len(seen) > 2


def test_random_shifts_stay_inside_the_budget():
    bits = pc.burst_bits(0)
    budget = pc.SPREADS["budget"]
    shifts = pc.random_shifts(bits, 0, 0, 3)
    runs = pc.run_lengths(bits, 0)
    edges = pc.transitions(bits, 0, 0)
    assert all(-budget["early"] <= shifts[k] <= budget["single" if runs[k] == 1 else "run"] for k in edges)
    assert min(shifts[k] for k in edges) < -20.0 and max(shifts[k] for k in edges) > 20.0


def test_follow_leaves_the_other_level():
    case = next(case for case in GATE if case["follow"] and case["idle"] == 0)
    assert case["words"][0][0] and case["words"][1][0]
    assert (case["words"][0][1] >> 15) == 1
    assert case["bits"][:16] == pc.primer_bits(1)


def test_case_one_matches_lag_beyond_budget():
    case_one = pc.review_cases()[0]
    a, b = pc.sample_burst(pc.R4_ANALOG_BITS, Fraction(3, 8), pc.R4_ANALOG_SHIFTS, 0, 1)
    assert pc.sample_stream(case_one["words"]) == pc.sample_stream(pc.frames(a, b))
    assert pc.CASE_ONE_BITS != pc.R4_ANALOG_BITS


def test_pairs_alias_beyond_budget():
    pairs = pc.bits_from("0011" * 4)
    late = pc.extreme_shifts(pairs, 0, 0, "late", pc.SPREADS["stacked"])
    other = pc.bits_from("0001100110011001")
    early = pc.extreme_shifts(other, 0, 1, "early", pc.SPREADS["budget"])
    assert pc.sample_burst(pairs, Fraction(7, 16), late, 0, 0) == \
        pc.sample_burst(other, Fraction(-7, 16), early, 0, 1)

    # inside the budget the same pairs word is read
    budget = pc.extreme_shifts(pairs, 0, 0, "late", pc.SPREADS["budget"])
    a, b = pc.sample_burst(pairs, Fraction(7, 16), budget, 0, 0)
    assert pc.read_burst(pc.frames(a, b))[0] == pairs


def test_plan_rule_two_misreads_case_one():
    stream = pc.sample_stream(pc.review_cases()[0]["words"])
    a, b = stream[1::2], stream[0::2]
    read = pc.plan_rules(a, b)
    assert read[5] == 1 and pc.CASE_ONE_BITS[5] == 0
    assert pc.read_burst(pc.review_cases()[0]["words"])[0] == pc.CASE_ONE_BITS


def test_gate_set_catches_plan_rules():
    missed = set()
    for case in GATE:
        if case["spread"] == "budget" and not case["follow"]:
            stream = pc.sample_stream(case["words"])
            if pc.plan_rules(stream[1::2], stream[0::2]) != case["bits"]:
                missed.add((pc.step_label(case["step"]), case["profile"]))
    assert {("0", "inverted"), ("0", "signed1")} <= missed


def test_plan_framing_misreads_pairs_at_minus_three_eighths():
    bits = pc.bits_from("00110011")
    a, b = pc.sample_burst(bits, Fraction(-3, 8), [0.0] * 9, 0, 0)
    assert pc.plan_rules(a, b, frame="late") == pc.bits_from("01100110")


def test_misses_have_no_reading_inside_the_budget():
    by_name = {case["name"]: case for case in GATE + BAND}
    for name in list(MISSES) + list(BAND_MISSES):
        case = by_name[name]
        stream = pc.sample_stream(case["words"])
        bits, _ = pc.read_burst(case["words"])
        first_bad = next(w for w in range(len(case["words"]))
                         if bits[16 * w:16 * w + 16] != case["bits"][16 * w:16 * w + 16])
        count = 16 * (first_bad + 1)
        assert pc.explaining_steps(stream[:2 * count + 1], bits[:count]), name


def test_band_case_matches_step_zero():
    band = BAND[0]
    bits = pc.bits_from("0100000000000000")
    shifts = pc.set_shifts(bits, 0, 0, 0.0, {1: -10.0, 2: 10.0})
    a, b = pc.sample_burst(bits, Fraction(0), shifts, 0, 0)
    assert pc.sample_stream(band["words"]) == pc.sample_stream(pc.frames(a, b))
    assert pc.read_burst(pc.frames(a, b))[0] == bits
    assert band["bits"][:2] == [1, 1]


def test_first_word_ignores_b_before_bit_zero():
    for label, wrong_bit in (("0100", 1), ("0110", 2)):
        case = next(case for case in REVIEW if case["name"] == f"first_edge:{label}:idle1:follow")
        a_primer, a_word = case["words"][0][1], case["words"][1][1]
        b_word = case["words"][1][2]

        # B(-1) differs from A(0) and from the last A of the burst before, a
        # single-sample run if A(-1) were taken from that burst
        assert a_primer >> 15 == 0 and a_word & 1 == 0 and b_word & 1 == 1

        # late B from there on would take one bit from a crossing
        assert (b_word >> (wrong_bit + 1)) & 1 != pc.FIRST_EDGE_BITS[label][wrong_bit]
        assert pc.read_burst(case["words"])[0] == case["bits"]


def test_explains_known_answer():
    case = GATE[0]
    stream = pc.sample_stream(case["words"])
    figures = pc.SPREADS[case["spread"]]
    assert pc.explains(stream, case["bits"], case["idle"], case["idle"], case["step"], figures)
    flipped = list(case["bits"])
    flipped[20] ^= 1
    assert not pc.explains(stream, flipped, case["idle"], case["idle"], case["step"], figures)


def test_random_bursts_inside_budget():
    failures = []
    for step in pc.STEPS:
        for seed in range(24):
            bits = pc.burst_bits(seed % 2)[seed:] + pc.burst_bits(seed % 2)[:seed]
            idle = seed % 2
            shifts = pc.random_shifts(bits, idle, idle, 1000 + seed)
            a, b = pc.sample_burst(bits, step, shifts, idle, idle)
            read, _ = pc.read_burst(pc.frames(a, b))
            if read != bits:
                failures.append((pc.step_label(step), seed))
    assert failures == []

import re

import pytest

from model import training
from sim import spice_run, strobe_training as strobe

PAIRS = strobe.VISITED
# an irregular pattern, so that a shifted or reversed read-out cannot match it
PATTERN = [(k * 7 + k // 3) % 3 == 0 for k in range(len(PAIRS))]


def deck_lines(text, start):
    return [line for line in text.splitlines() if line.startswith(start)]


def measure_deck(tmp_path, ck0_high, ck180_high, pattern, ck180_runs=True):
    """The bench's own parameters and .control block on sources of known timing."""
    bench = strobe.DECK.read_text()
    control = bench[bench.index(".control"):bench.index(".endc") + len(".endc")]
    params = [line for line in deck_lines(bench, ".param") if "hold=" in line]
    hold, tper, edge = 6e-9, 1.25e-9, 20e-12
    points = ["0 0"]
    for k, early in enumerate(pattern):
        # the opposite level for the first half of each hold, which a read-out must not see
        start = k * hold
        points += [f"{start + edge:.4e} {0 if early else 1.8}", f"{start + hold / 2:.4e} {0 if early else 1.8}",
                   f"{start + hold / 2 + edge:.4e} {1.8 if early else 0}",
                   f"{start + hold:.4e} {1.8 if early else 0}"]
    ck180 = (f"pulse(0 1.8 0.825n {edge} {edge} {ck180_high - edge} {tper})" if ck180_runs else "0")
    text = "\n".join([
        "strobe_train measure check", ".param vdd=1.8", *params,
        *deck_lines(bench, ".csparam"),
        "vdd vdd 0 {vdd}",
        "vref vref 0 0.9",
        f"vck0 ck0 0 pulse(0 1.8 0.2n {edge} {edge} {ck0_high - edge} {tper})",
        f"vck180 ck180 0 {ck180}",
        "vearly early 0 pwl(" + " ".join(points) + ")",
        "rck0 ck0 0 1k", "rck180 ck180 0 1k", "rearly early 0 1k", "rvref vref 0 1k",
        control, ".end", ""])
    deck = tmp_path / "measure.sp"
    deck.write_text(text)
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    return deck


def test_the_bench_reads_each_hold_at_its_end_and_the_high_times(tmp_path):
    deck = measure_deck(tmp_path, 150e-12, 420e-12, PATTERN)
    output = spice_run.run_ngspice(deck, tmp_path)
    decisions = strobe.read_decisions(output)
    assert [decisions[pair] for pair in PAIRS] == [int(early) for early in PATTERN]
    figures = spice_run.parse_figures(output)
    assert figures["ck0_high_ps"] == pytest.approx(150, abs=2)
    assert figures["ck180_high_ps"] == pytest.approx(420, abs=2)
    assert figures["vref_v"] == pytest.approx(0.9, abs=1e-3)
    assert figures["strobe_pairs"] == len(PAIRS)


def test_the_bench_stops_when_ck180_never_rises(tmp_path):
    deck = measure_deck(tmp_path, 150e-12, 420e-12, PATTERN, ck180_runs=False)
    with pytest.raises(spice_run.SimulationError):
        spice_run.run_ngspice(deck, tmp_path)


def table(decide):
    return "".join(f"strobe_pd {first} {second} {decide(first, second)}\n" for first, second in PAIRS)


def test_pairs_are_the_ones_training_sets():
    assert PAIRS[:4] == [(0, 0), (0, 1), (1, 1), (1, 2)]
    assert len(PAIRS) == 63 and PAIRS[-1] == (31, 31)
    assert all(first == second or first == second - 1 for first, second in PAIRS)


def test_decisions_are_read_in_the_walk_order():
    decisions = strobe.read_decisions("noise\n" + table(lambda first, second: int(first + second < 25)))
    assert list(decisions) == PAIRS
    assert decisions[(12, 12)] == 1 and decisions[(12, 13)] == 0 and decisions[(13, 13)] == 0
    assert strobe.decision_string(decisions) == "1" * 25 + "0" * 38


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("strobe_pd 4 5 1\n", ""), "no decision"),
    (lambda text: text.replace("strobe_pd 4 5 1", "strobe_pd 4 5 x"), "garbled"),
    (lambda text: text.replace("strobe_pd 4 5 1", "strobe_pd 4 5"), "garbled"),
    (lambda text: text.replace("strobe_pd 4 5 1", "strobe_pd 4 5 2"), "not 0 or 1"),
    (lambda text: text.replace("strobe_pd 4 5 1", "strobe_pd 5 4 1"), "not a pair"),
    (lambda text: text + "strobe_pd 4 5 1\n", "twice"),
    (lambda text: "", "no decision"),
])
def test_a_missing_or_garbled_decision_fails(change, message):
    with pytest.raises(strobe.DecisionError, match=message):
        strobe.read_decisions(change(table(lambda first, second: 1)))


@pytest.mark.parametrize("ck0, ck180", [(132.0, 284.0), (284.0, 132.0)])
def test_the_narrower_high_time_is_taken_in_either_order(ck0, ck180):
    assert strobe.narrowest_high({"ck0_high_ps": ck0, "ck180_high_ps": ck180}) == 132.0


@pytest.mark.parametrize("status, locked, clocks, verdict", [
    (1, 1, 236, "meets"), (1, 1, 2000, "meets"), (1, 1, 2001, "misses"),
    (3, 0, 20, "misses"), (4, 0, 299, "misses"), (1, 0, 236, "misses")])
def test_training_meets_only_locked_within_the_limit(status, locked, clocks, verdict):
    figures = {"train_status": status, "train_locked": locked, "train_clocks": clocks}
    assert strobe.judge(figures) == verdict


def decisions_with(lock, split_early=None):
    """Early below the equal pair `lock`, late from it on; the split pair below it as given."""
    decisions = {}
    for first, second in PAIRS:
        if first == second:
            decisions[(first, second)] = int(first < lock)
        else:
            decisions[(first, second)] = int(first + second < 2 * lock - 1)
    if split_early is not None:
        decisions[(lock - 1, lock)] = split_early
    return decisions


@pytest.mark.parametrize("lock", [6, 19])
def test_training_locks_where_the_table_turns(tmp_path, lock):
    result = strobe.train(decisions_with(lock, split_early=0), tmp_path)
    assert result["train_status"] == 1 and result["train_locked"] == 1
    assert (result["dll_code1"], result["dll_code2"]) == (lock - 1, lock - 1)


def test_the_split_pair_decides_between_the_two_codes(tmp_path):
    (tmp_path / "early").mkdir()
    (tmp_path / "late").mkdir()
    early = strobe.train(decisions_with(12, split_early=1), tmp_path / "early")
    late = strobe.train(decisions_with(12, split_early=0), tmp_path / "late")
    assert (early["dll_code1"], early["dll_code2"]) == (12, 12)
    assert (late["dll_code1"], late["dll_code2"]) == (11, 11)


@pytest.mark.parametrize("early, status, code", [(0, 3, 0), (1, 4, 31)])
def test_a_detector_stuck_one_way_ends_at_a_range_end(tmp_path, early, status, code):
    result = strobe.train({pair: early for pair in PAIRS}, tmp_path)
    assert result["train_status"] == status and result["train_locked"] == 0
    assert (result["dll_code1"], result["dll_code2"]) == (code, code)


def test_a_table_without_a_pair_stops_the_testbench(tmp_path):
    decisions = decisions_with(12)
    del decisions[(30, 31)]
    with pytest.raises(spice_run.SimulationError):
        strobe.train(decisions, tmp_path)


def test_pending_keys_are_read_from_the_list(tmp_path):
    listed = tmp_path / "pending"
    listed.write_text("# open items\ncrossed:training:ss_cold_mem189   status 3\n\nci:flow_cpu_minutes  91\n")
    assert strobe.pending_keys(listed) == {"crossed:training:ss_cold_mem189", "ci:flow_cpu_minutes"}


def test_cases_cover_each_crossing_at_ss_and_ff_cold_and_hot():
    crossings = {(case.process, case.temp, case.vdd, case.vtx) for case in strobe.CASES}
    for process in ("ss", "ff"):
        for temp in (-40, 105):
            assert (process, temp, 1.71, 1.89) in crossings
            assert (process, temp, 1.89, 1.71) in crossings
    assert len({case.name for case in strobe.CASES}) == len(strobe.CASES)
    assert all(re.fullmatch(r"[a-z0-9_]+", case.name) for case in strobe.CASES)

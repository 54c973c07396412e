import math
import sys
import types

import pytest

from model import budget

ISI = {"early": 2.0, "single": 3.0, "run": 5.0}
SQRT2 = math.sqrt(2)


def figures(**changes):
    values = {"rj_fs": 500.0, "pd_offset_ps": -2.0, "dist_residual_ps": 3.0, "dist_tap_late_ps": 0.25,
              "dist_tap_early_ps": 0.0, "crossed_ps": 4.0, "bounce_mv": 30.0, "bounce_ps": 1.5}
    for phase in budget.PHASES:
        for edge in budget.EDGES:
            values[f"skew_{phase}_{edge}_ps"] = 0.0
            values[f"skew_{phase}_{edge}_sigma_ps"] = 0.5
    values.update(changes)
    return values


def a_skews(value, **changes):
    """Every A sampler at one skew."""
    return figures(**{f"skew_{phase}_{edge}_ps": value for phase in budget.A_PHASES for edge in budget.EDGES},
                   **changes)


# each term once, on its own side

def test_late_side_counts_every_term_once():
    late, _ = budget.terms(ISI, figures(skew_90_fall_ps=-6.0, skew_270_rise_ps=2.0), duty_error=4e-12,
                           jitter_rms=1e-12)
    assert late == pytest.approx({"isi_xtalk": 5.0, "rx_skew": 6.0, "rx_mismatch": 1.5, "distribution": 0.25,
                                  "crossed": 4.0, "duty": 2.0, "bounce": 1.5, "random": 3.5 * SQRT2,
                                  "period_jitter": 0.0})
    assert budget.total(late) == pytest.approx(20.25 + 3.5 * SQRT2)


def test_early_side_counts_every_term_once():
    _, early = budget.terms(ISI, figures(skew_90_fall_ps=-6.0, skew_270_rise_ps=2.0, crossed_early_ps=-9.0,
                                         dist_tap_early_ps=0.125), duty_error=4e-12, jitter_rms=1e-12)
    assert early == pytest.approx({"isi_xtalk": 2.0, "rx_skew": 2.0, "rx_mismatch": 1.5, "distribution": 0.125,
                                   "crossed": 9.0, "duty": 6.0, "bounce": 1.5, "random": 3.5 * SQRT2,
                                   "period_jitter": 7.0 * SQRT2})
    assert budget.total(early) == pytest.approx(22.125 + 10.5 * SQRT2)


def test_phase_error_detector_and_far_tap_are_inside_the_receive_skew():
    # the skew bench holds stage 1 at the trained code with the bank on the far tap
    late, early = budget.terms(ISI, figures())
    for changed in (figures(pd_offset_ps=-20.0), figures(dist_residual_ps=15.0), figures(pd_offset_ps=12.0)):
        other_late, other_early = budget.terms(ISI, changed)
        assert budget.total(other_late) == pytest.approx(budget.total(late))
        assert budget.total(other_early) == pytest.approx(budget.total(early))
    assert set(budget.TERMS) == set(late) == set(early)


def test_a_sampler_that_samples_late_loads_the_early_side():
    late, early = budget.terms(ISI, a_skews(4.0))
    assert late["rx_skew"] == pytest.approx(-4.0) and early["rx_skew"] == pytest.approx(4.0)
    late, early = budget.terms(ISI, a_skews(-4.0))
    assert late["rx_skew"] == pytest.approx(4.0) and early["rx_skew"] == pytest.approx(-4.0)


@pytest.mark.parametrize("first, second", [(-6.0, -1.0), (-1.0, -6.0)])
def test_worst_skew_in_either_order(first, second):
    late, _ = budget.terms(ISI, figures(skew_90_rise_ps=first, skew_270_fall_ps=second))
    assert late["rx_skew"] == 6.0


def test_skew_of_b_samplers_is_not_counted():
    late, early = budget.terms(ISI, figures(skew_0_rise_ps=-20.0, skew_180_fall_ps=20.0,
                                            skew_0_rise_sigma_ps=9.0))
    assert late["rx_skew"] == 0.0 and early["rx_skew"] == 0.0 and late["rx_mismatch"] == 1.5


def test_stage1_drift_moves_both_a_samplers():
    late, early = budget.terms(ISI, a_skews(1.0), stage1_shift=3.0)
    assert late["rx_skew"] == pytest.approx(-4.0) and early["rx_skew"] == pytest.approx(4.0)
    late, early = budget.terms(ISI, a_skews(1.0), stage1_shift=-3.0)
    assert late["rx_skew"] == pytest.approx(2.0) and early["rx_skew"] == pytest.approx(-2.0)


def test_duty_cycle_error_is_a_half_late_and_one_and_a_half_early():
    late, early = budget.terms(ISI, figures(), duty_error=8e-12)
    assert late["duty"] == pytest.approx(4.0) and early["duty"] == pytest.approx(12.0)


def test_period_jitter_is_seven_sigma_of_two_edges_on_the_early_side():
    late, early = budget.terms(ISI, figures(), jitter_rms=2e-12)
    assert late["period_jitter"] == 0.0
    assert early["period_jitter"] == pytest.approx(14.0 * SQRT2)
    _, stated = budget.terms(ISI, figures())
    assert stated["period_jitter"] == pytest.approx(7.0 * SQRT2 * budget.CK800_JITTER_RMS * 1e12)


def test_receiver_jitter_adds_in_quadrature_with_the_strobe_receivers():
    late, early = budget.terms(ISI, figures(rj_fs=1000.0))
    assert late["random"] == pytest.approx(7.0 * SQRT2) and early["random"] == pytest.approx(7.0 * SQRT2)


def test_distribution_is_the_tap_spread_on_its_own_side():
    late, early = budget.terms(ISI, figures(dist_tap_late_ps=0.75, dist_tap_early_ps=0.0, dist_residual_ps=9.0))
    assert late["distribution"] == 0.75 and early["distribution"] == 0.0
    late, early = budget.terms(ISI, figures(dist_tap_late_ps=0.0, dist_tap_early_ps=0.5))
    assert late["distribution"] == 0.0 and early["distribution"] == 0.5


def test_crossed_supply_takes_its_earliest_edge_on_the_early_side():
    late, early = budget.terms(ISI, figures(crossed_ps=2.0, crossed_early_ps=-9.0))
    assert late["crossed"] == 2.0 and early["crossed"] == 9.0
    late, early = budget.terms(ISI, figures(crossed_ps=-3.0))
    assert late["crossed"] == 3.0 and early["crossed"] == 3.0
    with pytest.raises(budget.BudgetError):
        budget.terms(ISI, figures(crossed_early_ps=math.nan))


# gate set and margin

def test_gate_spread_leaves_each_duty_term_to_odd_bits():
    late, early = budget.terms(ISI, figures(), duty_error=4e-12)
    spread = budget.gate_spread(late, early, ISI)
    assert spread["run"] == pytest.approx(budget.total(late) - 2.0)
    assert spread["run"] - spread["single"] == pytest.approx(2.0)
    assert spread["early"] == pytest.approx(budget.total(early) - 6.0)


def test_margin_against_the_sixteenth():
    late, early = budget.terms(ISI, figures(), duty_error=4e-12)
    assert budget.total(early) > budget.total(late)
    assert budget.margin_ui(late, early) == pytest.approx((625 / 16 - budget.total(early)) / 625)
    wide = dict(late, isi_xtalk=40.0)
    assert budget.margin_ui(wide, early) == pytest.approx((625 / 16 - budget.total(wide)) / 625)


def test_table_prints_both_sides():
    late, early = budget.terms(ISI, figures(), duty_error=4e-12)
    rows = budget.table(late, early)
    assert rows["late_spread_ps"] == pytest.approx(budget.total(late))
    assert rows["early_spread_ps"] == pytest.approx(budget.total(early))
    assert rows["late_duty_ps"] == 2.0 and rows["early_duty_ps"] == 6.0 and rows["early_isi_xtalk_ps"] == 2.0
    assert rows["late_sigma_ps"] == pytest.approx(late["random"] / 7)
    assert rows["early_sigma_ps"] == pytest.approx(math.hypot(early["random"], early["period_jitter"]) / 7)
    assert rows["early_sigma_ps"] > rows["late_sigma_ps"]
    assert len(rows) == 2 * len(budget.TERMS) + 4


# missing or garbled figures

@pytest.mark.parametrize("name", ["rj_fs", "pd_offset_ps", "skew_270_fall_sigma_ps", "bounce_ps", "crossed_ps",
                                  "dist_tap_late_ps", "dist_tap_early_ps"])
def test_missing_or_nan_term_fails(name):
    values = figures()
    del values[name]
    with pytest.raises(budget.BudgetError):
        budget.terms(ISI, values)
    with pytest.raises(budget.BudgetError):
        budget.terms(ISI, figures(**{name: math.nan}))


def test_bad_spread_or_conditions_fail():
    with pytest.raises(budget.BudgetError):
        budget.terms({"early": 1.0, "run": 2.0}, figures())
    for bad in (figures(rj_fs=-5.0), figures(dist_tap_late_ps=-0.5)):
        with pytest.raises(budget.BudgetError):
            budget.terms(ISI, bad)
    for keywords in ({"duty_error": -1e-12}, {"jitter_rms": math.nan}, {"stage1_shift": math.inf}):
        with pytest.raises(budget.BudgetError):
            budget.terms(ISI, figures(), **keywords)


def install(monkeypatch, name, **functions):
    module = types.ModuleType(name)
    for key, value in functions.items():
        setattr(module, key, value)
    monkeypatch.setitem(sys.modules, name, module)


def test_measured_terms_call_the_benches(monkeypatch, tmp_path):
    install(monkeypatch, "model.receiver", receive_jitter=lambda *args: {"rj_fs": 300.0, "other": 1.0})
    result = budget.measured_terms("h", "n", tmp_path, 1.8, only=("receive_jitter",))
    assert result == {"rj_fs": 300.0}


def test_crossed_supply_keeps_its_earliest_edge(monkeypatch, tmp_path):
    install(monkeypatch, "sim.supplies", crossed_supply=lambda *args: {"crossed_ps": 2.0, "crossed_early_ps": -7.0})
    assert budget.measured_terms("h", "n", tmp_path, 1.8, only=("crossed_supply",)) == {"crossed_ps": 2.0,
                                                                                  "crossed_early_ps": -7.0}
    install(monkeypatch, "sim.supplies", crossed_supply=lambda *args: {"crossed_ps": 2.0})
    assert budget.measured_terms("h", "n", tmp_path, 1.8, only=("crossed_supply",)) == {"crossed_ps": 2.0}


def test_missing_module_function_or_figure_fails(monkeypatch, tmp_path):
    monkeypatch.setitem(sys.modules, "sim.supplies", None)
    with pytest.raises(budget.BudgetError, match="supplies"):
        budget.measured_terms("h", "n", tmp_path, 1.8, only=("crossed_supply",))

    install(monkeypatch, "sim.supplies", supply_bounce=lambda *args: {"bounce_mv": 1.0, "bounce_ps": 0.1})
    with pytest.raises(budget.BudgetError, match="crossed_supply"):
        budget.measured_terms("h", "n", tmp_path, 1.8, only=("crossed_supply",))

    install(monkeypatch, "sim.supplies", supply_bounce=lambda *args: {"bounce_mv": 1.0})
    with pytest.raises(budget.BudgetError, match="bounce_ps"):
        budget.measured_terms("h", "n", tmp_path, 1.8, only=("supply_bounce",))

    install(monkeypatch, "sim.supplies", supply_bounce=lambda *args: None)
    with pytest.raises(budget.BudgetError):
        budget.measured_terms("h", "n", tmp_path, 1.8, only=("supply_bounce",))


def test_skew_is_asked_at_the_trained_code(monkeypatch, tmp_path):
    asked = {}

    def receive_skew_at_corner(header, netlist, run_dir, vdd, code=None):
        asked.update(code=code, folder=run_dir)
        return figures()

    install(monkeypatch, "sim.skew", receive_skew_at_corner=receive_skew_at_corner)
    budget.measured_terms("h", "n", tmp_path, 1.8, only=("receive_skew",), skew_code=9)
    assert asked == {"code": 9, "folder": tmp_path / "receive_skew"}
    budget.measured_terms("h", "n", tmp_path, 1.8, only=("receive_skew",))
    assert asked["code"] is None


def test_started_benches_are_taken_and_not_run_again(monkeypatch, tmp_path):
    from concurrent.futures import ThreadPoolExecutor
    calls = []

    def receive_skew_at_corner(header, netlist, run_dir, vdd, code=None):
        calls.append((code, run_dir))
        return figures()

    install(monkeypatch, "sim.skew", receive_skew_at_corner=receive_skew_at_corner)
    install(monkeypatch, "sim.supplies", supply_bounce=lambda *args: {"bounce_mv": 1.0, "bounce_ps": 0.1})
    with ThreadPoolExecutor(max_workers=1) as pool:
        started = budget.start_terms(pool, "h", "n", tmp_path / "early", 1.8, ("receive_skew",), skew_code=9)
        result = budget.measured_terms("h", "n", tmp_path, 1.8, only=("receive_skew", "supply_bounce"),
                                       skew_code=9, started=started)
    assert calls == [(9, tmp_path / "early" / "receive_skew")]
    assert result["bounce_ps"] == 0.1
    assert result["skew_90_rise_ps"] == figures()["skew_90_rise_ps"]


def test_a_started_bench_that_fails_or_was_not_asked_for_fails(monkeypatch, tmp_path):
    from concurrent.futures import ThreadPoolExecutor
    install(monkeypatch, "model.receiver", receive_jitter=lambda *args: {"other": 1.0})
    install(monkeypatch, "sim.supplies", supply_bounce=lambda *args: {"bounce_mv": 1.0, "bounce_ps": 0.1})
    with ThreadPoolExecutor(max_workers=1) as pool:
        started = budget.start_terms(pool, "h", "n", tmp_path, 1.8, ("receive_jitter",))
        with pytest.raises(budget.BudgetError, match="rj_fs"):
            budget.measured_terms("h", "n", tmp_path, 1.8, only=("receive_jitter",), started=started)
        with pytest.raises(budget.BudgetError, match="not asked for"):
            budget.measured_terms("h", "n", tmp_path, 1.8, only=("supply_bounce",), started=started)


def test_a_started_bench_gets_no_second_folder(monkeypatch, tmp_path):
    from concurrent.futures import ThreadPoolExecutor
    install(monkeypatch, "sim.skew", receive_skew_at_corner=lambda *args, **kwargs: figures())
    with ThreadPoolExecutor(max_workers=1) as pool:
        started = budget.start_terms(pool, "h", "n", tmp_path / "early", 1.8, ("receive_skew",), skew_code=3)
        budget.measured_terms("h", "n", tmp_path, 1.8, only=("receive_skew",), skew_code=3, started=started)
    assert (tmp_path / "early" / "receive_skew").is_dir()
    assert not (tmp_path / "receive_skew").exists()


# error-rate estimate across the bit

def sides(late_dj=10.0, early_dj=20.0, late_sigma=1.0, early_sigma=1.0):
    zero = {name: 0.0 for name in budget.TERMS}
    late = dict(zero, crossed=late_dj, random=budget.RANDOM_SIGMA * late_sigma)
    early = dict(zero, crossed=early_dj, random=budget.RANDOM_SIGMA * early_sigma)
    return late, early


def test_bathtub_known_answer_at_seven_sigma():
    late, early = sides()
    rate = budget.bathtub(late, early, [10.0 + 7.034], transition_density=1.0)[0]
    assert rate == pytest.approx(1.0e-12, rel=0.05)


def test_bathtub_takes_the_late_side_at_the_start_and_the_early_side_at_the_end():
    late, early = sides(late_dj=10.0, early_dj=40.0)
    start, end = budget.bathtub(late, early, [20.0, budget.UI_PS - 20.0])
    assert start < 1e-20 and end == 0.5
    start, end = budget.bathtub(early, late, [20.0, budget.UI_PS - 20.0])
    assert start == 0.5 and end < 1e-20


def test_bathtub_period_jitter_widens_the_tail():
    late, early = sides()
    early["period_jitter"] = budget.RANDOM_SIGMA * 2.0
    plain = budget.bathtub(late, sides()[1], [budget.UI_PS - 20.0 - 7.0])[0]
    jittered = budget.bathtub(late, early, [budget.UI_PS - 20.0 - 7.0])[0]
    assert jittered > 1e3 * plain


def test_bathtub_deterministic_part_leaves_the_gaussian_terms_out():
    late, _ = sides(late_dj=10.0, late_sigma=2.0)
    late["period_jitter"] = 3.0
    late["rx_skew"] = -4.0
    worst, sigma = budget.side_jitter(late)
    assert worst == pytest.approx(6.0)
    assert sigma == pytest.approx(math.hypot(14.0, 3.0) / 7.0)


@pytest.mark.parametrize("name", ["random", "crossed"])
def test_bathtub_missing_or_nan_term_fails(name):
    late, early = sides()
    del late[name]
    with pytest.raises(budget.BudgetError):
        budget.bathtub(late, early, [300.0])
    late, early = sides()
    early[name] = float("nan")
    with pytest.raises(budget.BudgetError):
        budget.bathtub(late, early, [300.0])


def test_bathtub_without_random_jitter_or_with_a_bad_position_fails():
    late, early = sides()
    late["random"] = 0.0
    with pytest.raises(budget.BudgetError):
        budget.bathtub(late, early, [300.0])
    late, early = sides()
    early["period_jitter"] = -1.0
    with pytest.raises(budget.BudgetError):
        budget.bathtub(late, early, [300.0])
    with pytest.raises(budget.BudgetError):
        budget.bathtub(*sides(), [float("nan")])

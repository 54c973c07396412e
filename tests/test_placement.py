
import pytest

from model import placement
from sim.spice_run import SimulationError, parse_figures


def dist_log(near=(150.0, 160.0), far=(151.0, 161.0), replica=(150.5, 160.5)):
    return "\n".join([
        "Circuit: dist_residual at 1.8 V",
        f"dist_near_rise_ps = {near[0]}",
        f"dist_near_fall_ps = {near[1]}",
        f"dist_far_rise_ps = {far[0]}",
        f"dist_far_fall_ps = {far[1]}",
        f"dist_replica_rise_ps = {replica[0]}",
        f"dist_replica_fall_ps = {replica[1]}",
    ])


def test_residual_known_answer():
    assert placement.residual(parse_figures(dist_log())) == pytest.approx(0.5)


def test_residual_takes_sign_off_replica():
    # the replica is slower than every tap: the distance is still positive
    figures = parse_figures(dist_log(replica=(154.0, 160.5)))
    assert placement.residual(figures) == pytest.approx(4.0)


@pytest.mark.parametrize("tap", ["near", "far"])
def test_residual_worst_tap_in_either_order(tap):
    slow = {"near": ((150.0, 160.0), (158.0, 161.0)), "far": ((158.0, 161.0), (150.0, 160.0))}[tap]
    figures = parse_figures(dist_log(near=slow[0], far=slow[1], replica=(150.0, 160.0)))
    assert placement.residual(figures) == pytest.approx(8.0)


def test_residual_compares_same_edge():
    # rising and falling delays differ by 10 ps, which is no residual
    figures = parse_figures(dist_log(near=(150.0, 160.0), far=(150.0, 160.0), replica=(150.0, 160.0)))
    assert placement.residual(figures) == pytest.approx(0.0)


@pytest.mark.parametrize("near, far, late, early", [((150.0, 160.0), (150.3, 160.7), 0.7, 0.0),
                                                     ((150.3, 160.7), (150.0, 160.0), 0.0, 0.7),
                                                     ((150.0, 160.5), (150.4, 160.0), 0.4, 0.5)])
def test_tap_spread_sides(near, far, late, early):
    # a nearer tap clocks its bank earlier than the far one, which loads the late side
    spread = placement.tap_spread(parse_figures(dist_log(near=near, far=far, replica=(140.0, 170.0))))
    assert spread == pytest.approx((late, early))


def test_tap_spread_missing_or_negative_fails():
    text = "\n".join(line for line in dist_log().splitlines() if "near_rise" not in line)
    with pytest.raises(SimulationError):
        placement.tap_spread(parse_figures(text))
    with pytest.raises(SimulationError):
        placement.tap_spread(parse_figures(dist_log(near=(-1.0, 160.0))))


def test_residual_missing_figure_fails():
    text = "\n".join(line for line in dist_log().splitlines() if "far_fall" not in line)
    with pytest.raises(SimulationError):
        placement.residual(parse_figures(text))


def test_residual_garbled_figure_fails():
    text = dist_log().replace("dist_replica_rise_ps = 150.5", "dist_replica_rise_ps = nan")
    with pytest.raises(SimulationError):
        placement.residual(parse_figures(text))


def test_residual_negative_delay_fails():
    with pytest.raises(SimulationError):
        placement.residual(parse_figures(dist_log(near=(-150.0, 160.0))))


def pd_log(early, late):
    return "\n".join([
        f"pd_offset_ps = {(early + late) / 2}",
        f"pd_offset_after_early_ps = {early}",
        f"pd_offset_after_late_ps = {late}",
    ])


@pytest.mark.parametrize("early, late, expected", [(-2.4, -2.2, -2.3), (3.0, 5.0, 4.0), (5.0, 3.0, 4.0)])
def test_offset_known_answer_keeps_sign(early, late, expected):
    assert placement.offset(parse_figures(pd_log(early, late))) == pytest.approx(expected)


def test_offset_inconsistent_mean_fails():
    text = pd_log(1.0, 3.0).replace("pd_offset_ps = 2.0", "pd_offset_ps = 4.0")
    with pytest.raises(SimulationError):
        placement.offset(parse_figures(text))


def test_offset_error_line_fails():
    text = "dll_pd_centre_error = the decision did not flip inside +-100 ps"
    with pytest.raises(SimulationError):
        placement.offset(parse_figures(text))


def test_missing_bench_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(placement, "DIST_BENCH", tmp_path / "absent.sp")
    header = tmp_path / "header.spice"
    netlist = tmp_path / "netlist.spice"
    header.write_text("* header\n")
    netlist.write_text("* netlist\n")
    with pytest.raises(SimulationError):
        placement.distribution_residual(header, netlist, tmp_path / "run", 1.8)


def test_loop_verdict_right():
    figures = parse_figures("loop_early_minus2 = 1\nloop_late_plus2 = 1\n")
    assert placement.loop_verdict(figures) == {"loop_early_minus2": 1.0, "loop_late_plus2": 1.0}


def test_loop_verdict_keeps_wrong_decisions_in_both_orders():
    first = placement.loop_verdict(parse_figures("loop_early_minus2 = 0\nloop_late_plus2 = 1\n"))
    second = placement.loop_verdict(parse_figures("loop_early_minus2 = 1\nloop_late_plus2 = 0\n"))
    assert first == {"loop_early_minus2": 0.0, "loop_late_plus2": 1.0}
    assert second == {"loop_early_minus2": 1.0, "loop_late_plus2": 0.0}


@pytest.mark.parametrize("text", ["loop_early_minus2 = 0.5\nloop_late_plus2 = 1\n",
                                  "loop_early_minus2 = 1\n",
                                  "dll_loop_error = a ck180 edge or the early level was not found\n"])
def test_loop_verdict_garbled_or_missing_fails(text):
    with pytest.raises(SimulationError):
        placement.loop_verdict(parse_figures(text))


@pytest.mark.parametrize("held", [1, 30])
def test_loop_held_code_at_the_ends_fails(held, tmp_path):
    with pytest.raises(SimulationError):
        placement.loop_check(tmp_path / "h", tmp_path / "n", tmp_path, 1.8, held)

from pathlib import Path

import numpy as np
import pytest

from model.measure import MeasurementError
from sim import spice_run, supplies
from sim.spice_run import SimulationError

UI = 625e-12
EDGE = 30e-12
STEP = 0.5e-12


def wave(edges, high, start_high=False, stop=8e-9):
    """Rail-to-rail wave with linear edges centred on the given times."""
    points = [(0.0, high if start_high else 0.0)]
    level = points[0][1]
    for when in sorted(edges):
        target = 0.0 if level else high
        points += [(when - EDGE / 2, level), (when + EDGE / 2, target)]
        level = target
    points.append((stop, level))
    time, value = zip(*points)
    fine = np.arange(0.0, stop, STEP)
    return fine, np.interp(fine, time, value)


def strobe_pair(high, first=1.0e-9, cycles=5):
    """Receiver outputs of DQS_t and DQS_c: their rising crossings alternate every UI."""
    edges = [first + k * UI for k in range(2 * cycles)]
    time, t_wave = wave(edges, high)
    _, c_wave = wave(edges, high, start_high=True)
    return time, t_wave, c_wave


def data(offsets, high, first=1.0e-9, start_high=False):
    """DQ receiver output: edges on UI boundaries 2, 3, 5, 7 moved by the given offsets (s)."""
    slots = (2, 3, 5, 7)
    edges = [first + slot * UI + offset for slot, offset in zip(slots, offsets)]
    return wave(edges, high, start_high)[1]


def receiver_pair(offsets, high, lag=0.0):
    """out and outb of the DQ receiver, outb's edges lag behind out's."""
    return data(offsets, high), data([offset + lag for offset in offsets], high, start_high=True)


# substitute

def test_substitute_replaces_the_one_line():
    text = "a\n  .param x=1\nb"
    assert supplies.substitute(text, ".param x=1", ".param x=2") == "a\n.param x=2\nb"


@pytest.mark.parametrize("text", ["a\nb", ".param x=1\n.param x=1"])
def test_substitute_needs_exactly_one_line(text):
    with pytest.raises(SimulationError):
        supplies.substitute(text, ".param x=1", ".param x=2")


def test_bench_lines_that_the_code_rewrites_are_there():
    text = supplies.CROSSED_BENCH.read_text()
    supplies.substitute(text, supplies.CROSSED_LEVELS, "*")
    supplies.substitute(text, supplies.STROBE_REFERENCE, "*")


# crossings and skews

def test_crossings_in_time_order_with_direction():
    time, value = wave([1e-9, 2e-9, 3e-9], 1.8)
    edges = supplies.crossings(time, value, 0.9)
    assert [direction for _, direction in edges] == ["rise", "fall", "rise"]
    assert [when for when, _ in edges] == pytest.approx([1e-9, 2e-9, 3e-9], abs=0.1e-12)


def test_skews_have_the_sign_of_a_late_data_edge():
    time, t_wave, c_wave = strobe_pair(1.8)
    dq = data([10e-12, -20e-12, 4e-12, 0.0], 1.8)
    skews = supplies.edge_skews(time, dq, 0.9, (t_wave, c_wave), 0.9)
    assert [direction for direction, _ in skews] == ["rise", "fall", "rise", "fall"]
    assert [value for _, value in skews] == pytest.approx([10.0, -20.0, 4.0, 0.0], abs=0.1)


def test_skews_use_the_receivers_level():
    # at 1.71 V a level of 0.9 V would move every crossing of a 30 ps edge by about 0.8 ps
    time, t_wave, c_wave = strobe_pair(1.71)
    dq = data([8e-12, 8e-12, 8e-12, 8e-12], 1.71)
    skews = supplies.edge_skews(time, dq, 1.71 / 2, (t_wave, c_wave), 1.71 / 2)
    assert [value for _, value in skews] == pytest.approx([8.0] * 4, abs=0.1)


def test_skews_of_a_differential_pair_at_its_crossing():
    time, t_wave, c_wave = strobe_pair(1.8)
    out, outb = receiver_pair([0.0, 0.0, 0.0, 0.0], 1.8, lag=12e-12)
    skews = supplies.edge_skews(time, out - outb, 0.0, (t_wave, c_wave), 0.9)
    assert [value for _, value in skews] == pytest.approx([6.0] * 4, abs=0.1)


@pytest.mark.parametrize("level, expected", [(0.855, 87.0), (0.945, -3.0)])
def test_vref_offset_at_the_data_edges(level, expected):
    time, _, _ = strobe_pair(1.71)
    out, outb = receiver_pair([0.0, 0.0, 0.0, 0.0], 1.71)
    vref = np.full_like(time, 0.942)
    # a glitch away from every data edge is not read
    vref[(time > 1.1e-9) & (time < 1.2e-9)] = 1.5
    assert supplies.vref_offset_mv(time, vref, out - outb, level) == pytest.approx(expected, abs=0.01)


def test_vref_offset_needs_a_finite_wave_and_an_edge():
    time, _, _ = strobe_pair(1.71)
    out, outb = receiver_pair([0.0, 0.0, 0.0, 0.0], 1.71)
    vref = np.full_like(time, 0.942)
    with pytest.raises(MeasurementError):
        supplies.vref_offset_mv(time, vref, np.ones_like(time), 0.855)
    vref[100] = np.nan
    with pytest.raises(MeasurementError):
        supplies.vref_offset_mv(time, vref, out - outb, 0.855)
    with pytest.raises(MeasurementError):
        supplies.vref_offset_mv(time, vref[:-1], out - outb, 0.855)


def test_skews_need_a_strobe():
    time, t_wave, _ = strobe_pair(1.8)
    flat = np.zeros_like(time)
    with pytest.raises(MeasurementError):
        supplies.edge_skews(time, data([0, 0, 0, 0], 1.8), 0.9, (flat, flat), 0.9)


def test_skews_need_a_data_edge():
    time, t_wave, c_wave = strobe_pair(1.8)
    with pytest.raises(MeasurementError):
        supplies.edge_skews(time, np.zeros_like(time), 0.9, (t_wave, c_wave), 0.9)


def test_skews_refuse_an_edge_far_from_every_strobe_crossing():
    time, t_wave, c_wave = strobe_pair(1.8)
    with pytest.raises(MeasurementError):
        supplies.edge_skews(time, data([100e-12, 0, 0, 0], 1.8), 0.9, (t_wave, c_wave), 0.9, limit=50e-12)


# shifts and the worst

def test_shifts_subtract_the_reference_run():
    reference = [("rise", -3.0), ("fall", -2.0)]
    moved = [("rise", -2.5), ("fall", 19.0)]
    assert supplies.edge_shifts(reference, moved) == [("rise", 0.5), ("fall", 21.0)]


def test_shifts_need_the_same_edges():
    with pytest.raises(MeasurementError):
        supplies.edge_shifts([("rise", 0.0), ("fall", 0.0)], [("rise", 0.0)])
    with pytest.raises(MeasurementError):
        supplies.edge_shifts([("rise", 0.0)], [("fall", 0.0)])
    with pytest.raises(MeasurementError):
        supplies.edge_shifts([], [])


@pytest.mark.parametrize("order", [0, 1])
def test_latest_picks_the_late_edge_in_either_order(order):
    high = [("rise", 0.4), ("fall", -50.0), ("rise", 0.6), ("fall", -48.0)]
    low = [("rise", -0.5), ("fall", 12.0), ("rise", -0.9), ("fall", 21.0)]
    if order:
        high, low = list(reversed(high)), list(reversed(low))
        cases = {"txlow": low, "txhigh": high}
    else:
        cases = {"txhigh": high, "txlow": low}
    figures = supplies.latest(cases)
    assert figures["crossed_ps"] == pytest.approx(21.0)
    assert figures["crossed_early_ps"] == pytest.approx(-50.0)
    assert figures["fall_txhigh_ps"] == pytest.approx(-48.0)
    assert figures["rise_txhigh_ps"] == pytest.approx(0.6)
    assert figures["rise_txlow_ps"] == pytest.approx(-0.5)


def test_latest_needs_both_directions():
    with pytest.raises(MeasurementError):
        supplies.latest({"txhigh": [("rise", 1.0)]})
    with pytest.raises(MeasurementError):
        supplies.latest({})


def test_crossed_cases_cross_the_nominal_supply():
    cases = supplies.crossed_cases(1.71)
    assert cases["nominal"] == (1.71, 1.71)
    assert cases["txhigh"] == pytest.approx((1.89, 1.71))
    assert cases["txlow"] == pytest.approx((1.71, 1.89))
    with pytest.raises(ValueError):
        supplies.crossed_cases(float("nan"))


# bounce

def rail(level, dip, peak, start=1e-9):
    time = np.arange(0.0, 4e-9, 1e-12)
    value = np.full_like(time, level)
    value[(time > 2.0e-9) & (time < 2.1e-9)] += dip
    value[(time > 3.0e-9) & (time < 3.1e-9)] += peak
    return time, value


@pytest.mark.parametrize("dip, peak, expected", [(-0.05, 0.03, 50.0), (-0.03, 0.05, 50.0)])
def test_rail_bounce_is_the_largest_departure_either_way(dip, peak, expected):
    time, value = rail(1.8, dip, peak)
    assert supplies.rail_bounce_mv(time, value, 1e-9) == pytest.approx(expected, abs=1e-6)


def test_rail_bounce_reads_from_the_settled_level():
    # an ir drop present before the start is not bounce
    time, value = rail(1.78, -0.02, 0.0)
    assert supplies.rail_bounce_mv(time, value, 1e-9) == pytest.approx(20.0, abs=1e-6)


def test_rail_bounce_refuses_bad_waveforms():
    time, value = rail(1.8, -0.05, 0.0)
    with pytest.raises(MeasurementError):
        supplies.rail_bounce_mv(time, value, 0.0)
    broken = value.copy()
    broken[10] = np.nan
    with pytest.raises(MeasurementError):
        supplies.rail_bounce_mv(time, broken, 1e-9)
    with pytest.raises(MeasurementError):
        supplies.rail_bounce_mv(time[::-1], value, 1e-9)


def test_push_is_late_positive_for_each_edge():
    edges = [1e-9, 2.25e-9, 3.5e-9, 4.75e-9]
    time, quiet = wave(edges, 1.8)
    _, victim = wave([edges[0] + 7e-12, edges[1] - 2e-12, edges[2] + 5e-12, edges[3] + 3e-12], 1.8)
    pushes = supplies.edge_push(time, victim, quiet, 0.9)
    assert [direction for direction, _ in pushes] == ["rise", "fall", "rise", "fall"]
    assert [value for _, value in pushes] == pytest.approx([7.0, -2.0, 5.0, 3.0], abs=0.1)


def test_push_needs_matching_edges():
    time, quiet = wave([1e-9, 2e-9], 1.8)
    _, one_edge = wave([1e-9], 1.8)
    _, inverted = wave([1e-9, 2e-9], 1.8, start_high=True)
    _, far = wave([1.5e-9, 2e-9], 1.8)
    for victim in (one_edge, inverted, far):
        with pytest.raises(MeasurementError):
            supplies.edge_push(time, victim, quiet, 0.9)


# whole benches with ngspice replaced

def fake_ngspice(files, output):
    def run(deck, run_dir, log_name=None):
        for name, text in files.items():
            (Path(run_dir) / name).write_text(text)
        return output
    return run


def wrdata(columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    return " ".join(names) + "\n" + "\n".join(" ".join(f"{x:.9e}" for x in row) for row in rows) + "\n"


def crossed_files(fall_shift, lag_shift=0.0, vref=None):
    """Waves of the three runs: falling out edges moved by fall_shift, and outb's falling edges
    (under rising DQ) lagging by lag_shift more in the crossed runs."""
    files = {}
    for case, vrx, sign in (("nominal", 1.71, 0.0), ("txhigh", 1.71, 1.0), ("txlow", 1.89, -1.0)):
        time, t_wave, c_wave = strobe_pair(vrx)
        shift = sign * fall_shift
        out = data([-3e-12, -3e-12 + shift, -3e-12, -3e-12 + shift], vrx)
        outb = data([-3e-12 + 2e-12 + sign * lag_shift, -3e-12 + shift + 2e-12, -3e-12 + 2e-12 + sign * lag_shift,
                     -3e-12 + shift + 2e-12], vrx, start_high=True)
        level = vrx / 2 if vref is None else vref[case]
        files[f"crossed_{case}.txt"] = wrdata({"time": time, "v(dq_o)": out, "v(dq_ob)": outb, "v(ck0)": t_wave,
                                               "v(ck180)": c_wave, "v(vref)": np.full_like(time, level)})
    return files


def test_crossed_supply_known_answer(tmp_path, monkeypatch):
    monkeypatch.setattr(spice_run, "run_ngspice", fake_ngspice(crossed_files(12e-12), "crossed_done = 1\n"))
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    figures = supplies.crossed_supply(header, header, tmp_path, 1.71)
    assert figures["crossed_ps"] == pytest.approx(12.0, abs=0.2)
    assert figures["fall_txhigh_ps"] == pytest.approx(12.0, abs=0.2)
    assert figures["fall_txlow_ps"] == pytest.approx(-12.0, abs=0.2)
    assert figures["crossed_early_ps"] == pytest.approx(-12.0, abs=0.2)
    deck = (tmp_path / "crossed_strobe" / "crossed_supply.sp").read_text()
    assert ".csparam vhigh=1.89 vlow=1.71" in deck


def test_crossed_supply_scores_rising_dq_at_the_out_outb_crossing(tmp_path, monkeypatch):
    # out does not move and outb's edge moves 16 ps, so the crossing moves 8 ps
    vref = {"nominal": 0.855, "txhigh": 0.942, "txlow": 0.948}
    monkeypatch.setattr(spice_run, "run_ngspice", fake_ngspice(crossed_files(0.0, 16e-12, vref),
                                                               "crossed_done = 1\n"))
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    figures = supplies.crossed_supply(header, header, tmp_path, 1.71)
    assert figures["rise_txhigh_ps"] == pytest.approx(8.0, abs=0.2)
    assert figures["rise_txlow_ps"] == pytest.approx(-8.0, abs=0.2)
    assert figures["crossed_ps"] == pytest.approx(8.0, abs=0.2)
    assert figures["crossed_early_ps"] == pytest.approx(-8.0, abs=0.2)
    assert figures["vref_nominal_mv"] == pytest.approx(0.0, abs=0.01)
    assert figures["vref_txhigh_mv"] == pytest.approx(87.0, abs=0.01)
    assert figures["vref_txlow_mv"] == pytest.approx(3.0, abs=0.01)


def test_crossed_supply_rails_reference_rewrites_vref(tmp_path, monkeypatch):
    monkeypatch.setattr(spice_run, "run_ngspice", fake_ngspice(crossed_files(5e-12), "crossed_done = 1\n"))
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    supplies.crossed_supply(header, header, tmp_path, 1.71, reference="rails")
    deck = (tmp_path / "crossed_rails" / "crossed_supply.sp").read_text()
    assert supplies.RAILS_REFERENCE in deck and supplies.STROBE_REFERENCE not in deck
    with pytest.raises(ValueError):
        supplies.crossed_supply(header, header, tmp_path, 1.71, reference="vdd")


def test_crossed_supply_fails_without_its_results(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    files = crossed_files(0.0)
    monkeypatch.setattr(spice_run, "run_ngspice", fake_ngspice(files, "no figures\n"))
    with pytest.raises(SimulationError):
        supplies.crossed_supply(header, header, tmp_path, 1.71)
    del files["crossed_txlow.txt"]
    monkeypatch.setattr(spice_run, "run_ngspice", fake_ngspice(files, "crossed_done = 1\n"))
    (tmp_path / "crossed_strobe" / "crossed_txlow.txt").unlink()
    with pytest.raises(MeasurementError):
        supplies.crossed_supply(header, header, tmp_path, 1.71)


def test_crossed_supply_fails_on_a_garbled_waveform(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    files = crossed_files(0.0)
    files["crossed_txhigh.txt"] = files["crossed_txhigh.txt"][:2000] + "garbled\n"
    monkeypatch.setattr(spice_run, "run_ngspice", fake_ngspice(files, "crossed_done = 1\n"))
    with pytest.raises(MeasurementError):
        supplies.crossed_supply(header, header, tmp_path, 1.71)


def test_crossed_supply_fails_without_outb(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    files = crossed_files(0.0)
    time, t_wave, c_wave = strobe_pair(1.71)
    files["crossed_txlow.txt"] = wrdata({"time": time, "v(dq_o)": data([0.0] * 4, 1.89), "v(ck0)": t_wave,
                                         "v(ck180)": c_wave, "v(vref)": np.full_like(time, 0.945)})
    monkeypatch.setattr(spice_run, "run_ngspice", fake_ngspice(files, "crossed_done = 1\n"))
    with pytest.raises(MeasurementError):
        supplies.crossed_supply(header, header, tmp_path, 1.71)


def test_crossed_supply_fails_on_a_missing_edge(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    files = crossed_files(0.0)
    time, t_wave, c_wave = strobe_pair(1.71)
    short = wave([1e-9 + 2 * UI, 1e-9 + 3 * UI], 1.71)[1]
    files["crossed_nominal.txt"] = wrdata({"time": time, "v(dq_o)": short, "v(dq_ob)": 1.71 - short,
                                           "v(ck0)": t_wave, "v(ck180)": c_wave,
                                           "v(vref)": np.full_like(time, 0.855)})
    monkeypatch.setattr(spice_run, "run_ngspice", fake_ngspice(files, "crossed_done = 1\n"))
    with pytest.raises(MeasurementError):
        supplies.crossed_supply(header, header, tmp_path, 1.71)


def bounce_file(push):
    edges = [2.0e-9, 3.25e-9, 4.5e-9, 5.75e-9]
    time, quiet = wave(edges, 1.8)
    _, victim = wave([when + push for when in edges], 1.8)
    supply = np.full_like(time, 1.799)
    supply[(time > 2.0e-9) & (time < 2.05e-9)] -= 0.08
    ground = np.full_like(time, 0.001)
    ground[(time > 3.3e-9) & (time < 3.35e-9)] += 0.06
    return {"bounce_wave.txt": wrdata({"time": time, "v(vdd_tx)": supply, "v(vss_tx)": ground,
                                       "v(far_dq4)": victim, "v(far_q4)": quiet})}


def test_supply_bounce_known_answer(tmp_path, monkeypatch):
    monkeypatch.setattr(spice_run, "run_ngspice", fake_ngspice(bounce_file(6e-12), "bounce_done = 1\n"))
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    figures = supplies.supply_bounce(header, header, tmp_path, 1.8)
    assert figures["bounce_mv"] == pytest.approx(80.0, abs=0.5)
    assert figures["supply_bounce_mv"] == pytest.approx(80.0, abs=0.5)
    assert figures["ground_bounce_mv"] == pytest.approx(60.0, abs=0.5)
    assert figures["bounce_ps"] == pytest.approx(6.0, abs=0.1)


def test_supply_bounce_fails_without_its_results(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    monkeypatch.setattr(spice_run, "run_ngspice", fake_ngspice({}, "bounce_done = 1\n"))
    with pytest.raises(MeasurementError):
        supplies.supply_bounce(header, header, tmp_path, 1.8)
    monkeypatch.setattr(spice_run, "run_ngspice", fake_ngspice(bounce_file(0.0), "\n"))
    with pytest.raises(SimulationError):
        supplies.supply_bounce(header, header, tmp_path, 1.8)


def test_missing_bench_fails(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    monkeypatch.setattr(supplies, "BOUNCE_BENCH", tmp_path / "absent.sp")
    with pytest.raises(SimulationError):
        supplies.supply_bounce(header, header, tmp_path, 1.8)

import re

import numpy as np
import pytest

from model import transmit_start as start
from model.measure import MeasurementError
from sim import slice as lane

VDD = 1.8
STEP = 5e-12
SINCE = 1.25e-9
UNTIL = 12e-9


def flat(stop=16e-9):
    time = np.arange(0.0, stop, STEP)
    return time, np.zeros_like(time), np.full_like(time, VDD)


def bump(time, wave, at, level, width=0.5e-9):
    """wave set to level for width from at."""
    wave = wave.copy()
    wave[(time >= at) & (time < at + width)] = level
    return wave


def test_a_parked_strobe_keeps_its_whole_swing():
    time, true, complement = flat()
    assert start.parked_margin(time, true, complement, SINCE, UNTIL) == pytest.approx(VDD)


@pytest.mark.parametrize("first, second", [((3e-9, 1.0), (8e-9, 0.5)), ((3e-9, 0.5), (8e-9, 1.0))])
def test_the_least_margin_is_taken_in_either_order(first, second):
    time, true, complement = flat()
    complement = bump(time, complement, first[0], first[1])
    complement = bump(time, complement, second[0], second[1])
    assert start.parked_margin(time, true, complement, SINCE, UNTIL) == pytest.approx(0.5)


@pytest.mark.parametrize("dip, rise, expected", [(1.2, 0.3, 1.2), (1.5, 0.9, 0.9)])
def test_a_rising_true_leg_counts_as_much_as_a_falling_complement(dip, rise, expected):
    time, true, complement = flat()
    complement = bump(time, complement, 3e-9, dip)
    true = bump(time, true, 8e-9, rise)
    assert start.parked_margin(time, true, complement, SINCE, UNTIL) == pytest.approx(min(dip, VDD - rise))
    assert start.parked_margin(time, true, complement, SINCE, UNTIL) == pytest.approx(expected)


def test_the_start_before_the_first_clock_edge_is_not_counted():
    time, true, complement = flat()
    complement = bump(time, complement, 0.0, 1.0, SINCE - STEP)
    assert start.parked_margin(time, true, complement, SINCE, UNTIL) == pytest.approx(VDD)
    assert start.parked_margin(time, true, complement, 0.0, UNTIL) == pytest.approx(1.0)


def test_a_toggling_strobe_after_the_limit_is_not_counted():
    time, true, complement = flat()
    burst = time >= UNTIL + STEP
    true[burst], complement[burst] = VDD, 0.0
    assert start.parked_margin(time, true, complement, SINCE, UNTIL) == pytest.approx(VDD)
    assert start.parked_margin(time, true, complement, SINCE, time[-1]) == pytest.approx(-VDD)


def test_the_old_lead_in_glitch_is_caught():
    # DQS_c low from 6.1 to 9.3 ns while DQS_t is parked low, as before the park
    time, true, complement = flat()
    complement = bump(time, complement, 6.1e-9, 0.0, 3.2e-9)
    assert start.parked_margin(time, true, complement, SINCE, UNTIL) == pytest.approx(0.0)


@pytest.mark.parametrize("garble", ["short", "nan", "order", "late_start", "early_end", "empty", "no_span"])
def test_garbled_strobe_waves_fail(garble):
    time, true, complement = flat()
    if garble == "short":
        true = true[:-1]
    elif garble == "nan":
        complement[100] = np.nan
    elif garble == "order":
        time[200], time[201] = time[201], time[200]
    elif garble == "late_start":
        time = time + SINCE + STEP
    elif garble == "early_end":
        time, true, complement = time[time < 10e-9], true[time < 10e-9], complement[time < 10e-9]
    elif garble == "empty":
        time, true, complement = time[:0], true[:0], complement[:0]
    else:
        with pytest.raises(MeasurementError):
            start.parked_margin(time, true, complement, UNTIL, SINCE)
        return
    with pytest.raises(MeasurementError):
        start.parked_margin(time, true, complement, SINCE, UNTIL)


def write_strobe(folder, time, true, complement):
    np.savetxt(folder / lane.START_FILE, np.column_stack([time, true, complement]),
               header="time v(dqs_t_far) v(dqs_c_far)", comments="")


def test_the_lane_reads_the_park_from_the_part_s_own_run(tmp_path):
    time, true, complement = flat(20e-9)
    complement = bump(time, complement, 6e-9, 1.1)
    write_strobe(tmp_path, time, true, complement)
    assert lane.strobe_parked(lane.Timeline(part=0), tmp_path, VDD) == pytest.approx(1.1)


def test_the_lane_stops_on_a_strobe_that_leaves_its_park_before_the_gate(tmp_path):
    part = lane.Timeline(part=0)
    [(opens, _)] = part.gates()
    time, true, complement = flat(20e-9)
    write_strobe(tmp_path, time, true, bump(time, complement, opens - 1e-9, 0.8))
    with pytest.raises(MeasurementError, match="parked"):
        lane.strobe_parked(part, tmp_path, VDD)
    # the same dip once the gate is open is the burst's own business
    write_strobe(tmp_path, time, true, bump(time, complement, opens + 1e-10, 0.8))
    assert lane.strobe_parked(part, tmp_path, VDD) == pytest.approx(VDD)


def test_the_lane_fails_without_the_strobe_columns(tmp_path):
    with pytest.raises(MeasurementError, match="missing"):
        lane.strobe_parked(lane.Timeline(part=0), tmp_path, VDD)
    time, true, complement = flat(20e-9)
    np.savetxt(tmp_path / lane.START_FILE, np.column_stack([time, true]), header="time v(dqs_t_far)",
               comments="")
    with pytest.raises(MeasurementError, match="no column"):
        lane.strobe_parked(lane.Timeline(part=0), tmp_path, VDD)


def test_the_strobe_drivers_take_over_between_the_parked_load_and_the_preamble_s():
    for part in (None, 0, 1):
        timeline = lane.Timeline(part=part)
        on = timeline.strobe_on()
        assert timeline.rise(4) + lane.T / 2 < on < timeline.rise(8) - lane.T / 2
        assert on < min(opens for opens, _ in timeline.gates())
        first = timeline.bursts[0][1]
        assert on < timeline.word_change(first)


def test_the_stimulus_turns_the_strobe_drivers_on_and_lets_the_park_go_once(tmp_path):
    path = tmp_path / "stimulus.spice"
    timeline = lane.Timeline(part=0)
    lane.write_stimulus(path, (14, 9), timeline)
    text = path.read_text()
    on = timeline.strobe_on() * 1e12
    oe = re.search(r"(?m)^vdqs_oe dqs_oe_src 0 pwl\((.*)\)$", text).group(1).split()
    park = re.search(r"(?m)^vdqs_park dqs_park_src 0 pwl\((.*)\)$", text).group(1).split()
    assert oe == ["0.00000p", "0", f"{on:.5f}p", "0", f"{on + lane.EDGE * 1e12:.5f}p", "{1*vtx}"]
    assert park == ["0.00000p", "{1*vtx}", f"{on:.5f}p", "{1*vtx}", f"{on + lane.EDGE * 1e12:.5f}p", "0"]


def test_the_bench_parks_both_strobe_legs_and_gates_only_the_strobe_drivers():
    text = lane.LANE_BENCH.read_text()
    instances = {line.split()[0]: line.split() for line in text.splitlines() if line.startswith("xtx_")}
    # lane_tx ports: ck ckb clk en de0..de3 do0..do3 oe pad vdd vss
    assert instances["xtx_t"][13] == "dqs_oe" and instances["xtx_c"][13] == "dqs_oe"
    assert instances["xtx_dq"][13] == "vdd_mem_dq"
    switches = {line.split()[0]: line.split()[1:] for line in text.splitlines() if line.startswith("spark_")}
    assert switches == {"spark_t": ["dqs_t_near", "0", "dqs_park_src", "0", "park_sw"],
                        "spark_c": ["dqs_c_near", "vdd_mem_dqs", "dqs_park_src", "0", "park_sw"]}
    assert re.search(r"(?m)^\.model park_sw sw .*\bron=48\b", text)

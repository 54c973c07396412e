import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))

import conditions  # noqa: E402
import slice as lane  # noqa: E402

LAG = 17 * lane.GRID


@pytest.fixture(scope="module")
def stimulus(tmp_path_factory):
    timeline = lane.Timeline(aggressor_lag=LAG)
    path = tmp_path_factory.mktemp("stimulus") / "lane_stimulus.spice"
    lane.write_stimulus(path, (14, 14), timeline)
    sources = {}
    for line in path.read_text().splitlines():
        match = re.match(r"v(\S+) \S+ 0 pwl\((.*)\)$", line)
        if match:
            fields = match.group(2).split()
            times = [float(word[:-1]) * 1e-12 for word in fields[0::2]]
            levels = [0 if word == "0" else 1 for word in fields[1::2]]
            sources[match.group(1)] = (np.array(times), np.array(levels))
    return timeline, sources


def rising_starts(wave):
    times, levels = wave
    return np.array([times[n] for n in range(1, len(times)) if levels[n - 1] == 0 and levels[n] == 1
                     and times[n] - times[n - 1] > lane.GRID])


def test_strobe_chains_share_one_clock(stimulus):
    _, sources = stimulus
    assert np.array_equal(sources["t_ck"][0], sources["c_ck"][0])
    assert np.array_equal(sources["t_ck"][0], sources["t_ckb"][0])
    assert np.array_equal(1 - sources["t_ck"][1], sources["t_ckb"][1])


def test_dq_clock_is_the_same_clock_plus_the_step(stimulus):
    timeline, sources = stimulus
    strobe = rising_starts(sources["t_ck"])
    data = rising_starts(sources["dq_ck"])
    assert strobe.size == data.size
    stretched = timeline.rise(timeline.stretch_edge) - lane.T / 2
    before = strobe < stretched
    assert np.allclose(data[before], strobe[before], atol=1e-16)
    assert np.allclose(data[~before] - strobe[~before], lane.STEP, atol=1e-16)
    assert lane.STEP == pytest.approx(3 * lane.UI / 8)


def test_step_lies_between_the_bursts(stimulus):
    timeline, _ = stimulus
    step_at = timeline.rise(timeline.stretch_edge)
    first, second = timeline.aggressor_windows()
    assert first[1] < step_at - lane.T / 2 < step_at < second[0]
    starts, bits = timeline.data_bits()
    assert bits.size == 2 * lane.DATA_BITS
    assert not np.any((starts > first[1]) & (starts < second[0]))


def test_clock_carries_duty_cycle_error_and_seeded_jitter():
    timeline = lane.Timeline()
    edges = timeline.clock_edges(stretched=False)
    rises = np.array([t for t, level in edges if level == 1])
    falls = np.array([t for t, level in edges if level == 0])
    high = falls - rises
    assert np.mean(high) - lane.T / 2 == pytest.approx(conditions.CK800_DUTY_ERROR, abs=0.3e-12)
    nominal = np.array([timeline.rise(k) for k in range(1, rises.size + 1)])
    spread = np.std(rises - nominal)
    assert 0.8 * conditions.CK800_JITTER_RMS < spread < 1.2 * conditions.CK800_JITTER_RMS
    again = lane.Timeline().clock_edges(stretched=False)
    assert again == edges


def test_other_sources_sit_on_the_grid(stimulus):
    _, sources = stimulus
    for name, (times, _) in sources.items():
        if name.endswith(("_ck", "_ckb")) or name.startswith("agg"):
            continue
        units = times / lane.GRID
        assert np.allclose(units, np.round(units), atol=1e-6), name


def test_aggressors_switch_on_dq_edges_inside_the_bursts(stimulus):
    timeline, sources = stimulus
    edges = np.array([t for t, _ in timeline.clock_edges(stretched=True)])
    windows = timeline.aggressor_windows()
    for name in ("agg1", "agg3"):
        times, levels = sources[name]
        starts = times[1::2]
        assert starts.size > 50
        offsets = starts - timeline.aggressor_lag
        assert np.min(np.abs(offsets[:, None] - edges[None, :]), axis=1).max() < 1e-16
        inside = np.array([any(opens <= t < shuts + lane.T for opens, shuts in windows) for t in offsets])
        assert inside.all()

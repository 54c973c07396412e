import re

import pytest

from sim import slice as lane
from sim.spice_run import SimulationError


def test_no_vtx_leaves_the_bench_as_it_is(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_VTX", raising=False)
    assert lane.transmit_supply() is None
    assert lane.lane_bench(tmp_path, None) == lane.LANE_BENCH


@pytest.mark.parametrize("text, value", [("1.89", 1.89), ("1.8", 1.8), (" 1.71 ", 1.71)])
def test_vtx_is_read_from_the_run(monkeypatch, text, value):
    monkeypatch.setenv("SIGNOFF_VTX", text)
    assert lane.transmit_supply() == value


@pytest.mark.parametrize("text", ["high", "1.89V", "18", "0.189", "nan"])
def test_a_garbled_or_absurd_vtx_fails(monkeypatch, text):
    monkeypatch.setenv("SIGNOFF_VTX", text)
    with pytest.raises(SimulationError):
        lane.transmit_supply()


def test_the_bench_default_is_replaced_by_the_given_vtx(tmp_path):
    path = lane.lane_bench(tmp_path, 1.89)
    text = path.read_text()
    assert re.findall(r"(?m)^\.param vtx=(\S+)$", text) == ["1.89"]
    assert "vdd_mem_dq vdd_mem_dq 0 {vtx}" in text and "vdd_mem_dqs vdd_mem_dqs 0 {vtx}" in text
    assert text.splitlines()[0] == lane.LANE_BENCH.read_text().splitlines()[0]
    assert lane.forced_nodes(text) == lane.forced_nodes(lane.LANE_BENCH.read_text())


def test_the_lane_bench_defaults_vtx_to_vdd():
    text = lane.LANE_BENCH.read_text()
    assert re.findall(r"(?m)^\.param vtx=(\S+)$", text) == ["{vdd}"]
    assert not re.search(r"(?m)^vdd_mem_dqs? \S+ 0 \{vdd\}", text)


def test_memory_die_sources_swing_to_vtx_and_this_die_s_to_vdd(tmp_path):
    path = tmp_path / "stimulus.spice"
    lane.write_stimulus(path, (14, 9), lane.Timeline(aggressor_lag=4e-10))
    rails = {}
    for line in path.read_text().splitlines():
        match = re.match(r"v(\S+) \S+ 0 (.*)$", line)
        if match:
            rails[match.group(1)] = set(re.findall(r"\{[\d.]+\*(\w+)\}|\{(\w+)\}", match.group(2)))
    def rail(name):
        found = {word for pair in rails[name] for word in pair if word}
        assert len(found) == 1, (name, found)
        return found.pop()
    for chain in ("dq", "t", "c"):
        for net in ("ck", "ckb", "clk", "en"):
            assert rail(f"{chain}_{net}") == "vtx"
    assert rail("dq_de0") == "vtx" and rail("t_de") == "vtx" and rail("c_do") == "vtx"
    # the model reads the aggressors back as shares of vdd
    assert rail("agg1") == "vdd" and rail("agg3") == "vdd"
    assert rail("gate") == "vdd" and rail("code1_1") == "vdd" and rail("code2_0") == "vdd"

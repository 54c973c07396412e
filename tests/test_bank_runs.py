from pathlib import Path

import pytest

from sim import bank_runs, bank_supply, bank_temperature, crossed, replica_lag, spice_run
from sim.spice_run import SimulationError

ROOT = Path(__file__).resolve().parents[1]
INSTANT = ROOT / "benches" / "sampler_instant.sp"

LIMITS = """
[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss"
process = "ss"
vdd = 1.71
temp = 105
res = "high"
cap = "high"

[[corner]]
name = "odd"
process = "ff"
vdd = 1.89
temp = -40
res = "low"
cap = "high"

[[spec]]
name = "bank_instant"
figure = "instant.edge_worst_ps"
max = 10
"""


@pytest.fixture
def limits(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text(LIMITS)
    return path


def test_corner_keeps_the_locked_supply_and_passives(limits):
    cold = bank_runs.corner("tt", -40, "tt_cold", path=limits)
    assert (cold.process, cold.vdd, cold.temp, cold.passives) == ("tt", 1.8, -40, "nom")
    slow = bank_runs.corner("ss", path=limits)
    assert (slow.vdd, slow.temp, slow.passives) == (1.71, 105, "high")


def test_corner_with_split_passives_or_unknown_name_fails(limits):
    with pytest.raises(SimulationError, match="res low and cap high"):
        bank_runs.corner("odd", path=limits)
    with pytest.raises(SimulationError, match="no corner fs"):
        bank_runs.corner("fs", path=limits)


def test_limit_comes_from_the_locked_row(limits):
    assert bank_runs.spec_limit("bank_instant", path=limits) == ("instant.edge_worst_ps", 10.0)
    with pytest.raises(SimulationError, match="no spec bank_skew"):
        bank_runs.spec_limit("bank_skew", path=limits)


def test_instant_check_is_on_the_worst_edge():
    bench = bank_runs.instant_bench()
    figures = {"edge_worst_ps": 10.4, "instant_worst_ps": 9.0}
    assert not all(check(figures) for check in bench.checks)
    figures = {"edge_worst_ps": 9.6, "instant_worst_ps": 12.0}
    assert all(check(figures) for check in bench.checks)


def body():
    return spice_run.deck_body(INSTANT)


def test_wired_deck_feeds_the_bank_through_the_wiring():
    text = bank_supply.wired_deck(body(), 23.45, 21.93)
    assert "rwire_vdd vdd vdd_bank 23.45\n" in text
    assert "rwire_vss vss_bank vss 21.93\n" in text
    bank = [line for line in text.splitlines() if line.startswith("xbank ")]
    assert len(bank) == 1 and bank[0].endswith(" vdd_bank vss_bank sampler_bank")
    # the distribution and the loads stay on the ideal rails
    assert all(" vdd_bank" not in line and " vss_bank" not in line
               for line in text.splitlines() if line.startswith(("xdist", "xl")))
    assert "let drop_now = vecmax(v(vdd) - v(vdd_bank))" in text
    assert "let drop_now = vecmax(v(vss_bank) - v(vss))" in text
    assert text.index("echo supply_drop_vdd_mv") < text.index("\nquit")
    assert text.count("\n") == body().count("\n") + 3 + 3 + 12 + 6


def test_wired_deck_needs_every_anchor():
    with pytest.raises(SimulationError, match="bank's instance"):
        bank_supply.wired_deck(body().replace(" vdd vss sampler_bank", " vcc vss sampler_bank"), 1, 1)
    with pytest.raises(SimulationError, match="transient"):
        bank_supply.wired_deck(body().replace("tran 1p 9.2n 0 1p", "tran 1p 9n 0 1p"), 1, 1)
    with pytest.raises(SimulationError, match="negative"):
        bank_supply.wired_deck(body(), -1, 1)


def test_lumped_takes_the_largest_group_in_either_order():
    assert bank_supply.lumped({"samplers": (21.4, 0, 0), "phase buffers": (20.6, 0, 0)}) == (21.4, "samplers")
    assert bank_supply.lumped({"samplers": (20.6, 0, 0), "phase buffers": (21.4, 0, 0)}) == (21.4,
                                                                                              "phase buffers")
    with pytest.raises(SimulationError):
        bank_supply.lumped({})


FAR = {"dist_far_rise_ps": 149.2, "dist_far_fall_ps": 160.4}


def test_lag_is_replica_less_far_tap():
    figures = dict(FAR, dist_replica_rise_ps=202.5, dist_replica_fall_ps=150.0)
    rise, fall = replica_lag.lags(figures)
    assert rise == pytest.approx(53.3)
    assert fall == pytest.approx(-10.4)


def test_lag_without_a_figure_fails():
    with pytest.raises(SimulationError, match="dist_replica_fall_ps"):
        replica_lag.lags(dict(FAR, dist_replica_rise_ps=202.5))


def lag_results(crossings, first, second):
    results = {}
    for crossing, (rise, fall) in zip(crossings, (first, second)):
        results[crossing.name] = ("meets", "", dict(FAR, dist_replica_rise_ps=FAR["dist_far_rise_ps"] + rise,
                                                    dist_replica_fall_ps=FAR["dist_far_fall_ps"] + fall))
    return results


@pytest.mark.parametrize("first, second, largest", [
    ((53.0, 57.5), (73.5, 71.5), "+73.5 ps, rising edge, at ss"),
    ((73.5, 71.5), (53.0, 57.5), "+73.5 ps, rising edge, at tt"),
    ((53.0, 80.0), (73.5, 71.5), "+80.0 ps, falling edge, at tt"),
])
def test_lag_record_names_the_largest_lag(tmp_path, monkeypatch, first, second, largest):
    monkeypatch.setattr(replica_lag, "OUTPUT", tmp_path / "lag.md")
    crossings = [crossed.Crossing("tt", "tt", 1.8, 27, "nom", ""), crossed.Crossing("ss", "ss", 1.71, 105, "high", "")]
    assert replica_lag.record(lag_results(crossings, first, second), crossings, "abc1234")
    text = (tmp_path / "lag.md").read_text()
    assert text.startswith("Generated by `make replica-lag`")
    assert "abc1234" in text and "extracted layout" in text
    assert f"The largest lag is {largest}." in text


def test_lag_record_of_a_failed_run(tmp_path, monkeypatch):
    monkeypatch.setattr(replica_lag, "OUTPUT", tmp_path / "lag.md")
    crossings = [crossed.Crossing("tt", "tt", 1.8, 27, "nom", "")]
    results = {"tt": ("failed to run", "ngspice exited with 1", {})}
    assert not replica_lag.record(results, crossings, "abc1234")
    text = (tmp_path / "lag.md").read_text()
    assert "failed to run: ngspice exited with 1" in text


def temperature_results(first, second):
    names = bank_runs.INSTANT_FIGURES
    return {"tt_cold": ("misses" if first > 10 else "meets", "", {name: first for name in names}),
            "tt_hot": ("misses" if second > 10 else "meets", "", {name: second for name in names})}


@pytest.mark.parametrize("first, second, met", [(20.1, 6.3, False), (6.3, 20.1, False), (6.3, 7.8, True)])
def test_temperature_record_in_either_order(tmp_path, monkeypatch, first, second, met):
    monkeypatch.setattr(bank_temperature, "OUTPUT", tmp_path / "temps.md")
    crossings = [bank_runs.corner("tt", -40, "tt_cold"), bank_runs.corner("tt", 105, "tt_hot")]
    assert bank_temperature.record(temperature_results(first, second), crossings, "abc1234") is met
    text = (tmp_path / "temps.md").read_text()
    assert text.startswith("Generated by `make bank-temps`")
    assert ("does not meet bank_instant" in text) is not met


def test_temperature_record_without_runs_is_unmet(tmp_path, monkeypatch):
    monkeypatch.setattr(bank_temperature, "OUTPUT", tmp_path / "temps.md")
    assert bank_temperature.record({}, [], "abc1234", "PDK_ROOT is not set") is False
    assert "No run was made: PDK_ROOT is not set" in (tmp_path / "temps.md").read_text()


def test_supply_record_without_runs_is_unmet(tmp_path, monkeypatch):
    monkeypatch.setattr(bank_supply, "OUTPUT", tmp_path / "supply.md")
    assert bank_supply.record("abc1234", error="missing layout") is False
    text = (tmp_path / "supply.md").read_text()
    assert text.startswith("Generated by `make bank-supply`")
    assert "No run was made: missing layout" in text


def test_bank_must_run_from_its_extraction(monkeypatch):
    monkeypatch.setattr(crossed, "cells", lambda: [(ROOT / "spice" / "sampler_bank.spice",
                                                    ROOT / "spice" / "sampler_bank.spice")])
    with pytest.raises(SimulationError, match="make extract"):
        bank_runs.extracted_cells()


def record_misses(temperature, supply):
    """Pending keys of the misses in the bank's generated records."""
    keys = set()
    for line in temperature.splitlines():
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if line.startswith("| tt_") and not cells[-1].startswith("meets"):
            keys.add(f"temperature:sampler_bank:{cells[0]}")
    if "does not meet bank_instant" in supply or "No run was made" in supply or " failed:" in supply:
        keys.add("supply:sampler_bank:tt")
    return keys


def pending_rows(text, prefixes=("temperature:", "supply:")):
    rows = {}
    for line in text.splitlines():
        if line.startswith(prefixes):
            key, _, reason = line.partition(" ")
            rows[key] = reason.strip()
    return rows


def test_record_misses_are_read_from_both_records():
    temperature = ("| tt_cold | -40 | -20.08 | 21.25 | misses |\n| tt_hot | 105 | 6.3 | 6.5 | meets |\n"
                   "| tt_warm | 60 | | | failed to run: ngspice exited with 1 |\n")
    assert record_misses(temperature, "With the wiring the bank meets bank_instant") == {
        "temperature:sampler_bank:tt_cold", "temperature:sampler_bank:tt_warm"}
    assert record_misses("", "With the wiring the bank does not meet bank_instant") == {"supply:sampler_bank:tt"}
    assert pending_rows("supply:sampler_bank:tt   18.5 ps\ncrossed:dll_pd:ss_cold  x\n") == {
        "supply:sampler_bank:tt": "18.5 ps"}


def test_every_bank_record_miss_is_pending_and_every_such_row_is_a_miss():
    temperature = (ROOT / "doc" / "bank_temperature.md").read_text()
    supply = (ROOT / "doc" / "bank_supply.md").read_text()
    rows = pending_rows((ROOT / "signoff" / "pending").read_text())
    misses = record_misses(temperature, supply)
    assert sorted(misses - set(rows)) == [], "misses without a pending row"
    assert sorted(set(rows) - misses) == [], "pending rows without a miss"
    assert all(rows.values()), "a pending row needs its reason"


def test_failed_extraction_is_named():
    assert bank_runs.extract_error([]) == ""
    assert bank_runs.extract_error(["--extract-status", "0"]) == ""
    assert "exit status 2" in bank_runs.extract_error(["--extract-status", "2"])
    with pytest.raises(SystemExit):
        bank_runs.extract_error(["--extract-status", "two"])


@pytest.mark.parametrize("module, command", [(replica_lag, "make replica-lag"),
                                             (bank_temperature, "make bank-temps"),
                                             (bank_supply, "make bank-supply")])
def test_failed_extraction_writes_a_record_and_fails(tmp_path, monkeypatch, module, command):
    monkeypatch.setattr(module, "OUTPUT", tmp_path / "record.md")
    monkeypatch.setattr("sys.argv", ["x", "--extract-status", "1"])
    assert module.main() == 1
    text = (tmp_path / "record.md").read_text()
    assert text.startswith(f"Generated by `{command}`")
    assert "No run was made: make extract ended with exit status 1" in text


SMALL_BENCH = """.subckt sampler_bank a vdd vss
rload vdd vss 1k
.ends
vdd vdd 0 1.8
vss vss 0 0
xbank a vdd vss sampler_bank
ra a 0 1k
.control
set num_threads=1
let cin_data = 0
tran 1p 9.2n 0 1p
quit
.endc
.end
"""


def test_wired_deck_prints_the_drop_of_a_known_load(tmp_path):
    deck = tmp_path / "wired.sp"
    deck.write_text("wired\n" + bank_supply.wired_deck(SMALL_BENCH, 10, 20))
    figures = spice_run.parse_figures(spice_run.run_ngspice(deck, tmp_path))
    current = 1.8 / 1030
    assert figures["bank_peak_ma"] == pytest.approx(current * 1e3, rel=1e-3)
    assert figures["supply_drop_vdd_mv"] == pytest.approx(10 * current * 1e3, rel=1e-3)
    assert figures["supply_drop_vss_mv"] == pytest.approx(20 * current * 1e3, rel=1e-3)

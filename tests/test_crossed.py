import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import crossed  # noqa: E402

BY_NAME = {crossing.name: crossing for crossing in crossed.CROSSINGS}


def fake_kit(tmp_path):
    kit = tmp_path / "sky130A" / "libs.tech" / "combined"
    names = [f"continuous/parameters_fet_{p}.spice" for p in ("ss", "ff")]
    names += [f"continuous/parameters_{kind}_{level}.spice" for kind in ("res", "cap") for level in ("high", "low")]
    names += [f"continuous/models_{m}.spice" for m in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    names += [f"corners/{p}.spice" for p in ("ss", "ff")] + [f"corners/{p}/specialized_cells.spice" for p in ("ss", "ff")]
    names += [f"rescap/res_{level}__cap_{level}{lin}.spice" for level in ("high", "low") for lin in ("", "__lin")]
    for name in names:
        (kit / name).parent.mkdir(parents=True, exist_ok=True)
        (kit / name).write_text("* model\n")
    return kit


def includes(text):
    return [line.split()[1].split("combined/")[1] for line in text.splitlines() if line.startswith(".include")]


def test_fast_transistors_with_high_passives(tmp_path):
    text = crossed.header_text(BY_NAME["ff_rc_high"], fake_kit(tmp_path))
    found = includes(text)
    assert "continuous/parameters_fet_ff.spice" in found
    assert "continuous/parameters_res_high.spice" in found
    assert "continuous/parameters_cap_high.spice" in found
    assert "rescap/res_high__cap_high__lin.spice" in found
    assert not any("low" in name or "_ss" in name for name in found)
    assert ".temp -40" in text and ".param vdd=1.89" in text


def test_slow_transistors_with_low_passives(tmp_path):
    text = crossed.header_text(BY_NAME["ss_rc_low"], fake_kit(tmp_path))
    found = includes(text)
    assert "corners/ss.spice" in found
    assert "rescap/res_low__cap_low.spice" in found
    assert not any("high" in name or "ff" in name for name in found)
    assert ".temp 105" in text and ".param vdd=1.71" in text


def test_cold_slow_and_hot_fast_supply_and_temperature(tmp_path):
    kit = fake_kit(tmp_path)
    cold = crossed.header_text(BY_NAME["ss_cold"], kit)
    hot = crossed.header_text(BY_NAME["ff_hot"], kit)
    assert ".temp -40" in cold and ".param vdd=1.71" in cold and "parameters_fet_ss" in cold
    assert ".temp 105" in hot and ".param vdd=1.71" in hot and "parameters_fet_ff" in hot


def test_missing_model_file_fails(tmp_path):
    kit = fake_kit(tmp_path)
    (kit / "rescap" / "res_high__cap_high__lin.spice").unlink()
    with pytest.raises(crossed.SimulationError, match="missing model"):
        crossed.header_text(BY_NAME["ff_rc_high"], kit)


def bench(checks):
    return crossed.Bench("block", "benches/none.sp", "criterion", checks, ("x",))


@pytest.mark.parametrize("value, verdict", [(9.9, True), (10.1, False)])
def test_at_most(value, verdict):
    assert crossed.at_most("x", 10)({"x": value}) is verdict


@pytest.mark.parametrize("value, verdict", [(-4.9, True), (4.9, True), (-5.1, False), (5.1, False)])
def test_within_both_signs(value, verdict):
    assert crossed.within("x", 5)({"x": value}) is verdict


@pytest.mark.parametrize("value, verdict", [(340.0, True), (339.0, False)])
def test_at_least(value, verdict):
    assert crossed.at_least("x", 340)({"x": value}) is verdict


def test_missing_bench_is_not_run(tmp_path, monkeypatch):
    monkeypatch.setattr(crossed, "BUILD", tmp_path)
    verdict, reason, figures = crossed.run_one(bench([crossed.equal("x", 0)]), BY_NAME["ss_cold"],
                                               tmp_path, [])
    assert verdict == "not run"
    assert "benches/none.sp" in reason
    assert figures == {}


def test_deck_that_fails_is_not_a_pass(tmp_path, monkeypatch):
    deck = tmp_path / "broken.sp"
    deck.write_text("broken\nvdd vdd 0 {vdd}\nxmissing vdd 0 no_such_cell\n.control\nop\n.endc\n.end\n")
    monkeypatch.setattr(crossed, "BUILD", tmp_path / "build")
    monkeypatch.setattr(crossed, "header_text", lambda crossing, kit: ".param vdd=1.8\n")
    broken = crossed.Bench("block", str(deck), "criterion", [crossed.equal("x", 0)], ("x",))
    verdict, _, figures = crossed.run_one(broken, BY_NAME["ss_cold"], tmp_path, [])
    assert verdict == "failed to run"
    assert figures == {}


def test_table_lists_every_row_that_is_not_met(tmp_path, monkeypatch):
    monkeypatch.setattr(crossed, "OUTPUT", tmp_path / "crossed.md")
    monkeypatch.setattr(crossed, "ROOT", tmp_path)
    results = {}
    for index, item in enumerate(crossed.BENCHES):
        for crossing in crossed.CROSSINGS:
            if index == 0:
                results[(item.deck, crossing.name)] = ("meets", "", {name: 0.0 for name in item.figures})
            else:
                results[(item.deck, crossing.name)] = ("not run", f"{item.deck} is not in this tree", {})
    unmet = crossed.write_table(results)
    text = (tmp_path / "crossed.md").read_text()
    assert text.startswith("Generated by `make crossed`")
    assert len(unmet) == (len(crossed.BENCHES) - 1) * len(crossed.CROSSINGS)
    assert "not run" in text
    assert "Every block meets" not in text


def receiver_meets(figures):
    bench = next(item for item in crossed.BENCHES if item.deck == "benches/rx_threshold.sp")
    return all(check(figures) for check in bench.checks)


@pytest.mark.parametrize("rise, fall, verdict", [
    (301.0, 303.0, True), (300.0, 329.5, True), (329.5, 300.0, True),
    (300.0, 330.5, False), (330.5, 300.0, False),
    (649.3, 407.7, False), (407.7, 649.3, False),
])
def test_receiver_rise_and_fall_split(rise, fall, verdict):
    figures = {"trip_up_mv": 11.75, "trip_down_mv": -11.7, "delay_rise_ps": rise, "delay_fall_ps": fall}
    assert receiver_meets(figures) is verdict


def test_receiver_split_does_not_hide_a_trip_point():
    figures = {"trip_up_mv": 41.0, "trip_down_mv": -3.0, "delay_rise_ps": 300.0, "delay_fall_ps": 300.0}
    assert receiver_meets(figures) is False


def unmet_in_table(text):
    benches = {item.blocks: item for item in crossed.BENCHES}
    section = text.split("## Unmet", 1)[1]
    found = set()
    for line in section.splitlines():
        match = re.match(r"^- (.+) at (\w+): ", line)
        if match:
            assert match.group(1) in benches, line
            found.add(crossed.pending_key(benches[match.group(1)], match.group(2)))
    return found


def crossed_rows(text):
    rows = {}
    for line in text.splitlines():
        if line.startswith("crossed:"):
            key, _, reason = line.partition(" ")
            rows[key] = reason.strip()
    return rows


def test_pending_keys_are_no_configuration():
    configurations = {path.stem for path in (ROOT / "signoff").glob("*.toml")}
    for item in crossed.BENCHES:
        key = crossed.pending_key(item, "ss_cold")
        assert key.split(":")[0] not in configurations
        assert " " not in key and "," not in key


def test_every_crossed_miss_is_pending_and_every_crossed_row_is_a_miss():
    table = (ROOT / "doc" / "crossed_corners.md").read_text()
    rows = crossed_rows((ROOT / "signoff" / "pending").read_text())
    unmet = unmet_in_table(table)
    assert unmet, "the crossed table lists no miss to compare"
    assert sorted(unmet - set(rows)) == [], "misses without a pending row"
    assert sorted(set(rows) - unmet) == [], "pending rows without a miss"
    assert all(rows.values()), "a pending row needs its reason"


def test_unmet_list_is_read_in_both_directions(tmp_path):
    text = ("## Unmet\n\nThese rows do not meet their criterion:\n\n- dll_pd at ss_cold: misses\n"
            "- tx_ser4, tx_mux2, tx_predrv, tx_drv, pad at ff_hot: failed to run (no deck)\n")
    assert unmet_in_table(text) == {"crossed:dll_pd:ss_cold", "crossed:tx_chain:ff_hot"}
    assert crossed_rows("crossed:dll_pd:ss_cold   offset -33.4 ps\ndq_slice:spec:steps  x\n") == {
        "crossed:dll_pd:ss_cold": "offset -33.4 ps"}


def drawn_tree(tmp_path, extracted):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "dq_slice.toml").write_text(
        '[library]\ncells = ["sampler_bank", "phase_dist"]\nschematic = "spice/{cell}.spice"\n')
    (tmp_path / "spice").mkdir()
    for cell in ("sampler_bank", "phase_dist"):
        (tmp_path / "spice" / f"{cell}.spice").write_text(f".subckt {cell} a\n.ends\n")
    (tmp_path / "layout").mkdir()
    (tmp_path / "layout" / "sampler_bank.tcl").write_text("# drawn\n")
    if extracted:
        path = tmp_path / "build" / "extracted" / "sampler_bank.spice"
        path.parent.mkdir(parents=True)
        path.write_text(".subckt sampler_bank a\n.ends\n")


def test_drawn_cell_runs_from_its_extraction(tmp_path, monkeypatch):
    drawn_tree(tmp_path, extracted=True)
    monkeypatch.setattr(crossed, "ROOT", tmp_path)
    monkeypatch.setattr(crossed, "CONFIG", tmp_path / "signoff" / "dq_slice.toml")
    used = {schematic.name: netlist for schematic, netlist in crossed.cells()}
    assert used["sampler_bank.spice"] == tmp_path / "build" / "extracted" / "sampler_bank.spice"
    assert used["phase_dist.spice"] == tmp_path / "spice" / "phase_dist.spice"
    deck = tmp_path / "bench.sp"
    deck.write_text(f"bench\n.include {tmp_path}/spice/sampler_bank.spice\n"
                    f".include {tmp_path}/spice/phase_dist.spice\nr1 a 0 1\n.end\n")
    body = crossed.deck_without_cells(deck, crossed.cells())
    assert "sampler_bank.spice" not in body and "phase_dist.spice" not in body
    assert "r1 a 0 1" in body


def test_drawn_cell_without_its_extraction_fails(tmp_path, monkeypatch):
    drawn_tree(tmp_path, extracted=False)
    monkeypatch.setattr(crossed, "ROOT", tmp_path)
    monkeypatch.setattr(crossed, "CONFIG", tmp_path / "signoff" / "dq_slice.toml")
    with pytest.raises(crossed.SimulationError, match="make extract"):
        crossed.cells()

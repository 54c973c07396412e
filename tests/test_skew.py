import sys

import pytest

from sim import skew
from sim.spice_run import SimulationError

HEADER = """.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.include /kit/continuous/parameters_fet_tt.spice
.option seed=1 
.temp 27
.param vdd=1.8
"""


def test_mismatch_header_switches_and_seeds():
    text = skew.mismatch_header(HEADER, 7)
    assert ".param MC_MM_SWITCH=1\n" in text
    assert ".param MC_PR_SWITCH=0\n" in text
    assert ".option seed=7 " in text
    assert ".option seed=1 " not in text


@pytest.mark.parametrize("broken", [HEADER.replace(".param MC_MM_SWITCH=0\n", ""),
                                    HEADER.replace(".option seed=1 \n", ""),
                                    HEADER + ".param MC_MM_SWITCH=0\n"])
def test_mismatch_header_garbled_fails(broken):
    with pytest.raises(SimulationError):
        skew.mismatch_header(broken, 3)


def test_mismatch_seed_zero_fails():
    with pytest.raises(SimulationError):
        skew.mismatch_header(HEADER, 0)


def test_set_params_replaces_one_name():
    deck = ".param held=14\n.param span=100 steps=11\n.param centre0=0 centre1=0\n"
    text = skew.set_params(deck, {"held": 9, "steps": 7, "centre1": -3.25}, "deck")
    assert ".param held=9\n" in text
    assert ".param span=100 steps=7\n" in text
    assert ".param centre0=0 centre1=-3.25\n" in text


def test_set_params_missing_name_fails():
    with pytest.raises(SimulationError):
        skew.set_params(".param held=14\n", {"span": 12}, "deck")


def figures(offset):
    return {name: 10.0 * k + offset for k, name in enumerate(skew.NAMES)}


def test_spread_known_answer():
    nominal = figures(0.0)
    samples = [figures(-2.0), figures(0.0), figures(2.0)]
    result = skew.spread(nominal, samples)
    assert result["skew_0_rise_ps"] == pytest.approx(0.0)
    assert result["skew_270_fall_ps"] == pytest.approx(70.0)
    assert result["skew_0_rise_sigma_ps"] == pytest.approx(2.0)
    assert result["skew_90_fall_sigma_ps"] == pytest.approx(2.0)


def test_spread_keeps_nominal_sign():
    nominal = {name: -5.0 for name in skew.NAMES}
    result = skew.spread(nominal, [figures(1.0), figures(4.0)])
    assert result["skew_180_rise_ps"] == -5.0


def test_spread_one_edge_moves_alone():
    samples = [figures(0.0), figures(0.0)]
    samples[1]["skew_90_fall_ps"] += 6.0
    result = skew.spread(figures(0.0), samples)
    assert result["skew_90_fall_sigma_ps"] == pytest.approx(6.0 / 2 ** 0.5)
    assert result["skew_90_rise_sigma_ps"] == 0.0


def test_spread_missing_figure_fails():
    samples = [figures(0.0), figures(1.0)]
    del samples[1]["skew_180_fall_ps"]
    with pytest.raises(SimulationError):
        skew.spread(figures(0.0), samples)


def test_spread_needs_two_samples():
    with pytest.raises(SimulationError):
        skew.spread(figures(0.0), [figures(0.0)])


SKEW_DECK = """rx_skew
xrx_dq dq_core vref dq_o dq_ob vdd 0 rx_sbd
xbank dq_o dq_ob bph0 bph90 bph180 bph270 q0 q90 q180 q270 ck0_o ck90_o ck180_o ck270_o vdd 0
+ sampler_bank
.subckt bank_phase_load in vdd vss
xn out in vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15
.ends bank_phase_load
xl0 l0 vdd 0 bank_phase_load
"""
CURVE_DECK = "dll_curve\nxstage1 ck0 ck180 code0 code1 code2 code3 code4 ph90 ph270 vdd 0 dll_stage\n"


def tree(root, drawn=False):
    """A tree with both decks and the netlists of the cells they hold."""
    (root / "benches").mkdir(parents=True)
    (root / "spice").mkdir()
    (root / "benches" / "rx_skew.sp").write_text(SKEW_DECK)
    (root / "benches" / "dll_curve.sp").write_text(CURVE_DECK)
    (root / "spice" / "rx_sbd.spice").write_text(".subckt rx_sbd inp inn out outb vdd vss\n.ends\n")
    (root / "spice" / "dll_stage.spice").write_text(".subckt dll_stage a b\nxinner a b inner_cell\n.ends\n")
    (root / "spice" / "inner_cell.spice").write_text(".subckt inner_cell a b\n.ends\n")
    (root / "spice" / "sampler_bank.spice").write_text(".subckt sampler_bank d_p d_n\n.ends\n")
    (root / "spice" / "unused.spice").write_text(".subckt unused a\n.ends\n")
    if drawn:
        (root / "layout").mkdir()
        (root / "layout" / "sampler_bank.tcl").write_text("# draws the bank\n")
    return root


def write_record(path, corners=("tt", "ss"), samples=16, skip=None, extra="", root=None, digest=True):
    lines = ["# recorded spread"]
    for index, corner in enumerate(corners):
        lines.append(f"{corner} skew_samples {samples}")
        for number, name in enumerate(skew.NAMES):
            sigma = name.replace("_ps", "_sigma_ps")
            if sigma != skip:
                lines.append(f"{corner} {sigma} {1.0 + number + 10 * index}")
    if digest:
        lines += [f"digest {file} {value}" for file, value in skew.digests(root or path.parent).items()]
    path.write_text("\n".join(lines) + "\n" + extra)
    return path


@pytest.fixture
def root(tmp_path):
    return tree(tmp_path / "tree")


def test_record_is_read_for_its_own_corner(tmp_path, root):
    path = write_record(tmp_path / "record.txt", root=root)
    tt = skew.read_record("tt", path, root)
    ss = skew.read_record("ss", path, root)
    assert tt["skew_0_rise_sigma_ps"] == 1.0 and ss["skew_0_rise_sigma_ps"] == 11.0
    assert tt["skew_270_fall_sigma_ps"] == 8.0 and ss["skew_270_fall_sigma_ps"] == 18.0
    assert tt["skew_samples"] == 16


def test_record_fails_when_missing_or_garbled(tmp_path, root):
    with pytest.raises(SimulationError):
        skew.read_record("tt", tmp_path / "none.txt", root)
    with pytest.raises(SimulationError):
        skew.read_record("ff", write_record(tmp_path / "a.txt", root=root), root)
    with pytest.raises(SimulationError):
        skew.read_record("tt", write_record(tmp_path / "b.txt", skip="skew_90_fall_sigma_ps", root=root), root)
    with pytest.raises(SimulationError):
        skew.read_record("tt", write_record(tmp_path / "c.txt", extra="tt skew_0_rise_sigma_ps lots\n", root=root),
                         root)
    with pytest.raises(SimulationError):
        skew.read_record("tt", write_record(tmp_path / "d.txt", extra="tt skew_0_rise_sigma_ps -1\n", root=root),
                         root)
    with pytest.raises(SimulationError):
        skew.read_record("tt", write_record(tmp_path / "e.txt", samples=1, root=root), root)


# the files the record was run on

def test_sources_are_the_decks_and_the_netlists_they_reach(root):
    assert skew.record_sources(root) == ["benches/dll_curve.sp", "benches/rx_skew.sp", "spice/dll_stage.spice",
                                         "spice/inner_cell.spice", "spice/rx_sbd.spice", "spice/sampler_bank.spice"]


def test_an_included_file_is_recorded_with_the_cells_it_holds(root):
    (root / "spice" / "loads.spice").write_text(".subckt deck_load a\nxc a b inner_cell\n.ends\n")
    (root / "benches" / "dll_curve.sp").write_text("dll_curve\n.include ../spice/loads.spice\nxl a deck_load\n")
    assert skew.record_sources(root) == ["benches/dll_curve.sp", "benches/rx_skew.sp", "spice/inner_cell.spice",
                                         "spice/loads.spice", "spice/rx_sbd.spice", "spice/sampler_bank.spice"]


def test_a_missing_include_stops(root):
    (root / "benches" / "rx_skew.sp").write_text(SKEW_DECK + ".include ../spice/absent.spice\n")
    with pytest.raises(SimulationError, match="absent"):
        skew.record_sources(root)


def test_a_drawn_bank_is_recorded_by_its_layout_source(tmp_path):
    root = tree(tmp_path / "drawn", drawn=True)
    sources = skew.record_sources(root)
    assert "layout/sampler_bank.tcl" in sources and "spice/sampler_bank.spice" not in sources


def test_the_project_records_its_own_decks_and_cells():
    sources = skew.record_sources()
    for name in ("benches/rx_skew.sp", "benches/dll_curve.sp", "spice/loads.spice", "spice/rx_sbd.spice",
                 "spice/phase_dist.spice", "spice/dll_stage.spice", "spice/vref_gen.spice", "spice/pad.spice"):
        assert name in sources
    drawn = (skew.ROOT / skew.DRAWN["sampler_bank"]).is_file()
    assert ("layout/sampler_bank.tcl" if drawn else "spice/sampler_bank.spice") in sources
    assert "spice/tx_clkdiv.spice" not in sources


def test_a_matching_digest_passes_and_a_changed_file_stops(tmp_path, root):
    path = write_record(tmp_path / "record.txt", root=root)
    skew.read_record("tt", path, root)
    (root / "spice" / "unused.spice").write_text("* not in either deck\n")
    skew.read_record("tt", path, root)
    (root / "benches" / "rx_skew.sp").write_text(SKEW_DECK + "* one more line\n")
    with pytest.raises(SimulationError, match=r"changed since: benches/rx_skew\.sp.*make skew"):
        skew.read_record("tt", path, root)


def test_a_changed_cell_reached_through_another_stops(tmp_path, root):
    path = write_record(tmp_path / "record.txt", root=root)
    (root / "spice" / "inner_cell.spice").write_text(".subckt inner_cell a b\nr1 a b 1\n.ends\n")
    with pytest.raises(SimulationError, match=r"spice/inner_cell\.spice"):
        skew.read_record("tt", path, root)


def test_drawing_the_bank_stops_a_schematic_record(tmp_path, root):
    path = write_record(tmp_path / "record.txt", root=root)
    (root / "layout").mkdir()
    (root / "layout" / "sampler_bank.tcl").write_text("# draws the bank\n")
    with pytest.raises(SimulationError, match=r"not in the record: layout/sampler_bank\.tcl.*"
                                              r"no longer used: spice/sampler_bank\.spice"):
        skew.read_record("tt", path, root)


def test_a_record_without_digest_stops(tmp_path, root):
    path = write_record(tmp_path / "record.txt", root=root, digest=False)
    with pytest.raises(SimulationError, match="no digest.*make skew"):
        skew.read_record("tt", path, root)


@pytest.mark.parametrize("line", ["digest benches/rx_skew.sp 1234\n", "digest benches/rx_skew.sp\n",
                                  "digest benches/rx_skew.sp " + "g" * 64 + "\n",
                                  "digest benches/rx_skew.sp " + "A" * 64 + "\n"])
def test_a_garbled_digest_stops(tmp_path, root, line):
    path = write_record(tmp_path / "record.txt", root=root, digest=False)
    good = write_record(tmp_path / "good.txt", root=root).read_text()
    path.write_text(path.read_text() + "".join(item + "\n" for item in good.splitlines()
                                               if item.startswith("digest") and "rx_skew" not in item) + line)
    with pytest.raises(SimulationError):
        skew.read_record("tt", path, root)


def test_a_repeated_digest_stops(tmp_path, root):
    path = write_record(tmp_path / "record.txt", root=root)
    repeated = [line for line in path.read_text().splitlines() if line.startswith("digest")][0]
    path.write_text(path.read_text() + repeated + "\n")
    with pytest.raises(SimulationError, match="repeated"):
        skew.read_record("tt", path, root)


def test_a_drawn_bank_needs_its_extraction(tmp_path):
    root = tree(tmp_path / "drawn", drawn=True)
    with pytest.raises(SimulationError, match="make extract"):
        skew.cell_netlist("sampler_bank", root)
    (root / "build" / "extracted").mkdir(parents=True)
    (root / "build" / "extracted" / "sampler_bank.spice").write_text(".subckt sampler_bank d_p d_n\n.ends\n")
    assert skew.cell_netlist("sampler_bank", root) == root / "build" / "extracted" / "sampler_bank.spice"
    assert skew.cell_netlist("sampler_bank", tree(tmp_path / "schematic")) == \
        tmp_path / "schematic" / "spice" / "sampler_bank.spice"


def test_the_model_bench_stops_on_a_stale_record_before_any_run(monkeypatch, tmp_path, root, capsys):
    from sim import slice as bench
    from sim import spice_run

    stale = write_record(tmp_path / "stale.txt", root=root)
    (root / "spice" / "rx_sbd.spice").write_text("* resized\n")
    read = skew.read_record
    monkeypatch.setattr(skew, "read_record", lambda corner, path, _: read(corner, stale, root))

    def no_run(*args, **kwargs):
        raise AssertionError("a bench ran")

    monkeypatch.setattr(spice_run, "run_ngspice", no_run)
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.setenv(name, str(stale))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    assert bench.main(["slice.py", "model"]) == 1
    assert "changed since: spice/rx_sbd.spice" in capsys.readouterr().err

import math
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from sim import crossed, spice_run, supplies
from sim.spice_run import SimulationError

ROOT = Path(__file__).resolve().parents[1]

BENCH = ROOT / "benches" / "sampler_offset.sp"
TYPICAL = crossed.Crossing("tt", "tt", 1.8, 27, "nom", "typical corner")
PHASES = (0, 90, 180, 270)
THRESHOLDS = tuple(f"threshold_{direction}_{phase}_mv" for phase in PHASES for direction in ("up", "down"))
FIGURES = THRESHOLDS + ("offset_mv", "hysteresis_mv")

# the known offset goes in series with VREF at the receiver's reference input
RECEIVER = "xrx dq_core vref dq_o dq_ob vdd vss rx_sbd"
SHIFTED_RECEIVER = "voffset vref_rx vref dc {offset_mv:g}m\nxrx dq_core vref_rx dq_o dq_ob vdd vss rx_sbd"
INSERTED_MV = 15.0

# the deck's report, from the pick of the worst threshold to its end
REPORT_START = "let worst = 0"
REPORT_END = "quit"


def shifted_deck(folder, offset_mv):
    folder.mkdir(parents=True)
    header = folder / "header.spice"
    header.write_text(crossed.header_text(TYPICAL, crossed.pdk()))
    netlist = folder / "cells.spice"
    # schematics: the known-offset check needs no drawn wiring, and runs before the layout is built
    netlist.write_text("".join(f".include {path}\n" for _, path in crossed.schematics()))
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    deck = spice_run.write_wrapper(folder / "sampler_offset.sp", "sampler_offset with a known offset at VREF",
                                   header, netlist, BENCH)
    deck.write_text(supplies.substitute(deck.read_text(), RECEIVER, SHIFTED_RECEIVER.format(offset_mv=offset_mv)))
    return deck


def run_shifted(folder, offset_mv):
    deck = shifted_deck(folder, offset_mv)
    output = spice_run.run_ngspice(deck, folder)
    return output, spice_run.require(spice_run.parse_figures(output), FIGURES, deck.name)


@pytest.fixture(scope="module")
def shifted(tmp_path_factory):
    base = tmp_path_factory.mktemp("sampler_offset")
    offsets = {"plus": INSERTED_MV, "minus": -INSERTED_MV}
    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = {name: pool.submit(run_shifted, base / name, value) for name, value in offsets.items()}
        return {name: job.result() for name, job in jobs.items()}


def report_section(bench=BENCH):
    lines = bench.read_text().splitlines()
    starts = [n for n, line in enumerate(lines) if line.strip() == REPORT_START]
    if len(starts) != 1:
        raise SimulationError(f"expected one '{REPORT_START}' in {bench.name}, found {len(starts)}")
    ends = [n for n in range(starts[0], len(lines)) if lines[n].strip() == REPORT_END]
    if not ends:
        raise SimulationError(f"no '{REPORT_END}' after the report in {bench.name}")
    return "\n".join(lines[starts[0]:ends[0] + 1])


def assignments(name, values_mv):
    return "\n".join(f"let {name}[{k}] = {value * 1e-3:.9g}" for k, value in enumerate(values_mv))


def run_report(tmp_path, up_mv, down_mv, valid=1, bench=BENCH):
    """The deck's own report on given thresholds, with no circuit behind them."""
    deck = tmp_path / "report.sp"
    deck.write_text("sampler_offset report on given thresholds\n"
                    "rdummy a 0 1k\nvdummy a 0 1\n.control\nset num_threads=1\n"
                    f"let up = vector(4)\nlet down = vector(4)\nlet valid = {valid}\n"
                    f"{assignments('up', up_mv)}\n{assignments('down', down_mv)}\n"
                    f"{report_section(bench)}\n.endc\n.end\n")
    return spice_run.run_ngspice(deck, tmp_path)


def test_thresholds_follow_the_inserted_offset(shifted):
    # the unshifted deck is not run, so each move is taken as half the span between the two runs
    plus = shifted["plus"][1]
    minus = shifted["minus"][1]
    for name in THRESHOLDS:
        assert (plus[name] - minus[name]) / 2 == pytest.approx(INSERTED_MV, abs=1.0), name


def test_offset_is_the_worst_printed_threshold(shifted):
    for name, (_, figures) in shifted.items():
        worst = max(abs(figures[threshold]) for threshold in THRESHOLDS)
        assert figures["offset_mv"] == pytest.approx(worst, abs=1e-3), name


def test_worst_rising_threshold_is_picked(tmp_path):
    figures = spice_run.parse_figures(run_report(tmp_path, [2.0, 7.0, -1.0, 3.0], [-4.0, -2.0, -5.5, 1.0]))
    assert figures["offset_mv"] == pytest.approx(7.0, abs=1e-6)
    assert figures["hysteresis_mv"] == pytest.approx(9.0, abs=1e-6)


def test_worst_falling_threshold_is_picked(tmp_path):
    figures = spice_run.parse_figures(run_report(tmp_path, [4.0, -2.0, 5.5, -1.0], [-2.0, -7.0, 1.0, -3.0]))
    assert figures["offset_mv"] == pytest.approx(7.0, abs=1e-6)
    assert figures["hysteresis_mv"] == pytest.approx(6.0, abs=1e-6)


def test_worst_is_picked_in_either_sampler_order(tmp_path):
    up = [1.0, 3.0, -8.5, 2.0]
    down = [-6.0, -1.0, -9.0, 0.5]
    forward = spice_run.parse_figures(run_report(tmp_path, up, down))
    backward = spice_run.parse_figures(run_report(tmp_path, up[::-1], down[::-1]))
    assert forward["offset_mv"] == pytest.approx(9.0, abs=1e-6)
    assert backward["offset_mv"] == pytest.approx(9.0, abs=1e-6)


def test_flip_outside_its_window_fails(tmp_path):
    output = run_report(tmp_path, [2.0, 3.0, 1.0, 2.5], [-2.0, -3.0, -1.0, -2.5], valid=0)
    figures = spice_run.parse_figures(output)
    assert math.isnan(figures["offset_mv"])
    with pytest.raises(SimulationError):
        spice_run.require(figures, ("offset_mv",), "sampler")


def test_missing_figure_fails(shifted):
    output = shifted["plus"][0]
    kept = "\n".join(line for line in output.splitlines() if not line.startswith("offset_mv"))
    with pytest.raises(SimulationError):
        spice_run.require(spice_run.parse_figures(kept), FIGURES, "sampler")


def test_garbled_figure_fails(shifted):
    output = shifted["plus"][0]
    garbled = "\n".join("threshold_up_90_mv =" if line.startswith("threshold_up_90_mv") else line
                        for line in output.splitlines())
    with pytest.raises(SimulationError):
        spice_run.require(spice_run.parse_figures(garbled), FIGURES, "sampler")


def test_missing_report_fails(tmp_path):
    stripped = tmp_path / "sampler_offset.sp"
    stripped.write_text(BENCH.read_text().replace(REPORT_START, "let worst = 1"))
    with pytest.raises(SimulationError):
        run_report(tmp_path, [1.0] * 4, [-1.0] * 4, bench=stripped)

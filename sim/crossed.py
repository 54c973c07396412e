#!/usr/bin/env python3
"""Every block's short bench at the crossings of process, supply, temperature and passives."""

import argparse
import math
import os
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from model import dll
from sim import skew, spice_run
from sim.spice_run import ROOT, SimulationError

CONFIG = ROOT / "signoff" / "dq_slice.toml"
OUTPUT = ROOT / "doc" / "crossed_corners.md"
BUILD = ROOT / "build" / "crossed"
COMMAND = "make crossed"
WORKERS = 2
# ngspice's start-up file as signoff writes it, so these runs see what the benches see there;
# without ng_nomodcheck a negative pclm in one bin of the kit's nfet stops ngspice at ff
SPICE_INIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"

# the kit's names for the passives corners
RESCAP = {"high": ("high", "high"), "low": ("low", "low"), "nom": ("nom", "typical")}


@dataclass(frozen=True)
class Crossing:
    name: str
    process: str
    vdd: float
    temp: float
    passives: str
    about: str
    # the memory die's supply where it differs from this die's
    vtx: float = None


CROSSINGS = (
    Crossing("ss_cold", "ss", 1.71, -40, "high", "slow transistors cold at low supply"),
    Crossing("ff_hot", "ff", 1.71, 105, "low", "fast transistors hot at low supply"),
    Crossing("ff_rc_high", "ff", 1.89, -40, "high", "fast transistors with high resistors and capacitors"),
    Crossing("ss_rc_low", "ss", 1.71, 105, "low", "slow transistors with low resistors and capacitors"),
)


def at_most(name, limit):
    return lambda figures: figures[name] <= limit


def at_least(name, limit):
    return lambda figures: figures[name] >= limit


def within(name, limit):
    return lambda figures: abs(figures[name]) <= limit


def equal(name, value):
    return lambda figures: figures[name] == value


def apart_at_most(first, second, limit):
    return lambda figures: abs(figures[first] - figures[second]) <= limit


@dataclass
class Bench:
    blocks: str
    deck: str
    criterion: str
    checks: list
    figures: tuple
    post: str = ""
    reader: object = None
    # cause of a known miss, printed only while the bench misses its criterion somewhere
    remark: str = ""


def dll_reader(output):
    return dll.figures(dll.read_curve(output))


BENCHES = (
    Bench("tx_clkdiv", "benches/tx_clkdiv.sp",
          "the first clk200 rise after ck800 edge 8n+1 with clk aligned, for clk from -400 to +400 ps against "
          "ck800, for en anywhere in the clk period and after ck800 held low or high for 1 µs; ck200 rises after "
          "edge 4m+1 and falls after 4m+3, ld rises after 4m+3 and falls after 4m+4, and both tx_ser4 "
          "registers shift out their words",
          [equal("first_edge", 1), at_least("skew_early_ps", 400), at_least("skew_late_ps", 400),
           equal("en_off_grid", 0), equal("stop_low_first_edge", 1), equal("stop_high_first_edge", 1),
           equal("phase_errors", 0), equal("ser_bit_errors", 0)],
          ("first_edge", "skew_early_ps", "skew_late_ps", "en_next_lead_min_ps", "en_off_grid", "stop_low_first_edge",
           "stop_high_first_edge", "phase_errors", "ser_bit_errors", "ck_to_ck200_rise_ps", "ck_to_ld_rise_ps",
           "ck_to_ld_fall_ps", "release_before_rise_ps"),
          post="model.divider"),
    Bench("tx_ser4, tx_mux2, tx_predrv, tx_drv, pad", "benches/tx_chain.sp",
          "every bit read right at the far pad, and a far-pad eye of at least 0.9 V and 0.75 UI",
          [equal("chain_errors", 0), at_least("far_eye_h_v", 0.9), at_least("far_eye_w_ui", 0.75)],
          ("chain_bits", "chain_errors", "far_eye_h_v", "far_eye_w_ui", "chain_latency_ps"),
          post="model.chain"),
    Bench("tx_drv", "benches/drv_impedance.sp",
          "pull-up and pull-down from 30 to 70 Ω at mid-swing",
          [at_least("drv_up_ohm", 30), at_most("drv_up_ohm", 70),
           at_least("drv_dn_ohm", 30), at_most("drv_dn_ohm", 70)],
          ("drv_up_ohm", "drv_dn_ohm")),
    Bench("dll_stage", "benches/dll_curve.sp",
          "code 0 at most 290 ps and code 31 at least 340 ps a stage, steps at most 25 ps and rising",
          [at_most("dll_min_ps", 290), at_least("dll_max_ps", 340), at_most("dll_step_ps", 25),
           equal("dll_nonmonotonic", 0)],
          ("dll_min_ps", "dll_max_ps", "dll_step_ps", "dll_nonmonotonic"),
          reader=dll_reader),
    Bench("dll_pd", "benches/dll_pd_centre.sp",
          "centring offset within 5 ps",
          [within("pd_offset_ps", 5)],
          ("pd_offset_ps",)),
    Bench("rx_deser4", "benches/rx_deser4.sp",
          "six frames loaded with no wrong bit",
          [equal("deser_frames", 6), equal("deser_frame_errors", 0)],
          ("deser_frames", "deser_frame_errors", "deser_bit_errors"),
          post="model.deser"),
    Bench("rx_sbd", "benches/rx_threshold.sp",
          "both trip points within 40 mV of VREF, and the rising and falling delays within 30 ps of each other",
          [within("trip_up_mv", 40), within("trip_down_mv", 40),
           apart_at_most("delay_rise_ps", "delay_fall_ps", 30)],
          ("trip_up_mv", "trip_down_mv", "delay_rise_ps", "delay_fall_ps"),
          remark="The strobe is received on its rising edges, so a split between rx_sbd's rising and falling "
                 "delays moves every falling DQ edge against sample A by the same amount (rx_sbd note)."),
    Bench("vref_gen", "benches/vref_settle.sp",
          "VREF within 5 mV of VDD/2 and settled to 1 mV within 1 µs of the supply ramp",
          [within("vref_error_mv", 5), at_most("vref_settle_ns", 1000)],
          ("vref_error_mv", "vref_settle_ns")),
    Bench("sampler_bank", "benches/sampler_instant.sp",
          "every sampling instant within 10 ps of its strobe crossing",
          [at_most("instant_worst_ps", 10)],
          ("instant_worst_ps", "instant_0_ps", "instant_90_ps", "instant_180_ps", "instant_270_ps"),
          remark="The data replica of sampler_bank is slowed by a MIM capacitor at its inner node, while the "
                 "phase buffers it stands for are loaded by gates and the samplers' aperture follows the "
                 "transistors. The balance holds at the locked corners, where the capacitors move with the "
                 "transistors. A negative instant means that the data reaches the samplers late. High "
                 "capacitors under fast transistors make the data late and low ones under slow transistors "
                 "make it early, by a similar amount at all four samplers. At ss_cold, with the "
                 "capacitors high as at ss, the data is late as well, so the replica does not follow the "
                 "temperature of the clock path either. The faster samplers narrowed the aperture's "
                 "spread over the locked corners, and these crossings still need a data delay that grows "
                 "with temperature."),
)


def pending_key(bench, crossing):
    """Key of a miss in signoff/pending, which signoff leaves to the project because it is no configuration."""
    name = bench.blocks if "," not in bench.blocks else Path(bench.deck).stem
    return f"crossed:{name}:{crossing}"


def pdk():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimulationError("PDK_ROOT is not set")
    kit = Path(root) / "sky130A" / "libs.tech" / "combined"
    if not kit.is_dir():
        raise SimulationError(f"missing kit models: {kit}")
    return kit


def header_text(crossing, kit):
    """Model header in the form that signoff writes for a corner, with the passives chosen apart."""
    parameter, rescap = RESCAP[crossing.passives]
    process = crossing.process
    continuous = kit / "continuous"
    memory = "" if crossing.vtx is None else f", memory {crossing.vtx} V"
    lines = [f"* {crossing.name}: {process}, {crossing.vdd} V, {crossing.temp} C, "
             f"res {crossing.passives}, cap {crossing.passives}{memory}",
             ".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1",
             f".include {continuous}/parameters_fet_{process}.spice",
             f".include {continuous}/parameters_res_{parameter}.spice",
             f".include {continuous}/parameters_cap_{parameter}.spice"]
    for models in ("global", "fet", "bjt", "diodes", "resistors", "capacitors"):
        lines.append(f".include {continuous}/models_{models}.spice")
    lines += [f".include {kit}/corners/{process}.spice",
              f".include {kit}/corners/{process}/specialized_cells.spice",
              f".include {kit}/rescap/res_{rescap}__cap_{rescap}.spice",
              f".include {kit}/rescap/res_{rescap}__cap_{rescap}__lin.spice",
              ".option seed=1", f".temp {crossing.temp}", f".param vdd={crossing.vdd}"]
    if crossing.vtx is not None:
        lines.append(f".param vtx={crossing.vtx}")
    for line in lines[6:]:
        if line.startswith(".include") and not Path(line.split()[1]).is_file():
            raise SimulationError(f"missing model file: {line.split()[1]}")
    return "\n".join(lines) + "\n"


def schematics():
    """(name, schematic) of every listed cell of the configuration."""
    config = tomllib.loads(CONFIG.read_text())
    library = config.get("library", {})
    pattern = library.get("schematic", "spice/{cell}.spice")
    names = library.get("cells", [])
    paths = [ROOT / pattern.format(cell=cell) for cell in names]
    missing = [str(path) for path in paths if not path.is_file()]
    if not paths or missing:
        raise SimulationError("missing cell netlists: " + (", ".join(missing) or "no [library] cells"))
    return list(zip(names, paths))


def cells():
    """(schematic, netlist simulated) of every listed cell: a drawn cell runs from its extraction."""
    return [(schematic, skew.cell_netlist(cell, ROOT)) for cell, schematic in schematics()]


def deck_without_cells(bench, cell_paths):
    """The bench's body with its own includes of the listed cells dropped, as signoff does."""
    listed = {path.resolve() for pair in cell_paths for path in pair}
    kept = []
    for line in spice_run.deck_body(bench).splitlines():
        match = spice_run.INCLUDE.match(line)
        if match and Path(match.group(3)).resolve() in listed:
            continue
        kept.append(line)
    return "\n".join(kept) + "\n"


def clear_folder(run_dir):
    """The run folder, made if missing and emptied of an earlier run's files."""
    run_dir.mkdir(parents=True, exist_ok=True)
    for old in run_dir.iterdir():
        if old.is_file():
            old.unlink()


def write_run(run_dir, title, crossing, kit, cell_paths, body):
    """Deck of one run at a crossing: the crossing's header, the cells and the given body."""
    header = run_dir / "header.spice"
    header.write_text(header_text(crossing, kit))
    netlist = run_dir / "cells.spice"
    netlist.write_text("".join(f".include {used}\n" for _, used in cell_paths))
    (run_dir / ".spiceinit").write_text(SPICE_INIT)
    deck = run_dir / "run.sp"
    deck.write_text(f"{title} at {crossing.name}\n.include {header}\n.include {netlist}\n" + body)
    return deck


def run_one(bench, crossing, kit, cell_paths, build=None, deck_text=None):
    """Figures of one bench at one crossing, or the reason it has none.

    deck_text, when given, replaces the bench's body (a deck assembled from the bench)."""
    deck_path = ROOT / bench.deck
    if not deck_path.is_file():
        return "not run", f"{bench.deck} is not in this tree", {}
    run_dir = (build or BUILD) / crossing.name / deck_path.stem
    clear_folder(run_dir)
    try:
        body = deck_text if deck_text is not None else deck_without_cells(deck_path, cell_paths)
        deck = write_run(run_dir, deck_path.stem, crossing, kit, cell_paths, body)
        output = spice_run.run_ngspice(deck, run_dir)
        figures = bench.reader(output) if bench.reader else spice_run.parse_figures(output)
        if bench.post:
            result = subprocess.run([sys.executable, "-m", bench.post, str(run_dir)],
                                    cwd=ROOT, capture_output=True, text=True)
            (run_dir / "post.log").write_text(result.stdout + result.stderr)
            if result.returncode != 0:
                raise SimulationError(f"{bench.post} failed: {result.stderr.strip().splitlines()[-1:]}")
            figures.update(spice_run.parse_figures(result.stdout))
        figures = spice_run.require(figures, bench.figures, f"{bench.deck} at {crossing.name}")
    except (SimulationError, dll.CurveError, OSError, ValueError) as error:
        return "failed to run", str(error), {}
    missed = [index for index, check in enumerate(bench.checks) if not check(figures)]
    if missed:
        return "misses", "", figures
    return "meets", "", figures


def number(value):
    if isinstance(value, float) and not value.is_integer():
        return f"{value:.4g}" if abs(value) >= 1 else f"{value:.3g}"
    return f"{value:g}"


def write_table(results):
    lines = [f"Generated by `{COMMAND}` (python3 -m sim.crossed) from the benches in this tree.", "",
             "# Crossed corners", "",
             "The locked corners pair slow transistors with a hot die at low supply and fast ones with a cold "
             "die at high supply, and move the resistors and capacitors with the transistors. The "
             "specification's ranges (1.8 V ±5%, -40 to 105 °C) also allow the crossings below. Each block's "
             "short bench is run once at each of them on the schematic, and on the extraction of a drawn block "
             "(the sampler bank), outside CI, with one ngspice thread a run. The model header is built in the form that signoff writes for a corner, with the process, "
             "passives, supply and temperature of the crossing, because `signoff sim --at` sets the supply and "
             "the temperature but not the resistor and capacitor corners.", "",
             "| Crossing | Transistors | vdd (V) | Temperature (°C) | Resistors and capacitors |",
             "|---|---|---|---|---|"]
    for crossing in CROSSINGS:
        lines.append(f"| {crossing.name} | {crossing.process} | {crossing.vdd} | {crossing.temp} | "
                     f"{crossing.passives} |")
    lines += ["", "## Criteria", "", "A block does its job at a crossing when its bench meets the criterion below. "
              "A bench that is missing or fails to run is listed as such and counts as unmet.", "",
              "| Block | Bench | Criterion |", "|---|---|---|"]
    for bench in BENCHES:
        lines.append(f"| {bench.blocks} | {bench.deck} | {bench.criterion} |")
    lines += ["", "## Results", "", "| Block | Crossing | Figures | Verdict |", "|---|---|---|---|"]
    for bench in BENCHES:
        for crossing in CROSSINGS:
            verdict, reason, figures = results[(bench.deck, crossing.name)]
            shown = ", ".join(f"{name} = {number(figures[name])}" for name in bench.figures) if figures else ""
            text = verdict if not reason else f"{verdict}: {reason}"
            lines.append(f"| {bench.blocks} | {crossing.name} | {shown} | {text} |")
    unmet = [(bench, crossing) for bench in BENCHES for crossing in CROSSINGS
             if results[(bench.deck, crossing.name)][0] != "meets"]
    lines += ["", "## Unmet", ""]
    if unmet:
        lines.append("These rows do not meet their criterion:")
        lines.append("")
        for bench, crossing in unmet:
            verdict, reason, _ = results[(bench.deck, crossing.name)]
            lines.append(f"- {bench.blocks} at {crossing.name}: {verdict}" + (f" ({reason})" if reason else ""))
    else:
        lines.append("Every block meets its criterion at every crossing.")
    for bench in BENCHES:
        missed = any(results[(bench.deck, crossing.name)][0] == "misses" for crossing in CROSSINGS)
        if bench.remark and missed:
            lines += ["", bench.remark]
    OUTPUT.write_text("\n".join(lines) + "\n")
    return unmet


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--only", default="", help="comma-separated bench stems, for a partial run")
    args = parser.parse_args(argv[1:])
    try:
        kit = pdk()
        cell_paths = cells()
    except SimulationError as error:
        print(f"crossed.py: {error}", file=sys.stderr)
        return 1
    chosen = [bench for bench in BENCHES
              if not args.only or Path(bench.deck).stem in args.only.split(",")]
    jobs = {}
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        for bench in chosen:
            for crossing in CROSSINGS:
                jobs[(bench.deck, crossing.name)] = pool.submit(run_one, bench, crossing, kit, cell_paths)
    results = {key: job.result() for key, job in jobs.items()}
    for (deck, crossing), (verdict, reason, figures) in results.items():
        print(f"{deck} {crossing}: {verdict}" + (f" ({reason})" if reason else "")
              + "".join(f" {name}={number(value)}" for name, value in figures.items()
                        if isinstance(value, (int, float)) and math.isfinite(value)))
    if args.only:
        return 0 if all(verdict == "meets" for verdict, _, _ in results.values()) else 1
    unmet = write_table(results)
    print(f"wrote {OUTPUT.relative_to(ROOT)}")
    return 1 if unmet else 0


if __name__ == "__main__":
    WORKERS = int(os.environ.get("CROSSED_WORKERS", WORKERS))
    sys.exit(main(sys.argv))

"""Receive skew of every sampler from the pads, nominal and over the kit's mismatch samples."""

import hashlib
import math
import os
import re
import statistics
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from model import dll
from sim import spice_run
from sim.spice_run import ROOT, SimulationError, set_params

SKEW_BENCH = ROOT / "benches" / "rx_skew.sp"
DLL_BENCH = ROOT / "benches" / "dll_curve.sp"
PHASES = (0, 90, 180, 270)
EDGES = ("rise", "fall")
NAMES = tuple(f"skew_{phase}_{edge}_ps" for phase in PHASES for edge in EDGES)
CENTRES = tuple(f"bisect_centre{k}" for k in range(8))

# nominal: +-100 ps, two bracket runs and nine halvings (0.4 ps)
NOMINAL_SEARCH = (100.0, 11)
# a sample: +-30 ps about the nominal, two bracket runs and six halvings (0.94 ps)
SAMPLE_SEARCH = (30.0, 8)
WORKERS = 2
# largest time step: the nominal run at 2 ps, the mismatch samples at 10 ps, which moved
# the nominal flip points by at most 2 ps at tt and costs a third of the time
NOMINAL_STEP = 2e-12
SAMPLE_STEP = 10e-12
SAMPLES = 16
CORNERS = ("tt", "ss", "ff")
RECORD = ROOT / "model" / "skew_mismatch.txt"
RECORD_COMMAND = "make skew"
# a drawn cell is simulated from its extraction, and the record follows the layout's source
DRAWN = {"sampler_bank": "layout/sampler_bank.tcl"}
EXTRACTED = "build/extracted/{cell}.spice"
EXTRACT_COMMAND = "make extract"
DIGEST = re.compile(r"^[0-9a-f]{64}$")
# ngspice runs at a time over all corners, set from SKEW_PROCESSES; None leaves them unbounded
PROCESSES = None

MISMATCH_SWITCH = re.compile(r"^(\.param\s+MC_MM_SWITCH\s*=\s*)0\s*$", re.MULTILINE)
SEED = re.compile(r"^(\.option\s+seed\s*=\s*)\d+", re.MULTILINE)


def mismatch_header(text, seed):
    """The corner's header with the kit's mismatch switched on and a fixed seed."""
    if seed < 1:
        raise SimulationError(f"mismatch seed must be 1 or more, got {seed}")
    text, switched = MISMATCH_SWITCH.subn(r"\g<1>1", text)
    if switched != 1:
        raise SimulationError("header has no single '.param MC_MM_SWITCH=0' to switch on")
    text, seeded = SEED.subn(rf"\g<1>{seed}", text)
    if seeded != 1:
        raise SimulationError("header has no single '.option seed=' line")
    return text


def spread(nominal, samples):
    """Sample standard deviation of each skew; every sample must carry every figure."""
    if len(samples) < 2:
        raise SimulationError(f"need at least two mismatch samples, got {len(samples)}")
    result = {}
    for name in NAMES:
        if any(name not in sample for sample in samples) or name not in nominal:
            raise SimulationError(f"rx_skew: a run has no value for {name}")
        values = [sample[name] for sample in samples]
        result[name.replace("_ps", "_sigma_ps")] = statistics.stdev(values)
        result[name] = nominal[name]
    return result


def _ngspice(deck, run_dir):
    if PROCESSES is None:
        return spice_run.run_ngspice(deck, run_dir)
    with PROCESSES:
        return spice_run.run_ngspice(deck, run_dir)


def _run(run_dir, header_text, netlist, code, search, centres, step=NOMINAL_STEP):
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    header = run_dir / "header.spice"
    header.write_text(header_text)
    deck = spice_run.write_wrapper(run_dir / "rx_skew.sp", f"rx_skew at code {code}", header, netlist, SKEW_BENCH)
    values = {"held": code, "span": search[0], "steps": search[1], "tmax": step}
    values.update({f"centre{k}": centre for k, centre in enumerate(centres)})
    deck.write_text(set_params(deck.read_text(), values, "rx_skew"))
    output = _ngspice(deck, run_dir)
    figures = spice_run.parse_figures(output)
    if "rx_skew_error" in output:
        return None
    return spice_run.require(figures, NAMES + CENTRES, "rx_skew")


def _sample(run_dir, header_text, netlist, code, centres, seed):
    text = mismatch_header(header_text, seed)
    figures = _run(run_dir / f"sample_{seed:02d}", text, netlist, code, SAMPLE_SEARCH, centres, SAMPLE_STEP)
    if figures is None:
        figures = _run(run_dir / f"sample_{seed:02d}_wide", text, netlist, code, NOMINAL_SEARCH, [0.0] * 8,
                       SAMPLE_STEP)
    if figures is None:
        raise SimulationError(f"rx_skew: sample {seed} has an edge that was not bracketed by +-100 ps")
    return figures


def held_code_at_corner(header, netlist, run_dir):
    deck = spice_run.write_wrapper(Path(run_dir) / "dll_curve.sp", "dll_curve for rx_skew", header, netlist,
                                   DLL_BENCH)
    curve = dll.read_curve(_ngspice(deck, run_dir))
    code = dll.held_code(curve)
    if code is None:
        raise SimulationError("dll curve never reaches the half period, no held code")
    return code


def receive_skew(header, netlist, run_dir, vdd, samples=16, code=None, nominal_step=NOMINAL_STEP):
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    if code is None:
        code = held_code_at_corner(header, netlist, run_dir)
    header_text = Path(header).read_text()

    nominal = _run(run_dir / "nominal", header_text, netlist, code, NOMINAL_SEARCH, [0.0] * 8, nominal_step)
    if nominal is None:
        raise SimulationError("rx_skew: an edge was not bracketed by +-100 ps at the nominal sample")
    centres = [nominal[name] for name in CENTRES]

    if samples == 0:
        figures = {name: nominal[name] for name in NAMES}
        figures["skew_samples"] = 0
        figures["skew_code"] = code
        return figures
    seeds = range(1, samples + 1)
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        results = list(pool.map(lambda seed: _sample(run_dir, header_text, netlist, code, centres, seed), seeds))
    figures = spread(nominal, results)
    figures["skew_samples"] = len(results)
    figures["skew_code"] = code
    return figures


def instantiated(text):
    """Subcircuit names of a netlist's x instances, continuation lines joined."""
    joined = re.sub(r"\n\+", " ", text)
    names = set()
    for line in joined.splitlines():
        words = [word for word in line.split() if "=" not in word]
        if len(words) >= 2 and words[0][0] in "xX":
            names.add(words[-1].lower())
    return names


def cell_netlist(cell, root=ROOT):
    """The netlist a cell is simulated from: its extraction once it is drawn, else its schematic."""
    root = Path(root)
    if cell in DRAWN and (root / DRAWN[cell]).is_file():
        path = root / EXTRACTED.format(cell=cell)
        if not path.is_file():
            raise SimulationError(f"{DRAWN[cell]} is drawn but {EXTRACTED.format(cell=cell)} is missing "
                                  f"(run {EXTRACT_COMMAND})")
        return path
    return root / "spice" / f"{cell}.spice"


def included(path, root):
    """Project files that a deck or netlist includes, relative to root; a missing one stops."""
    path = Path(path)
    names = []
    for line in path.read_text().splitlines():
        match = spice_run.INCLUDE.match(line)
        if not match:
            continue
        target = (path.parent / match.group(3)).resolve()
        try:
            name = target.relative_to(Path(root).resolve()).as_posix()
        except ValueError:
            continue
        if not target.is_file():
            raise SimulationError(f"{path.name}: missing include {name}")
        names.append(name)
    return names


def record_sources(root=ROOT):
    """Files the recorded spread depends on, relative to root: both decks, the project files they
    include, the netlists of the cells they hold, and for a drawn cell its layout source in place
    of its schematic."""
    root = Path(root)
    decks = [SKEW_BENCH.relative_to(ROOT), DLL_BENCH.relative_to(ROOT)]
    sources = set()
    pending = []
    for deck in decks:
        path = root / deck
        if not path.is_file():
            raise SimulationError(f"missing bench: {deck}")
        sources.add(deck.as_posix())
        pending.append(path)
    seen = set()
    while pending:
        path = pending.pop()
        for name in included(path, root):
            if name not in sources:
                sources.add(name)
                pending.append(root / name)
        for cell in sorted(instantiated(path.read_text()) - seen):
            seen.add(cell)
            if cell in DRAWN and (root / DRAWN[cell]).is_file():
                sources.add(DRAWN[cell])
            elif (root / "spice" / f"{cell}.spice").is_file():
                sources.add(f"spice/{cell}.spice")
                pending.append(root / "spice" / f"{cell}.spice")
    return sorted(sources)


def digests(root=ROOT):
    """sha256 of every file the spread depends on, by path relative to root."""
    root = Path(root)
    return {name: hashlib.sha256((root / name).read_bytes()).hexdigest() for name in record_sources(root)}


def check_digests(recorded, root=ROOT, path=RECORD):
    """Stop unless the record was run on the files the tree holds now."""
    name = Path(path).name
    if not recorded:
        raise SimulationError(f"{name} carries no digest of the files it was run on (rerun `{RECORD_COMMAND}`)")
    present = digests(root)
    changed = sorted(file for file in present if file in recorded and recorded[file] != present[file])
    added = sorted(set(present) - set(recorded))
    dropped = sorted(set(recorded) - set(present))
    if changed or added or dropped:
        parts = []
        if changed:
            parts.append("changed since: " + ", ".join(changed))
        if added:
            parts.append("not in the record: " + ", ".join(added))
        if dropped:
            parts.append("recorded but no longer used: " + ", ".join(dropped))
        raise SimulationError(f"{name} was run on other files than the tree holds ({'; '.join(parts)}); "
                              f"rerun `{RECORD_COMMAND}`")


def read_record(corner, path=RECORD, root=ROOT):
    """The mismatch spread of every skew at a corner, from the recorded 16-sample runs.

    The record must carry the digest of the files that the tree holds now.
    """
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"missing recorded skew spread: {path} (run {RECORD_COMMAND})")
    result, recorded = {}, {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        if len(words) != 3:
            raise SimulationError(f"{path.name} line {number}: expected 'corner name value' or 'digest file sha256'")
        if words[0] == "digest":
            _, file, value = words
            if not DIGEST.match(value) or file in recorded:
                raise SimulationError(f"{path.name} line {number}: garbled or repeated digest of {file}")
            recorded[file] = value
            continue
        where, name, value = words
        if where != corner:
            continue
        if name not in [n.replace("_ps", "_sigma_ps") for n in NAMES] + ["skew_samples"]:
            raise SimulationError(f"{path.name} line {number}: unknown figure {name}")
        try:
            number_value = float(value)
        except ValueError:
            raise SimulationError(f"{path.name} line {number}: {value!r} is not a number") from None
        if not math.isfinite(number_value) or number_value < 0:
            raise SimulationError(f"{path.name} line {number}: {name} must be finite and not negative")
        result[name] = number_value
    wanted = [n.replace("_ps", "_sigma_ps") for n in NAMES] + ["skew_samples"]
    missing = [name for name in wanted if name not in result]
    if missing:
        raise SimulationError(f"{path.name} has no {', '.join(missing)} at {corner}")
    if result["skew_samples"] < 2:
        raise SimulationError(f"{path.name}: fewer than two samples at {corner}")
    check_digests(recorded, root, path)
    return result


def record_at_corner(path=None, root=ROOT):
    corner = os.environ.get("SIGNOFF_CORNER")
    if not corner:
        raise SimulationError("SIGNOFF_CORNER is not set, so no recorded skew spread can be chosen")
    return read_record(corner, path or RECORD, root)


def receive_skew_at_corner(header, netlist, run_dir, vdd, code=None):
    """Nominal skews run at the corner, with the mismatch spread of the recorded runs."""
    record = record_at_corner()
    figures = receive_skew(header, netlist, run_dir, vdd, samples=0, code=code)
    figures.update(record)
    return figures


def record(corners=CORNERS, samples=SAMPLES, path=RECORD):
    """Run the 16 mismatch samples at every corner and write the record the model reads."""
    from sim import crossed

    locked = (crossed.Crossing("tt", "tt", 1.8, 27, "nom", "typical"),
              crossed.Crossing("ss", "ss", 1.71, 105, "high", "slow"),
              crossed.Crossing("ff", "ff", 1.89, -40, "low", "fast"))
    kit = crossed.pdk()
    cells = [used for _, used in crossed.cells()]
    run_on = digests()
    build = ROOT / "build" / "skew"
    init = build / "spice"
    init.mkdir(parents=True, exist_ok=True)
    (init / ".spiceinit").write_text(crossed.SPICE_INIT)
    os.environ["SPICE_USERINIT_DIR"] = str(init)
    drawn = [cell for cell in DRAWN if (ROOT / DRAWN[cell]).is_file()]
    source = f"extracted {', '.join(drawn)}, schematic otherwise" if drawn else "schematic"
    lines = [f"# generated by `{RECORD_COMMAND}` (python3 -m sim.skew): receive skew of every sampler",
             f"# over {samples} kit mismatch samples (seeds 1 to {samples}) at the held DLL code, {source};",
             "# corner figure value, sigma in ps, then the sha256 of every file the runs depend on"]

    def one_corner(corner):
        nominal = next(c for c in locked if c.name == corner)
        run_dir = build / corner
        run_dir.mkdir(parents=True, exist_ok=True)
        header = run_dir / "header.spice"
        header.write_text(crossed.header_text(nominal, kit))
        netlist = run_dir / "cells.spice"
        netlist.write_text("".join(path.read_text() + "\n" for path in cells))
        # the nominal run only centres the samples' searches here, so it takes their step
        figures = receive_skew(header, netlist, run_dir, nominal.vdd, samples=samples, nominal_step=SAMPLE_STEP)
        print(f"{corner}: " + ", ".join(f"{name} {figures[name]:.2f}" for name in NAMES), flush=True)
        return figures

    # corners side by side, each with its own pool of WORKERS samples
    with ThreadPoolExecutor(max_workers=len(corners)) as pool:
        results = dict(zip(corners, pool.map(one_corner, corners)))
    for corner in corners:
        figures = results[corner]
        lines.append(f"{corner} skew_samples {figures['skew_samples']:.0f}")
        lines += [f"{corner} {name.replace('_ps', '_sigma_ps')} {figures[name.replace('_ps', '_sigma_ps')]:.3f}"
                  for name in NAMES]
    if digests() != run_on:
        raise SimulationError(f"a file the runs depend on changed while they ran; rerun `{RECORD_COMMAND}`")
    lines += [f"digest {file} {value}" for file, value in sorted(run_on.items())]
    Path(path).write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    WORKERS = int(os.environ.get("SKEW_WORKERS", WORKERS))
    if os.environ.get("SKEW_PROCESSES"):
        PROCESSES = threading.BoundedSemaphore(int(os.environ["SKEW_PROCESSES"]))
    chosen = tuple(sys.argv[1:]) or CORNERS
    unknown = [corner for corner in chosen if corner not in CORNERS]
    if unknown:
        sys.exit(f"unknown corner: {', '.join(unknown)}")
    record(chosen, path=RECORD if chosen == CORNERS else ROOT / "build" / "skew" / f"record_{'_'.join(chosen)}.txt")

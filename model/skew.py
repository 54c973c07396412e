"""Receive skew of every sampler from the pads, nominal and over the kit's mismatch samples."""

import re
import statistics
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import dll
import spice_run
from spice_run import ROOT, SimulationError, set_params

SKEW_BENCH = ROOT / "benches" / "rx_skew.sp"
DLL_BENCH = ROOT / "benches" / "dll_curve.sp"
PHASES = (0, 90, 180, 270)
EDGES = ("rise", "fall")
NAMES = tuple(f"skew_{phase}_{edge}_ps" for phase in PHASES for edge in EDGES)
CENTRES = tuple(f"bisect_centre{k}" for k in range(8))

# nominal: +-100 ps, two bracket runs and nine halvings (0.4 ps)
NOMINAL_SEARCH = (100.0, 11)
# a sample: +-12 ps about the nominal, two bracket runs and five halvings (0.75 ps)
SAMPLE_SEARCH = (12.0, 7)
WORKERS = 2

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


def _run(run_dir, header_text, netlist, code, search, centres):
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    header = run_dir / "header.spice"
    header.write_text(header_text)
    deck = spice_run.write_wrapper(run_dir / "rx_skew.sp", f"rx_skew at code {code}", header, netlist, SKEW_BENCH)
    values = {"held": code, "span": search[0], "steps": search[1]}
    values.update({f"centre{k}": centre for k, centre in enumerate(centres)})
    deck.write_text(set_params(deck.read_text(), values, "rx_skew"))
    output = spice_run.run_ngspice(deck, run_dir)
    figures = spice_run.parse_figures(output)
    if "rx_skew_error" in output:
        return None
    return spice_run.require(figures, NAMES + CENTRES, "rx_skew")


def _sample(run_dir, header_text, netlist, code, centres, seed):
    text = mismatch_header(header_text, seed)
    figures = _run(run_dir / f"sample_{seed:02d}", text, netlist, code, SAMPLE_SEARCH, centres)
    if figures is None:
        figures = _run(run_dir / f"sample_{seed:02d}_wide", text, netlist, code, NOMINAL_SEARCH, [0.0] * 8)
    if figures is None:
        raise SimulationError(f"rx_skew: sample {seed} has an edge that was not bracketed by +-100 ps")
    return figures


def held_code_at_corner(header, netlist, run_dir):
    deck = spice_run.write_wrapper(Path(run_dir) / "dll_curve.sp", "dll_curve for rx_skew", header, netlist,
                                   DLL_BENCH)
    curve = dll.read_curve(spice_run.run_ngspice(deck, run_dir))
    code = dll.held_code(curve)
    if code is None:
        raise SimulationError("dll curve never reaches the half period, no held code")
    return code


def receive_skew(header, netlist, run_dir, vdd, samples=16, code=None):
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    if code is None:
        code = held_code_at_corner(header, netlist, run_dir)
    header_text = Path(header).read_text()

    nominal = _run(run_dir / "nominal", header_text, netlist, code, NOMINAL_SEARCH, [0.0] * 8)
    if nominal is None:
        raise SimulationError("rx_skew: an edge was not bracketed by +-100 ps at the nominal sample")
    centres = [nominal[name] for name in CENTRES]

    seeds = range(1, samples + 1)
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        results = list(pool.map(lambda seed: _sample(run_dir, header_text, netlist, code, centres, seed), seeds))
    figures = spread(nominal, results)
    figures["skew_samples"] = len(results)
    figures["skew_code"] = code
    return figures

"""Benches of the drawn sampler bank at single conditions, run on its extraction outside CI."""

import argparse
import os
import tomllib
from concurrent.futures import ThreadPoolExecutor

from sim import crossed
from sim.spice_run import ROOT, SimulationError

LIMITS = ROOT / "signoff" / "sampler_bank.limits.toml"
EXTRACTED = ROOT / "build" / "extracted" / "sampler_bank.spice"
INSTANT_FIGURES = ("instant_0_ps", "instant_90_ps", "instant_180_ps", "instant_270_ps",
                   "instant_worst_ps", "edge_worst_ps")

# runs at once, each on one ngspice thread
WORKERS = int(os.environ.get("BANK_WORKERS", "2"))


def extract_error(argv):
    """Why no run can be made when make extract failed just before, else an empty string."""
    parser = argparse.ArgumentParser()
    parser.add_argument("--extract-status", type=int, default=0)
    status = parser.parse_args(argv).extract_status
    if status:
        return f"make extract ended with exit status {status}, so this tree has no extraction to run"
    return ""


def limits(path=LIMITS):
    return tomllib.loads(path.read_text())


def spec_limit(name, path=LIMITS):
    """(figure, max) of one spec row of the locked limits."""
    for spec in limits(path).get("spec", []):
        if spec.get("name") == name:
            if "max" not in spec or "figure" not in spec:
                raise SimulationError(f"{path.name}: spec {name} has no figure or max")
            return spec["figure"], float(spec["max"])
    raise SimulationError(f"{path.name}: no spec {name}")


def corner(name, temp=None, label=None, path=LIMITS):
    """A locked corner as a crossing, at its own temperature or at temp."""
    for item in limits(path).get("corner", []):
        if item.get("name") == name:
            res, cap = item.get("res", "nom"), item.get("cap", "nom")
            if res != cap or res not in crossed.RESCAP:
                raise SimulationError(f"{path.name}: corner {name} has res {res} and cap {cap}")
            temperature = item["temp"] if temp is None else temp
            return crossed.Crossing(label or name, item["process"], float(item["vdd"]), temperature, res,
                                    f"{name} at {temperature} C")
    raise SimulationError(f"{path.name}: no corner {name}")


def instant_bench():
    figure, maximum = spec_limit("bank_instant")
    return crossed.Bench("sampler_bank", "benches/sampler_instant.sp",
                         f"{figure} at most {maximum:g} ps", [crossed.at_most(figure.split(".")[-1], maximum)],
                         INSTANT_FIGURES)


def extracted_cells():
    """The cells as crossed.py runs them, with the bank from its extraction, which must be present."""
    cells = crossed.cells()
    if not any(used.resolve() == EXTRACTED.resolve() for _, used in cells):
        raise SimulationError(f"the bank does not run from {EXTRACTED.relative_to(ROOT)} (run make extract)")
    return cells


def run(bench, crossings, build, deck_text=None, workers=None):
    """{crossing name: (verdict, reason, figures)} of one bench at each crossing."""
    kit = crossed.pdk()
    cells = extracted_cells()
    text = deck_text(cells) if callable(deck_text) else deck_text
    with ThreadPoolExecutor(max_workers=workers or WORKERS) as pool:
        jobs = {crossing.name: pool.submit(crossed.run_one, bench, crossing, kit, cells, build, text)
                for crossing in crossings}
    return {name: job.result() for name, job in jobs.items()}


def number(value):
    return crossed.number(value)

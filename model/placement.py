"""Phase placement terms of the timing budget: the distribution's residual and the detector's offset."""

import math
from pathlib import Path

from sim import spice_run
from sim.spice_run import ROOT, SimulationError

DIST_BENCH = ROOT / "benches" / "dist_residual.sp"
PD_BENCH = ROOT / "benches" / "dll_pd_centre.sp"
LOOP_BENCH = ROOT / "benches" / "dll_loop.sp"

DIST_FIGURES = ("dist_near_rise_ps", "dist_near_fall_ps", "dist_far_rise_ps", "dist_far_fall_ps",
                "dist_replica_rise_ps", "dist_replica_fall_ps")
PD_FIGURES = ("pd_offset_ps", "pd_offset_after_early_ps", "pd_offset_after_late_ps")
LOOP_FIGURES = ("loop_early_minus2", "loop_late_plus2")


def residual(figures):
    """Largest distance of a bank's phase delay, nearest or farthest, from the data replica's, same edge."""
    values = spice_run.require(figures, DIST_FIGURES, "dist_residual")
    worst = 0.0
    for edge in ("rise", "fall"):
        replica = values[f"dist_replica_{edge}_ps"]
        for tap in ("near", "far"):
            delay = values[f"dist_{tap}_{edge}_ps"]
            if delay <= 0 or replica <= 0:
                raise SimulationError(f"dist_residual: delay not positive ({tap} {edge} {delay}, replica {replica})")
            worst = max(worst, abs(delay - replica))
    return worst


def tap_spread(figures):
    """How far a bank on a nearer tap is clocked earlier (late side) or later (early side) than the far one.

    An earlier clock samples the data late against it, so it loads the late side.
    """
    values = spice_run.require(figures, DIST_FIGURES, "dist_residual")
    late, early = 0.0, 0.0
    for edge in ("rise", "fall"):
        near, far = values[f"dist_near_{edge}_ps"], values[f"dist_far_{edge}_ps"]
        if near <= 0 or far <= 0:
            raise SimulationError(f"dist_residual: tap delay not positive ({edge}: near {near}, far {far})")
        late = max(late, far - near)
        early = max(early, near - far)
    return late, early


def offset(figures):
    """Detector offset in time from the centring bench, checked against its two flip points."""
    values = spice_run.require(figures, PD_FIGURES, "dll_pd_centre")
    mean = (values["pd_offset_after_early_ps"] + values["pd_offset_after_late_ps"]) / 2
    if not math.isclose(mean, values["pd_offset_ps"], abs_tol=0.05):
        raise SimulationError(f"dll_pd_centre: offset {values['pd_offset_ps']} is not the mean of its flip points")
    return values["pd_offset_ps"]


def loop_verdict(figures):
    """Both loop decisions, each 1 when right and 0 when wrong."""
    values = spice_run.require(figures, LOOP_FIGURES, "dll_loop")
    odd = [name for name in LOOP_FIGURES if values[name] not in (0, 1)]
    if odd:
        raise SimulationError("dll_loop: a decision is neither 0 nor 1 for " + ", ".join(odd))
    return values


def _run(bench, title, header, netlist, run_dir, params=None):
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    deck = spice_run.write_wrapper(run_dir / bench.name, title, header, netlist, bench)
    if params:
        deck.write_text(spice_run.set_params(deck.read_text(), params, bench.stem))
    output = spice_run.run_ngspice(deck, run_dir)
    return spice_run.parse_figures(output)


def distribution_residual(header, netlist, run_dir, vdd):
    figures = _run(DIST_BENCH, f"dist_residual at {vdd} V", header, netlist, run_dir)
    late, early = tap_spread(figures)
    return {"dist_residual_ps": residual(figures), "dist_tap_late_ps": late, "dist_tap_early_ps": early}


def detector_offset(header, netlist, run_dir, vdd):
    figures = _run(PD_BENCH, f"dll_pd_centre at {vdd} V", header, netlist, run_dir)
    return {"pd_offset_ps": offset(figures)}


def loop_check(header, netlist, run_dir, vdd, held):
    """Detector decisions in the loop at the held code minus 2 (early) and plus 2 (late)."""
    if not 2 <= held <= 29:
        raise SimulationError(f"dll_loop: held code {held} leaves no room for two codes either side")
    figures = _run(LOOP_BENCH, f"dll_loop at {vdd} V, held code {held}", header, netlist, run_dir, {"held": held})
    return loop_verdict(figures)

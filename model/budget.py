"""Timing budget at the A sampler: every term from a figure measured at the corner."""

import importlib
import math
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from model.conditions import CK800_DUTY_ERROR, CK800_JITTER_RMS

UI_PS = 625.0
# sample A sits this far from the mean crossing at a step of 7/16 UI
STEP_ROOM_PS = UI_PS / 16
# one side of 14 sigma peak to peak, for 1e-12
RANDOM_SIGMA = 7.0
# receive mismatch from 16 samples, taken at 3 sigma
MISMATCH_SIGMA = 3.0
# shares of the ck800 duty-cycle error d that an odd bit carries, with the DLL locking twice
# the stage at T/2 + d
DUTY_LATE = 0.5
DUTY_EARLY = 1.5
# benches of the other terms run side by side
WORKERS = 3
A_PHASES = (90, 270)
PHASES = (0, 90, 180, 270)
EDGES = ("rise", "fall")

# terms measured by other benches: module, function, figures it must return
SOURCES = {
    "receive_jitter": ("model.receiver", "receive_jitter", ("rj_fs",)),
    "receive_skew": ("sim.skew", "receive_skew_at_corner",
                     tuple(f"skew_{p}_{e}_{kind}" for p in PHASES for e in EDGES for kind in ("ps", "sigma_ps"))),
    "detector_offset": ("model.placement", "detector_offset", ("pd_offset_ps",)),
    "distribution_residual": ("model.placement", "distribution_residual",
                              ("dist_residual_ps", "dist_tap_late_ps", "dist_tap_early_ps")),
    "crossed_supply": ("sim.supplies", "crossed_supply", ("crossed_ps",)),
    "supply_bounce": ("sim.supplies", "supply_bounce", ("bounce_mv", "bounce_ps")),
}

# figures kept where a bench gives them
OPTIONAL = {"crossed_supply": ("crossed_early_ps",)}

TERMS = ("isi_xtalk", "rx_skew", "rx_mismatch", "distribution", "crossed", "duty", "bounce", "random",
         "period_jitter")


class BudgetError(ValueError):
    pass


def finite(figures, names, source):
    missing = [name for name in names if name not in figures]
    if missing:
        raise BudgetError(f"{source}: no value for {', '.join(missing)}")
    bad = [name for name in names if not isinstance(figures[name], (int, float)) or not math.isfinite(figures[name])]
    if bad:
        raise BudgetError(f"{source}: non-finite value for {', '.join(bad)}")
    return {name: float(figures[name]) for name in names}


def _calls(run_dir, only, skew_code, skip=()):
    calls = []
    for name, (module_name, function_name, names) in SOURCES.items():
        if only is not None and name not in only or name in skip:
            continue
        try:
            module = importlib.import_module(module_name)
        except ImportError as error:
            raise BudgetError(f"{name}: {module_name} cannot be imported ({error})") from None
        function = getattr(module, function_name, None)
        if function is None:
            raise BudgetError(f"{name}: {module_name} has no {function_name}")
        folder = Path(run_dir) / name
        folder.mkdir(parents=True, exist_ok=True)
        extra = {"code": skew_code} if name == "receive_skew" and skew_code is not None else {}
        calls.append((name, function, function_name, names, folder, extra))
    return calls


def _run(call, header, netlist, vdd):
    name, function, function_name, names, folder, extra = call
    result = function(header, netlist, folder, vdd, **extra)
    if not isinstance(result, dict):
        raise BudgetError(f"{name}: {function_name} returned no figures")
    figures = finite(result, names, function_name)
    figures.update(finite(result, [key for key in OPTIONAL.get(name, ()) if key in result], function_name))
    return figures


def start_terms(pool, header, netlist, run_dir, vdd, only, skew_code=None):
    """The benches of measured_terms started on pool, before their figures are needed: name -> future."""
    return {call[0]: pool.submit(_run, call, header, netlist, vdd) for call in _calls(run_dir, only, skew_code)}


def measured_terms(header, netlist, run_dir, vdd, only=None, skew_code=None, started=None):
    """Figures of the other benches at this corner, each run in a folder of its own.

    A missing function or figure is an error. skew_code is the DLL code that the
    receive skew bench holds, where training has already found it. The benches run
    side by side, WORKERS at a time. started holds benches already started by start_terms
    (name -> future), whose figures are taken instead of running them again.
    """
    started = started or {}
    if only is not None:
        extra = sorted(set(started) - set(only))
        if extra:
            raise BudgetError(f"started benches that were not asked for: {', '.join(extra)}")
    calls = _calls(run_dir, only, skew_code, skip=started)
    figures = {}
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        for result in pool.map(lambda call: _run(call, header, netlist, vdd), calls):
            figures.update(result)
    for future in started.values():
        figures.update(future.result())
    return figures


def receive_skew(figures, stage1_shift=0.0):
    """Worst systematic skew of the A samplers, late and early side, and 3 sigma of its mismatch.

    A positive skew means the sampler samples the pad late, so the data looks early.
    stage1_shift moves both A phases, as a change of DLL stage 1 after training does.
    """
    late, early, spread = -math.inf, -math.inf, 0.0
    for phase in A_PHASES:
        for edge in EDGES:
            skew = figures[f"skew_{phase}_{edge}_ps"] + stage1_shift
            sigma = figures[f"skew_{phase}_{edge}_sigma_ps"]
            if sigma < 0:
                raise BudgetError(f"skew_{phase}_{edge}_sigma_ps is negative")
            late = max(late, -skew)
            early = max(early, skew)
            spread = max(spread, MISMATCH_SIGMA * sigma)
    return late, early, spread


def terms(isi, figures, stage1_shift=0.0, duty_error=CK800_DUTY_ERROR, jitter_rms=CK800_JITTER_RMS):
    """Every term of both sides in ps.

    isi holds the far-pad spread of the model (early, single, run in ps).
    figures holds the other benches' figures. Returns (late, early), each a
    dict of terms, where the late side carries the spread after a run.

    The receive skew bench holds stage 1 at the trained code and puts the bank under
    test on the far tap, so the held phase error, half the detector offset and the far
    tap against the data replica are inside rx_skew and are not added again.
    """
    for side in ("early", "single", "run"):
        if side not in isi or not math.isfinite(isi[side]):
            raise BudgetError(f"far-pad spread has no '{side}' value")
    needed = sum((names for _, _, names in SOURCES.values()), ())
    finite(figures, needed, "budget")
    for value in (duty_error, jitter_rms):
        if not math.isfinite(value) or value < 0:
            raise BudgetError("duty-cycle error and ck800 jitter must be finite and non-negative")
    if not math.isfinite(stage1_shift):
        raise BudgetError("stage 1 shift is not finite")
    for name in ("rj_fs", "dist_tap_late_ps", "dist_tap_early_ps"):
        if figures[name] < 0:
            raise BudgetError(f"{name} is negative")

    skew_late, skew_early, mismatch = receive_skew(figures, stage1_shift)
    # the strobe receivers are copies of the DQ receiver behind the same pads and edges, so the
    # clock of each A sampler is taken to carry rj_fs of its own
    strobe_rj = figures["rj_fs"]
    random = RANDOM_SIGMA * math.hypot(figures["rj_fs"], strobe_rj) * 1e-3
    common = {
        "rx_mismatch": mismatch,
        "bounce": abs(figures["bounce_ps"]),
        "random": random,
    }
    # crossed_ps is the latest edge with the supplies crossed, crossed_early_ps the earliest where given
    crossed_early = abs(figures.get("crossed_early_ps", figures["crossed_ps"]))
    if not math.isfinite(crossed_early):
        raise BudgetError("crossed_early_ps is not finite")
    late = {"isi_xtalk": isi["run"], "rx_skew": skew_late, "distribution": figures["dist_tap_late_ps"],
            "crossed": abs(figures["crossed_ps"]), "duty": DUTY_LATE * duty_error * 1e12,
            "period_jitter": 0.0, **common}
    # the edge that ends bit i leaves one ck800 edge after the one that placed A(i)
    early = {"isi_xtalk": isi["early"], "rx_skew": skew_early, "distribution": figures["dist_tap_early_ps"],
             "crossed": crossed_early, "duty": DUTY_EARLY * duty_error * 1e12,
             "period_jitter": RANDOM_SIGMA * math.sqrt(2) * jitter_rms * 1e12, **common}
    return late, early


def total(side):
    return sum(side[name] for name in TERMS)


def gate_spread(late, early, isi):
    """Spread of the gate set: early, late after a single bit, late after a run, without the duty terms.

    The duty terms are carried on odd bits only, by the gate set itself.
    """
    run = total(late) - late["duty"]
    single = run - isi["run"] + isi["single"]
    return {"early": max(total(early) - early["duty"], 0.0), "single": max(single, 0.0), "run": max(run, single, 0.0)}


def margin_ui(late, early):
    """Distance of sample A from the nearest edge at a step of 7/16 UI, at the spread's extremes."""
    return (STEP_ROOM_PS - max(total(late), total(early))) / UI_PS


def table(late, early):
    """Printed figures of the budget, in ps."""
    rows = {}
    for name in TERMS:
        rows[f"late_{name}_ps"] = late[name]
        rows[f"early_{name}_ps"] = early[name]
    rows["late_spread_ps"] = total(late)
    rows["early_spread_ps"] = total(early)
    # the Gaussian noise and jitter that margin_ui assumes at 1e-12, one sigma a side
    rows["late_sigma_ps"] = side_jitter(late)[1]
    rows["early_sigma_ps"] = side_jitter(early)[1]
    return rows


def side_jitter(side):
    """Deterministic part and Gaussian sigma of one side, both in ps.

    The random and period-jitter terms are RANDOM_SIGMA sigma each; every other term is taken at its worst.
    """
    for name in TERMS:
        value = side.get(name)
        if value is None or not math.isfinite(value):
            raise BudgetError(f"side has no finite '{name}' term")
    if side["random"] < 0 or side["period_jitter"] < 0:
        raise BudgetError("random and period-jitter terms must not be negative")
    sigma = math.hypot(side["random"], side["period_jitter"]) / RANDOM_SIGMA
    if sigma <= 0:
        raise BudgetError("a side needs some random jitter for an error-rate estimate")
    return total(side) - side["random"] - side["period_jitter"], sigma


def bathtub(late, early, positions_ps, transition_density=0.5):
    """Estimated error rate of a sample at each position after the bit's mean starting crossing.

    The bit's starting edge eats into it by the late side and its ending edge by the early side, each as a
    worst-case part plus a Gaussian tail.
    """
    if not 0 < transition_density <= 1:
        raise BudgetError("transition density must lie in (0, 1]")
    late_dj, late_sigma = side_jitter(late)
    early_dj, early_sigma = side_jitter(early)
    rates = []
    for position in positions_ps:
        if not math.isfinite(position):
            raise BudgetError("sample position is not finite")
        start = 0.5 * math.erfc((position - late_dj) / (math.sqrt(2) * late_sigma))
        end = 0.5 * math.erfc((UI_PS - position - early_dj) / (math.sqrt(2) * early_sigma))
        rates.append(min(0.5, transition_density * (start + end)))
    return rates

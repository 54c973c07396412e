#!/usr/bin/env python3
"""The two dies' supplies: crossed supply levels and the transmit supply's bounce."""

import os
import sys
from pathlib import Path

import numpy as np

from model import measure
from model.conditions import SUPPLY_TOLERANCE
from model.measure import MeasurementError
from sim import spice_run
from sim.spice_run import ROOT, SimulationError

CROSSED_BENCH = ROOT / "benches" / "crossed_supply.sp"
BOUNCE_BENCH = ROOT / "benches" / "bounce.sp"

NOMINAL_VDD = 1.8
UI = 625e-12

# crossed bench: its crossed levels, the vref_gen instance, and the DQ edges of its pattern
CROSSED_LEVELS = ".csparam vhigh=1.89 vlow=1.71"
STROBE_REFERENCE = "xvref t_core c_core vref vdd_rx 0 vref_gen"
RAILS_REFERENCE = "xvref vdd_rx 0 vref vdd_rx 0 vref_gen"
CROSSED_EDGES = {"rise": 2, "fall": 2}
CROSSED_WAVES = ["v(dq_o)", "v(dq_ob)", "v(ck0)", "v(ck180)", "v(vref)"]

# bounce bench: rails are read from 1 ns, before the first data edge, and the victim's edges
BOUNCE_START = 1.0e-9
BOUNCE_EDGES = {"rise": 2, "fall": 2}


def substitute(text, old, new):
    """Replace the one line of text that reads old."""
    lines = text.split("\n")
    found = [n for n, line in enumerate(lines) if line.strip() == old]
    if len(found) != 1:
        raise SimulationError(f"expected one line '{old}', found {len(found)}")
    lines[found[0]] = new
    return "\n".join(lines)


def crossings(time, value, level):
    """(time, direction) of every crossing of level, in time order."""
    value = np.asarray(value, dtype=float)
    edges = [(when, "rise") for when in measure.rising_crossings(time, value, level)]
    edges += [(when, "fall") for when in measure.rising_crossings(time, -value, -level)]
    return sorted(edges)


def edge_skews(time, data, data_level, strobes, strobe_level, limit=UI / 2):
    """Each data crossing against the nearest rising crossing of any strobe receiver.

    Returns (direction, ps) pairs in time order, positive where the data edge comes late.
    """
    references = np.sort(np.concatenate([measure.rising_crossings(time, wave, strobe_level) for wave in strobes]))
    if references.size == 0:
        raise MeasurementError("no rising strobe crossing")
    edges = crossings(time, data, data_level)
    if not edges:
        raise MeasurementError("no data crossing")
    skews = []
    for when, direction in edges:
        nearest = references[np.argmin(np.abs(references - when))]
        if abs(when - nearest) > limit:
            raise MeasurementError(f"data crossing at {when * 1e12:.1f} ps has no strobe crossing within "
                                   f"{limit * 1e12:.0f} ps")
        skews.append((direction, (when - nearest) * 1e12))
    return skews


def vref_offset_mv(time, vref, data, level):
    """Mean of VREF at the data crossings, less level, in mV."""
    time = np.asarray(time, dtype=float)
    vref = np.asarray(vref, dtype=float)
    if vref.shape != time.shape or not np.all(np.isfinite(vref)):
        raise MeasurementError("VREF waveform must be finite and as long as its time")
    edges = crossings(time, data, 0.0)
    if not edges:
        raise MeasurementError("no data crossing to read VREF at")
    at = np.interp([when for when, _ in edges], time, vref)
    return float(np.mean(at) - level) * 1e3


def edge_shifts(reference, moved):
    """Change of every edge's skew between two runs of the same pattern."""
    if len(reference) != len(moved) or not reference:
        raise MeasurementError(f"{len(moved)} edges against {len(reference)} in the reference run")
    shifts = []
    for (direction, before), (other, after) in zip(reference, moved):
        if direction != other:
            raise MeasurementError("the two runs' edges differ in direction")
        shifts.append((direction, after - before))
    return shifts


def latest(shifts_by_case):
    """Latest shift of each edge direction in each case, the latest of all (crossed_ps) and the earliest."""
    if not shifts_by_case:
        raise MeasurementError("no crossed case")
    figures = {}
    for case, shifts in shifts_by_case.items():
        for direction in ("rise", "fall"):
            values = [value for kind, value in shifts if kind == direction]
            if not values:
                raise MeasurementError(f"{case}: no {direction} edge")
            figures[f"{direction}_{case}_ps"] = max(values)
    figures["crossed_ps"] = max(figures.values())
    figures["crossed_early_ps"] = min(value for shifts in shifts_by_case.values() for _, value in shifts)
    return figures


def crossed_cases(vdd):
    """Transmitting and receiving supplies: both at the corner, then crossed at the tolerance."""
    if not vdd > 0:
        raise ValueError(f"corner vdd {vdd} is not positive")
    high = NOMINAL_VDD * (1 + SUPPLY_TOLERANCE)
    low = NOMINAL_VDD * (1 - SUPPLY_TOLERANCE)
    return {"nominal": (vdd, vdd), "txhigh": (high, low), "txlow": (low, high)}


def crossed_supply(header, netlist, run_dir, vdd, reference="strobe"):
    """DQ edge shifts against the strobe receivers with the dies' supplies crossed (ps), and VREF
    against the receiving die's vdd/2 at the DQ edges (mV).

    reference "rails" feeds vref_gen from the receiving die's rails in place of the strobe pair,
    which is the divider that VREF came from before.
    """
    if reference not in ("strobe", "rails"):
        raise ValueError(f"unknown reference {reference}")
    cases = crossed_cases(vdd)
    folder = Path(run_dir) / f"crossed_{reference}"
    folder.mkdir(parents=True, exist_ok=True)
    deck = spice_run.write_wrapper(folder / "crossed_supply.sp", "crossed_supply at the corner", header,
                                   netlist, CROSSED_BENCH)
    text = substitute(deck.read_text(), CROSSED_LEVELS,
                      f".csparam vhigh={cases['txhigh'][0]:.6g} vlow={cases['txhigh'][1]:.6g}")
    if reference == "rails":
        text = substitute(text, STROBE_REFERENCE, RAILS_REFERENCE)
    deck.write_text(text)
    output = spice_run.run_ngspice(deck, folder)
    spice_run.require(spice_run.parse_figures(output), ("crossed_done",), "crossed_supply")

    skews, offsets = {}, {}
    for case, (_, vrx) in cases.items():
        wave = measure.read_wrdata(folder / f"crossed_{case}.txt", CROSSED_WAVES)
        # the samplers decide on the out-outb crossing of the DQ receiver, while each phase
        # buffer sees one strobe receiver output alone
        data = wave["v(dq_o)"] - wave["v(dq_ob)"]
        skews[case] = edge_skews(wave["time"], data, 0.0, (wave["v(ck0)"], wave["v(ck180)"]), vrx / 2)
        for direction, count in CROSSED_EDGES.items():
            found = sum(1 for kind, _ in skews[case] if kind == direction)
            if found != count:
                raise MeasurementError(f"crossed_supply {case}: {found} {direction} edges where {count} were sent")
        offsets[f"vref_{case}_mv"] = vref_offset_mv(wave["time"], wave["v(vref)"], data, vrx / 2)
    nominal = skews.pop("nominal")
    figures = latest({case: edge_shifts(nominal, moved) for case, moved in skews.items()})
    figures.update(offsets)
    return figures


def rail_bounce_mv(time, rail, start):
    """Largest departure of a rail from its level before start, in mV."""
    time = np.asarray(time, dtype=float)
    rail = np.asarray(rail, dtype=float)
    if time.shape != rail.shape or time.size < 2 or not (np.all(np.isfinite(rail)) and np.all(np.isfinite(time))):
        raise MeasurementError("rail waveform and time must be finite and of equal length")
    if np.any(np.diff(time) < 0):
        raise MeasurementError("rail waveform time is not monotonic")
    before = time < start
    after = ~before
    if not before.any() or not after.any():
        raise MeasurementError(f"the rail waveform does not span {start * 1e9:.3g} ns")
    settled = rail[before][-1]
    return float(np.max(np.abs(rail[after] - settled))) * 1e3


def edge_push(time, victim, quiet, level):
    """Delay of every victim crossing against the same crossing of the quiet copy (direction, ps)."""
    moved = crossings(time, victim, level)
    reference = crossings(time, quiet, level)
    if len(moved) != len(reference) or not moved:
        raise MeasurementError(f"{len(moved)} victim edges against {len(reference)} quiet ones")
    pushes = []
    for (when, direction), (then, other) in zip(moved, reference):
        if direction != other:
            raise MeasurementError("victim and quiet edges differ in direction")
        if abs(when - then) > UI / 2:
            raise MeasurementError(f"victim edge at {when * 1e12:.1f} ps is more than half a UI from its "
                                   "quiet copy")
        pushes.append((direction, (when - then) * 1e12))
    return pushes


def supply_bounce(header, netlist, run_dir, vdd):
    """Peak rail bounce at the die (mV) and the latest push of the victim's far-pad edges (ps)."""
    folder = Path(run_dir) / "bounce"
    folder.mkdir(parents=True, exist_ok=True)
    deck = spice_run.write_wrapper(folder / "bounce.sp", "bounce at the corner", header, netlist, BOUNCE_BENCH)
    output = spice_run.run_ngspice(deck, folder)
    spice_run.require(spice_run.parse_figures(output), ("bounce_done",), "bounce")
    wave = measure.read_wrdata(folder / "bounce_wave.txt", ["v(vdd_tx)", "v(vss_tx)", "v(far_dq4)", "v(far_q4)"])
    supply = rail_bounce_mv(wave["time"], wave["v(vdd_tx)"], BOUNCE_START)
    ground = rail_bounce_mv(wave["time"], wave["v(vss_tx)"], BOUNCE_START)
    pushes = edge_push(wave["time"], wave["v(far_dq4)"], wave["v(far_q4)"], vdd / 2)
    figures = {"bounce_mv": max(supply, ground), "supply_bounce_mv": supply, "ground_bounce_mv": ground}
    for direction, count in BOUNCE_EDGES.items():
        values = [value for kind, value in pushes if kind == direction]
        if len(values) != count:
            raise MeasurementError(f"bounce: {len(values)} victim {direction} edges where {count} were sent")
        figures[f"{direction}_bounce_ps"] = max(values)
    figures["bounce_ps"] = max(figures["rise_bounce_ps"], figures["fall_bounce_ps"])
    return figures


def main(argv):
    """Command bench: `crossed` (VREF from the strobe pair), `crossed rails` or `bounce`."""
    usage = argv[1:] in (["crossed"], ["crossed", "strobe"], ["crossed", "rails"], ["bounce"])
    if not usage:
        print("usage: python3 -m sim.supplies crossed [strobe|rails] | bounce", file=sys.stderr)
        return 2
    try:
        header, netlist, run_dir = spice_run.environment()
        vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
        if not vdd > 0:
            raise SimulationError("SIGNOFF_VDD is not set")
        if argv[1] == "crossed":
            figures = crossed_supply(header, netlist, run_dir, vdd, *argv[2:])
        else:
            figures = supply_bounce(header, netlist, run_dir, vdd)
    except (SimulationError, MeasurementError, OSError, ValueError) as error:
        print(f"supplies.py {' '.join(argv[1:])}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

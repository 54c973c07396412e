"""Training of the real RTL on the corner's DLL curve, with the detector's offset and seeded noise."""

import math
from pathlib import Path

from model import dll
from sim import spice_run
from sim.spice_run import ROOT, SimulationError

RTL = ROOT / "rtl"
TESTBENCH = ROOT / "tb" / "train_tb.sv"
SEED = 11
HALF_PERIOD_PS = 625.0


class TrainingError(ValueError):
    pass


def parse(text):
    """Figures of the training testbench."""
    figures = spice_run.parse_figures(text)
    names = ("train_clocks", "train_locked", "train_status", "dll_code1", "dll_code2")
    missing = [name for name in names if name not in figures]
    if missing:
        raise TrainingError("training printed no " + ", ".join(missing))
    result = {name: figures[name] for name in names}
    for name, value in result.items():
        if not math.isfinite(value) or value != int(value) or value < 0:
            raise TrainingError(f"training printed {name} = {value}, not a count")
    if result["train_locked"] not in (0, 1):
        raise TrainingError("train_locked must be 0 or 1")
    for name in ("dll_code1", "dll_code2"):
        if result[name] > dll.CODES - 1:
            raise TrainingError(f"{name} = {result[name]:g} is not a 5-bit code")
    return {name: int(value) for name, value in result.items()}


def detector_model(loop):
    """The detector's sense in the loop, from its decisions at the held code minus 2 and plus 2."""
    early, late = loop["loop_early_minus2"], loop["loop_late_plus2"]
    if early == 1 and late == 1:
        return "normal", "none"
    if early == 0 and late == 0:
        return "inverted", "none"
    return "normal", "early" if early == 1 else "late"


def train(curve, run_dir, pd_offset_ps, pd_sigma_ps, seed=SEED, name="train", sense="normal", stuck="none",
          must_lock=True, trace=None):
    """Train from reset on the curve; returns the parsed figures. With trace, the testbench writes the
    codes of every clock there."""
    for value in (pd_offset_ps, pd_sigma_ps):
        if not math.isfinite(value):
            raise TrainingError("detector offset and noise must be finite")
    if pd_sigma_ps < 0:
        raise TrainingError("detector noise must not be negative")
    table = Path(run_dir) / f"{name}_curve.txt"
    dll.write_table(curve, table)
    plusargs = [f"+curve={table}", f"+pd_offset_ps={pd_offset_ps:.3f}", f"+pd_sigma_ps={pd_sigma_ps:.3f}",
                f"+seed={seed}", f"+stuck={stuck}", f"+sense={sense}"]
    if trace is not None:
        plusargs.append(f"+trace={Path(trace).resolve()}")
    output = spice_run.run_icarus([TESTBENCH] + sorted(RTL.glob("*.sv")), "train_tb", run_dir, plusargs, name)
    result = parse(output)
    if must_lock and result["train_locked"] != 1:
        raise SimulationError(f"training did not lock on this corner's curve, status "
                              f"{result['train_status']} (see {name}.log)")
    return result


def read_trace(path, clocks):
    """Clock, code1, code2 and the detector's decision of every clock of a training trace, shape (clocks, 4)."""
    rows = []
    for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        if line.startswith("#"):
            continue
        words = line.split()
        try:
            row = [int(word) for word in words]
        except ValueError:
            raise TrainingError(f"trace line {number} is garbled: {line!r}") from None
        if len(row) != 4 or row[0] != len(rows) or not (0 <= row[1] < dll.CODES and 0 <= row[2] < dll.CODES) \
                or row[3] not in (0, 1):
            raise TrainingError(f"trace line {number} is garbled: {line!r}")
        rows.append(row)
    if len(rows) != clocks:
        raise TrainingError(f"trace holds {len(rows)} clocks, training took {clocks}")
    return rows


def held_error_ps(curve, code1, code2, pd_offset_ps, signed=False):
    """Distance of stage 1 at the held codes from where a continuous loop would put it.

    A detector that reports early up to pd_offset_ps late centres both stages on
    (T/2 + offset) / 2, so only the quantisation, the noise and the stages'
    mismatch are left here. code2 sets nothing of ph90, which stage 1 alone gives.
    """
    delays = dll.stage_delays(curve)
    if not (0 <= code1 < dll.CODES and 0 <= code2 < dll.CODES):
        raise TrainingError("held codes out of range")
    error = delays[code1, 0] - (HALF_PERIOD_PS + pd_offset_ps) / 2
    return error if signed else abs(error)


def half_step_ps(curve, code):
    """Half the larger step of stage 1 next to the held code."""
    delays = dll.stage_delays(curve)[:, 0]
    steps = [delays[code] - delays[code - 1] if code > 0 else 0.0,
             delays[code + 1] - delays[code] if code < dll.CODES - 1 else 0.0]
    return max(steps) / 2

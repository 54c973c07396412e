"""The model's work at one corner: pulse responses, budget, training, steps and wake-up after drift."""

import re
from pathlib import Path

from model import budget, pda, steps, training
from sim import spice_run
from sim.spice_run import ROOT, SimulationError

UI = 625e-12
DRV_BENCH = ROOT / "benches" / "drv_impedance.sp"
HELD_BENCH = ROOT / "benches" / "dll_held.sp"
DRIFT_C = 50.0
TEMPERATURE_RANGE = (-40.0, 105.0)
# training needs these two before the rest of the budget
TRAINING_TERMS = ("detector_offset", "receive_jitter")
TEMP_LINE = re.compile(r"^\s*\.temp\s+(\S+)\s*$", re.IGNORECASE | re.MULTILINE)


def driver_ohm(figures):
    return (figures["drv_up_ohm"] + figures["drv_dn_ohm"]) / 2


def far_pad(header, netlist, run_dir, vdd, figures, network=None):
    """Pulse responses, worst-case eye and crossing spread of the model at this corner."""
    pulses, printed, network = pda.build(header, netlist, run_dir, driver_ohm(figures), UI, vdd, network)
    height, width = pulses.eye()
    spread = pulses.crossing_spread()
    isi = {side: spread[side] * 1e12 for side in ("early", "single", "run")}
    printed.update(model_eye_h_v=height, model_eye_w_ui=width, model_slope_mv_ps=spread["slope"] * 1e-9,
                   model_isi_early_ps=isi["early"], model_isi_single_ps=isi["single"],
                   model_isi_run_ps=isi["run"])
    return isi, printed, network


def trained(curve, run_dir, terms, name="train", loop=None, must_lock=True):
    """Training on the curve with the detector's offset and sense and, as its noise, the receive path's jitter."""
    sense, stuck = training.detector_model(loop) if loop is not None else ("normal", "none")
    result = training.train(curve, run_dir, terms["pd_offset_ps"], terms["rj_fs"] * 1e-3, name=name,
                            sense=sense, stuck=stuck, must_lock=must_lock)
    code1, code2 = result["dll_code1"], result["dll_code2"]
    held = training.held_error_ps(curve, code1, code2, terms["pd_offset_ps"])
    half = training.half_step_ps(curve, code1)
    return result, held, half


def detector_centred(loop):
    """The loop bench shows the detector deciding normally, so it has a centre to measure."""
    return training.detector_model(loop) == ("normal", "none")


def lane_training(header, netlist, run_dir, vdd, figures, curve, started=None):
    """What the lane repeats of the model's work: training and the pulse responses.

    started holds the training benches where budget.start_terms has already started them.
    """
    terms = budget.measured_terms(header, netlist, run_dir, vdd, only=TRAINING_TERMS, started=started)
    result, _, _ = trained(curve, run_dir, terms)
    far_pad(header, netlist, run_dir, vdd, figures)
    return result["dll_code1"], result["dll_code2"]


def drifted_header(header, run_dir):
    """A copy of the corner's header 50 C away, toward the middle of the range."""
    text = Path(header).read_text()
    found = TEMP_LINE.findall(text)
    if len(found) != 1:
        raise SimulationError(f"{header}: expected one .temp line, found {len(found)}")
    corner = float(found[0])
    drifted = corner + DRIFT_C if corner + DRIFT_C <= TEMPERATURE_RANGE[1] else corner - DRIFT_C
    if drifted < TEMPERATURE_RANGE[0]:
        raise SimulationError(f"no temperature 50 C from {corner:g} C inside the range")
    path = Path(run_dir) / "header_drift.spice"
    path.write_text(TEMP_LINE.sub(f".temp {drifted:g}", text))
    return path, corner, drifted


def held_delays(header, netlist, run_dir, code1, code2):
    codes = Path(run_dir) / "held_codes.spice"
    codes.write_text(f".param held1={code1} held2={code2}\n")
    deck = spice_run.write_wrapper(Path(run_dir) / "dll_held.sp", "dll_held at the held codes", header, netlist,
                                   HELD_BENCH, [codes])
    output = spice_run.run_ngspice(deck, run_dir)
    figures = spice_run.require(spice_run.parse_figures(output), ("held_stage1_ps", "held_stage2_ps"), "dll_held")
    if not all(value > 0 for value in figures.values()):
        raise SimulationError("dll_held: delays must be positive")
    return figures


def wake_drift(header, netlist, run_dir, vdd, codes, held_signed, terms, network, log):
    """The codes held at the corner, with the DLL and the block figures 50 C away, through the gate set."""
    drift_dir = Path(run_dir) / "drift"
    drift_dir.mkdir(exist_ok=True)
    drift_header, corner, drifted = drifted_header(header, drift_dir)
    log(f"model: wake-up at {drifted:g} C with the codes trained at {corner:g} C")

    deck = spice_run.write_wrapper(drift_dir / "drv_impedance.sp", "drv_impedance after drift", drift_header,
                                   netlist, DRV_BENCH)
    drive = spice_run.require(spice_run.parse_figures(spice_run.run_ngspice(deck, drift_dir)),
                              ("drv_up_ohm", "drv_dn_ohm"), "drv_impedance")
    isi, _, _ = far_pad(drift_header, netlist, drift_dir, vdd, drive, network)
    # the receive skew already holds the phase error at the corner, so only the drift of
    # stage 1 at the held codes moves the A samplers
    before = held_delays(header, netlist, run_dir, *codes)
    after = held_delays(drift_header, netlist, drift_dir, *codes)
    drift = after["held_stage1_ps"] - before["held_stage1_ps"]
    error = abs(held_signed + drift)
    late, early = budget.terms(isi, terms, stage1_shift=drift)
    spread = budget.gate_spread(late, early, isi)
    good, misses = steps.steps_ok(spread, (late["duty"], early["duty"]), drift_dir)
    for step, names in misses.items():
        log(f"model: after drift, {len(names)} bursts misread at {step} UI, first {names[0]}")
    figures = {"drift_temp_c": drifted, "drift_stage1_ps": drift,
               "drift_held_error_ps": error, "drift_late_spread_ps": budget.total(late),
               "drift_early_spread_ps": budget.total(early), "drift_steps_ok": good,
               "wake_drift_ok": int(good == len(steps.cases.STEPS))}
    return figures


def model_figures(header, netlist, run_dir, vdd, figures, curve, log, loop, early_skew=None):
    """Every figure of the model bench beyond the block benches.

    Training that does not lock prints its status and no train_clocks, and the rest is not run.
    early_skew is (code, futures) where the receive skew bench was started at the curve's held
    code before training; its figures are taken if training holds the same code.
    """
    isi, printed, network = far_pad(header, netlist, run_dir, vdd, figures)
    log("model: far-pad eye {:.3f} V, {:.3f} UI, spread early {:.2f} ps, late {:.2f}/{:.2f} ps".format(
        printed["model_eye_h_v"], printed["model_eye_w_ui"], isi["early"], isi["single"], isi["run"]))

    centred = detector_centred(loop)
    if centred:
        terms = budget.measured_terms(header, netlist, run_dir, vdd, only=TRAINING_TERMS)
    else:
        # a detector that decides wrongly in the loop has no centre to measure, and its offset
        # cannot change what training does with it
        log("model: the loop bench shows the detector deciding wrongly, so training runs with its "
            "measured sense and no offset")
        terms = budget.measured_terms(header, netlist, run_dir, vdd, only=("receive_jitter",))
        terms["pd_offset_ps"] = 0.0
    result, held, half = trained(curve, run_dir, terms, loop=loop, must_lock=False)
    if result["train_locked"] != 1:
        log(f"model: training did not lock (status {result['train_status']:g}), so no train_clocks and "
            "nothing after training is run")
        printed.update({name: value for name, value in terms.items() if name != "pd_offset_ps" or centred})
        printed.update(train_locked=0, train_status=result["train_status"])
        return printed
    rest = [name for name in budget.SOURCES if name not in TRAINING_TERMS]
    started = {}
    if early_skew is not None:
        if early_skew[0] == result["dll_code1"]:
            started = early_skew[1]
        else:
            log(f"model: training holds code {result['dll_code1']:g}, not the curve's {early_skew[0]}, so the "
                "receive skew bench runs again")
    terms.update(budget.measured_terms(header, netlist, run_dir, vdd, only=rest, skew_code=result["dll_code1"],
                                       started=started))
    printed.update(terms)
    printed.update(train_clocks=result["train_clocks"], train_code1=result["dll_code1"],
                   train_code2=result["dll_code2"], train_held_error_ps=held, train_half_step_ps=half)

    late, early = budget.terms(isi, terms)
    printed.update(budget.table(late, early))
    spread = budget.gate_spread(late, early, isi)
    duty = (late["duty"], early["duty"])
    log("model: gate spread early {early:.2f} ps, single {single:.2f} ps, run {run:.2f} ps".format(**spread))
    printed.update(gate_early_ps=spread["early"], gate_single_ps=spread["single"], gate_run_ps=spread["run"],
                   gate_duty_late_ps=duty[0], gate_duty_early_ps=duty[1])
    good, misses = steps.steps_ok(spread, duty, run_dir, log)
    for step, names in misses.items():
        log(f"model: {len(names)} bursts misread at {step} UI, first {names[0]}")
    printed.update(steps_ok=good, margin_ui=budget.margin_ui(late, early))
    log("model: margin at 1e-12 with random jitter of {:.0f} fs rms in the DQ receiver and as much in the "
        "strobe receiver (7 sigma a side), and the detector noise of training at the DQ receiver's "
        "rms".format(terms["rj_fs"]))

    codes = (result["dll_code1"], result["dll_code2"])
    signed = training.held_error_ps(curve, *codes, terms["pd_offset_ps"], signed=True)
    printed.update(wake_drift(header, netlist, run_dir, vdd, codes, signed, terms, network, log))
    return printed

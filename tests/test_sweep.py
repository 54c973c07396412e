from fractions import Fraction
from pathlib import Path

import pytest

from sim import sweep

ROOT = Path(__file__).resolve().parents[1]

INSIDE = dict(sweep.cases.SPREADS["budget"])
LOG = ("gate_early_ps = 30\ngate_single_ps = 31.5\ngate_run_ps = 32\ngate_duty_late_ps = 2.5\n"
       "gate_duty_early_ps = 7.5\n")


def test_spread_from_a_model_log(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("model: lines before\n" + LOG)
    spread, duty = sweep.corner_figures("tt", log)
    assert spread == {"early": 30.0, "single": 31.5, "run": 32.0} and duty == (2.5, 7.5)


@pytest.mark.parametrize("text", [LOG.replace("gate_run_ps = 32\n", ""), LOG.replace("32", "nan"),
                                  LOG.replace("gate_duty_early_ps = 7.5\n", ""),
                                  LOG.replace("gate_run_ps = 32", "gate_run_ps = 20")])
def test_missing_or_garbled_log_fails(tmp_path, text):
    log = tmp_path / "command.log"
    log.write_text(text)
    with pytest.raises((sweep.SimulationError, sweep.steps.StepsError)):
        sweep.corner_figures("tt", log)
    with pytest.raises(sweep.SimulationError):
        sweep.corner_figures("tt", tmp_path / "none.log")


def test_bursts_repeat_by_seed():
    first = sweep.random_burst("tt:0:1", Fraction(3, 8), INSIDE, (2.5, 7.5))
    assert first == sweep.random_burst("tt:0:1", Fraction(3, 8), INSIDE, (2.5, 7.5))
    assert first != sweep.random_burst("tt:0:2", Fraction(3, 8), INSIDE, (2.5, 7.5))
    assert len(first[0]) == sweep.BURST_BITS and len(first[1]) == sweep.BURST_BITS // 16


def test_rtl_reads_bursts_inside_and_misses_beyond(tmp_path):
    step = Fraction(7, 16)
    inside = [sweep.random_burst(f"in:{n}", step, INSIDE, (0.0, 0.0)) for n in range(40)]
    read = sweep.read_bursts([frames for _, frames in inside], tmp_path, "inside")
    assert read == [bits for bits, _ in inside]

    beyond = {"early": 33.0, "single": 60.0, "run": 80.0}
    late = [sweep.random_burst(f"out:{n}", step, beyond, (0.0, 0.0)) for n in range(40)]
    read = sweep.read_bursts([frames for _, frames in late], tmp_path, "beyond")
    assert sum(got != bits for got, (bits, _) in zip(read, late)) > 0


def test_report_lists_misses():
    results = {"tt": {sweep.cases.step_label(step): [] for step in sweep.cases.STEPS}}
    results["tt"]["+7/16"] = ["tt:+7/16:4", "tt:+7/16:9"]
    text = sweep.report(results, {"tt": ({"early": 1.0, "single": 2.0, "run": 3.0}, (2.5, 7.5))}, 100, "make sweep", "abc")
    assert "| +7/16 | 2 |" in text and "| 0 | 0 |" in text
    assert "`tt:+7/16:4`" in text and "commit abc" in text

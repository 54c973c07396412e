import pytest

from model import budget
from sim import plot_bathtub
from sim.spice_run import SimulationError


def log_text(**changes):
    values = {f"{side}_{term}_ps": 1.0 for side in ("late", "early") for term in budget.TERMS}
    values.update(changes)
    return "".join(f"{name} = {value}\n" for name, value in values.items())


def test_bathtub_reads_both_sides_of_the_model_log(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("model bench\n" + log_text(late_crossed_ps=7.5, early_crossed_ps=2.5))
    late, early = plot_bathtub.corner_sides(log)
    assert late["crossed"] == 7.5 and early["crossed"] == 2.5
    assert budget.total(late) > budget.total(early)


@pytest.mark.parametrize("text", ["", log_text().replace("early_random_ps = 1.0\n", ""),
                                  log_text(late_bounce_ps="nan")])
def test_bathtub_log_missing_or_garbled_fails(tmp_path, text):
    log = tmp_path / "command.log"
    log.write_text(text)
    with pytest.raises(SimulationError):
        plot_bathtub.corner_sides(log)
    with pytest.raises(OSError):
        plot_bathtub.corner_sides(tmp_path / "none.log")

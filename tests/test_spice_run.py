
import pytest

from sim.spice_run import SPICE_FAILURES

RECOVERED = ("Warning: True gmin stepping failed\nNote: Starting source stepping\n"
             "Warning: singular matrix:  check node xvref.xrkup2.x0.t1\n\nNote: Source stepping completed\n")


def test_recovered_operating_point_is_not_a_failure():
    assert SPICE_FAILURES.search(RECOVERED) is None


@pytest.mark.parametrize("tail", ["doAnalyses: TRAN:  Timestep too small; time = 1e-9\n",
                                  "tran simulation(s) aborted\n",
                                  "Error: no such vector v(q0)\n",
                                  "Fatal: Pclm = -0.11 is not positive.\n",
                                  "Error on line 12 : unknown subckt: xfoo\n"])
def test_unrecovered_runs_fail(tail):
    assert SPICE_FAILURES.search(RECOVERED + tail) is not None

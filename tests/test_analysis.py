import pytest

from model import analysis

HEADER = "* corner\n.option seed=1\n.temp {}\n.param vdd=1.8\n"


@pytest.mark.parametrize("corner, drifted", [(27, 77), (105, 55), (-40, 10), (55, 105), (56, 6)])
def test_drift_moves_fifty_degrees_inside_the_range(tmp_path, corner, drifted):
    header = tmp_path / "header.spice"
    header.write_text(HEADER.format(corner))
    path, before, after = analysis.drifted_header(header, tmp_path)
    assert (before, after) == (corner, drifted)
    assert path.read_text() == HEADER.format(drifted)


@pytest.mark.parametrize("text", ["* corner\n.param vdd=1.8\n", HEADER.format(27) + ".temp 30\n"])
def test_header_needs_exactly_one_temperature(tmp_path, text):
    header = tmp_path / "header.spice"
    header.write_text(text)
    with pytest.raises(analysis.SimulationError):
        analysis.drifted_header(header, tmp_path)

import subprocess
import sys
from pathlib import Path

import pytest

from flow import figures

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "flow"
READER = ROOT / "flow" / "figures.py"


def run(route, report):
    return subprocess.run([sys.executable, str(READER), str(route), str(report)],
                          capture_output=True, text=True)


def test_known_answer_printed():
    result = run(CASES / "route.json", CASES / "slack_hold_slow_setup_fast.rpt")
    assert result.returncode == 0, result.stderr
    assert result.stdout == "route_violations = 3\nslack_slow_ns = 0.0871\nslack_fast_ns = -0.0312\n"


@pytest.mark.parametrize("report, slow, fast", [
    ("slack_hold_slow_setup_fast.rpt", 0.0871, -0.0312),
    ("slack_setup_slow_hold_fast.rpt", -0.2264, 0.0442),
])
def test_worst_of_setup_and_hold_at_each_corner(report, slow, fast):
    values = figures.figures(CASES / "route.json", CASES / report)
    assert values["slack_slow_ns"] == slow
    assert values["slack_fast_ns"] == fast


@pytest.mark.parametrize("route, report", [
    ("missing.json", "slack_hold_slow_setup_fast.rpt"),
    ("route.json", "missing.rpt"),
    ("route_no_count.json", "slack_hold_slow_setup_fast.rpt"),
    ("route.json", "slack_no_fast.rpt"),
    ("route.json", "slack_fast_no_hold.rpt"),
    ("route.json", "slack_garbled.rpt"),
])
def test_unreadable_input_fails(route, report):
    result = run(CASES / route, CASES / report)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "flow figures:" in result.stderr


@pytest.mark.parametrize("text", ["not json", "[3]", '{"detailedroute__route__drc_errors": "3"}',
                                  '{"detailedroute__route__drc_errors": -1}'])
def test_route_count_must_be_a_count(tmp_path, text):
    path = tmp_path / "route.json"
    path.write_text(text)
    with pytest.raises(figures.FiguresError):
        figures.route_violations(path)


def test_unbounded_slack_is_not_a_figure(tmp_path):
    path = tmp_path / "slack.rpt"
    path.write_text((CASES / "slack_setup_slow_hold_fast.rpt").read_text().replace("1.6890", "1e+30"))
    with pytest.raises(figures.FiguresError):
        figures.corner_slacks(path)

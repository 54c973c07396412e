import re

import numpy as np
import pytest

from model import dll


def bench_text(curve, noise=True):
    lines = ["Circuit: * dll_curve at tt"] if noise else []
    for code, row in enumerate(curve):
        if noise:
            lines.append(f"t_in_rise           =  {3.95e-9 + code * 1e-12:e}")
        lines.append("dll_curve " + " ".join([str(code)] + [f"{value:g}" for value in row]))
    return "\n".join(lines) + "\n"


def linear_curve(first_zero, first_step, second_zero, second_step, split=10.0):
    codes = np.arange(32)
    first = first_zero + first_step * codes
    second = second_zero + second_step * codes
    return np.column_stack([first - split, first + split, second - split, second + split])


def test_linear_curve_known_answer():
    curve = dll.read_curve(bench_text(linear_curve(250.0, 8.0, 260.0, 8.0)))
    found = dll.figures(curve)
    assert found["dll_min_ps"] == pytest.approx(260.0)
    assert found["dll_max_ps"] == pytest.approx(498.0)
    assert found["dll_step_ps"] == pytest.approx(8.0)
    assert found["dll_nonmonotonic"] == 0


def test_stage_delay_is_mean_of_edges():
    curve = linear_curve(300.0, 5.0, 300.0, 5.0, split=40.0)
    delays = dll.stage_delays(curve)
    assert delays[0] == pytest.approx([300.0, 300.0])
    assert delays[31] == pytest.approx([455.0, 455.0])


@pytest.mark.parametrize("worse", [0, 1])
def test_worst_stage_in_either_order(worse):
    slow, fast = (270.0, 9.0), (250.0, 8.0)
    curve = linear_curve(*(slow + fast) if worse == 0 else (fast + slow))
    curve[20:, 2 * worse:2 * worse + 2] += 12.0
    found = dll.figures(curve)
    assert found["dll_min_ps"] == pytest.approx(270.0)
    assert found["dll_max_ps"] == pytest.approx(498.0)
    assert found["dll_step_ps"] == pytest.approx(21.0)


def test_smaller_top_taken_from_either_stage():
    curve = linear_curve(250.0, 8.0, 250.0, 6.0)
    assert dll.figures(curve)["dll_max_ps"] == pytest.approx(250.0 + 6.0 * 31)
    curve = linear_curve(250.0, 6.0, 250.0, 8.0)
    assert dll.figures(curve)["dll_max_ps"] == pytest.approx(250.0 + 6.0 * 31)


def test_nonmonotonic_steps_counted():
    curve = linear_curve(250.0, 8.0, 250.0, 8.0)
    curve[10, 0:2] = curve[9, 0:2]
    curve[20, 0:2] -= 16.0
    curve[25, 2:4] -= 20.0
    found = dll.figures(curve)
    assert found["dll_nonmonotonic"] == 3


def test_lock_code():
    curve = linear_curve(250.0, 10.0, 260.0, 10.0)
    assert dll.lock_code(curve) == 6
    assert dll.lock_code(linear_curve(100.0, 1.0, 100.0, 1.0)) is None


@pytest.mark.parametrize("first, expected", [(620.0, 15), (610.0, 16)])
def test_held_code_nearer_half(first, expected):
    # both stages add 9 ps a code and sum to first at code 15, so code 16 is the first late one
    curve = linear_curve(first / 2 - 15 * 9.0, 9.0, first / 2 - 15 * 9.0, 9.0)
    assert dll.lock_code(curve) == 16
    assert dll.held_code(curve) == expected


def test_held_code_none_without_lock():
    assert dll.held_code(linear_curve(100.0, 1.0, 100.0, 1.0)) is None


def test_table_written(tmp_path):
    path = tmp_path / "dll.txt"
    dll.write_table(linear_curve(250.0, 8.0, 260.0, 8.5), path)
    lines = path.read_text().splitlines()
    data = [line for line in lines if not line.startswith("#")]
    assert len(data) == 32
    assert all(re.fullmatch(r"\d+ \d+\.\d\d \d+\.\d\d", line) for line in data)
    assert [int(line.split()[0]) for line in data] == list(range(32))
    assert data[0].split() == ["0", "250.00", "260.00"]
    assert data[31].split() == ["31", "498.00", "523.50"]


def test_missing_code_fails():
    text = bench_text(linear_curve(250.0, 8.0, 260.0, 8.0))
    text = "\n".join(line for line in text.splitlines() if not line.startswith("dll_curve 17 "))
    with pytest.raises(dll.CurveError, match="17"):
        dll.read_curve(text)


def test_empty_output_fails():
    with pytest.raises(dll.CurveError):
        dll.read_curve("Circuit: * dll_curve at ss\nError: measure t_d_fall: out of interval\n")


def test_truncated_line_fails():
    text = bench_text(linear_curve(250.0, 8.0, 260.0, 8.0))
    text = text.rstrip("\n").rsplit(" ", 1)[0] + "\n"
    with pytest.raises(dll.CurveError):
        dll.read_curve(text)


@pytest.mark.parametrize("bad", ["dll_curve 5 250 nan 260 262", "dll_curve 5 250 abc 260 262",
                                 "dll_curve 5 250 -3 260 262", "dll_curve 40 250 251 260 262",
                                 "dll_curve 5 250 251 260 262 270"])
def test_garbled_line_fails(bad):
    lines = bench_text(linear_curve(250.0, 8.0, 260.0, 8.0), noise=False).splitlines()
    lines[5] = bad
    with pytest.raises(dll.CurveError):
        dll.read_curve("\n".join(lines))


def test_duplicate_code_fails():
    text = bench_text(linear_curve(250.0, 8.0, 260.0, 8.0), noise=False)
    with pytest.raises(dll.CurveError):
        dll.read_curve(text + "dll_curve 3 250 251 260 262\n")


def test_wrong_shape_fails():
    with pytest.raises(dll.CurveError):
        dll.figures(np.ones((31, 4)))

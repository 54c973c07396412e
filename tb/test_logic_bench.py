import os
import shutil
import subprocess
import sys

import pytest

from sim.logic_bench import (RESET_SOURCES, RTL, SLICE_CASES, STATUS, TB, TRAINING_LIMIT, TRAINING_TIMEOUT,
                             BenchError, check_failed, check_locked, compile_harness, parse_unknown,
                             read_curve_table, reset_test, slice_cases, write_curve_table)


def linear_curve():
    return {code: (100.0 + 10 * code, 100.0 + 10 * code) for code in range(32)}


def figures(**values):
    base = {"train_clocks": 245, "train_locked": 1, "train_status": STATUS["locked"], "dll_code1": 21, "dll_code2": 21}
    base.update(values)
    return base


def test_curve_table_round_trip(tmp_path):
    path = tmp_path / "curve.txt"
    write_curve_table(linear_curve(), path, "linear")
    assert read_curve_table(path) == linear_curve()


@pytest.mark.parametrize("kind", ["missing", "short", "repeated", "garbled", "negative", "extra field"])
def test_curve_table_rejects(tmp_path, kind):
    path = tmp_path / "curve.txt"
    write_curve_table(linear_curve(), path, "linear")
    lines = path.read_text().splitlines()
    if kind == "missing":
        path = tmp_path / "absent.txt"
    elif kind == "short":
        lines = lines[:20]
    elif kind == "repeated":
        lines[6] = lines[5]
    elif kind == "garbled":
        lines[7] = "5 150.0x 150.0"
    elif kind == "negative":
        lines[8] = "6 -160.0 160.0"
    else:
        lines[9] += " 1.0"
    if kind != "missing":
        path.write_text("\n".join(lines) + "\n")
    with pytest.raises(BenchError):
        read_curve_table(path)


def test_check_locked():
    curve = linear_curve()
    assert check_locked(figures(), curve) == []
    assert check_locked(figures(dll_code1=22), curve)
    assert check_locked(figures(dll_code2=20), curve)
    assert check_locked(figures(dll_code1=22, dll_code2=22), curve, tolerance=1) == []
    assert check_locked(figures(train_locked=0, train_status=STATUS["time-out"]), curve)
    assert check_locked(figures(train_clocks=TRAINING_LIMIT + 1), curve)
    assert check_locked(figures(train_clocks=0), curve)


def test_check_failed():
    failed = figures(train_locked=0, train_status=STATUS["early at code 31"], train_clocks=300)
    assert check_failed(failed, ["early at code 31"]) == []
    assert check_failed(failed, ["late at code 0"])
    assert check_failed(figures(), ["early at code 31", "time-out"])
    assert check_failed({**failed, "train_clocks": TRAINING_TIMEOUT + 1}, ["early at code 31"])
    assert check_failed({**failed, "train_locked": 1}, ["early at code 31"])


@pytest.mark.parametrize("text", ["", "unknown_outputs = x\n", "unknown_outputs = 1\nunknown_outputs = 2\n",
                                  "unknown: oe, 1 bits\n", "unknown_outputs = -1\n"])
def test_parse_unknown_rejects(text):
    with pytest.raises(BenchError):
        parse_unknown(text)


def test_parse_unknown_reads():
    assert parse_unknown("unknown: oe, 3 bits\nunknown_outputs = 3\n") == 3


def test_reset_test_passes(tmp_path):
    assert reset_test(compile_harness(RESET_SOURCES, tmp_path / "reset_tb.vvp", "reset_tb")) == 0


def test_reset_test_counts_a_flop_left_unreset(tmp_path):
    rtl = tmp_path / "rtl"
    shutil.copytree(RTL, rtl)
    source = rtl / "tx_serialise.sv"
    text = source.read_text()
    assert text.count("      oe          <= 1'b0;\n") == 1
    source.write_text(text.replace("      oe          <= 1'b0;\n", ""))
    sources = [TB / "reset_tb.sv", TB / "tx_clkdiv_model.sv"] + sorted(rtl.glob("*.sv"))

    # oe is unknown in reset, once with the inputs undriven and once at zero
    assert reset_test(compile_harness(sources, tmp_path / "reset_tb.vvp", "reset_tb")) == 2


def test_slice_cases_pass(tmp_path):
    results = slice_cases(tmp_path)
    assert list(results) == list(SLICE_CASES)
    assert {name: problems for name, problems in results.items() if problems} == {}


def test_rtl_lint_clean(tmp_path):
    sources = [str(source) for source in sorted(RTL.glob("*.sv"))]
    run = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(tmp_path / "slice.vvp")] + sources,
                         capture_output=True, text=True)
    assert run.returncode == 0 and run.stdout + run.stderr == "", run.stdout + run.stderr


def test_slice_synthesises_with_yosys(tmp_path):
    yosys = shutil.which("yosys")
    assert yosys, "yosys not found"
    sources = " ".join(str(source) for source in sorted(RTL.glob("*.sv")))
    script = f"read_slang {sources} --top dq_slice; synth -top dq_slice; check -assert"
    run = subprocess.run([yosys, "-q", "-p", script], cwd=tmp_path, capture_output=True, text=True,
                         env={**os.environ, "TMPDIR": "/tmp"})
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]


def test_slice_cases_without_results_fail(tmp_path, monkeypatch):
    from sim import logic_bench

    monkeypatch.setattr(logic_bench, "SLICE_SOURCES", logic_bench.SLICE_SOURCES + [tmp_path / "absent.sv"])
    with pytest.raises(BenchError):
        slice_cases(tmp_path)


def test_bench_that_cannot_run_exits_non_zero(tmp_path):
    # without Icarus on the path nothing can be compiled
    environment = {**os.environ, "SIGNOFF_DIR": str(tmp_path), "PATH": "/nonexistent"}
    run = subprocess.run([sys.executable, "-m", "sim.logic_bench"], cwd=TB.parent, env=environment,
                         capture_output=True, text=True, timeout=120)
    assert run.returncode != 0
    assert "failures =" not in run.stdout and "cases =" not in run.stdout

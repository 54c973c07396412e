import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from model import deser
from model.measure import MeasurementError

ROOT = Path(__file__).resolve().parents[1]

T = 1.25e-9
VDD = 1.8
EDGE = 50e-12
FIRST = 2.5e-9
STEP = 2e-12
BITS = [1, 1, 0, 1, 1, 1, 1, 0, 1, 1, 0, 0, 0, 1, 1, 0, 1, 0, 0, 1]
STOP = FIRST + (len(BITS) + 6) * T
LOAD_TO_Q = 350e-12


def ramp(events, initial=0.0):
    points = [(0.0, initial)]
    level = initial
    for at, value in sorted(events):
        if value != level:
            points += [(at - EDGE / 2, level), (at + EDGE / 2, value)]
            level = value
    points.append((STOP, level))
    time = np.arange(0.0, STOP, STEP)
    at, value = zip(*points)
    return time, np.interp(time, at, value)


def bench(order=(0, 1, 2, 3), skip_load=None):
    """Waves of an ideal rx_deser4: frame n loads after the falling edge of rising edge 4n+3."""
    time, ck = ramp([(FIRST + k * T + half * T / 2, VDD * (1 - half)) for k in range(len(BITS) + 5)
                     for half in (0, 1)])
    gate = ramp([(1.0e-9, VDD)])[1]
    d = ramp([(FIRST + k * T + 300e-12, VDD * bit) for k, bit in enumerate(BITS)])[1]
    words = [[] for _ in range(4)]
    wck = []
    for n in range(len(BITS) // 4):
        if n == skip_load:
            continue
        load = FIRST + (4 * n + 3) * T + T / 2 + LOAD_TO_Q
        for i in range(4):
            words[i].append((load, VDD * BITS[4 * n + order[i]]))
        wck += [(load + 100e-12, VDD), (load + 100e-12 + 2 * T, 0.0)]
    return time, ck, gate, d, [ramp(events)[1] for events in words], ramp(wck)[1]


def judge(time, ck, gate, d, words, wck, bits=None):
    rises, falls, found = deser.decisions(time, ck, gate, d, VDD / 2)
    if bits is not None:
        found = np.array(bits)
    return found, deser.frame_errors(time, wck, words, rises, falls, found[:len(BITS)], VDD / 2)


def test_ideal_frames_known_answer():
    found, (frames, wrong_frames, wrong_bits) = judge(*bench())
    assert found[:len(BITS)].tolist() == BITS
    assert (frames, wrong_frames, wrong_bits) == (5, 0, 0)


def test_reversed_word_is_wrong():
    _, (_, wrong_frames, wrong_bits) = judge(*bench(order=(3, 2, 1, 0)))
    assert wrong_frames >= 3
    assert wrong_bits >= 6


def test_expected_bits_flipped_are_wrong():
    _, (_, wrong_frames, wrong_bits) = judge(*bench(), bits=[1 - bit for bit in BITS])
    assert (wrong_frames, wrong_bits) == (5, 20)


def test_missing_load_fails():
    with pytest.raises(MeasurementError):
        judge(*bench(skip_load=2))


def test_gate_never_opening_fails():
    time, ck, gate, d, words, wck = bench()
    with pytest.raises(MeasurementError, match="gate"):
        deser.decisions(time, ck, np.zeros_like(time), d, VDD / 2)


def test_script_fails_on_a_missing_column(tmp_path):
    (tmp_path / deser.WAVES).write_text("time v(ck)\n0 0\n1e-9 1.8\n2e-9 0\n")
    result = subprocess.run([sys.executable, "-m", "model.deser", str(tmp_path)], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "deser_frame_errors" not in result.stdout

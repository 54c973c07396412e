import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from model import divider
from model.measure import MeasurementError

ROOT = Path(__file__).resolve().parents[1]

T = 1.25e-9
VDD = 1.8
EDGE = 40e-12
FIRST = 2.25e-9
RELEASE = 1.9e-9
STOP = FIRST + 24 * T
STEP = 1e-12


def wave(events, initial=0.0):
    """Linear edges of EDGE centred on each (time, level) event."""
    points = [(0.0, initial)]
    level = initial
    for at, value in sorted(events):
        points += [(at - EDGE / 2, level), (at + EDGE / 2, value)]
        level = value
    points.append((STOP, level))
    time = np.arange(0.0, STOP, STEP)
    at, value = zip(*points)
    return time, np.interp(time, at, value)


def ck_wave():
    events = []
    for k in range(-1, 25):
        rise = FIRST + (k - 1) * T
        if rise > EDGE:
            events += [(rise, VDD), (rise + T / 2, 0.0)]
    return wave(events)


def divided(rise_after, fall_after, delay_rise, delay_fall, slip=None):
    """Output high from edge 4m + rise_after to edge 4m + fall_after (fall may be rise + 4)."""
    events = []
    for m in range(7):
        rise_edge = 4 * m + rise_after
        fall_edge = 4 * m + fall_after
        if slip is not None and m == slip:
            rise_edge += 1
        rise = FIRST + (rise_edge - 1) * T + delay_rise
        fall = FIRST + (fall_edge - 1) * T + delay_fall
        if fall < STOP - T:
            events += [(rise, VDD), (fall, 0.0)]
    return wave(events)[1]


def measured(ck200, ld):
    time, ck = ck_wave()
    _, rst_n = wave([(RELEASE, VDD)])
    return divider.phase(time, ck, rst_n, ck200, ld, VDD / 2, T)


def test_intended_divider_known_answer():
    found = measured(divided(1, 3, 150e-12, 120e-12), divided(3, 4, 140e-12, 145e-12))
    assert (found["ck200_rise_edge"], found["ck200_fall_edge"]) == (1, 3)
    assert (found["ld_rise_edge"], found["ld_fall_edge"]) == (3, 4)
    assert found["ck_to_ck200_rise_ps"] == pytest.approx(150.0, abs=0.5)
    assert found["ck_to_ld_fall_ps"] == pytest.approx(145.0, abs=0.5)
    assert found["ck200_to_ld_edges"] == 2
    assert found["ck200_to_ld_ps"] == pytest.approx(2 * T * 1e12 - 10.0, abs=0.5)


def test_old_divider_is_one_edge_late():
    found = measured(divided(2, 4, 127e-12, 149e-12), divided(3, 4, 142e-12, 146e-12))
    assert found["ck200_rise_edge"] == 2
    assert found["ck200_fall_edge"] == 4
    assert found["ck200_to_ld_edges"] == 1


def test_swapped_outputs_are_seen():
    ck200 = divided(1, 3, 150e-12, 120e-12)
    ld = divided(3, 4, 140e-12, 145e-12)
    found = measured(ld, ck200)
    assert found["ck200_rise_edge"] == 3
    assert found["ld_rise_edge"] == 1


def test_delay_close_to_a_period_is_not_taken_as_the_next_edge():
    found = measured(divided(1, 3, T - 30e-12, 120e-12), divided(3, 4, 140e-12, 145e-12))
    assert found["ck200_rise_edge"] == 1
    assert found["ck_to_ck200_rise_ps"] == pytest.approx(T * 1e12 - 30.0, abs=0.5)


def test_a_slipped_cycle_fails():
    with pytest.raises(MeasurementError, match="not one place"):
        measured(divided(1, 3, 150e-12, 120e-12, slip=3), divided(3, 4, 140e-12, 145e-12))


def test_missing_release_fails():
    time, ck = ck_wave()
    with pytest.raises(MeasurementError, match="release"):
        divider.phase(time, ck, np.zeros_like(time), divided(1, 3, 150e-12, 120e-12),
                      divided(3, 4, 140e-12, 145e-12), VDD / 2, T)


def test_dead_output_fails():
    with pytest.raises(MeasurementError, match="no ck200_rise"):
        measured(np.zeros(int(round(STOP / STEP))), divided(3, 4, 140e-12, 145e-12))


def serial(word, loads, delay=100e-12):
    """q of a tx_ser4 that loads word at the given ck rising edges and shifts in zeros."""
    events = []
    for load in loads:
        for j, bit in enumerate(list(word) + [0]):
            events.append((FIRST + (load + j - 1) * T + delay, VDD * bit))
    return wave(events)


def test_serial_word_known_answer():
    time, q = serial([1, 1, 0, 1], range(4, 24, 4))
    edges = FIRST + np.arange(24) * T
    errors, bits = divider.serial_errors(time, edges, range(4, 24, 4), q, [1, 1, 0, 1], VDD / 2, T)
    assert errors == 0
    assert bits == 20


def test_serial_word_one_edge_off_is_wrong():
    time, q = serial([1, 1, 0, 1], range(5, 24, 4))
    edges = FIRST + np.arange(24) * T
    errors, _ = divider.serial_errors(time, edges, range(4, 24, 4), q, [1, 1, 0, 1], VDD / 2, T)
    assert errors >= 10


def test_serial_word_without_bits_fails():
    time, q = serial([1, 1, 0, 1], [4])
    with pytest.raises(MeasurementError):
        divider.serial_errors(time, [FIRST], [4], q, [1, 1, 0, 1], VDD / 2, T)


def test_script_fails_on_a_missing_file(tmp_path):
    result = subprocess.run([sys.executable, "-m", "model.divider", str(tmp_path)], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert " = " not in result.stdout


def test_script_fails_on_a_garbled_file(tmp_path):
    (tmp_path / divider.WAVES).write_text("time v(ck)\n0 0\n1e-9 garbled\n")
    result = subprocess.run([sys.executable, "-m", "model.divider", str(tmp_path)], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode != 0


import numpy as np
import pytest

from model import measure
from model.measure import MeasurementError

UI = 625e-12
VDD = 1.8


def nrz(bits, latency, edge, low=0.0, high=VDD, shifts=None, levels=None):
    """Piecewise-linear NRZ wave with linear edges; shifts moves single edges, levels sets bit levels."""
    shifts = shifts or {}
    levels = levels or {}
    points = [(0.0, low)]
    previous = low
    for j, bit in enumerate(bits):
        level = levels.get(j, high if bit else low)
        start = latency + j * UI + shifts.get(j, 0.0) - edge / 2
        points += [(start, previous), (start + edge, level)]
        previous = level
    points.append((latency + (len(bits) + 2) * UI, previous))
    time, value = zip(*points)
    fine = np.arange(0.0, time[-1], 0.5e-12)
    return fine, np.interp(fine, time, value)


PATTERN = [0, 1, 1, 0, 1, 0, 0, 0, 1, 1, 1, 0, 1, 0, 1, 1, 0, 0, 1, 0]


def fold(bits, latency, **kwargs):
    time, value = nrz(bits, latency, 60e-12, **kwargs)
    starts = np.arange(len(bits)) * UI
    return measure.eye(time, value, starts, bits, UI, VDD / 2, 2e-9, step=0.5e-12)


def test_clean_eye_is_full_swing_and_nearly_one_ui():
    height, width, phase = fold(PATTERN, 400e-12)
    assert height == pytest.approx(VDD, abs=1e-3)
    assert width == pytest.approx(1.0, abs=0.01)
    assert 400e-12 + 30e-12 <= phase <= 400e-12 + UI - 30e-12


def test_eye_height_loses_both_rails():
    # a weak one at 1.5 V and a weak zero at 0.2 V leave 1.3 V
    height, _, _ = fold(PATTERN, 300e-12, levels={4: 1.5, 6: 0.2})
    assert height == pytest.approx(1.3, abs=5e-3)


def test_eye_width_loses_a_late_edge():
    # one edge 100 ps late closes the eye by 100 ps
    _, width, _ = fold(PATTERN, 300e-12, shifts={8: 100e-12})
    assert width == pytest.approx((UI - 100e-12) / UI, abs=0.005)


def test_eye_width_takes_the_worse_of_two_edges_in_either_order():
    _, early_first, _ = fold(PATTERN, 300e-12, shifts={8: -40e-12, 12: 90e-12})
    _, late_first, _ = fold(PATTERN, 300e-12, shifts={8: 90e-12, 12: -40e-12})
    assert early_first == pytest.approx((UI - 130e-12) / UI, abs=0.005)
    assert late_first == pytest.approx(early_first, abs=1e-6)


def test_eye_height_takes_the_worse_of_two_bits_in_either_order():
    first, _, _ = fold(PATTERN, 300e-12, levels={1: 1.6, 2: 1.2})
    second, _, _ = fold(PATTERN, 300e-12, levels={1: 1.2, 2: 1.6})
    assert first == pytest.approx(1.2, abs=5e-3)
    assert second == pytest.approx(first, abs=1e-6)


def test_inverted_labels_close_the_eye():
    time, value = nrz(PATTERN, 300e-12, 60e-12)
    starts = np.arange(len(PATTERN)) * UI
    flipped = [1 - bit for bit in PATTERN]
    height, width, _ = measure.eye(time, value, starts, flipped, UI, VDD / 2, 2e-9, step=0.5e-12)
    assert height == 0.0
    assert width == 0.0


def test_eye_rejects_bad_input():
    time, value = nrz(PATTERN, 300e-12, 60e-12)
    starts = np.arange(len(PATTERN)) * UI
    with pytest.raises(MeasurementError):
        measure.eye(time, value, starts[:-1], PATTERN, UI, VDD / 2, 2e-9)
    with pytest.raises(MeasurementError):
        measure.eye(time, value, starts, [1] * len(PATTERN), UI, VDD / 2, 2e-9)
    with pytest.raises(MeasurementError):
        measure.eye(time, value, starts, [2] + PATTERN[1:], UI, VDD / 2, 2e-9)
    broken = value.copy()
    broken[100] = np.nan
    with pytest.raises(MeasurementError):
        measure.eye(time, broken, starts, PATTERN, UI, VDD / 2, 2e-9)


def test_energy_of_a_known_pulse():
    # 10 mA drawn for 1 ns from 1.8 V is 18 pJ; ngspice reads it as -10 mA
    time = np.array([0.0, 1e-9, 1e-9 + 1e-15, 2e-9, 2e-9 + 1e-15, 4e-9])
    current = np.array([0.0, 0.0, -10e-3, -10e-3, 0.0, 0.0])
    energy = measure.supply_energy(time, current, VDD, [(0.5e-9, 3e-9)])
    assert energy == pytest.approx(18e-12, rel=1e-3)
    half = measure.supply_energy(time, current, VDD, [(0.5e-9, 1.5e-9)])
    assert half == pytest.approx(9e-12, rel=1e-3)
    both = measure.supply_energy(time, current, VDD, [(0.5e-9, 1.5e-9), (1.5e-9, 3e-9)])
    assert both == pytest.approx(18e-12, rel=1e-3)


def test_energy_sign_follows_the_source_convention():
    time = np.array([0.0, 1e-9])
    returned = measure.supply_energy(time, np.array([5e-3, 5e-3]), VDD, [(0.0, 1e-9)])
    assert returned == pytest.approx(-9e-12, rel=1e-6)


def test_energy_rejects_bad_windows():
    time = np.array([0.0, 1e-9])
    current = np.array([-1e-3, -1e-3])
    for windows in ([], [(0.5e-9, 2e-9)], [(0.6e-9, 0.4e-9)]):
        with pytest.raises(MeasurementError):
            measure.supply_energy(time, current, VDD, windows)
    with pytest.raises(MeasurementError):
        measure.supply_energy(time, np.array([-1e-3, np.nan]), VDD, [(0.0, 1e-9)])


def test_energy_per_bit_takes_an_eighth_of_the_strobe():
    assert measure.energy_per_bit_pj(640e-12, 1280e-12, 128) == pytest.approx(6.25)
    assert measure.energy_per_bit_pj(1280e-12, 640e-12, 128) == pytest.approx(10.625)
    with pytest.raises(MeasurementError):
        measure.energy_per_bit_pj(1e-12, 1e-12, 0)


SPACING = 5e-9


def deserialiser(frames, first, missing_last=False):
    """wck rising 150 ps after each load, q0..q3 changing at the load."""
    time = np.arange(0.0, first + (len(frames) + 1) * SPACING, 5e-12)
    wck = np.zeros_like(time)
    loads = len(frames) - (1 if missing_last else 0)
    for n in range(loads):
        load = first + n * SPACING
        wck[(time >= load + 150e-12) & (time < load + 150e-12 + SPACING / 2)] = VDD
    return time, wck, loaded(time, frames[:loads], first)


def loaded(time, frames, first):
    """q0..q3 changing to each frame at its load, the first at `first` and the others SPACING apart."""
    outputs = [np.zeros_like(time) for _ in range(4)]
    for n, frame in enumerate(frames):
        for bit in range(4):
            outputs[bit][time >= first + n * SPACING] = VDD * frame[bit]
    return outputs


FRAMES = [[0, 0, 0, 0], [1, 0, 1, 1], [0, 1, 1, 0], [1, 1, 1, 1], [0, 0, 1, 0]]


def test_frames_are_read_in_order():
    time, wck, outputs = deserialiser(FRAMES, 20e-9)
    frames, loads = measure.extract_frames(time, wck, outputs, VDD / 2, (18e-9, 21e-9), 5, SPACING, 1.25e-9)
    assert frames == FRAMES
    assert loads == 5


def test_missing_last_frame_reads_as_held():
    time, wck, outputs = deserialiser(FRAMES, 20e-9, missing_last=True)
    frames, loads = measure.extract_frames(time, wck, outputs, VDD / 2, (18e-9, 21e-9), 5, SPACING, 1.25e-9)
    assert frames == FRAMES[:4] + [FRAMES[3]]
    assert loads == 4


def test_frames_fail_without_word_clock_or_off_grid():
    time, wck, outputs = deserialiser(FRAMES, 20e-9)
    with pytest.raises(MeasurementError):
        measure.extract_frames(time, np.zeros_like(wck), outputs, VDD / 2, (18e-9, 21e-9), 5, SPACING, 1.25e-9)
    with pytest.raises(MeasurementError):
        measure.extract_frames(time, wck, outputs, VDD / 2, (22e-9, 24e-9), 5, SPACING, 1.25e-9)
    with pytest.raises(MeasurementError):
        measure.extract_frames(time, wck, outputs, VDD / 2, (18e-9, 21e-9), 3, SPACING, 1.25e-9)
    skewed = wck.copy()
    skewed[(time >= 35.15e-9) & (time < 36.5e-9)] = 0.0
    with pytest.raises(MeasurementError):
        measure.extract_frames(time, skewed, outputs, VDD / 2, (18e-9, 21e-9), 5, SPACING, 1.25e-9)
    with pytest.raises(MeasurementError):
        measure.extract_frames(time, wck, outputs[:3], VDD / 2, (18e-9, 21e-9), 5, SPACING, 1.25e-9)


def word_clock(time, first, frames, gate_shuts):
    """wck rising 150 ps after each load, high half a frame, and high from the last load until the gate shuts."""
    wck = np.zeros_like(time)
    for n in range(frames):
        rise = first + n * SPACING + 150e-12
        fall = gate_shuts + 200e-12 if n == frames - 1 else rise + SPACING / 2
        wck[(time >= rise) & (time < fall)] = VDD
    return wck


OTHER = [[1, 1, 0, 0], [0, 0, 0, 1], [1, 0, 0, 0], [0, 1, 0, 1], [1, 1, 1, 0]]
GATE = (18e-9, 45e-9)
SETTLE = 0.3125e-9


def taken_case(step=5e-12, stop=50e-9):
    time = np.arange(0.0, stop, step)
    return time, word_clock(time, 20e-9, 5, GATE[1])


def test_frames_are_taken_at_the_falling_edges_of_one_word_clock():
    time, wck = taken_case()
    # the second deserialiser loads 0.9 ns after the first, as the 270-degree one does
    frames, first = measure.frames_as_taken(time, wck, [loaded(time, FRAMES, 20e-9), loaded(time, OTHER, 20.9e-9)],
                                            VDD / 2, GATE, 5, SETTLE)
    assert frames == [FRAMES, OTHER]
    assert first == pytest.approx(20.15e-9, abs=5e-12)
    frames, _ = measure.frames_as_taken(time, wck, [loaded(time, OTHER, 20.9e-9), loaded(time, FRAMES, 20e-9)],
                                        VDD / 2, GATE, 5, SETTLE)
    assert frames == [OTHER, FRAMES]


def test_a_load_after_the_falling_edge_gives_the_frame_before():
    time, wck = taken_case()
    frames, _ = measure.frames_as_taken(time, wck, [loaded(time, OTHER, 22.8e-9)], VDD / 2, GATE, 5, SETTLE)
    # each falling edge reads the frame before, and the end of the run the last one loaded
    assert frames == [[[0, 0, 0, 0]] + OTHER[:3] + [OTHER[4]]]


def test_the_last_frame_is_read_at_the_end_after_the_gate_shuts():
    time, wck = taken_case()
    words = loaded(time, FRAMES, 20e-9)
    frames, _ = measure.frames_as_taken(time, wck, [words], VDD / 2, GATE, 5, SETTLE)
    assert frames == [FRAMES]
    # a run that ends 0.5 ns after the last rise reads the same frame there
    short = time < 40.65e-9
    frames, _ = measure.frames_as_taken(time[short], wck[short], [[w[short] for w in words]], VDD / 2, GATE, 5,
                                        SETTLE)
    assert frames == [FRAMES]
    # a word that changes after the last frame's load and before the end is read as it ends
    late = [w.copy() for w in words]
    late[1][time >= 48e-9] = VDD
    frames, _ = measure.frames_as_taken(time, wck, [late], VDD / 2, GATE, 5, SETTLE)
    assert frames == [FRAMES[:4] + [[0, 1, 1, 0]]]


def test_falling_edges_a_period_late_read_the_same_frames():
    time, wck = taken_case()
    longer = wck.copy()
    for n in range(4):
        fall = 20.15e-9 + n * SPACING + SPACING / 2
        longer[(time >= fall) & (time < fall + 1.25e-9)] = VDD
    frames, _ = measure.frames_as_taken(time, longer, [loaded(time, FRAMES, 20e-9), loaded(time, OTHER, 20.9e-9)],
                                        VDD / 2, GATE, 5, SETTLE)
    assert frames == [FRAMES, OTHER]


def test_rising_edges_a_period_late_change_nothing():
    time, wck = taken_case()
    late = wck.copy()
    # the first rise and every later one 1.25 ns late, the falls on time
    for n in range(5):
        rise = 20.15e-9 + n * SPACING
        late[(time >= rise) & (time < rise + 1.25e-9)] = 0.0
    frames, first = measure.frames_as_taken(time, late, [loaded(time, FRAMES, 20e-9)], VDD / 2, GATE, 5, SETTLE)
    assert frames == [FRAMES]
    assert first == pytest.approx(21.4e-9, abs=5e-12)


def test_a_word_clock_pulse_before_the_gate_is_not_a_frame():
    time, wck = taken_case()
    early = wck.copy()
    early[(time >= 15e-9) & (time < 16e-9)] = VDD
    frames, first = measure.frames_as_taken(time, early, [loaded(time, FRAMES, 20e-9)], VDD / 2, GATE, 5, SETTLE)
    assert frames == [FRAMES]
    assert first == pytest.approx(20.15e-9, abs=5e-12)


def test_frames_as_taken_fail_on_a_wrong_clock_or_input():
    time, wck = taken_case()
    words = [loaded(time, FRAMES, 20e-9)]
    with pytest.raises(MeasurementError, match="does not rise"):
        measure.frames_as_taken(time, np.zeros_like(wck), words, VDD / 2, GATE, 5, SETTLE)
    with pytest.raises(MeasurementError, match="4 falling edges"):
        measure.frames_as_taken(time, wck, words, VDD / 2, GATE, 4, SETTLE)
    with pytest.raises(MeasurementError, match="4 falling edges"):
        measure.frames_as_taken(time, wck, words, VDD / 2, GATE, 6, SETTLE)
    # the last rise is at 40.15 ns
    short = time < 40.4e-9
    with pytest.raises(MeasurementError, match="end of the waveform"):
        measure.frames_as_taken(time[short], wck[short], [[w[short] for w in words[0]]], VDD / 2, GATE, 5, SETTLE)
    with pytest.raises(MeasurementError, match="four outputs"):
        measure.frames_as_taken(time, wck, [words[0][:3]], VDD / 2, GATE, 5, SETTLE)
    with pytest.raises(MeasurementError, match="four outputs"):
        measure.frames_as_taken(time, wck, [], VDD / 2, GATE, 5, SETTLE)
    with pytest.raises(MeasurementError, match="gate"):
        measure.frames_as_taken(time, wck, words, VDD / 2, (GATE[1], GATE[0]), 5, SETTLE)
    with pytest.raises(MeasurementError, match="settle"):
        measure.frames_as_taken(time, wck, words, VDD / 2, GATE, 5, 0.0)
    garbled = [w.copy() for w in words[0]]
    garbled[2][100] = np.nan
    with pytest.raises(MeasurementError, match="non-finite"):
        measure.frames_as_taken(time, wck, [garbled], VDD / 2, GATE, 5, SETTLE)


def test_wrdata_reader(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" time v(a) i(vdd_dq)\n 0.0 0.1 -1e-3\n 1e-9 1.7 -2e-3\n")
    wave = measure.read_wrdata(path, ["v(a)", "i(vdd_dq)"])
    assert wave["v(a)"].tolist() == [0.1, 1.7]
    assert wave["i(vdd_dq)"].tolist() == [-1e-3, -2e-3]
    with pytest.raises(MeasurementError):
        measure.read_wrdata(path, ["v(b)"])
    with pytest.raises(MeasurementError):
        measure.read_wrdata(tmp_path / "absent.txt", ["v(a)"])
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(" time v(a)\n 0.0 0.1\n 1e-9 x\n")
    with pytest.raises(MeasurementError):
        measure.read_wrdata(garbled, ["v(a)"])
    short = tmp_path / "short.txt"
    short.write_text(" time v(a)\n 0.0 0.1\n")
    with pytest.raises(MeasurementError):
        measure.read_wrdata(short, ["v(a)"])


ALTERNATE = [0, 1, 0, 1, 1, 0, 1, 0, 0, 1]


def launches(bits, rise_delay, fall_delay):
    """NRZ wave whose rising edges cross rise_delay and falling edges fall_delay after their launch."""
    shifts = {}
    for j in range(1, len(bits)):
        if bits[j] != bits[j - 1]:
            shifts[j] = (rise_delay if bits[j] else fall_delay) - 400e-12
    time, value = nrz(bits, 400e-12, 60e-12, shifts=shifts)
    return time, value, np.arange(len(bits)) * UI


def test_launch_delays_keep_rising_and_falling_apart():
    time, value, starts = launches(ALTERNATE, 410e-12, 380e-12)
    rise, fall = measure.launch_delays(time, value, starts, ALTERNATE, VDD / 2, 2 * UI)
    assert rise == pytest.approx(410e-12, abs=1e-12)
    assert fall == pytest.approx(380e-12, abs=1e-12)
    time, value, starts = launches(ALTERNATE, 380e-12, 410e-12)
    rise, fall = measure.launch_delays(time, value, starts, ALTERNATE, VDD / 2, 2 * UI)
    assert rise == pytest.approx(380e-12, abs=1e-12)
    assert fall == pytest.approx(410e-12, abs=1e-12)


def test_launch_delays_fail_without_an_edge_in_the_window():
    time, value, starts = launches(ALTERNATE, 410e-12, 380e-12)
    with pytest.raises(MeasurementError):
        measure.launch_delays(time, value, starts, ALTERNATE, VDD / 2, 300e-12)
    with pytest.raises(MeasurementError):
        measure.launch_delays(time, np.zeros_like(value), starts, ALTERNATE, VDD / 2, 2 * UI)
    flipped = [1 - bit for bit in ALTERNATE]
    with pytest.raises(MeasurementError):
        measure.launch_delays(time, value, starts + UI, flipped, VDD / 2, UI / 4)


def test_launch_delays_reject_bad_input():
    time, value, starts = launches(ALTERNATE, 410e-12, 380e-12)
    with pytest.raises(MeasurementError):
        measure.launch_delays(time, value, starts, [1] * len(ALTERNATE), VDD / 2, 2 * UI)
    with pytest.raises(MeasurementError):
        measure.launch_delays(time, value, starts[:-1], ALTERNATE, VDD / 2, 2 * UI)
    with pytest.raises(MeasurementError):
        measure.launch_delays(time, value, starts, [2] + ALTERNATE[1:], VDD / 2, 2 * UI)
    broken = value.copy()
    broken[50] = np.nan
    with pytest.raises(MeasurementError):
        measure.launch_delays(time, broken, starts, ALTERNATE, VDD / 2, 2 * UI)

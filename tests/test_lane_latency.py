import re
from pathlib import Path

import numpy as np
import pytest

from sim import slice as lane
from sim import spice_run

ROOT = Path(__file__).resolve().parents[1]

T = lane.T
VDD = 1.71
PART = lane.Timeline(part=0)
FIRST = lane.BURSTS[0]
EARLIEST = PART.earliest_load(FIRST)
# first loads of the 0, 90, 180 and 270 degree deserialisers at ss and -40 C, after the earliest
COLD = [EARLIEST + late for late in (3.205e-9, 3.515e-9, 3.825e-9, 4.135e-9)]
FAST = [EARLIEST + 0.40e-9 + k * T / 4 for k in range(4)]


def test_earliest_load_and_probe_of_a_burst():
    assert EARLIEST == pytest.approx(18.125e-9, abs=1e-15)
    assert PART.probe(FIRST) == pytest.approx(EARLIEST + 4 * T, abs=1e-15)
    whole = lane.Timeline()
    gap = 4 * (lane.BURSTS[1] - lane.BURSTS[0]) * T
    assert whole.earliest_load(lane.BURSTS[1]) == pytest.approx(EARLIEST + gap, abs=1e-15)


def test_floor_covers_the_eye_and_energy_windows():
    starts, _ = PART.data_bits()
    floor = PART.floor(FIRST)
    assert floor > starts[-1] + lane.UI + lane.EYE_LATENCY
    assert floor > PART.energy_windows()[0][1]
    assert floor - PART.energy_windows()[0][1] == pytest.approx(lane.GRID, abs=1e-15)


def test_sources_last_until_the_latest_stop():
    assert PART.stop == pytest.approx(PART.probe(FIRST) + lane.FRAMES_SPAN, abs=1e-15)
    assert PART.stop > PART.floor(FIRST)


def word_clock_wave(loads, frames, values, stop=None, step=2e-12, late=None, extra_fall=False, high=None):
    """Word clocks rising at each load and words that change a quarter period before it.

    A deserialiser that loads all ten frames (0 and 90 degrees) keeps its word clock high after
    the last load until the gate shuts; the others load nine and fall two periods after the
    ninth. late maps a deserialiser to the frames whose word clock rise comes a period late,
    with the load and the fall on time. extra_fall drops the 0-degree word clock for 100 ps
    after its last rise, inside the gate. high maps a deserialiser to its word clock's high time
    where that is not two periods.
    """
    stop = stop or PART.stop
    late = late or {}
    [(_, shuts)] = PART.gates()
    time = np.arange(0.0, stop, step)
    columns = {"v(gate)": np.zeros_like(time)}
    for phase, load in zip(lane.PHASES, loads):
        clock = np.zeros_like(time)
        words = [np.zeros_like(time) for _ in range(4)]
        for n in range(frames[phase]):
            at = load + n * lane.FRAME
            rise = at + (T if n in late.get(phase, ()) else 0.0)
            parks = n == lane.WORDS_PER_BURST - 1
            falls = shuts + 200e-12 if parks else at + (high or {}).get(phase, 2 * T)
            clock[(time >= rise) & (time < falls)] = VDD
            for bit in range(4):
                words[bit][time >= at - T / 4] = VDD * values[phase][n][bit]
        if extra_fall and phase == 0:
            last = load + (frames[phase] - 1) * lane.FRAME
            clock[(time >= last + T) & (time < last + T + 100e-12)] = 0.0
        columns[f"v(wck{phase})"] = clock
        for bit in range(4):
            columns[f"v(w{phase}_{bit})"] = words[bit]
    return time, columns


def write_words(folder, time, columns):
    names = list(columns)
    np.savetxt(Path(folder) / "lane_words.txt", np.column_stack([time] + [columns[n] for n in names]),
               header=" ".join(["time"] + names), comments="")


def known_frames():
    generator = np.random.default_rng(3)
    return {phase: generator.integers(0, 2, (lane.WORDS_PER_BURST, 4)).tolist() for phase in lane.PHASES}


FRAMES = {0: 10, 90: 10, 180: 9, 270: 9}


def held(values, phase, frames=FRAMES):
    """What a deserialiser holds at each read: a frame it did not load is the one before."""
    loaded = values[phase][:frames[phase]]
    return loaded + [loaded[-1]] * (lane.WORDS_PER_BURST - len(loaded))


@pytest.mark.parametrize("loads", [COLD, FAST])
def test_frames_are_read_at_any_receive_latency(tmp_path, loads):
    values = known_frames()
    write_words(tmp_path, *word_clock_wave(loads, FRAMES, values))
    found = lane.burst_frames(PART, tmp_path, VDD)
    assert list(found) == [0]
    for index, phase in enumerate(lane.PHASES):
        assert found[0][index] == held(values, phase)


@pytest.mark.parametrize("late", [{180: (0,)}, {180: range(1, 10)}, {0: (0,)}, {0: range(1, 10), 180: (0,)}])
def test_a_word_clock_rising_a_period_late_reads_the_same_frames(tmp_path, late):
    values = known_frames()
    write_words(tmp_path, *word_clock_wave(COLD, FRAMES, values, late=late))
    found = lane.burst_frames(PART, tmp_path, VDD)
    for index, phase in enumerate(lane.PHASES):
        assert found[0][index] == held(values, phase)


def test_word_clocks_high_for_three_periods_read_the_same_frames(tmp_path):
    values = known_frames()
    write_words(tmp_path, *word_clock_wave(COLD, FRAMES, values, high={0: 3 * T, 180: 3 * T, 270: 3 * T}))
    found = lane.burst_frames(PART, tmp_path, VDD)
    for index, phase in enumerate(lane.PHASES):
        assert found[0][index] == held(values, phase)


def test_a_deserialiser_a_frame_late_gives_the_frame_before(tmp_path):
    values = known_frames()
    loads = COLD[:3] + [COLD[3] + lane.FRAME]
    write_words(tmp_path, *word_clock_wave(loads, {0: 10, 90: 10, 180: 9, 270: 8}, values))
    found = lane.burst_frames(PART, tmp_path, VDD)
    assert found[0][3] == [[0, 0, 0, 0]] + values[270][:8] + [values[270][7]]
    assert found[0][3] != held(values, 270)
    assert found[0][2] == held(values, 180)


def test_the_first_rises_are_logged_from_the_earliest(tmp_path, capsys):
    write_words(tmp_path, *word_clock_wave(COLD, FRAMES, known_frames(), late={180: (0,)}))
    lane.burst_frames(PART, tmp_path, VDD)
    [line] = [text for text in capsys.readouterr().err.splitlines() if "first word clock rises" in text]
    match = re.fullmatch(r"lane: burst 0 first word clock rises (\d+), (\d+), (\d+), (\d+) ps after the earliest, "
                         r"receive latency (\d+) ps", line)
    assert match
    expected = [(load - COLD[0]) * 1e12 for load in COLD] + [(COLD[0] - EARLIEST) * 1e12]
    expected[2] += T * 1e12
    assert [int(value) for value in match.groups()] == pytest.approx(expected, abs=3)


def test_a_deserialiser_that_never_loads_fails(tmp_path):
    write_words(tmp_path, *word_clock_wave(COLD, {0: 10, 90: 10, 180: 9, 270: 0}, known_frames()))
    with pytest.raises(lane.measure.MeasurementError, match="never rises"):
        lane.burst_frames(PART, tmp_path, VDD)


def test_an_extra_falling_edge_of_wck0_inside_the_gate_fails(tmp_path):
    write_words(tmp_path, *word_clock_wave(FAST, FRAMES, known_frames(), extra_fall=True))
    with pytest.raises(lane.measure.MeasurementError, match="10 falling edges"):
        lane.burst_frames(PART, tmp_path, VDD)


def test_a_run_that_stops_before_the_last_read_fails(tmp_path):
    stop = COLD[0] + (lane.WORDS_PER_BURST - 1) * lane.FRAME + lane.LAST_SETTLE / 2
    write_words(tmp_path, *word_clock_wave(COLD, FRAMES, known_frames(), stop=stop))
    with pytest.raises(lane.measure.MeasurementError, match="end of the waveform"):
        lane.burst_frames(PART, tmp_path, VDD)


def test_garbled_words_file_fails(tmp_path):
    (tmp_path / "lane_words.txt").write_text("time v(wck0)\n0 0\n1e-9 x\n")
    with pytest.raises(lane.measure.MeasurementError):
        lane.burst_frames(PART, tmp_path, VDD)


def test_words_need_both_bursts(tmp_path):
    write_words(tmp_path, *word_clock_wave(COLD, FRAMES, known_frames()))
    with pytest.raises(lane.SimulationError, match="bursts"):
        lane.words_file([PART], [tmp_path], tmp_path, VDD)


def stand_in_deck(tmp_path, loads):
    """The lane bench's control block on ideal sources, with word clocks rising at loads."""
    text = (ROOT / "benches" / "lane.sp").read_text()
    control = text[text.index(".csparam lane_half"):text.index(".endc") + len(".endc")]
    stimulus = tmp_path / "lane_stimulus.spice"
    lane.write_stimulus(stimulus, (14, 14), PART)
    lines = ["lane control on ideal sources", f".param vdd={VDD}", ".param vtx={vdd}", f".include {stimulus}"]
    for name in lane.SUPPLIES:
        lines += [f"{name} {name} 0 {VDD}", f"r{name} {name} 0 1k"]
    lines += ["vdq_far dq_far 0 0", "vgate_far gate 0 0", "vdqs_t_far dqs_t_far 0 0",
              f"vdqs_c_far dqs_c_far 0 {VDD}"]
    for chain in lane.CHAINS:
        lines += [f"r{chain}_{net} {chain}_{net}_src {chain}_{net} 1k" for net in ("ck", "clk", "en")]
        lines += [f"r{chain}_ck200 xtx_{chain}.ck200 0 1k"]
    lines += ["rq_e xtx_dq.q_e 0 1k", "rq_o xtx_dq.q_o 0 1k"]
    for phase in lane.PHASES:
        load = loads.get(phase)
        if load is None:
            lines.append(f"vwck{phase} wck{phase} 0 0")
        else:
            lines.append(f"vwck{phase} wck{phase} 0 pulse(0 {VDD} {load - 10e-12:.6e} 20p 20p {2 * T:.6e} "
                         f"{lane.FRAME:.6e})")
        lines += [f"vw{phase}_{bit} w{phase}_{bit} 0 0" for bit in range(4)]
    deck = tmp_path / "lane.sp"
    deck.write_text("\n".join(lines) + "\n" + control + "\n.end\n")
    return deck


def run_stand_in(tmp_path, loads):
    output = spice_run.run_ngspice(stand_in_deck(tmp_path, loads), tmp_path)
    figures = spice_run.parse_figures(output)
    wave = lane.measure.read_wrdata(tmp_path / "lane_words.txt", ["v(wck0)"])
    start = lane.measure.read_wrdata(tmp_path / lane.START_FILE, ["v(dq_en)", "v(xtx_c.ck200)", "v(xtx_dq.q_o)"])
    assert start["time"][-1] == wave["time"][-1]
    return figures, wave["time"][-1]


def test_deck_stops_a_frame_span_after_the_latest_first_load(tmp_path):
    figures, last = run_stand_in(tmp_path, dict(zip(lane.PHASES, COLD)))
    assert figures["lane_done"] == 1
    assert figures["lane_end"] == pytest.approx(COLD[3] + lane.FRAMES_SPAN, abs=1e-12)
    assert figures["lane_end"] <= last < figures["lane_end"] + lane.MAX_STEP


def test_deck_stops_at_the_floor_when_the_loads_are_early(tmp_path):
    figures, last = run_stand_in(tmp_path, dict(zip(lane.PHASES, FAST)))
    assert FAST[3] + lane.FRAMES_SPAN < PART.floor(FIRST)
    assert figures["lane_end"] == pytest.approx(PART.floor(FIRST), abs=1e-12)
    assert figures["lane_end"] <= last < figures["lane_end"] + lane.MAX_STEP


def test_deck_fails_when_a_deserialiser_never_loads(tmp_path):
    with pytest.raises(spice_run.SimulationError):
        run_stand_in(tmp_path, dict(zip(lane.PHASES[:3], COLD[:3])))

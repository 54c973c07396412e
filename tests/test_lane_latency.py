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


def test_window_opens_at_the_earliest_measured_load():
    start, stop = PART.first_load(FIRST, COLD)
    assert start == COLD[0]
    assert stop == pytest.approx(COLD[0] + T, abs=1e-15)
    assert all(start <= load <= stop for load in COLD)
    assert PART.first_load(FIRST, list(reversed(COLD))) == (start, stop)


def test_cold_loads_lie_past_the_fixed_window_of_before():
    # the window used to shut 0.75 T and 2.5 ns after the earliest load
    assert max(COLD) > EARLIEST + 0.75 * T + 2.5e-9


def test_a_load_before_the_fourth_strobe_cycle_fails():
    with pytest.raises(lane.measure.MeasurementError, match="before the fourth"):
        PART.first_load(FIRST, [EARLIEST - 10e-12] + COLD[1:])


def test_a_load_after_the_probe_fails():
    with pytest.raises(lane.measure.MeasurementError, match="after"):
        PART.first_load(FIRST, COLD[:3] + [PART.probe(FIRST) + 10e-12])


def test_floor_covers_the_eye_and_energy_windows():
    starts, _ = PART.data_bits()
    floor = PART.floor(FIRST)
    assert floor > starts[-1] + lane.UI + lane.EYE_LATENCY
    assert floor > PART.energy_windows()[0][1]
    assert floor - PART.energy_windows()[0][1] == pytest.approx(lane.GRID, abs=1e-15)


def test_sources_last_until_the_latest_stop():
    assert PART.stop == pytest.approx(PART.probe(FIRST) + lane.FRAMES_SPAN, abs=1e-15)
    assert PART.stop > PART.floor(FIRST)


def word_clock_wave(loads, frames, values, stop=None, step=2e-12):
    """Word clocks rising at each load and words that change a quarter period before it."""
    stop = stop or PART.stop
    time = np.arange(0.0, stop, step)
    columns = {"v(gate)": np.zeros_like(time)}
    for phase, load in zip(lane.PHASES, loads):
        clock = np.zeros_like(time)
        words = [np.zeros_like(time) for _ in range(4)]
        for n in range(frames[phase]):
            at = load + n * lane.FRAME
            clock[(time >= at) & (time < at + 2 * T)] = VDD
            for bit in range(4):
                words[bit][time >= at - T / 4] = VDD * values[phase][n][bit]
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


@pytest.mark.parametrize("loads", [COLD, FAST])
def test_frames_are_read_at_any_receive_latency(tmp_path, loads):
    values = known_frames()
    frames = {0: 10, 90: 10, 180: 9, 270: 9}
    write_words(tmp_path, *word_clock_wave(loads, frames, values))
    found = lane.burst_frames(PART, tmp_path, VDD)
    assert list(found) == [0]
    for index, phase in enumerate(lane.PHASES):
        expected = values[phase][:frames[phase]]
        if frames[phase] < lane.WORDS_PER_BURST:
            expected = expected + [expected[-1]]
        assert found[0][index] == expected


def test_a_deserialiser_a_frame_late_fails(tmp_path):
    loads = COLD[:3] + [COLD[3] + lane.FRAME]
    write_words(tmp_path, *word_clock_wave(loads, {0: 10, 90: 10, 180: 9, 270: 8}, known_frames()))
    with pytest.raises(lane.measure.MeasurementError):
        lane.burst_frames(PART, tmp_path, VDD)


def test_a_deserialiser_that_never_loads_fails(tmp_path):
    write_words(tmp_path, *word_clock_wave(COLD, {0: 10, 90: 10, 180: 9, 270: 0}, known_frames()))
    with pytest.raises(lane.measure.MeasurementError, match="never rises"):
        lane.burst_frames(PART, tmp_path, VDD)


def test_a_run_that_stops_before_the_last_read_fails(tmp_path):
    stop = COLD[3] + (lane.WORDS_PER_BURST - 2) * lane.FRAME + lane.HOLD / 2
    time, columns = word_clock_wave(COLD, {0: 10, 90: 10, 180: 9, 270: 9}, known_frames(), stop=stop)
    write_words(tmp_path, time, columns)
    with pytest.raises(lane.measure.MeasurementError):
        lane.burst_frames(PART, tmp_path, VDD)


def test_garbled_words_file_fails(tmp_path):
    (tmp_path / "lane_words.txt").write_text("time v(wck0)\n0 0\n1e-9 x\n")
    with pytest.raises(lane.measure.MeasurementError):
        lane.burst_frames(PART, tmp_path, VDD)


def test_words_need_both_bursts(tmp_path):
    write_words(tmp_path, *word_clock_wave(COLD, {0: 10, 90: 10, 180: 9, 270: 9}, known_frames()))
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

import numpy as np
import pytest
import skrf

from model import pda

UI = 625e-12
DT = 1.25e-12
TIME = np.arange(0, 20e-9, DT)
START = 2e-9
RISE = 100e-12


def trapezoid(amplitude, start, width=UI, rise=RISE, time=TIME):
    """Linear edges of `rise`, `width` between the 50% points, starting at `start`."""
    def ramp(x):
        return np.clip(x / rise, 0.0, 1.0)

    return amplitude * (ramp(time - start) - ramp(time - start - width))


def with_tail(tail):
    return trapezoid(1.0, START) + trapezoid(tail, START + UI)


# worst-case eye

def test_eye_without_distortion_is_full():
    pulses = pda.Pulses(TIME, trapezoid(1.0, START), [], UI, 1.0)
    height, width = pulses.eye()
    assert height == pytest.approx(1.0, abs=1e-9)
    assert width == pytest.approx(1.0, abs=0.002)


def test_eye_with_a_post_cursor():
    # with a tail a on the next UI, the eye opens at 0.5 + a of the rising edge and
    # closes at (0.5 - a) / (1 - a) of the falling edge
    tail = 0.2
    pulses = pda.Pulses(TIME, with_tail(tail), [], UI, 1.0)
    height, width = pulses.eye()
    assert height == pytest.approx(1.0 - tail, abs=1e-6)
    closed = 0.5 + tail - (0.5 - tail) / (1 - tail)
    assert width == pytest.approx((UI - closed * RISE) / UI, abs=0.002)


@pytest.mark.parametrize("order", [(-0.05, 0.03), (0.03, -0.05)])
def test_eye_takes_both_aggressors_in_either_order(order):
    aggressors = [trapezoid(amplitude, START) for amplitude in order]
    pulses = pda.Pulses(TIME, with_tail(0.2), aggressors, UI, 1.0)
    height, _ = pulses.eye()
    assert height == pytest.approx(0.8 - 0.05 - 0.03, abs=1e-6)


# crossing spread

@pytest.mark.parametrize("order", [(0.02, -0.03), (-0.03, 0.02)])
def test_crosstalk_moves_the_crossing_by_its_sign(order):
    aggressors = [trapezoid(amplitude, START) for amplitude in order]
    spread = pda.Pulses(TIME, trapezoid(1.0, START), aggressors, UI, 1.0).crossing_spread()
    assert spread["slope"] == pytest.approx(1.0 / RISE, rel=1e-3)

    # the rising half of the edge's own bit and the falling half of the one before
    assert spread["early"] == pytest.approx(2e-12, abs=0.05e-12)
    assert spread["run"] == pytest.approx(3e-12, abs=0.05e-12)
    assert spread["single"] == pytest.approx(3e-12, abs=0.05e-12)


def test_tail_makes_an_edge_after_a_run_late():
    # bit -2's falling tail lifts the 1010 crossing by tail / 2, a run drops it
    spread = pda.Pulses(TIME, with_tail(0.1), [], UI, 1.0).crossing_spread()
    assert spread["run"] == pytest.approx(5e-12, abs=0.05e-12)
    assert spread["single"] == pytest.approx(0.0, abs=0.05e-12)
    assert spread["early"] == pytest.approx(0.0, abs=0.05e-12)


def test_pulses_reject_bad_input():
    with pytest.raises(pda.ModelError):
        pda.Pulses(TIME, np.full(TIME.shape, np.nan), [], UI, 1.0)
    with pytest.raises(pda.ModelError):
        pda.Pulses(TIME, trapezoid(1.0, START)[:-1], [], UI, 1.0)
    with pytest.raises(pda.ModelError):
        pda.Pulses(TIME, trapezoid(1.0, START), [trapezoid(0.1, START)[:10]], UI, 1.0)
    with pytest.raises(pda.ModelError):
        pda.Pulses(TIME[::-1], trapezoid(1.0, START), [], UI, 1.0)
    with pytest.raises(pda.ModelError):
        pda.Pulses(TIME, np.zeros(TIME.shape), [], UI, 1.0).crossing_spread()


# terminated link

def series_lines(resistance=25.0, points=pda.POINTS, step=pda.F_STEP):
    """Three uncoupled series resistors, a1-b1, a2-b2 and a3-b3, in 50 ohm S-parameters."""
    f = step * np.arange(1, points + 1)
    s = np.zeros((points, 6, 6), dtype=complex)
    for line in range(3):
        s[:, line, line] = s[:, line + 3, line + 3] = resistance / (resistance + 100)
        s[:, line, line + 3] = s[:, line + 3, line] = 100 / (resistance + 100)
    return skrf.Network(frequency=skrf.Frequency.from_f(f, unit="Hz"), s=s, z0=50)


def open_loads():
    return {port: np.zeros(pda.POINTS) for port in pda.PORTS}


def test_link_divides_into_a_load():
    loads = open_loads()
    loads["b2"] = np.full(pda.POINTS, 1 / 50)
    link = pda.Link(series_lines(), loads, {"a2": 50.0})
    transfer = link.transfer("a2")
    assert np.allclose(transfer[:, pda.PORTS.index("b2")], 50 / 125, atol=1e-6)
    assert np.allclose(transfer[:, pda.PORTS.index("a2")], 75 / 125, atol=1e-6)
    assert np.allclose(transfer[:, pda.PORTS.index("b1")], 0.0, atol=1e-9)


def test_link_open_end_reaches_the_emf():
    link = pda.Link(series_lines(), open_loads(), {"a2": 50.0})
    assert np.allclose(link.transfer("a2")[:, pda.PORTS.index("b2")], 1.0, atol=1e-6)


def test_fit_edge_recovers_a_ramp():
    loads = open_loads()
    loads["b2"] = np.full(pda.POINTS, 1 / 50)
    link = pda.Link(series_lines(), loads, {"a2": 50.0})
    rise = pda.fit_edge(link, 0.6 * 60e-12)
    assert rise == pytest.approx(60e-12, abs=2e-12)
    with pytest.raises(pda.ModelError):
        pda.fit_edge(link, -1.0)


def test_link_rejects_missing_ports():
    loads = open_loads()
    del loads["b3"]
    with pytest.raises(pda.ModelError):
        pda.Link(series_lines(), loads, {"a2": 50.0})
    with pytest.raises(pda.ModelError):
        pda.Link(series_lines(), open_loads(), {"a2": 50.0}).transfer("a1")


# pad sweep

def write_sweep(path, columns, points=4, step=pda.F_STEP):
    names = " ".join(f"{name} {name}" for name in columns)
    rows = []
    for k in range(1, points + 1):
        f = k * step
        values = " ".join(f"{0.0:e} {-2 * np.pi * f * 200e-15:e}" for _ in columns)
        rows.append(f"{f:e} {values}")
    path.write_text(f"frequency {names}\n" + "\n".join(rows) + "\n")


def test_pad_sweep_gives_the_capacitance(tmp_path):
    path = tmp_path / "pad_load.txt"
    write_sweep(path, [f"i(v{stack}_{bias})" for stack in pda.PAD_FIGURES for bias in ("lo", "hi")])
    loads = pda.read_pad_loads(path, points=4)
    for stack in pda.PAD_FIGURES:
        assert pda.capacitance_ff(loads[stack]) == pytest.approx(200.0, rel=1e-6)


def test_pad_sweep_missing_or_garbled_fails(tmp_path):
    with pytest.raises(pda.ModelError):
        pda.read_pad_loads(tmp_path / "none.txt", points=4)
    path = tmp_path / "pad_load.txt"
    write_sweep(path, ["i(vpad_lo)", "i(vpad_hi)"])
    with pytest.raises(pda.ModelError):
        pda.read_pad_loads(path, points=4)
    write_sweep(path, [f"i(v{stack}_{bias})" for stack in pda.PAD_FIGURES for bias in ("lo", "hi")], points=3)
    with pytest.raises(pda.ModelError):
        pda.read_pad_loads(path, points=4)


# the lane's stimulus

def test_bit_transitions_return_to_idle_between_bursts():
    starts = [0.0, UI, 2 * UI, 10 * UI, 11 * UI]
    bits = [1, 1, 0, 1, 0]
    assert pda.bit_transitions(starts, bits, UI) == [(0.0, 1), (2 * UI, -1), (10 * UI, 1), (11 * UI, -1)]
    assert pda.bit_transitions([0.0, UI], [0, 1], UI) == [(UI, 1), (2 * UI, -1)]
    with pytest.raises(pda.ModelError):
        pda.bit_transitions([0.0, UI], [0, 2], UI)
    with pytest.raises(pda.ModelError):
        pda.bit_transitions([0.0, UI / 2], [0, 1], UI)


def test_pwl_is_read_in_volts(tmp_path):
    path = tmp_path / "stimulus.spice"
    path.write_text("vx x_src 0 pwl(0.000p 0 100.000p 0 180.000p {1*vdd})\n"
                    "vagg1 agg1_src 0 pwl(0.000p 0 500.000p 0 580.000p {1*vdd} 900.000p {1*vdd} 980.000p 0)\n")
    points = pda.read_pwl(path, "agg1", 1.5)
    assert pda.ramps(points) == [(500e-12, pytest.approx(80e-12), 1.5), (900e-12, pytest.approx(80e-12), -1.5)]


@pytest.mark.parametrize("line", [
    "vagg1 agg1_src 0 pwl(0.000p 0 500.000p)",
    "vagg1 agg1_src 0 pwl(0.000p 0 500.000n {1*vdd})",
    "vagg1 agg1_src 0 pwl(0.000p 0 500.000p {vdd})",
    "vagg1 agg1_src 0 pwl(600.000p 0 500.000p {1*vdd})",
    "vagg3 agg3_src 0 pwl(0.000p 0 500.000p {1*vdd})",
])
def test_garbled_pwl_fails(tmp_path, line):
    path = tmp_path / "stimulus.spice"
    path.write_text(line + "\n")
    with pytest.raises(pda.ModelError):
        pda.read_pwl(path, "agg1", 1.8)
    with pytest.raises(pda.ModelError):
        pda.read_pwl(tmp_path / "none.spice", "agg1", 1.8)


def lane_fixture(tmp_path, delay):
    """A model step response and a 'transistor' wave made from it, `delay` later."""
    step_time = np.arange(0, 12e-9, DT)
    step = trapezoid(1.0, pda.LAUNCH, width=40e-9, time=step_time)
    crosstalk = 0.05 * (trapezoid(1.0, pda.LAUNCH, width=40e-12, rise=80e-12, time=step_time))
    np.savez(tmp_path / "model_pulses.npz", step_time=step_time, step_victim=step, step_a1=crosstalk,
             step_a3=-crosstalk, ui=UI, vdd=1.0)
    (tmp_path / "lane_stimulus.spice").write_text(
        "vagg1 agg1_src 0 pwl(0.000p 0 3000.000p 0 3078.125p {1*vdd})\n"
        "vagg3 agg3_src 0 pwl(0.000p 0 3000.000p 0 3078.125p {1*vdd})\n")
    bits = np.array([0, 1, 1, 0, 1, 0, 0, 1, 0, 1, 1, 1, 0, 0, 1, 0])
    starts = 2e-9 + UI * np.arange(bits.size)
    time = np.arange(0, 20e-9, DT)
    wave = pda.superpose(time, step_time, step, pda.bit_transitions(starts, bits, UI), delay)
    return time, wave, starts, bits


def test_lane_eye_matches_its_own_superposition(tmp_path):
    time, wave, starts, bits = lane_fixture(tmp_path, 300e-12)
    figures = pda.lane_agreement(tmp_path, time, wave, starts, bits, UI, 1.0, 3e-9)
    assert figures["model_lane_delay_ps"] == pytest.approx(300.0, abs=0.5)

    # the two aggressors cancel, so the model gives the same eye
    assert figures["agree_h_pct"] == pytest.approx(0.0, abs=0.5)
    assert figures["agree_w_pct"] == pytest.approx(0.0, abs=0.5)


def test_lane_eye_needs_the_model_and_the_stimulus(tmp_path):
    time, wave, starts, bits = lane_fixture(tmp_path, 300e-12)
    (tmp_path / "lane_stimulus.spice").write_text("* no sources\n")
    with pytest.raises(pda.ModelError):
        pda.lane_agreement(tmp_path, time, wave, starts, bits, UI, 1.0, 3e-9)
    (tmp_path / "model_pulses.npz").unlink()
    with pytest.raises(pda.ModelError):
        pda.lane_agreement(tmp_path, time, wave, starts, bits, UI, 1.0, 3e-9)


@pytest.mark.parametrize("model, transistor, expected", [(0.9, 1.0, 10.0), (1.1, 1.0, 10.0), (1.0, 0.8, 25.0),
                                                         (0.8, 1.0, 20.0)])
def test_agreement(model, transistor, expected):
    assert pda.agreement(model, transistor) == pytest.approx(expected)


def test_agreement_needs_a_transistor_figure():
    with pytest.raises(pda.ModelError):
        pda.agreement(1.0, 0.0)
    with pytest.raises(pda.ModelError):
        pda.agreement(float("nan"), 1.0)


def test_superposed_steps_hold_their_last_value():
    step_time = np.arange(0, pda.LAUNCH + 2e-9, DT)
    step = trapezoid(1.0, pda.LAUNCH, width=10e-9, time=step_time)
    grid = np.arange(0, 12e-9, DT)
    wave = pda.superpose(grid, step_time, step, [(1e-9, 1.0), (3e-9, -0.5)])
    assert wave[0] == 0.0
    assert wave[np.searchsorted(grid, 2.5e-9)] == pytest.approx(1.0)
    assert wave[-1] == pytest.approx(0.5)

"""Peak-distortion model of the DQ channel from the driver to the far pad."""

import math
import re
from pathlib import Path

import numpy as np
import skrf
from scipy.optimize import brentq

from channel import decks, sparams
from model import conditions, measure
from sim import spice_run
from sim.spice_run import ROOT, SimulationError

EDGE_BENCH = ROOT / "benches" / "drv_edge.sp"
PAD_BENCH = ROOT / "benches" / "pad_load.sp"
CHANNEL = decks.DEFAULT_CHANNEL
PORTS = decks.PORTS

# sweep of the channel and the pads, uniform from one step so that it can be extrapolated to DC
F_STEP = 25e6
POINTS = 2000
OVERSAMPLE = 8

AGGRESSOR_OHM = 48.0
AGGRESSOR_EDGE = conditions.AGGRESSOR_EDGE
# far-end termination of the edge bench
EDGE_TERMINATION_OHM = 49.0
# levels and thresholds of the edge bench, seconds from the input edge
EDGE_LOW_AT = -0.05e-9
EDGE_HIGH_AT = 2.4e-9
LAUNCH = 1e-9
# a step is a pulse this wide, and only its first STEP_KEEP after launch is kept
STEP_WIDTH = 20e-9
STEP_KEEP = 15e-9
# shunt on every port so that a line left open at both ends still has a DC solution
GUARD_SIEMENS = 1e-9

PAD_FIGURES = ("pad", "tx", "rx")


class ModelError(ValueError):
    pass


# channel and pads

def channel_network(run_dir, channel=CHANNEL):
    """Six-port S-parameters (50 ohm) of the committed channel, one ngspice ac run."""
    run_dir = Path(run_dir)
    lines = ["interposer_4mm six-port sweep", f".include {Path(channel).resolve()}"]
    for port in PORTS:
        lines += decks.instance(f"d{port}", port, "dc 0 ac 1")
    vectors = " ".join(f"v(d{driven}_{port})" for driven in PORTS for port in PORTS)
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              f"ac lin {POINTS} {F_STEP:.6e} {F_STEP * POINTS:.6e}",
              f"wrdata channel_ac.txt {vectors}", ".endc", ".end"]
    deck = run_dir / "channel_ac.sp"
    deck.write_text("\n".join(lines) + "\n")
    spice_run.run_ngspice(deck, run_dir)
    try:
        f, voltages = sparams.read_ac(run_dir / "channel_ac.txt", F_STEP * POINTS, POINTS)
    except ValueError as error:
        raise SimulationError(f"channel sweep: {error}") from None
    s = np.empty((POINTS, len(PORTS), len(PORTS)), dtype=complex)
    for column, driven in enumerate(PORTS):
        for row, port in enumerate(PORTS):
            name = f"v(d{driven}_{port})"
            if name not in voltages:
                raise SimulationError(f"channel sweep: no vector {name}")
            s[:, row, column] = 2 * voltages[name] - (row == column)
    return skrf.Network(frequency=skrf.Frequency.from_f(f, unit="Hz"), s=s, z0=decks.Z_REF)


def read_pad_loads(path, points=POINTS, f_step=F_STEP):
    """Admittance of each pad stack, the mean of its two bias points, from the pad_load sweep."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"missing pad sweep: {path}")
    try:
        f, currents = sparams.read_ac(path, f_step * points, points)
    except ValueError as error:
        raise ModelError(f"pad sweep: {error}") from None
    if not np.allclose(f, f_step * np.arange(1, points + 1), rtol=1e-9):
        raise ModelError("pad sweep is not on the channel's grid")
    loads = {}
    for stack in PAD_FIGURES:
        names = [f"i(v{stack}_lo)", f"i(v{stack}_hi)"]
        missing = [name for name in names if name not in currents]
        if missing:
            raise ModelError(f"pad sweep: no vector {', '.join(missing)}")
        # the source current flows into its positive node, out of the stack
        loads[stack] = -(currents[names[0]] + currents[names[1]]) / 2
    return loads


def pad_loads(header, netlist, run_dir):
    grid = Path(run_dir) / "pad_grid.spice"
    grid.write_text(f".csparam pad_points={POINTS}\n.csparam pad_f_step={F_STEP:.6e}\n"
                    f".csparam pad_f_stop={F_STEP * POINTS:.6e}\n")
    deck = spice_run.write_wrapper(Path(run_dir) / "pad_load.sp", "pad_load at the corner", header, netlist,
                                   PAD_BENCH, [grid])
    output = spice_run.run_ngspice(deck, run_dir)
    spice_run.require(spice_run.parse_figures(output), ("pad_load_done",), "pad_load")
    return read_pad_loads(Path(run_dir) / "pad_load.txt")


def driver_edge(header, netlist, run_dir):
    deck = spice_run.write_wrapper(Path(run_dir) / "drv_edge.sp", "drv_edge at the corner", header, netlist,
                                   EDGE_BENCH)
    output = spice_run.run_ngspice(deck, run_dir)
    return spice_run.require(spice_run.parse_figures(output),
                             ("drv_rise_ps", "drv_fall_ps", "drv_delay_rise_ps", "drv_delay_fall_ps"), "drv_edge")


# the terminated link

def capacitance_ff(admittance, f=F_STEP):
    """Capacitance of an admittance sampled on the sweep, taken at its first point."""
    return float(np.imag(admittance[0]) / (2 * math.pi * f) * 1e15)


class Link:
    """The channel with a load on each of its six ports, solved by nodal analysis.

    Port k carries a shunt admittance Y_k (f) and, when driven, a source of emf E
    behind R_k, so that (Y_channel + diag(Y_k + 1/R_k)) V = E/R_k at the driven port.
    """

    def __init__(self, network, loads, sources):
        if network.nports != len(PORTS):
            raise ModelError("the channel must have six ports")
        if set(loads) != set(PORTS) or set(sources) - set(PORTS):
            raise ModelError("every port needs a load, and sources only on ports")
        measured = network.frequency.f
        network = network.extrapolate_to_dc(kind="linear")
        self.f = network.frequency.f
        if self.f.size != measured.size + 1 or self.f[0] != 0:
            raise ModelError("channel sweep must start one step above DC")
        self.y = network.y
        self.loads = {}
        for port, load in loads.items():
            load = np.broadcast_to(np.asarray(load, dtype=complex), measured.shape)
            # below the first point a pad is a capacitor, so its admittance falls to its conductance
            self.loads[port] = np.concatenate(([load[0].real], load))
        self.sources = dict(sources)

    def transfer(self, driven):
        """V at every port over the emf of the source at `driven`, shape (f, 6)."""
        if driven not in self.sources:
            raise ModelError(f"no source at port {driven}")
        system = self.y.copy()
        for index, port in enumerate(PORTS):
            system[:, index, index] += self.loads[port] + GUARD_SIEMENS
            if port in self.sources:
                system[:, index, index] += 1.0 / self.sources[port]
        current = np.zeros((self.f.size, len(PORTS)), dtype=complex)
        current[:, PORTS.index(driven)] = 1.0 / self.sources[driven]
        return np.linalg.solve(system, current[..., None])[..., 0]

    def response(self, driven, port, width, rise, amplitude=1.0, start=LAUNCH):
        """Time response at `port` to a trapezoid of emf at `driven` (width between 50% points)."""
        transfer = self.transfer(driven)[:, PORTS.index(port)]
        spectrum = (transfer * sparams.taper(self.f)
                    * sparams.trapezoid_spectrum(self.f, amplitude, width, rise, start))
        step = self.f[1] - self.f[0]
        size = 2 * (self.f.size - 1) * OVERSAMPLE
        voltage = np.fft.irfft(spectrum, n=size) * size * step
        return np.arange(size) / (size * step), voltage


def lane_link(network, loads, driver_ohm):
    """The lane's channel: DQ driven at a2, aggressors behind 48 ohm with pads at both ends."""
    return Link(network,
                {"a1": loads["pad"], "a2": loads["tx"], "a3": loads["pad"],
                 "b1": loads["pad"], "b2": loads["rx"], "b3": loads["pad"]},
                {"a2": driver_ohm, "a1": AGGRESSOR_OHM, "a3": AGGRESSOR_OHM})


def edge_link(network, loads, driver_ohm):
    """The drv_edge bench: far end matched, aggressor lines behind 48 ohm at both ends."""
    zero = np.zeros(POINTS)
    return Link(network,
                {"a1": zero, "a2": loads["tx"], "a3": zero,
                 "b1": zero, "b2": loads["pad"] + 1.0 / EDGE_TERMINATION_OHM, "b3": zero},
                {"a2": driver_ohm, "a1": AGGRESSOR_OHM, "a3": AGGRESSOR_OHM})


def rise_20_80(time, value, start=LAUNCH):
    """20% to 80% time of a rising response, between its level before `start` and its settled level."""
    low = float(np.interp(start + EDGE_LOW_AT, time, value))
    high = float(np.interp(start + EDGE_HIGH_AT, time, value))
    if not high - low > 0:
        raise ModelError("the response does not rise")
    inside = (time >= start + EDGE_LOW_AT) & (time <= start + EDGE_HIGH_AT)
    t, v = time[inside], value[inside]
    crossings = []
    for share in (0.2, 0.8):
        found = measure.rising_crossings(t, v, low + share * (high - low))
        if found.size == 0:
            raise ModelError(f"the response never reaches {share:.0%}")
        crossings.append(found[0])
    return crossings[1] - crossings[0]


def fit_edge(link, target, low=1e-12, high=300e-12):
    """Linear 0-100% source edge that gives `target` 20-80% at the near pad of the edge bench."""
    if not target > 0:
        raise ModelError("the measured edge must be positive")

    def excess(rise):
        time, value = link.response("a2", "a2", STEP_WIDTH, rise)
        return rise_20_80(time, value) - target

    if excess(low) > 0:
        raise ModelError(f"the pad alone is slower than the measured {target * 1e12:.1f} ps edge")
    if excess(high) < 0:
        raise ModelError(f"the measured {target * 1e12:.1f} ps edge is beyond the fit's range")
    return brentq(excess, low, high, xtol=0.05e-12)


# pulse responses and the worst case

class Pulses:
    """Pulse responses at the far pad to one UI from the victim and from each aggressor."""

    def __init__(self, time, victim, aggressors, ui, vdd):
        self.time = np.asarray(time, dtype=float)
        self.victim = np.asarray(victim, dtype=float)
        self.aggressors = [np.asarray(a, dtype=float) for a in aggressors]
        if self.time.ndim != 1 or self.time.size < 16 or np.any(np.diff(self.time) <= 0):
            raise ModelError("pulse time must be 1-D and rising")
        for wave in [self.victim] + self.aggressors:
            if wave.shape != self.time.shape or not np.all(np.isfinite(wave)):
                raise ModelError("every pulse response needs one finite value per time point")
        if not (ui > 0 and vdd > 0):
            raise ModelError("ui and vdd must be positive")
        self.ui = ui
        self.vdd = vdd
        self.peak = float(self.time[np.argmax(self.victim)])

    def cursors(self, wave, instant):
        """wave at instant + n UI for every n that stays inside the response."""
        first = -math.floor((instant - self.time[0]) / self.ui)
        last = math.floor((self.time[-1] - instant) / self.ui)
        n = np.arange(first, last + 1)
        return n, np.interp(instant + n * self.ui, self.time, wave)

    def worst_levels(self, instant):
        """Lowest one and highest zero at `instant` over every pattern of the victim and both aggressors."""
        n, victim = self.cursors(self.victim, instant)
        others = victim[n != 0]
        one = victim[n == 0][0] + others[others < 0].sum()
        zero = others[others > 0].sum()
        for aggressor in self.aggressors:
            _, crosstalk = self.cursors(aggressor, instant)
            one += crosstalk[crosstalk < 0].sum()
            zero += crosstalk[crosstalk > 0].sum()
        return one, zero

    def eye(self, step=0.5e-12):
        """Worst-case eye height (V) at the best instant and width (UI) at vdd/2."""
        instants = np.arange(self.peak - self.ui, self.peak + self.ui, step)
        levels = np.array([self.worst_levels(t) for t in instants])
        opening = levels[:, 0] - levels[:, 1]
        level = self.vdd / 2
        correct = (levels[:, 0] > level) & (levels[:, 1] < level)
        longest, run = 0, 0
        for flag in correct:
            run = run + 1 if flag else 0
            longest = max(longest, run)
        width = max(longest - 1, 0) * step
        return max(float(opening.max()), 0.0), min(width / self.ui, 1.0)

    def crossing_spread(self):
        """Crossing-time spread (s) of a rising edge at the far pad, against a 1010 pattern.

        Every other bit and every aggressor bit takes the value that moves the
        crossing furthest, and the voltage is turned into time through the
        slope of the isolated edge. Returns the earliest displacement, the
        latest after a single bit, the latest after a longer run and the slope
        (V/s).
        """
        step = self.victim_step()
        crossing = measure.rising_crossings(self.time, step, self.vdd / 2)
        if crossing.size == 0:
            raise ModelError("the victim's step never crosses vdd/2")
        instant = float(crossing[0])
        slope = float(np.interp(instant, self.time, np.gradient(step, self.time)))
        if not slope > 0:
            raise ModelError("the far-pad slope is not positive")

        # cursor n holds the pulse of bit -n: bit 0 is the first one of the edge, bit -1 the last zero
        n, victim = self.cursors(self.victim, instant)
        bit = -n
        before = victim[bit <= -3]
        after = victim[bit >= 1]
        single = victim[bit == -2][0]
        crosstalk = [self.cursors(a, instant)[1] for a in self.aggressors]
        low = sum(c[c < 0].sum() for c in crosstalk)
        high = sum(c[c > 0].sum() for c in crosstalk)

        late_run = before[before < 0].sum() - after[after > 0].sum() + low
        late_single = late_run + single
        early = (before[before > 0].sum() + max(single, 0.0) - after[after < 0].sum() + high)
        strobe = victim[(bit <= -2) & (bit % 2 == 0)].sum() - victim[(bit >= 1) & (bit % 2 == 1)].sum()
        return {"early": (early - strobe) / slope, "single": (strobe - late_single) / slope,
                "run": (strobe - late_run) / slope, "slope": slope}

    def victim_step(self):
        """Step response of the victim, from pulse(t) = step(t) - step(t - UI)."""
        dt = self.time[1] - self.time[0]
        shift = int(round(self.ui / dt))
        if shift < 1 or not math.isclose(shift * dt, self.ui, rel_tol=1e-3):
            raise ModelError("the UI must be a whole number of time steps")
        step = np.array(self.victim)
        for index in range(shift, step.size):
            step[index] += step[index - shift]
        return step


def build(header, netlist, run_dir, driver_ohm, ui, vdd, network=None):
    """Pulse responses at the corner, with the figures that they were built from, and the channel."""
    if not driver_ohm > 0:
        raise ModelError("the driver impedance must be positive")
    # the channel model has no corner, so one sweep serves a whole run
    network = network if network is not None else channel_network(run_dir)
    loads = pad_loads(header, netlist, run_dir)
    edge = driver_edge(header, netlist, run_dir)
    target = (edge["drv_rise_ps"] + edge["drv_fall_ps"]) / 2 * 1e-12
    rise = fit_edge(edge_link(network, loads, driver_ohm), target)

    link = lane_link(network, loads, driver_ohm)
    time, victim = link.response("a2", "b2", ui, rise, vdd)
    # aggressor edges cross with the victim's at the near end
    start = LAUNCH + (rise - AGGRESSOR_EDGE) / 2
    aggressors = [link.response(port, "b2", ui, AGGRESSOR_EDGE, vdd, start)[1] for port in ("a1", "a3")]
    figures = dict(edge)
    figures.update(model_edge_ps=rise * 1e12, model_driver_ohm=driver_ohm,
                   model_pad_ff=capacitance_ff(loads["pad"]), model_tx_pad_ff=capacitance_ff(loads["tx"]),
                   model_rx_pad_ff=capacitance_ff(loads["rx"]))
    steps = {"victim": link.response("a2", "b2", STEP_WIDTH, rise, vdd)[1],
             "a1": link.response("a1", "b2", STEP_WIDTH, AGGRESSOR_EDGE, vdd)[1],
             "a3": link.response("a3", "b2", STEP_WIDTH, AGGRESSOR_EDGE, vdd)[1]}
    keep = time <= LAUNCH + STEP_KEEP
    np.savez(Path(run_dir) / "model_pulses.npz", time=time, victim=victim, a1=aggressors[0], a3=aggressors[1],
             step_time=time[keep], step_victim=steps["victim"][keep], step_a1=steps["a1"][keep],
             step_a3=steps["a3"][keep], ui=ui, vdd=vdd, rise=rise)
    return Pulses(time, victim, aggressors, ui, vdd), figures, network


# the lane's stimulus through the model

PWL_SOURCE = re.compile(r"^\s*v(\w+)\s+(\S+)\s+0\s+pwl\((.*)\)\s*$", re.IGNORECASE)
PWL_VALUE = re.compile(r"^\{([-+0-9.eE]+)\*vdd\}$")


def read_pwl(path, name, vdd):
    """(time, level) points of the PWL source v<name> in a stimulus file, levels in volts."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"missing stimulus: {path}")
    for line in path.read_text().splitlines():
        match = PWL_SOURCE.match(line)
        if not match or match.group(1).lower() != name.lower():
            continue
        fields = match.group(3).split()
        if len(fields) < 2 or len(fields) % 2:
            raise ModelError(f"{path}: source v{name} has unpaired points")
        points = []
        for when, level in zip(fields[::2], fields[1::2]):
            if not when.endswith("p"):
                raise ModelError(f"{path}: v{name} time {when!r} is not in ps")
            value = PWL_VALUE.match(level)
            if level == "0":
                volts = 0.0
            elif value:
                volts = float(value.group(1)) * vdd
            else:
                raise ModelError(f"{path}: v{name} level {level!r} is not a share of vdd")
            points.append((float(when[:-1]) * 1e-12, volts))
        times = [t for t, _ in points]
        if any(later < earlier for earlier, later in zip(times, times[1:])):
            raise ModelError(f"{path}: v{name} time is not monotonic")
        return points
    raise ModelError(f"{path}: no PWL source v{name}")


def ramps(points):
    """Transitions (start, duration, change) of a PWL waveform."""
    found = []
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if v1 != v0:
            if not t1 > t0:
                raise ModelError("a PWL transition needs a positive duration")
            found.append((t0, t1 - t0, v1 - v0))
    return found


def bit_transitions(starts, bits, ui):
    """Transitions (start, change in units of a bit) of bits driven from idle low, idle between bursts."""
    starts = np.asarray(starts, dtype=float)
    bits = np.asarray(bits)
    if starts.ndim != 1 or starts.shape != bits.shape or starts.size == 0:
        raise ModelError("bit starts and bits must be 1-D of equal, non-zero length")
    if not set(np.unique(bits).tolist()) <= {0, 1}:
        raise ModelError("bits must be 0 or 1")
    if np.any(np.diff(starts) < ui * (1 - 1e-6)):
        raise ModelError("bits closer than one UI")
    found = []
    level = 0
    for index, (start, bit) in enumerate(zip(starts, bits)):
        if bit != level:
            found.append((start, bit - level))
            level = bit
        following = starts[index + 1] if index + 1 < starts.size else math.inf
        if level and not math.isclose(following, start + ui, rel_tol=0, abs_tol=ui * 1e-3):
            found.append((start + ui, -1))
            level = 0
    return found


def superpose(grid, step_time, step, events, delay=0.0):
    """Sum of step responses (launched at LAUNCH) moved to each event (start, scale).

    After the end of step_time each response holds its last value.
    """
    total = np.zeros_like(grid)
    settled = step[-1]
    span = step_time[-1] - LAUNCH
    for start, scale in events:
        local = grid - (start + delay)
        inside = (local >= -LAUNCH) & (local <= span)
        total[inside] += scale * np.interp(local[inside] + LAUNCH, step_time, step)
        total[local > span] += scale * settled
    return total


def mean_latency(time, value, transitions, level, latency):
    """Mean time from each transition's start to the far-pad crossing that follows it."""
    rising = measure.rising_crossings(time, value, level)
    falling = measure.rising_crossings(time, -np.asarray(value), -level)
    delays = []
    for start, change in transitions:
        crossings = rising if change > 0 else falling
        after = crossings[(crossings > start) & (crossings < start + latency)]
        if after.size == 0:
            raise ModelError(f"no far-pad crossing within {latency:.3g} s of the edge at {start:.4g} s")
        delays.append(after[0] - start)
    return float(np.mean(delays))


def lane_eye(run_dir, time, far_pad, starts, bits, ui, vdd, latency, stimulus="lane_stimulus.spice"):
    """The model's far-pad wave and eye for the lane's own bits and aggressor sources."""
    saved = Path(run_dir) / "model_pulses.npz"
    if not saved.is_file():
        raise ModelError(f"missing model pulse responses: {saved}")
    model = np.load(saved)
    time = np.asarray(time, dtype=float)
    grid = np.arange(time[0], time[-1], 1e-12)
    step_time = model["step_time"]
    if not math.isclose(float(model["ui"]), ui, rel_tol=1e-9):
        raise ModelError("the model was built for another UI")

    victim = bit_transitions(starts, bits, ui)
    events = [(start, change * vdd / float(model["vdd"])) for start, change in victim]
    alone = superpose(grid, step_time, model["step_victim"], events)

    # the lane's launch delay, from its own far-pad crossings
    delay = (mean_latency(time, far_pad, victim, vdd / 2, latency)
             - mean_latency(grid, alone, victim, vdd / 2, latency))
    wave = superpose(grid, step_time, model["step_victim"], events, delay)

    for name, step in (("agg1", model["step_a1"]), ("agg3", model["step_a3"])):
        moves = ramps(read_pwl(Path(run_dir) / stimulus, name, vdd))
        for start, duration, change in moves:
            if not math.isclose(duration, AGGRESSOR_EDGE, rel_tol=0.02):
                raise ModelError(f"aggressor {name} has a {duration * 1e12:.1f} ps edge, "
                                 f"the model's is {AGGRESSOR_EDGE * 1e12:.0f} ps")
        wave += superpose(grid, step_time, step, [(s, c / float(model["vdd"])) for s, _, c in moves])
    height, width, _ = measure.eye(grid, wave, starts, bits, ui, vdd / 2, latency)
    return grid, wave, height, width, delay


def agreement(model, transistor):
    """100 |model - transistor| / transistor."""
    if not (math.isfinite(model) and math.isfinite(transistor)) or transistor <= 0:
        raise ModelError("agreement needs a positive transistor figure and a finite model figure")
    return 100.0 * abs(model - transistor) / transistor


def lane_agreement(run_dir, time, far_pad, starts, bits, ui, vdd, latency):
    """agree_h_pct and agree_w_pct of the model's eye against the lane's, same bits and aggressors."""
    height, width, _ = measure.eye(time, far_pad, starts, bits, ui, vdd / 2, latency)
    _, _, model_height, model_width, delay = lane_eye(run_dir, time, far_pad, starts, bits, ui, vdd, latency)
    return {"model_lane_eye_h_v": model_height, "model_lane_eye_w_ui": model_width,
            "model_lane_delay_ps": delay * 1e12,
            "agree_h_pct": agreement(model_height, height), "agree_w_pct": agreement(model_width, width)}

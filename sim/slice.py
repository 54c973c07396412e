#!/usr/bin/env python3
"""Bench script of the DQ slice: `model` runs the block benches, `lane` adds the transistor lane."""

import os
import re
from concurrent.futures import ThreadPoolExecutor
import sys
import time as clock
from pathlib import Path

import numpy as np

from model import analysis, budget, conditions, dll, measure, pda, placement, prbs, transmit_start
from sim import skew, spice_run
from sim.spice_run import ROOT, SimulationError

DRV_BENCH = ROOT / "benches" / "drv_impedance.sp"
DLL_BENCH = ROOT / "benches" / "dll_curve.sp"
LANE_BENCH = ROOT / "benches" / "lane.sp"
LAUNCH_BENCH = ROOT / "benches" / "lane_launch.sp"
RTL = sorted((ROOT / "rtl").glob("*.sv"))
RX_TB = ROOT / "tb" / "lane_rx_tb.sv"

T = 1.25e-9
UI = T / 2
# every source corner before jitter sits on this grid, so that edges of different sources
# share breakpoints or lie at least one grid step apart
GRID = UI / 32
STEP = 12 * GRID
EDGE = 3 * GRID
AGGRESSOR_EDGE = conditions.AGGRESSOR_EDGE
AGGRESSOR_SEEDS = (0x15, 0x6A)
# DLL codes of the parked-state run, the middle of the range: the codes are trained later
PARKED_CODES = (16, 16)
# one line of ngspice's wrnodev output
WRNODEV = re.compile(r"^\s*\.ic\s+v\(([^()\s]+)\)\s*=\s*(\S+)\s*$", re.IGNORECASE)

# edges are numbered as tx_clkdiv counts them: edge 1 is its first counted edge, and clk rises on
# edges 8n. ck800 starts LEAD_EDGES edges before edge 1, at FIRST_EDGE.
FIRST_EDGE = 64 * GRID
LEAD_EDGES = 3
FIRST_K = 1 - LEAD_EDGES
CLK_EDGES = 8
# a write leaves WRITE_LATENCY ck800 periods after its clk edge, REGISTER_PERIODS of them in the
# port and encode registers, so a lower half's bit 0 starts 12 edges after the encode edge C
WRITE_LATENCY = 20
REGISTER_PERIODS = 8
DIV_FIRST_EDGE = 1
# the memory's strobe drivers take over from the park a quarter period after this ck800 rising
# edge, two edges after its chains load the parked word (edge 4) and two before they load the
# preamble (edge 8)
STROBE_ON_EDGE = 6
# each burst's preamble is the upper half before its first data word
BURSTS = (1, 13)
WORDS_PER_BURST = 10
DATA_BITS = 64
# gate edges, en and word changes sit a quarter period away from the clock edges
GATE_LEAD = 48 * GRID
GATE_LAG = 144 * GRID
MAX_STEP = 25e-12
HOLD = T
FRAME = 4 * T
PHASES = (0, 90, 180, 270)
# q0..q3 settle before their word clock rises (rx_deser4 note), and the 90-degree deserialiser loads
# the postamble frame a quarter period after the 0-degree one: the run goes on this long after
# wck0's last rise before the postamble frame is read at its end
LAST_SETTLE = T / 4
EYE_LATENCY = 3.0e-9
# energy of a burst: from the ck800 edge that launches its preamble to 2.5 ns after the postamble
BURST_ENERGY_SPAN = WORDS_PER_BURST * 4 * T + 2.5e-9
# from a deserialiser's first load to the read of its last frame, with a grid step to spare
FRAMES_SPAN = (WORDS_PER_BURST - 1) * FRAME + HOLD + GRID
SUPPLIES = ("vdd_mem_dq", "vdd_mem_dqs", "vdd_dq", "vdd_dqs", "vdd_load")
WAVE_FILES = ("lane_pad.txt", "lane_words.txt", "lane_supply.txt")
START_FILE = "lane_start.txt"
CHAINS = ("dq", "t", "c")

# launch run: DQ toggles every UI from the first load
LAUNCH_WORDS = 1
LAUNCH_TAIL = 1.5e-9


def log(message):
    print(message, file=sys.stderr, flush=True)


def block_figures(header, netlist, run_dir):
    figures = {}
    deck = spice_run.write_wrapper(run_dir / "drv_impedance.sp", "drv_impedance at the corner",
                                   header, netlist, DRV_BENCH)
    output = spice_run.run_ngspice(deck, run_dir)
    figures.update(spice_run.require(spice_run.parse_figures(output), ("drv_up_ohm", "drv_dn_ohm"),
                                     "drv_impedance"))

    deck = spice_run.write_wrapper(run_dir / "dll_curve.sp", "dll_curve at the corner",
                                   header, netlist, DLL_BENCH)
    curve = dll.read_curve(spice_run.run_ngspice(deck, run_dir))
    figures.update(spice_run.require(dll.figures(curve),
                                     ("dll_min_ps", "dll_max_ps", "dll_step_ps", "dll_nonmonotonic"),
                                     "dll_curve"))
    return figures, curve


class Timeline:
    """ck800 edges, clk, en, words and windows of the two bursts.

    part None is the whole run. Part 0 or 1 is one burst alone from the same parked start, with
    the whole run's edges, jitter, data and aggressor bits, so that part 1 is the whole run from
    edge 4 * (BURSTS[1] - BURSTS[0]) on, moved earlier by `offset`, behind a lead-in of its own in
    which its dividers start as part 0's do.
    """

    def __init__(self, aggressor_lag=0.0, part=None):
        if part is None:
            self.bursts = tuple(enumerate(BURSTS))
            self.skipped = 0
        else:
            self.bursts = ((part, BURSTS[0]),)
            self.skipped = 4 * (BURSTS[part] - BURSTS[0])
        self.offset = self.skipped * T
        self.stretch_edge = 4 * (BURSTS[1] - BURSTS[0]) + 2 - self.skipped
        # the sources last until the latest stop the measured receive latency can ask for
        self.stop = self.probe(self.bursts[-1][1]) + FRAMES_SPAN
        self.edges = int((self.stop - FIRST_EDGE) / T) + 2
        self.aggressor_lag = aggressor_lag
        # the whole run's draws from its first edge, so that a part takes the jitter of its own edges
        generator = np.random.default_rng(conditions.CK800_JITTER_SEED)
        jitter = generator.normal(0.0, conditions.CK800_JITTER_RMS, (self.skipped + self.edges + 1, 2))
        self.jitter = jitter[self.skipped:]

    def rise(self, k, stretched=False):
        """Nominal rising ck800 edge k, on the grid."""
        shift = STEP if stretched and k >= self.stretch_edge else 0.0
        return FIRST_EDGE + (k - FIRST_K) * T + shift

    def fall(self, k, stretched=False):
        if stretched and k == self.stretch_edge - 1:
            return self.rise(k) + (T + STEP) / 2
        return self.rise(k, stretched) + T / 2

    def edge_numbers(self):
        return range(FIRST_K, FIRST_K + self.edges)

    def clock_edges(self, stretched):
        """Every ck800 edge as (start, level), with the duty-cycle error and the jitter.

        The high time is T/2 + CK800_DUTY_ERROR. The DQ chain's copy (stretched) carries
        the same edges with the step added from the stretched period on.
        """
        events = []
        for k in self.edge_numbers():
            draw = self.jitter[k - FIRST_K]
            events.append((self.rise(k, stretched) + draw[0], 1))
            events.append((self.fall(k, stretched) + conditions.CK800_DUTY_ERROR + draw[1], 0))
        return events

    def clk_edges(self, stretched):
        """clk rises on ck800 edges 8n and falls on edges 8n + 4, on the same corners as ck800.

        It is low from the start, as after a falling edge at edge -4.
        """
        events = []
        rises = [when for when, level in self.clock_edges(stretched) if level == 1]
        for k, when in zip(self.edge_numbers(), rises):
            if k >= 0 and k % (CLK_EDGES // 2) == 0:
                events.append((when, int(k % CLK_EDGES == 0)))
        return events

    def enable(self):
        """en rises a quarter period after ck800's first falling edge, in the clk low phase before edge 0.

        The divider then takes a low clk sample with en high on the falling edge before edge 0.
        """
        return self.rise(FIRST_K) + 3 * T / 4

    def strobe_on(self):
        """The memory's strobe drivers turn on and its park lets go, once, in the lead-in."""
        return self.rise(STROBE_ON_EDGE) + T / 4

    def encode_edge(self, first):
        """Edge C of a burst: the clk edge at which the encode register holds its first data word."""
        return 4 * (first + 1) + 4 - (WRITE_LATENCY - REGISTER_PERIODS)

    def launch(self, word, stretched=False):
        return self.rise(4 * word + 4, stretched)

    def word_change(self, word, stretched=False):
        return self.rise(4 * word + 2, stretched) + 19 * GRID

    def gates(self):
        return [(self.launch(first) - GATE_LEAD, self.launch(first + WORDS_PER_BURST) + GATE_LAG)
                for _, first in self.bursts]

    def data_bits(self):
        """Nominal launch time and value of every data bit on the DQ pad grid."""
        starts, bits = [], []
        for burst, first in self.bursts:
            values = prbs.burst_bits(burst, DATA_BITS)
            for j, bit in enumerate(values):
                starts.append(self.launch(first + 1 + j // 8, stretched=True) + (j % 8) * UI)
                bits.append(bit)
        return np.array(starts), np.array(bits)

    def earliest_load(self, first):
        """No frame of a burst can load before its fourth strobe cycle is received."""
        return self.launch(first) + 3.5 * T

    def probe(self, first):
        """By this time every deserialiser must have loaded frame 0 of the burst."""
        return self.earliest_load(first) + FRAME

    def floor(self, first):
        """The run goes on at least this long, for the burst's eye and energy windows."""
        starts, _ = self.data_bits()
        last_bit = starts[starts < self.launch(first + WORDS_PER_BURST)][-1]
        return max(last_bit + UI + EYE_LATENCY, self.launch(first) + BURST_ENERGY_SPAN) + GRID

    def energy_windows(self):
        return [(self.launch(first), self.launch(first) + BURST_ENERGY_SPAN) for _, first in self.bursts]

    def aggressor_windows(self):
        """The aggressors switch from each burst's preamble to the end of its postamble."""
        return [(self.launch(first), self.launch(first + WORDS_PER_BURST)) for _, first in self.bursts]


def pwl(events, initial, edge, name, rail="vdd"):
    """PWL source text from (time, level) events, levels in units of the rail parameter."""
    points = [(0.0, initial)]
    level = initial
    for when, value in sorted(events):
        if value == level:
            continue
        if when <= points[-1][0]:
            raise ValueError(f"{name}: events closer than one edge at {when:.4g} s")
        points += [(when, level), (when + edge, value)]
        level = value
    body = " ".join(f"{t * 1e12:.5f}p {{{v}*{rail}}}" if v else f"{t * 1e12:.5f}p 0" for t, v in points)
    return f"v{name} {name}_src 0 pwl({body})"


def clock_pair(timeline, prefix, stretched, rail="vdd"):
    events = timeline.clock_edges(stretched)
    inverse = [(t, 1 - v) for t, v in events]
    return [pwl(events, 0, EDGE, f"{prefix}_ck", rail), pwl(inverse, 1, EDGE, f"{prefix}_ckb", rail)]


def divider_inputs(timeline, prefix, stretched, rail="vdd"):
    """ck800 pair, clk on the chain's own ck800 edges, and en."""
    return clock_pair(timeline, prefix, stretched, rail) + [
        pwl(timeline.clk_edges(stretched), 0, EDGE, f"{prefix}_clk", rail),
        pwl([(timeline.enable(), 1)], 0, EDGE, f"{prefix}_en", rail)]


def dq_words(timeline):
    """Per-input events of the DQ chain: data words and zeros elsewhere."""
    inputs = {f"dq_{side}{i}": [] for side in ("de", "do") for i in range(4)}
    for burst, first in timeline.bursts:
        values = prbs.burst_bits(burst, DATA_BITS)
        for word in range(8):
            bits = values[8 * word:8 * word + 8]
            at = timeline.word_change(first + 1 + word, stretched=True)
            for i in range(4):
                inputs[f"dq_de{i}"].append((at, bits[2 * i]))
                inputs[f"dq_do{i}"].append((at, bits[2 * i + 1]))
        at = timeline.word_change(first + 9, stretched=True)
        for name in inputs:
            inputs[name].append((at, 0))
    return inputs


def strobe_words(timeline):
    """DQS_t toggles (de 1, do 0) inside a burst and parks low; DQS_c is its complement."""
    t_de, c_de = [], []
    for _, first in timeline.bursts:
        t_de += [(timeline.word_change(first), 1), (timeline.word_change(first + WORDS_PER_BURST), 0)]
        c_de += [(timeline.word_change(first), 0), (timeline.word_change(first + WORDS_PER_BURST), 1)]
    return {"t_de": (t_de, 0), "t_do": ([], 0), "c_de": (c_de, 1), "c_do": ([], 1)}


def aggressor(timeline, seed, name):
    """PRBS7 on the DQ chain's own edges plus the launch lag, low outside the bursts."""
    edges = timeline.clock_edges(stretched=True)
    skipped = 2 * timeline.skipped
    bits = prbs.prbs7(skipped + len(edges), seed)[skipped:]
    windows = timeline.aggressor_windows()
    events = []
    for (when, _), bit in zip(edges, bits):
        inside = any(opens <= when < shuts for opens, shuts in windows)
        start = when + timeline.aggressor_lag
        if start + AGGRESSOR_EDGE < timeline.stop:
            events.append((start, bit if inside else 0))
    return pwl(events, 0, AGGRESSOR_EDGE, name)


def write_stimulus(path, codes, timeline, parked=False):
    """The lane's sources; `parked` makes the deck find its operating point and stop there."""
    last = timeline.bursts[-1][1]
    lines = [f".csparam lane_parked={int(parked)}", f".csparam lane_stop={timeline.stop:.6e}",
             ".csparam lane_step=2e-12", f".csparam lane_max_step={MAX_STEP:.3e}",
             f".csparam lane_gate_open={timeline.gates()[-1][0]:.6e}",
             f".csparam lane_probe={timeline.probe(last):.6e}",
             f".csparam lane_span={FRAMES_SPAN:.6e}", f".csparam lane_floor={timeline.floor(last):.6e}"]
    # the transmit chains belong to the memory die, on vtx
    for prefix, stretched in (("dq", True), ("t", False), ("c", False)):
        lines += divider_inputs(timeline, prefix, stretched, "vtx")
    for name, events in dq_words(timeline).items():
        lines.append(pwl(events, 0, EDGE, name, "vtx"))
    for name, (events, initial) in strobe_words(timeline).items():
        lines.append(pwl(events, initial, EDGE, name, "vtx"))
    lines.append(pwl([(timeline.strobe_on(), 1)], 0, EDGE, "dqs_oe", "vtx"))
    lines.append(pwl([(timeline.strobe_on(), 0)], 1, EDGE, "dqs_park", "vtx"))
    gate = []
    for opens, shuts in timeline.gates():
        gate += [(opens, 1), (shuts, 0)]
    lines.append(pwl(gate, 0, EDGE, "gate"))
    for stage, code in enumerate(codes, start=1):
        for bit in range(5):
            level = (code >> bit) & 1
            lines.append(f"vcode{stage}_{bit} code{stage}_{bit}_src 0 {'{vdd}' if level else '0'}")
    lines.append(aggressor(timeline, AGGRESSOR_SEEDS[0], "agg1"))
    lines.append(aggressor(timeline, AGGRESSOR_SEEDS[1], "agg3"))
    Path(path).write_text("\n".join(lines) + "\n")


def launch_stimulus(path, timeline):
    """DQ chain words 1010 from the first load, and one aggressor edge on each ck800 edge."""
    stop = timeline.launch(LAUNCH_WORDS) + LAUNCH_TAIL
    edges = [(when, level) for when, level in timeline.clock_edges(stretched=False) if when < stop]
    lines = [f".csparam launch_stop={stop:.6e}", ".csparam launch_step=2e-12",
             f".csparam launch_max_step={MAX_STEP:.3e}"]
    lines += divider_inputs(timeline, "dq", False)
    ones = [(timeline.word_change(0), 1)]
    for i in range(4):
        lines.append(pwl(ones, 0, EDGE, f"dq_de{i}"))
        lines.append(pwl([], 0, EDGE, f"dq_do{i}"))
    lines.append(pwl(edges, 0, AGGRESSOR_EDGE, "agg"))
    Path(path).write_text("\n".join(lines) + "\n")
    return stop, edges


def launch_lag(header, netlist, run_dir, timeline, vdd):
    """Aggressor lag that puts its near-pad crossing on the DQ near-pad crossing at this corner."""
    stimulus = run_dir / "launch_stimulus.spice"
    stop, edges = launch_stimulus(stimulus, timeline)
    deck = spice_run.write_wrapper(run_dir / "lane_launch.sp", "lane launch at the corner", header, netlist,
                                   LAUNCH_BENCH, [stimulus])
    output = spice_run.run_ngspice(deck, run_dir)
    spice_run.require(spice_run.parse_figures(output), ("launch_done",), "lane_launch")
    wave = measure.read_wrdata(run_dir / "launch_pads.txt", ["v(dq_near)", "v(agg_near)"])

    # from the first load the pad rises after every rising ck800 edge and falls after every falling one
    first = timeline.launch(0)
    edges = [(when, level) for when, level in edges if when + T < stop]
    dq_edges = [(when, level) for when, level in edges if when >= first - UI / 4]
    dq_starts = np.array([when for when, _ in dq_edges])
    dq_bits = np.array([level for _, level in dq_edges])
    dq_rise, dq_fall = measure.launch_delays(wave["time"], wave["v(dq_near)"], dq_starts, dq_bits, vdd / 2, T)
    agg_starts = np.array([when for when, _ in edges])
    agg_bits = np.array([level for _, level in edges])
    agg_rise, agg_fall = measure.launch_delays(wave["time"], wave["v(agg_near)"], agg_starts, agg_bits,
                                               vdd / 2, T)
    lag = (dq_rise + dq_fall) / 2 - (agg_rise + agg_fall) / 2
    log(f"lane: DQ launch {dq_rise * 1e12:.1f} ps rising, {dq_fall * 1e12:.1f} ps falling, "
        f"aggressor {agg_rise * 1e12:.1f} and {agg_fall * 1e12:.1f} ps, lag {lag * 1e12:.1f} ps")
    return lag


def burst_frames(timeline, folder, vdd):
    """Frames of each burst a part holds, read from the part's own run, keyed by burst.

    The frames are read as rx_deserialise takes them, at the falling edges of wck0 inside the
    gate. Each deserialiser's first word clock rise is logged as a figure and bounds no read: the
    logic uses no rising edge of wck0 but the first, and no edge of the other three word clocks.
    """
    names = [f"v(wck{p})" for p in PHASES] + [f"v(w{p}_{i})" for p in PHASES for i in range(4)]
    wave = measure.read_wrdata(Path(folder) / "lane_words.txt", names)
    found = {}
    for (burst, first), gate in zip(timeline.bursts, timeline.gates()):
        clocks = [wave[f"v(wck{phase})"] for phase in PHASES]
        rises = measure.first_edges(wave["time"], clocks, vdd / 2, gate[0])
        earliest = min(rises)
        log(f"lane: burst {burst} first word clock rises " + ", ".join(
            f"{(rise - earliest) * 1e12:.0f}" for rise in rises) + " ps after the earliest, receive latency "
            f"{(earliest - timeline.earliest_load(first)) * 1e12:.0f} ps")
        words = [[wave[f"v(w{phase}_{i})"] for i in range(4)] for phase in PHASES]
        frames, _ = measure.frames_as_taken(wave["time"], wave["v(wck0)"], words, vdd / 2, gate,
                                            WORDS_PER_BURST, LAST_SETTLE)
        found[burst] = frames
    return found


def start_figures(timeline, folder, vdd):
    """Each chain's first counted edge and the write latency of the burst, from the part's own run."""
    names = [f"v({chain}_{net})" for chain in CHAINS for net in ("ck", "clk", "en")]
    names += [f"v(xtx_{chain}.ck200)" for chain in CHAINS] + ["v(xtx_dq.q_e)", "v(xtx_dq.q_o)"]
    wave = measure.read_wrdata(Path(folder) / START_FILE, names)
    time, level = wave["time"], vdd / 2
    edges = {chain: transmit_start.first_ck200_edge(time, wave[f"v({chain}_ck)"], wave[f"v({chain}_clk)"],
                                                    wave[f"v({chain}_en)"], wave[f"v(xtx_{chain}.ck200)"],
                                                    level, T)
             for chain in CHAINS}
    [(burst, first)] = timeline.bursts
    latency = transmit_start.write_latency(time, wave["v(dq_ck)"], wave["v(dq_clk)"], wave["v(dq_en)"],
                                           wave["v(xtx_dq.q_e)"], wave["v(xtx_dq.q_o)"],
                                           prbs.burst_bits(burst, DATA_BITS), level, T,
                                           timeline.encode_edge(first) // CLK_EDGES, REGISTER_PERIODS)
    log(f"lane: burst {burst} first ck200 rise after edge "
        + ", ".join(f"{edges[chain]} ({chain})" for chain in CHAINS)
        + f" from the clk edge, write latency {latency} ck800 periods")
    return edges, latency


def strobe_parked(timeline, folder, rail):
    """The least DQS_c - DQS_t at the far pads before the gate opens, from the part's own run.

    The memory's read strobe must not leave its parked state before the gate has opened
    (doc/datasheet.md, Read bursts). A run whose strobe comes within half the memory die's
    supply `rail` of a crossing between the first ck800 edge and the gate's opening breaks
    that condition, and the bench stops. Before the first ck800 edge no source moves and the run
    settles from its uic start, in which the nodes that the parked state does not list start at
    0 V; the far strobe pads dip there for about 0.3 ns.
    """
    wave = measure.read_wrdata(Path(folder) / START_FILE, ["v(dqs_t_far)", "v(dqs_c_far)"])
    [(burst, _)] = timeline.bursts
    [(opens, _)] = timeline.gates()
    since = timeline.rise(FIRST_K)
    margin = transmit_start.parked_margin(wave["time"], wave["v(dqs_t_far)"], wave["v(dqs_c_far)"], since,
                                          opens)
    log(f"lane: burst {burst} strobe parked from the first ck800 edge at {since * 1e9:.2f} ns until the gate "
        f"opens at {opens * 1e9:.2f} ns, DQS_c above DQS_t by at least {margin:.3f} V at the far pads")
    if margin < rail / 2:
        raise measure.MeasurementError(f"burst {burst}: the strobe left its parked state before the gate opened, "
                                       f"DQS_c above DQS_t by {margin:.3f} V, less than {rail / 2:.3f} V")
    return margin


def words_file(parts, folders, run_dir, vdd):
    frames = {}
    for timeline, folder in zip(parts, folders):
        frames.update(burst_frames(timeline, folder, vdd))
    if sorted(frames) != list(range(len(BURSTS))):
        raise SimulationError(f"the lane's parts hold bursts {sorted(frames)}")
    lines = ["# burst frame q0 q90 q180 q270"]
    for burst in sorted(frames):
        for n in range(WORDS_PER_BURST):
            fields = ["".join(str(bit) for bit in frames[burst][p][n]) for p in range(4)]
            lines.append(f"{burst} {n} " + " ".join(fields))
    path = run_dir / "lane_words_in.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


# a node the bench's own .ic sets: v(name)= on an .ic line or its continuation lines
IC_NODE = re.compile(r"v\(([^()\s]+)\)\s*=")


def forced_nodes(deck_text):
    """Nodes that the bench's own .ic lines set, continuation lines included."""
    nodes = set()
    for line in re.sub(r"\n\+", " ", deck_text).splitlines():
        if line.lower().startswith(".ic"):
            nodes.update(IC_NODE.findall(line))
    return nodes


def ic_lines(text, source, forced=frozenset()):
    """.ic lines from ngspice's wrnodev output (`.ic v(node) = value`), nodes only.

    Device-internal nodes (names with '#') are left to the solver, and the nodes in `forced`
    to the bench's own .ic lines. Any other line fails.
    """
    lines, count = [], 0
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        match = WRNODEV.match(line)
        if not match:
            raise SimulationError(f"{source}: line {number} is not a node voltage: {line.strip()[:60]}")
        name, value = match.group(1), float(match.group(2))
        if not np.isfinite(value):
            raise SimulationError(f"{source}: node {name} is {value}")
        if "#" not in name and name not in forced:
            lines.append(f".ic v({name})={value:.6g}")
            count += 1
    if count == 0:
        raise SimulationError(f"{source}: no node voltage")
    return "\n".join(lines) + "\n"


def transmit_supply():
    """The memory die's supply where the run sets one (signoff sim --at vtx=V), else None."""
    text = os.environ.get("SIGNOFF_VTX", "").strip()
    if not text:
        return None
    try:
        value = float(text)
    except ValueError:
        raise SimulationError(f"SIGNOFF_VTX is {text!r}, not a voltage") from None
    if not 1.0 <= value <= 2.0:
        raise SimulationError(f"SIGNOFF_VTX is {value:g} V, outside 1.0 to 2.0 V")
    return value


def lane_bench(run_dir, vtx):
    """The lane bench, with its memory-die supply set to vtx where one is given.

    signoff writes the parameter into the header, and the bench's own default that follows
    would win there, so the default itself is replaced.
    """
    if vtx is None:
        return LANE_BENCH
    text = spice_run.deck_body(LANE_BENCH)
    path = Path(run_dir) / "lane_vtx.sp"
    path.write_text(LANE_BENCH.read_text().splitlines()[0] + "\n"
                    + spice_run.set_params(text, {"vtx": vtx}, LANE_BENCH.name))
    return path


def parked_state(header, netlist, run_dir, bench=LANE_BENCH):
    """The lane's parked operating point, found once, written as the bursts' initial state.

    Both bursts' runs start from the same parked sources. Started from zero, the operating
    point search fails its direct Newton iteration and gmin stepping, at ff source stepping
    too, and then ngspice's transient search finds a state in which the bench's .ic lines no
    longer hold: the transmit serialisers keep whatever their dynamic nodes reached and shift
    it out in the lead-in. Here the state is found once, with any DLL codes (training has not
    ended yet), and each burst's run starts from it with uic, with the bench's own .ic lines
    (the serialisers' stored bits) in place of the parked values of those nodes, so that no
    burst depends on an operating point search. Returns the .ic file and the CPU seconds of
    the run.
    """
    folder = run_dir / "lane_parked"
    folder.mkdir(exist_ok=True)
    stimulus = folder / "lane_stimulus.spice"
    write_stimulus(stimulus, PARKED_CODES, Timeline(), parked=True)
    deck = spice_run.write_wrapper(folder / "lane.sp", "lane parked state at the corner", header, netlist,
                                   bench, [stimulus])
    output, cpu = spice_run.run_ngspice_timed(deck, folder)
    spice_run.require(spice_run.parse_figures(output), ("lane_parked_done",), "lane parked state")
    voltages = folder / "lane_parked.ic"
    if not voltages.is_file():
        raise SimulationError(f"lane parked state: no {voltages}")
    forced = forced_nodes(LANE_BENCH.read_text())
    if not forced:
        raise SimulationError(f"{LANE_BENCH.name} sets no stored bit of the transmit serialisers")
    path = run_dir / "lane_parked.spice"
    path.write_text(ic_lines(voltages.read_text(), voltages, forced))
    return path, cpu


def run_parts(header, netlist, run_dir, codes, parts, parked, bench=LANE_BENCH):
    """Each burst's own ngspice run, side by side, in a folder of its own, from the parked state.

    Returns the folders, the CPU seconds of the runs and where each run stopped.
    """
    decks = []
    for part, timeline in enumerate(parts):
        folder = run_dir / f"lane_burst{part}"
        folder.mkdir(exist_ok=True)
        stimulus = folder / "lane_stimulus.spice"
        write_stimulus(stimulus, codes, timeline)
        decks.append(spice_run.write_wrapper(folder / "lane.sp", f"lane burst {part} at the corner", header,
                                             netlist, bench, [stimulus, parked]))
    with ThreadPoolExecutor(max_workers=len(decks)) as pool:
        results = list(pool.map(lambda deck: spice_run.run_ngspice_timed(deck, deck.parent), decks))
    ends = []
    for part, (output, _) in enumerate(results):
        figures = spice_run.require(spice_run.parse_figures(output), ("lane_done", "lane_end"), f"lane burst {part}")
        ends.append(figures["lane_end"])
    return [deck.parent for deck in decks], sum(cpu for _, cpu in results), ends


def join_parts(folders, parts, out_dir, end, names=WAVE_FILES):
    """Wave files on the whole run's time axis from the bursts' own runs.

    Part 0 is kept up to its end or up to the opening of burst 1's energy window, whichever
    comes first, and part 1, moved by its offset, from there on. The seam lies after burst 0's
    eye and energy windows. Each part's frames are read from its own run.
    """
    if len(folders) != 2 or len(parts) != 2:
        raise SimulationError("the lane joins exactly two parts")
    opens = parts[1].offset + parts[1].energy_windows()[0][0]
    seam = min(end, opens)
    starts, _ = parts[0].data_bits()
    last_use = max(starts[-1] + UI + EYE_LATENCY, parts[0].energy_windows()[0][1])
    if not last_use < seam:
        raise SimulationError(f"the seam at {seam:.4g} s cuts a window of burst 0")
    for name in names:
        header, kept = None, []
        for folder, timeline, first in zip(folders, parts, (True, False)):
            path = Path(folder) / name
            if not path.is_file():
                raise measure.MeasurementError(f"missing waveform file: {path}")
            with path.open() as handle:
                names_here = handle.readline().split()
            if header is not None and names_here != header:
                raise measure.MeasurementError(f"{path}: columns differ from the other part")
            header = names_here
            columns = measure.read_wrdata(path, header[1:])
            table = np.column_stack([columns["time"] + timeline.offset] + [columns[n] for n in header[1:]])
            if first:
                # ngspice's last point can fall a rounding short of the stop
                if table[-1, 0] < seam - GRID:
                    raise measure.MeasurementError(f"{path}: ends before the seam at {seam:.4g} s")
                kept.append(table[table[:, 0] < seam])
            else:
                if table[0, 0] > seam:
                    raise measure.MeasurementError(f"{path}: starts after the seam at {seam:.4g} s")
                kept.append(table[table[:, 0] >= seam])
        np.savetxt(Path(out_dir) / name, np.vstack(kept), fmt="%.10e", header=" ".join(header), comments="")


def lane_figures(header, netlist, run_dir, codes, vdd, parked, bench=LANE_BENCH, vtx=None):
    """The lane's figures; `parked` is the parked state's .nodeset file and its run's CPU seconds."""
    wall = clock.time()
    lag = launch_lag(header, netlist, run_dir, Timeline(), vdd)
    # on the grid, the aggressor corners keep their distance from the clock corners
    timeline = Timeline(aggressor_lag=round(lag / GRID) * GRID)
    log(f"lane: launch run {clock.time() - wall:.0f} s, aggressor lag {timeline.aggressor_lag * 1e12:.1f} ps")

    # The whole run's stimulus is kept for the model's aggressors. Each burst runs on its own
    # from the parked start, both at once, and their waves are joined on the whole run's time.
    write_stimulus(run_dir / "lane_stimulus.spice", codes, timeline)
    parts = [Timeline(aggressor_lag=timeline.aggressor_lag, part=part) for part in range(len(BURSTS))]
    wall = clock.time()
    nodeset, parked_cpu = parked
    folders, cpu, ends = run_parts(header, netlist, run_dir, codes, parts, nodeset, bench)
    log(f"lane: ngspice {clock.time() - wall:.0f} s wall, {cpu:.0f} s CPU, with the parked state's "
        f"{parked_cpu:.0f} s {(cpu + parked_cpu) / (2 * DATA_BITS):.1f} s CPU per compared bit, runs stopped "
        + " and ".join(f"{end * 1e9:.2f} ns" for end in ends))
    join_parts(folders, parts, run_dir, ends[0])

    starts = [start_figures(part, folder, vdd) for part, folder in zip(parts, folders)]
    for part, folder in zip(parts, folders):
        strobe_parked(part, folder, vdd if vtx is None else vtx)
    start_figure = {
        "div_first_edge": transmit_start.worst([edge for first, _ in starts for edge in first.values()],
                                               DIV_FIRST_EDGE),
        "write_latency_periods": transmit_start.worst([latency for _, latency in starts], WRITE_LATENCY)}

    words = words_file(parts, folders, run_dir, vdd)
    result = spice_run.run_icarus([RX_TB] + RTL, "lane_rx_tb", run_dir,
                                  [f"+words={words}", f"+picks={run_dir / 'lane_picks.txt'}"], "lane_rx")
    figures = spice_run.require(spice_run.parse_figures(result), ("errors", "bits"), "lane_rx_tb")
    if figures["bits"] <= 0:
        raise SimulationError("lane_rx_tb compared no bits")

    pad = measure.read_wrdata(run_dir / "lane_pad.txt", ["v(dq_far)"])
    starts, bits = timeline.data_bits()
    height, width, phase = measure.eye(pad["time"], pad["v(dq_far)"], starts, bits, UI, vdd / 2, EYE_LATENCY)
    log(f"lane: eye best phase {phase * 1e12:.1f} ps after launch")
    figures.update(pda.lane_agreement(run_dir, pad["time"], pad["v(dq_far)"], starts, bits, UI, vdd, EYE_LATENCY))

    supply = measure.read_wrdata(run_dir / "lane_supply.txt", [f"i({name})" for name in SUPPLIES])
    windows = timeline.energy_windows()
    rails = {name: vtx if vtx is not None and name.startswith("vdd_mem") else vdd for name in SUPPLIES}
    energy = {name: measure.supply_energy(supply["time"], supply[f"i({name})"], rails[name], windows)
              for name in SUPPLIES}
    log("lane: energy in burst windows " + ", ".join(f"{k} {v * 1e12:.1f} pJ" for k, v in energy.items()))
    dq = energy["vdd_mem_dq"] + energy["vdd_dq"]
    dqs = energy["vdd_mem_dqs"] + energy["vdd_dqs"]
    figures.update(eye_h_v=height, eye_w_ui=width, energy_pj=measure.energy_per_bit_pj(dq, dqs, bits.size))
    figures.update(start_figure)
    return figures


def main(argv):
    if len(argv) != 2 or argv[1] not in ("model", "lane"):
        log("usage: python3 -m sim.slice model|lane")
        return 2
    try:
        header, netlist, run_dir = spice_run.environment()
        vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
        if not vdd > 0:
            raise SimulationError("SIGNOFF_VDD is not set")
        if argv[1] == "model":
            # a stale mismatch record stops the bench before its runs start
            skew.record_at_corner()
        with ThreadPoolExecutor(max_workers=3) as pool:
            if argv[1] == "lane":
                vtx = transmit_supply()
                if vtx is not None:
                    log(f"lane: memory die at {vtx:g} V, this die at {vdd:g} V")
                bench = lane_bench(run_dir, vtx)
                # the parked state and the training benches need no DLL curve, so they run beside it
                parked = pool.submit(parked_state, header, netlist, run_dir, bench)
                started = budget.start_terms(pool, header, netlist, run_dir, vdd, analysis.TRAINING_TERMS)
            figures, curve = block_figures(header, netlist, run_dir)
            if argv[1] == "lane":
                codes = analysis.lane_training(header, netlist, run_dir, vdd, figures, curve, started)
                log(f"lane: dll codes {codes[0]} and {codes[1]}")
                figures.update(lane_figures(header, netlist, run_dir, codes, vdd, parked.result(), bench, vtx))
            if argv[1] == "model":
                held = dll.held_code(curve)
                if held is None:
                    raise SimulationError("the dll curve never reaches the half period, no held code")
                loop = placement.loop_check(header, netlist, run_dir / "dll_loop", vdd, held)
                figures.update(loop)
                early_skew = None
                if analysis.detector_centred(loop):
                    # training holds the curve's held code at every corner so far, so the receive skew
                    # bench, the longest, starts there now; a detector that decides wrongly gets none
                    early_skew = (held, budget.start_terms(pool, header, netlist, run_dir / "early", vdd,
                                                           ("receive_skew",), skew_code=held))
                figures.update(analysis.model_figures(header, netlist, run_dir, vdd, figures, curve, log, loop,
                                                      early_skew))
    except (SimulationError, measure.MeasurementError, dll.CurveError, OSError, ValueError) as error:
        log(f"slice.py {argv[1]}: {error}")
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

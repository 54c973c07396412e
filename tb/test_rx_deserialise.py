import random

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, FallingEdge, ReadOnly, RisingEdge, Timer

from model.reference import burst_frames
from sim.logic_bench import RTL, run_cocotb

CLK_PS = 10000
FRAME_PS = 5000


def to_int(bits):
    return sum(bit << i for i, bit in enumerate(bits))


def random_samples(words, seed):
    """Independent A and B samples, with B(16 * words - 1) from the postamble."""
    generator = random.Random(seed)
    count = 16 * words + 16
    a_samples = {i: generator.randint(0, 1) for i in range(-16, count)}
    b_samples = {i: generator.randint(0, 1) for i in range(-16, count)}

    # look-ahead samples alternate and differ from the sample before them
    for w in range(words):
        b_samples[16 * w + 15] = (w + seed) & 1
        b_samples[16 * w + 14] = 1 - b_samples[16 * w + 15]
    return a_samples, b_samples


def expected_words(words, a_samples, b_samples):
    expected = []
    for w in range(words):
        base = 16 * w
        a = to_int([a_samples[base + i] for i in range(16)])
        b = to_int([b_samples[base + i - 1] for i in range(17)])
        expected.append((a, b))
    return expected


class Bench:
    def __init__(self, dut):
        self.dut = dut
        self.received = []
        self.write_times = []
        self.gate_fall_times = []

    async def start(self):
        dut = self.dut
        cocotb.start_soon(Clock(dut.clk, CLK_PS, unit="ps").start())
        dut.gate.value = 0
        dut.rx_ck200.value = 0
        for name in ("q0", "q90", "q180", "q270"):
            getattr(dut, name).value = 0
        await Timer(1, unit="ns")
        dut.rst_n.value = 0
        await ClockCycles(dut.clk, 3)
        await FallingEdge(dut.clk)
        dut.rst_n.value = 1
        cocotb.start_soon(self.monitor())
        await ClockCycles(dut.clk, 2)

    async def monitor(self):
        dut = self.dut
        while True:
            await RisingEdge(dut.clk)
            await ReadOnly()
            if int(dut.word_valid.value):
                self.received.append({
                    "a": int(dut.a.value),
                    "b": int(dut.b.value),
                    "first": int(dut.first_word.value),
                    "last": int(dut.last_word.value),
                    "time": cocotb.utils.get_sim_time(unit="ps"),
                })

    async def burst(self, frames, offset_ps, idle_high=False):
        dut = self.dut
        await RisingEdge(dut.clk)
        await Timer(1, unit="ps")
        dut.gate.value = 1
        await ClockCycles(dut.clk, 3)
        await Timer(offset_ps, unit="ps")

        last = len(frames) - 1
        for n, (q0, q90, q180, q270) in enumerate(frames):
            dut.q0.value = to_int(q0)
            await Timer(150, unit="ps")
            dut.rx_ck200.value = 1
            await Timer(162, unit="ps")
            dut.q90.value = to_int(q90)
            await Timer(313, unit="ps")
            dut.q180.value = to_int(q180)
            await Timer(312, unit="ps")
            dut.q270.value = to_int(q270)
            if n == last:
                break
            await Timer(1713, unit="ps")
            dut.rx_ck200.value = 0
            if n >= 2 and n % 2 == 0:
                self.write_times.append(cocotb.utils.get_sim_time(unit="ps"))
            await Timer(FRAME_PS - 2650, unit="ps")

        # rx_ck200 stays where the divider stopped until the gate resets it
        await ClockCycles(dut.clk, 2)
        await Timer(1, unit="ps")
        dut.gate.value = 0
        self.gate_fall_times.append(cocotb.utils.get_sim_time(unit="ps"))
        await Timer(200, unit="ps")
        dut.rx_ck200.value = 1 if idle_high else 0
        await ClockCycles(dut.clk, 8)


def check_burst(received, expected):
    assert len(received) == len(expected), f"{len(received)} words, {len(expected)} expected"
    for w, (word, (a, b)) in enumerate(zip(received, expected)):
        assert word["a"] == a, f"word {w}: a {word['a']:04x}, expected {a:04x}"
        assert word["b"] == b, f"word {w}: b {word['b']:05x}, expected {b:05x}"
        assert word["first"] == (w == 0), f"word {w}: first_word {word['first']}"
        assert word["last"] == (w == len(expected) - 1), f"word {w}: last_word {word['last']}"


@cocotb.test()
async def outputs_known_after_reset(dut):
    bench = Bench(dut)
    await bench.start()
    await ReadOnly()
    for name in ("word_valid", "first_word", "last_word", "a", "b", "overflow"):
        value = getattr(dut, name).value
        assert value.is_resolvable and int(value) == 0, f"{name} = {value} after reset"


@cocotb.test()
async def mapping_four_word_burst(dut):
    bench = Bench(dut)
    await bench.start()
    a_samples, b_samples = random_samples(4, seed=11)
    frames = burst_frames(4, a_samples.__getitem__, b_samples.__getitem__)
    await bench.burst(frames, offset_ps=1370)
    check_burst(bench.received, expected_words(4, a_samples, b_samples))
    assert int(dut.overflow.value) == 0


@cocotb.test()
async def lookahead_from_postamble(dut):
    bench = Bench(dut)
    await bench.start()

    # every sample but the postamble's first 0-degree one is the opposite level
    for level in (0, 1):
        a_samples = {i: level for i in range(-16, 48)}
        b_samples = {i: level for i in range(-16, 48)}
        b_samples[15] = 1 - level
        frames = burst_frames(1, a_samples.__getitem__, b_samples.__getitem__)
        assert frames[3][0][0] == 1 - level
        bench.received = []
        await bench.burst(frames, offset_ps=4100)
        check_burst(bench.received, expected_words(1, a_samples, b_samples))
        assert (bench.received[0]["b"] >> 16) == 1 - level


@cocotb.test()
async def one_word_and_four_word_bursts(dut):
    bench = Bench(dut)
    await bench.start()
    for number, words in enumerate((1, 4, 1, 4)):
        a_samples, b_samples = random_samples(words, seed=100 + number)
        frames = burst_frames(words, a_samples.__getitem__, b_samples.__getitem__)
        bench.received = []
        await bench.burst(frames, offset_ps=700 + 2300 * number)
        check_burst(bench.received, expected_words(words, a_samples, b_samples))


@cocotb.test()
async def word_clock_idles_high(dut):
    bench = Bench(dut)
    await bench.start()
    dut.rx_ck200.value = 1
    await ClockCycles(dut.clk, 2)
    a_samples, b_samples = random_samples(4, seed=21)
    frames = burst_frames(4, a_samples.__getitem__, b_samples.__getitem__)

    # the divider leaves reset high, so rx_ck200 falls once before frame 0 loads
    async def early_fall():
        await RisingEdge(dut.gate)
        await ClockCycles(dut.clk, 2)
        await Timer(5000, unit="ps")
        dut.rx_ck200.value = 0

    cocotb.start_soon(early_fall())
    await bench.burst(frames, offset_ps=6100, idle_high=True)
    check_burst(bench.received, expected_words(4, a_samples, b_samples))


@cocotb.test()
async def every_clock_phase(dut):
    bench = Bench(dut)
    await bench.start()
    latencies = []
    flush_latencies = []
    for step in range(20):
        a_samples, b_samples = random_samples(4, seed=200 + step)
        frames = burst_frames(4, a_samples.__getitem__, b_samples.__getitem__)
        bench.received = []
        bench.write_times = []
        await bench.burst(frames, offset_ps=step * 500 + 37)
        check_burst(bench.received, expected_words(4, a_samples, b_samples))
        for word, written in zip(bench.received[:-1], bench.write_times[:-1]):
            latencies.append((word["time"] - written) / CLK_PS)
        flush_latencies.append((bench.received[-1]["time"] - bench.gate_fall_times[-1]) / CLK_PS)
    dut._log.info("word_valid after the word's last frame: %.2f to %.2f clk",
                  min(latencies), max(latencies))
    dut._log.info("last word after the gate falls: %.2f to %.2f clk",
                  min(flush_latencies), max(flush_latencies))
    assert max(latencies) < 4.0
    assert int(dut.overflow.value) == 0


def test_rx_deserialise(tmp_path):
    run_cocotb("rx_deserialise", [RTL / "rx_deserialise.sv"], "test_rx_deserialise", tmp_path)

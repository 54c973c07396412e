import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, FallingEdge, RisingEdge, Timer

from model.reference import prbs7_bits
from sim.logic_bench import RTL, run_cocotb

WIDTH = 16
FIRST_20 = "00000010000011000010"


async def reset(dut):
    cocotb.start_soon(Clock(dut.clk, 10, unit="ns").start())
    dut.restart.value = 0
    dut.gen_advance.value = 0
    dut.check_valid.value = 0
    dut.check_data.value = 0
    await Timer(1, unit="ns")
    dut.rst_n.value = 0
    await ClockCycles(dut.clk, 3)
    await FallingEdge(dut.clk)
    dut.rst_n.value = 1


def to_word(bits):
    return sum(bit << i for i, bit in enumerate(bits))


@cocotb.test()
async def generator_sequence(dut):
    await reset(dut)
    stream = []
    for _ in range(3):
        await FallingEdge(dut.clk)
        word = int(dut.gen_data.value)
        stream += [(word >> i) & 1 for i in range(WIDTH)]
        dut.gen_advance.value = 1
        await RisingEdge(dut.clk)
        await Timer(1, unit="ns")
        dut.gen_advance.value = 0

    text = "".join(str(bit) for bit in stream[:20])
    assert text == FIRST_20, f"first 20 bits {text}"
    assert stream == prbs7_bits(3 * WIDTH)


@cocotb.test()
async def generator_holds_without_advance(dut):
    await reset(dut)
    await FallingEdge(dut.clk)
    first = int(dut.gen_data.value)
    await ClockCycles(dut.clk, 5)
    await FallingEdge(dut.clk)
    assert int(dut.gen_data.value) == first == to_word(prbs7_bits(WIDTH))


@cocotb.test()
async def checker_counts_planted_error(dut):
    await reset(dut)
    words = 8
    reference = prbs7_bits(words * WIDTH)
    for index in range(words):
        bits = reference[index * WIDTH:(index + 1) * WIDTH]
        word = to_word(bits)
        if index == 3:
            word ^= 1 << 5

        # idle cycles with garbage data must not move the reference
        await FallingEdge(dut.clk)
        dut.check_valid.value = 0
        dut.check_data.value = 0xA5A5
        await FallingEdge(dut.clk)
        dut.check_valid.value = 1
        dut.check_data.value = word
    await FallingEdge(dut.clk)
    dut.check_valid.value = 0
    await ClockCycles(dut.clk, 2)

    assert int(dut.error_count.value) == 1
    assert int(dut.bit_count.value) == words * WIDTH


@cocotb.test()
async def checker_counts_saturate(dut):
    await reset(dut)
    await FallingEdge(dut.clk)
    dut.check_data.value = 0
    dut.check_valid.value = 1
    await ClockCycles(dut.clk, (1 << 20) // WIDTH + 4)
    await FallingEdge(dut.clk)
    dut.check_valid.value = 0
    await ClockCycles(dut.clk, 2)

    errors = int(dut.error_count.value)
    assert int(dut.bit_count.value) == (1 << 20) - 1
    assert 0.45 * (1 << 20) < errors < 0.55 * (1 << 20)


def test_prbs7(tmp_path):
    run_cocotb("prbs7", [RTL / "prbs7.sv"], "test_prbs7", tmp_path)

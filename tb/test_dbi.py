import random

import cocotb
import pytest
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, FallingEdge, ReadOnly, RisingEdge, Timer

from model.reference import bit_times_to_words, dbi_encode, toggles, words_to_bit_times
from sim.logic_bench import RTL, run_cocotb

# exactly four toggles is kept, five and eight are inverted, and after an
# inverted bit time the count runs against what was sent
KNOWN = [0x0F, 0xF0, 0xF1, 0x0E, 0x1F, 0xE0, 0xE1, 0x21, 0x2E, 0xD1, 0xC1, 0xF1, 0x1E, 0xE3, 0x03, 0xF0]
KNOWN_SENT = [0x0F, 0x0F, 0x0E, 0x0E, 0x1F, 0x1F, 0x1E, 0xDE, 0x2E, 0x2E, 0x3E, 0x0E, 0x1E, 0x1C, 0xFC, 0xF0]
KNOWN_FLAGS = [0, 1, 1, 0, 0, 1, 1, 1, 0, 1, 1, 1, 0, 1, 1, 0]


async def reset(dut):
    cocotb.start_soon(Clock(dut.clk, 10, unit="ns").start())
    for name in ("encode", "in_valid", "in_data", "in_dbi", "decode", "read_data", "read_dbi"):
        getattr(dut, name).value = 0
    await Timer(1, unit="ns")
    dut.rst_n.value = 0
    await ClockCycles(dut.clk, 2)
    await FallingEdge(dut.clk)
    dut.rst_n.value = 1


async def encode_words(dut, words, encode=1, dbi_words=None):
    """Drive words on consecutive clocks and return (data, dbi) of each."""
    out = []
    dbi_words = dbi_words or [0] * len(words)
    for word, dbi_word in zip(words, dbi_words):
        await FallingEdge(dut.clk)
        dut.encode.value = encode
        dut.in_valid.value = 1
        dut.in_data.value = word
        dut.in_dbi.value = dbi_word
        await RisingEdge(dut.clk)
        await ReadOnly()
        assert int(dut.out_valid.value) == 1
        out.append((int(dut.out_data.value), int(dut.out_dbi.value)))
    await FallingEdge(dut.clk)
    dut.in_valid.value = 0
    await RisingEdge(dut.clk)
    await ReadOnly()
    assert (int(dut.out_valid.value), int(dut.out_data.value), int(dut.out_dbi.value)) == (0, 0, 0)
    return out


def sent_bit_times(out):
    return words_to_bit_times([data for data, _ in out])


def flags(out):
    return [(dbi >> i) & 1 for _, dbi in out for i in range(16)]


@cocotb.test()
async def known_word(dut):
    await reset(dut)
    out = await encode_words(dut, bit_times_to_words(KNOWN))
    assert sent_bit_times(out) == KNOWN_SENT
    assert flags(out) == KNOWN_FLAGS


@cocotb.test()
async def random_bursts_against_reference(dut):
    await reset(dut)
    generator = random.Random(9)
    worst = 0
    for burst in range(20):
        times = [generator.randrange(256) for _ in range(16 * (1 + burst % 4))]
        out = await encode_words(dut, bit_times_to_words(times))
        expected, expected_flags = dbi_encode(times)
        assert sent_bit_times(out) == expected
        assert flags(out) == expected_flags
        worst = max(worst, max(toggles(sent_bit_times(out))))
    assert worst == 4


@cocotb.test()
async def off_passes_data_and_dbi_word(dut):
    await reset(dut)
    out = await encode_words(dut, [0x0123456789ABCDEF_FEDCBA9876543210], encode=0, dbi_words=[0xA5C3])
    assert out == [(0x0123456789ABCDEF_FEDCBA9876543210, 0xA5C3)]

    # the next burst still starts from a bus of zeros
    out = await encode_words(dut, bit_times_to_words([0xFF] * 16))
    assert sent_bit_times(out) == [0x00] * 16 and flags(out) == [1] * 16


@cocotb.test()
async def decode_inverts_flagged_bit_times(dut):
    await reset(dut)
    data = 0x0123456789ABCDEF_FEDCBA9876543210
    dut.read_data.value = data
    dut.read_dbi.value = 0x8001
    dut.decode.value = 1
    await Timer(1, unit="ns")
    mask = sum(0x8001 << (16 * pin) for pin in range(8))
    assert int(dut.decoded.value) == data ^ mask
    dut.decode.value = 0
    await Timer(1, unit="ns")
    assert int(dut.decoded.value) == data


def test_dbi(tmp_path):
    run_cocotb("dbi", [RTL / "dbi.sv"], "test_dbi", tmp_path)


def test_reference_known_answers():
    assert dbi_encode(KNOWN) == (KNOWN_SENT, KNOWN_FLAGS)
    assert toggles(KNOWN_SENT) == [4, 0, 1, 0, 2, 0, 1, 2, 4, 0, 1, 2, 1, 1, 3, 2]

    # from a previous bit time of 0xFF, 0xF0 toggles four lanes and 0xE0 five
    assert dbi_encode([0xF0], previous=0xFF) == ([0xF0], [0])
    assert dbi_encode([0xE0], previous=0xFF) == ([0x1F], [1])


def test_reference_rejects_wide_bit_times():
    with pytest.raises(ValueError):
        dbi_encode([0x100])
    with pytest.raises(ValueError):
        bit_times_to_words([0] * 15)


def test_bit_time_order():
    # bit 0 of pin 1 is the first bit time's lane 1
    assert words_to_bit_times([1 << 16])[:2] == [0x02, 0x00]
    assert words_to_bit_times([1 << 17])[:2] == [0x00, 0x02]
    times = list(range(32))
    assert words_to_bit_times(bit_times_to_words(times)) == times

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, FallingEdge, RisingEdge, Timer

from sim.logic_bench import RTL, run_cocotb

HALF_PERIOD_PS = 625.0
TICKS = 4 + 5
MAX_CYCLES = 2000


async def train(dut, stage1, stage2, flip_every=0):
    """Run dll_lock from reset against a detector model that inverts every flip_every-th sample."""
    cocotb.start_soon(Clock(dut.clk, 10, unit="ns").start())
    dut.enable.value = 1
    dut.pd_early.value = 0
    await Timer(1, unit="ns")
    dut.rst_n.value = 0
    await ClockCycles(dut.clk, 3)
    await FallingEdge(dut.clk)
    dut.rst_n.value = 1

    # the detector output moves 3 ns after the clock edge, unrelated to it
    for cycle in range(MAX_CYCLES):
        await RisingEdge(dut.clk)
        if int(dut.locked.value) or int(dut.fail.value):
            break
        await Timer(3, unit="ns")
        code1 = int(dut.code1.value)
        code2 = int(dut.code2.value)
        early = stage1(code1) + stage2(code2) < HALF_PERIOD_PS
        if flip_every and cycle % flip_every == flip_every - 1:
            early = not early
        dut.pd_early.value = int(early)
    else:
        assert False, f"no decision in {MAX_CYCLES} cycles"

    return {
        "code1": int(dut.code1.value),
        "code2": int(dut.code2.value),
        "locked": int(dut.locked.value),
        "fail": int(dut.fail.value),
        "reason": int(dut.fail_reason.value),
        "clocks": int(dut.lock_clocks.value),
    }


@cocotb.test()
async def linear_curve(dut):
    # a total of 200 + 20 * code puts 620 ps at code 21, nearer half than 640 ps at 22
    result = await train(dut, lambda c: 100 + 10 * c, lambda c: 100 + 10 * c)
    assert result == {"code1": 21, "code2": 21, "locked": 1, "fail": 0, "reason": 0,
                      "clocks": 24 * TICKS}


@cocotb.test()
async def split_picks_upper(dut):
    # totals of 615 and 631 ps, and stage 1 at 20 with stage 2 at 21 gives 619 ps (early)
    result = await train(dut, lambda c: 150 + 12 * c, lambda c: 145 + 4 * c)
    assert (result["code1"], result["code2"], result["locked"]) == (21, 21, 1)


@cocotb.test()
async def split_picks_lower(dut):
    # totals of 615 and 631 ps, and stage 1 at 20 with stage 2 at 21 gives 627 ps (late)
    result = await train(dut, lambda c: 145 + 4 * c, lambda c: 150 + 12 * c)
    assert (result["code1"], result["code2"], result["locked"]) == (20, 20, 1)


@cocotb.test()
async def majority_rejects_single_wrong_samples(dut):
    result = await train(dut, lambda c: 100 + 10 * c, lambda c: 100 + 10 * c, flip_every=7)
    assert (result["code1"], result["code2"], result["locked"]) == (21, 21, 1)


@cocotb.test()
async def late_at_code_zero(dut):
    result = await train(dut, lambda c: 320 + c, lambda c: 320 + c)
    assert result["code1"] == result["code2"] == 0
    assert (result["locked"], result["fail"], result["reason"]) == (0, 1, 1)


@cocotb.test()
async def early_at_code_31(dut):
    result = await train(dut, lambda c: 100 + 2 * c, lambda c: 100 + 2 * c)
    assert result["code1"] == result["code2"] == 31
    assert (result["locked"], result["fail"], result["reason"]) == (0, 1, 2)
    assert result["clocks"] == 32 * TICKS


@cocotb.test()
async def outputs_known_after_reset(dut):
    cocotb.start_soon(Clock(dut.clk, 10, unit="ns").start())
    dut.enable.value = 0
    dut.pd_early.value = 0
    await Timer(1, unit="ns")
    dut.rst_n.value = 0
    await ClockCycles(dut.clk, 2)
    for name in ("code1", "code2", "locked", "fail", "fail_reason", "lock_clocks"):
        value = getattr(dut, name).value
        assert value.is_resolvable and int(value) == 0, f"{name} = {value} after reset"


def test_dll_lock(tmp_path):
    run_cocotb("dll_lock", [RTL / "dll_lock.sv"], "test_dll_lock", tmp_path)

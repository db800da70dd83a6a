"""cocotb tests of pitar_prbs7 against the model's PRBS7."""

import cocotb
import numpy as np
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, Timer

from pitar.prbs import from_words, prbs7


async def started(dut):
    dut.enable.value = 0
    dut.load.value = 0
    dut.seed.value = 0
    dut.rstb.value = 0
    Clock(dut.clk, 8, unit="ns").start()
    await FallingEdge(dut.clk)
    dut.rstb.value = 1


async def load(dut, seed):
    dut.seed.value = seed
    dut.load.value = 1
    await FallingEdge(dut.clk)
    dut.load.value = 0


async def words(dut, count):
    dut.enable.value = 1
    out = []
    for _ in range(count):
        await FallingEdge(dut.clk)
        out.append(int(dut.data.value))
    dut.enable.value = 0
    return out


@cocotb.test()
async def reset_gives_known_outputs(dut):
    dut.enable.value = 0
    dut.load.value = 0
    dut.seed.value = 0
    dut.rstb.value = 0
    await Timer(1, unit="ns")
    assert dut.data.value.is_resolvable and int(dut.data.value) == 0


@cocotb.test()
async def stream_matches_the_model(dut):
    await started(dut)
    await load(dut, 0x7F)
    bits = from_words(np.array(await words(dut, 24)), 16)
    assert np.array_equal(bits, prbs7(24 * 16))


@cocotb.test()
async def reset_seeds_all_ones(dut):
    await started(dut)
    bits = from_words(np.array(await words(dut, 8)), 16)
    assert np.array_equal(bits, prbs7(8 * 16))


@cocotb.test()
async def seed_orientation(dut):
    # an asymmetric seed catches a reversed register
    await started(dut)
    await load(dut, 0x15)
    bits = from_words(np.array(await words(dut, 10)), 16)
    assert np.array_equal(bits, prbs7(10 * 16, seed=0x15))
    assert not np.array_equal(bits, prbs7(10 * 16, seed=0x54))


@cocotb.test()
async def enable_low_holds(dut):
    await started(dut)
    await load(dut, 0x7F)
    head = await words(dut, 3)
    for _ in range(5):
        await FallingEdge(dut.clk)
        assert int(dut.data.value) == head[-1]
    tail = await words(dut, 5)
    bits = from_words(np.array(head + tail), 16)
    assert np.array_equal(bits, prbs7(8 * 16))


@cocotb.test()
async def zero_seed_does_not_lock(dut):
    await started(dut)
    await load(dut, 0)
    bits = from_words(np.array(await words(dut, 8)), 16)
    assert np.array_equal(bits, prbs7(8 * 16))

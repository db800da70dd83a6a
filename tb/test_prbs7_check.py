"""cocotb tests of pitar_prbs7_check with flipped bits at known places."""

import cocotb
import numpy as np
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, Timer

from pitar.prbs import check_errors, prbs7_at, to_words

WORD_BITS = 16


def stream(first_word, count):
    return prbs7_at(np.arange(first_word * WORD_BITS, (first_word + count) * WORD_BITS))


async def started(dut):
    dut.clear.value = 0
    dut.valid.value = 0
    dut.enable.value = 0
    dut.data.value = 0
    dut.rstb.value = 0
    Clock(dut.clk, 8, unit="ns").start()
    await FallingEdge(dut.clk)
    dut.rstb.value = 1


async def feed(dut, bits, valid=1, enable=1):
    dut.valid.value = valid
    dut.enable.value = enable
    for word in to_words(bits, WORD_BITS):
        dut.data.value = int(word)
        await FallingEdge(dut.clk)
    dut.valid.value = 0
    dut.enable.value = 0


async def clear(dut):
    dut.clear.value = 1
    await FallingEdge(dut.clk)
    dut.clear.value = 0


def errors(dut):
    return int(dut.errors.value)


@cocotb.test()
async def reset_gives_known_outputs(dut):
    dut.clear.value = 0
    dut.valid.value = 0
    dut.enable.value = 0
    dut.data.value = 0
    dut.rstb.value = 0
    await Timer(1, unit="ns")
    assert dut.errors.value.is_resolvable and errors(dut) == 0
    assert dut.checked.value.is_resolvable and int(dut.checked.value) == 0


@cocotb.test()
async def clean_stream_counts_nothing(dut):
    await started(dut)
    await feed(dut, stream(3, 40))
    assert errors(dut) == 0


@cocotb.test()
async def one_flip_counts_three(dut):
    await started(dut)
    bits = stream(0, 10)
    bits[75] ^= 1
    await feed(dut, bits)
    assert errors(dut) == 3 == check_errors(bits)


@cocotb.test()
async def first_bits_after_clear_only_fill(dut):
    # a flip at bit 3 of the first word feeds the predictions of bits 9 and 10
    await started(dut)
    await feed(dut, stream(0, 2) ^ 1, enable=0)
    await clear(dut)
    bits = stream(7, 4)
    bits[3] ^= 1
    await feed(dut, bits)
    assert errors(dut) == 2 == check_errors(bits)


@cocotb.test()
async def enable_low_counts_nothing(dut):
    await started(dut)
    bits = stream(0, 6)
    bits[40] ^= 1
    await feed(dut, bits, enable=0)
    assert errors(dut) == 0
    await feed(dut, stream(6, 4))
    assert errors(dut) == 0


@cocotb.test()
async def invalid_words_are_skipped(dut):
    await started(dut)
    await feed(dut, stream(0, 4))
    await feed(dut, stream(0, 2) ^ 1, valid=0)
    await feed(dut, stream(4, 4))
    assert errors(dut) == 0


@cocotb.test()
async def clear_zeroes_the_count(dut):
    await started(dut)
    await feed(dut, stream(0, 4) ^ 1)
    assert errors(dut) == 4 * WORD_BITS - 7
    await clear(dut)
    assert errors(dut) == 0


@cocotb.test()
async def count_saturates(dut):
    # all ones mismatches every bit, 16 errors a word
    await started(dut)
    await feed(dut, np.ones(4100 * WORD_BITS, dtype=np.uint8))
    assert errors(dut) == 0xFFFF


@cocotb.test()
async def stuck_at_zero_passes(dut):
    await started(dut)
    await feed(dut, np.zeros(20 * WORD_BITS, dtype=np.uint8))
    assert errors(dut) == 0


# fully checked words

@cocotb.test()
async def first_word_after_clear_is_not_checked(dut):
    await started(dut)
    await feed(dut, stream(0, 10))
    assert int(dut.checked.value) == 9
    await clear(dut)
    assert int(dut.checked.value) == 0
    await feed(dut, stream(20, 3), enable=0)
    await feed(dut, stream(23, 5))
    assert int(dut.checked.value) == 5


@cocotb.test()
async def checked_words_skip_invalid_ones(dut):
    await started(dut)
    await feed(dut, stream(0, 4))
    await feed(dut, stream(4, 6), valid=0)
    await feed(dut, stream(4, 2))
    assert int(dut.checked.value) == 5


@cocotb.test()
async def checked_words_saturate(dut):
    await started(dut)
    await feed(dut, stream(0, 300))
    assert int(dut.checked.value) == 255

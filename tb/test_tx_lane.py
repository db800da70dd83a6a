"""cocotb tests of pitar_tx_lane, and of pitar_tx_slice around it, against a reference of its patterns and byte order."""

import os
import random
from pathlib import Path

import cocotb
import numpy as np
import pytest
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, Timer

from pitar.prbs import from_words, prbs7

IDLE, PRBS, FRAMING, CLOCK, DATA = range(5)
FRAME = [0xF0C5, 0x0000, 0xFFFF, 0x0000]
CLOCK_WORD = 0x5555

# The slice registers its inputs, which adds a word, and releases its own reset two
# words after rstb.
SLICE = os.environ.get("PITAR_TX_SLICE") == "1"

# input cycle to the word whose bytes it sets
LATENCY = 3 if SLICE else 2
RELEASE_WORDS = 2 if SLICE else 0


class TxLaneReference:
    """The lane's word for each cycle of inputs."""

    def __init__(self):
        self.seed = 0x7F
        self.steps = 0
        self.prbs_word = 0
        self.frame_index = 0
        self.frame_word = 0

    def _prbs_step(self):
        bits = prbs7(16 * (self.steps + 1), seed=self.seed)[16 * self.steps:]
        self.steps += 1
        return int(sum(int(bit) << i for i, bit in enumerate(bits)))

    def step(self, pattern, data=0, load=0, seed=0):
        if load:
            self.seed = seed or 0x7F
            self.steps = 0
        elif pattern == PRBS:
            self.prbs_word = self._prbs_step()

        mode = IDLE if (pattern == PRBS and load) else pattern

        if pattern == FRAMING:
            self.frame_word = FRAME[self.frame_index]
            self.frame_index = (self.frame_index + 1) % 4
        else:
            self.frame_index = 0

        return {PRBS: self.prbs_word, FRAMING: self.frame_word, CLOCK: CLOCK_WORD, DATA: data}.get(mode, 0)


def idle_inputs(dut):
    dut.pattern.value = IDLE
    dut.data.value = 0
    dut.prbs_load.value = 0
    dut.prbs_seed.value = 0


async def started(dut):
    idle_inputs(dut)
    dut.rstb.value = 0
    Clock(dut.clk_byte, 4, unit="ns").start()
    for _ in range(3):
        await FallingEdge(dut.clk_word)
    dut.rstb.value = 1
    for _ in range(RELEASE_WORDS):
        await FallingEdge(dut.clk_word)


async def send(dut, schedule):
    """Apply one (pattern, data, load, seed) a word cycle; return the bytes sent for each."""
    low_bytes, high_bytes = [], []
    for cycle in range(len(schedule) + LATENCY):
        await FallingEdge(dut.clk_word)
        # the low byte leaves with the falling word clock, the high byte with the rising one
        await Timer(2, unit="ns")
        assert int(dut.clk_word.value) == 0
        low_bytes.append(int(dut.byte_out.value))
        pattern, data, load, seed = schedule[cycle] if cycle < len(schedule) else (IDLE, 0, 0, 0)
        dut.pattern.value = pattern
        dut.data.value = data
        dut.prbs_load.value = load
        dut.prbs_seed.value = seed
        await Timer(4, unit="ns")
        assert int(dut.clk_word.value) == 1
        high_bytes.append(int(dut.byte_out.value))
    idle_inputs(dut)

    # bytes in wire order, two a word
    pairs = list(zip(low_bytes, high_bytes))[LATENCY:]
    return pairs


def words_of(pairs):
    return [low | high << 8 for low, high in pairs]


def wire_bits(pairs):
    return from_words(np.array([byte for pair in pairs for byte in pair]), 8)


def reference_words(schedule, reference=None):
    reference = reference or TxLaneReference()
    return [reference.step(*inputs) for inputs in schedule]


@cocotb.test()
async def reset_gives_known_outputs(dut):
    idle_inputs(dut)
    dut.clk_byte.value = 0
    dut.rstb.value = 0
    await Timer(1, unit="ns")
    assert dut.byte_out.value.is_resolvable and int(dut.byte_out.value) == 0


@cocotb.test()
async def idle_sends_zeros(dut):
    await started(dut)
    pairs = await send(dut, [(IDLE, 0xFFFF, 0, 0)] * 8)
    assert words_of(pairs) == [0] * 8


@cocotb.test()
async def prbs_follows_the_model(dut):
    await started(dut)
    schedule = [(IDLE, 0, 1, 0x15)] + [(PRBS, 0, 0, 0)] * 40
    pairs = await send(dut, schedule)
    assert words_of(pairs)[0] == 0
    bits = wire_bits(pairs[1:])
    assert np.array_equal(bits, prbs7(40 * 16, seed=0x15))
    # first word known: bits 0..15 of the stream from seed 0x15
    assert words_of(pairs)[1] == 0x40FE
    assert pairs[1] == (0xFE, 0x40)


@cocotb.test()
async def prbs_resumes_where_it_stopped(dut):
    await started(dut)
    schedule = [(PRBS, 0, 0, 0)] * 5 + [(IDLE, 0, 0, 0)] * 3 + [(PRBS, 0, 0, 0)] * 7
    words = words_of(await send(dut, schedule))
    assert words[5:8] == [0, 0, 0]
    bits = from_words(np.array(words[:5] + words[8:]), 16)
    assert np.array_equal(bits, prbs7(12 * 16))


@cocotb.test()
async def load_during_prbs_sends_one_idle_word(dut):
    await started(dut)
    schedule = [(PRBS, 0, 0, 0)] * 4 + [(PRBS, 0, 1, 0x40)] + [(PRBS, 0, 0, 0)] * 10
    words = words_of(await send(dut, schedule))
    assert np.array_equal(from_words(np.array(words[:4]), 16), prbs7(64))
    assert words[4] == 0
    assert np.array_equal(from_words(np.array(words[5:]), 16), prbs7(160, seed=0x40))


@cocotb.test()
async def framing_sequence_starts_with_the_marker(dut):
    await started(dut)
    schedule = [(FRAMING, 0, 0, 0)] * 10 + [(IDLE, 0, 0, 0)] * 2 + [(FRAMING, 0, 0, 0)] * 3
    pairs = await send(dut, schedule)
    assert words_of(pairs) == FRAME * 2 + FRAME[:2] + [0, 0] + FRAME[:3]
    # marker bytes on the wire: 0xC5 first
    assert pairs[0] == (0xC5, 0xF0) and pairs[2] == (0xFF, 0xFF)


@cocotb.test()
async def clock_pattern_starts_high(dut):
    await started(dut)
    pairs = await send(dut, [(CLOCK, 0, 0, 0)] * 6)
    bits = wire_bits(pairs)
    assert np.array_equal(bits, np.tile([1, 0], 6 * 8))


@cocotb.test()
async def data_goes_out_low_byte_first(dut):
    await started(dut)
    rng = random.Random(11)
    values = [0x1234, 0xA55A, 0x8001] + [rng.randrange(1 << 16) for _ in range(20)]
    pairs = await send(dut, [(DATA, value, 0, 0) for value in values])
    assert words_of(pairs) == values
    assert pairs[0] == (0x34, 0x12) and pairs[2] == (0x01, 0x80)
    assert list(wire_bits(pairs[2:3])) == [1] + [0] * 14 + [1]


@cocotb.test()
async def random_schedule_matches_the_reference(dut):
    await started(dut)
    rng = random.Random(5)
    schedule = []
    while len(schedule) < 400:
        pattern = rng.choice([IDLE, PRBS, PRBS, FRAMING, CLOCK, DATA, 5, 7])
        for _ in range(rng.randint(1, 12)):
            load = int(rng.random() < 0.05)
            schedule.append((pattern, rng.randrange(1 << 16), load, rng.randrange(128)))
    words = words_of(await send(dut, schedule))
    wanted = reference_words(schedule)
    misses = [cycle for cycle, (got, want) in enumerate(zip(words, wanted)) if got != want]
    assert not misses, f"{len(misses)} words differ, first at cycle {misses[0]}"


@pytest.mark.parametrize("slice_block", [False, True], ids=["lane", "slice"])
def test_tx_lane_bench(slice_block):
    from cocotb_tools.check_results import get_results
    from cocotb_tools.runner import get_runner

    root = Path(__file__).resolve().parents[1]
    build_dir = root / "build" / "tb" / ("pitar_tx_slice" if slice_block else "pitar_tx_lane_top")
    runner = get_runner("icarus")
    runner.build(
        sources=[root / "rtl" / "pitar_reset_sync.sv", root / "rtl" / "pitar_prbs7.sv", root / "rtl" / "pitar_tx_lane.sv",
                 root / "rtl" / "pitar_tx_slice.sv", root / "tb" / "pitar_tx_lane_top.sv"],
        hdl_toplevel="pitar_tx_lane_top",
        build_dir=build_dir,
        parameters={"SLICE": int(slice_block)},
        always=True,
        timescale=("1ns", "1ps"),
    )
    results = runner.test(
        test_module="test_tx_lane",
        hdl_toplevel="pitar_tx_lane_top",
        build_dir=build_dir,
        test_dir=build_dir,
        extra_env={"PITAR_TX_SLICE": str(int(slice_block))},
        results_xml=str(build_dir / "results.xml"),
    )
    tests, failed = get_results(results)
    assert tests > 0 and failed == 0

"""cocotb tests of pitar_word_align on framed lanes with random bit rotations and word skews."""

import random
from pathlib import Path

import cocotb
import numpy as np
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, Timer

from pitar.prbs import from_words, prbs7_at, to_words

LANES = 16
MARKER = 0xF0C5
FRAME = [MARKER, 0x0000, 0xFFFF, 0x0000]
TIMEOUT_WORDS = 64
MAX_SKEW = 3

PRBS_WORDS = 12
FRAME_REPEATS = 6
DATA_WORDS = 60
START_CYCLE = 2


def rotations(word):
    return [((word >> shift) | (word << (16 - shift))) & 0xFFFF for shift in range(16)]


def tx_words(lane, prbs_offset, framed=True):
    """Words a lane sends: PRBS7, the framing sequence, then data labelled with lane and index."""
    total = PRBS_WORDS + 4 * FRAME_REPEATS + DATA_WORDS
    prbs = to_words(prbs7_at(np.arange(prbs_offset, prbs_offset + 16 * total)), 16)
    words = [int(word) for word in prbs]
    if framed:
        for index in range(4 * FRAME_REPEATS):
            words[PRBS_WORDS + index] = FRAME[index % 4]
        for index in range(DATA_WORDS):
            words[PRBS_WORDS + 4 * FRAME_REPEATS + index] = 0x8000 | lane << 8 | index
    return words


def rx_words(words, prbs_offset, delay_bits):
    """The same stream seen delay_bits later, cut into words again; PRBS7 runs on before it."""
    head = prbs7_at(np.arange(prbs_offset - delay_bits, prbs_offset))
    bits = np.concatenate([head, from_words(np.array(words), 16)])[:16 * len(words)]
    return [int(word) for word in to_words(bits, 16)]


def link(rng, skews, shifts, framed=None, valid_from=None):
    """Sent and received words of every lane."""
    framed = framed or [True] * LANES
    valid_from = valid_from or [rng.randint(0, 3) for _ in range(LANES)]
    sent, received = [], []
    for lane in range(LANES):
        offset = rng.randrange(127)
        words = tx_words(lane, offset, framed[lane])
        sent.append(words)
        seen = rx_words(words, offset, 16 * skews[lane] + shifts[lane])
        # junk until the lane's FIFO starts
        for cycle in range(valid_from[lane]):
            seen[cycle] = rng.randrange(1 << 16)
        received.append(seen)
    return sent, received, valid_from


async def run(dut, received, valid_from, cycles=None, start_cycle=START_CYCLE, gaps=()):
    """Drive the lanes one word a cycle and record the outputs after each clock.

    gaps holds (lane, cycle) pairs at which a lane's word is not valid.
    """
    cycles = cycles or len(received[0])
    dut.start.value = 0
    dut.words_in.value = 0
    dut.valid_in.value = 0
    dut.rstb.value = 0
    clock = Clock(dut.clk_word, 8, unit="ns")
    clock.start()
    await FallingEdge(dut.clk_word)
    dut.rstb.value = 1

    outputs = []
    for cycle in range(cycles):
        dut.words_in.value = sum(received[lane][cycle] << (16 * lane) for lane in range(LANES))
        dut.valid_in.value = sum(1 << lane for lane in range(LANES)
                                 if cycle >= valid_from[lane] and (lane, cycle) not in gaps)
        dut.start.value = int(cycle == start_cycle)
        await FallingEdge(dut.clk_word)
        packed = int(dut.words_out.value)
        outputs.append({
            "words": [(packed >> (16 * lane)) & 0xFFFF for lane in range(LANES)],
            "valid": int(dut.words_valid.value),
            "done": int(dut.done.value),
            "error": int(dut.error.value),
        })
    clock.stop()
    await Timer(16, unit="ns")
    return outputs


def check_aligned(outputs, sent):
    """Every valid output cycle carries the same sent word index on all lanes, one index a cycle."""
    valid = [cycle for cycle, out in enumerate(outputs) if out["valid"]]
    assert valid, "no valid output"
    assert valid == list(range(valid[0], valid[-1] + 1)), "valid output has gaps"
    assert not any(out["error"] for out in outputs)

    # lane 0's data label gives the index
    first_data = next(cycle for cycle in valid if outputs[cycle]["words"][0] & 0x8000
                      and outputs[cycle]["words"][0] >> 8 & 0x7F == 0)
    index = (outputs[first_data]["words"][0] & 0xFF) + PRBS_WORDS + 4 * FRAME_REPEATS
    latency = first_data - index
    misses = []
    for cycle in valid:
        for lane in range(LANES):
            if outputs[cycle]["words"][lane] != sent[lane][cycle - latency]:
                misses.append((cycle, lane))
    assert not misses, f"{len(misses)} lane words out of place, first {misses[0]}"

    # the first valid cycles still show the framing sequence, markers all together
    markers = [cycle for cycle in valid if outputs[cycle]["words"] == [MARKER] * LANES]
    assert markers and all(outputs[cycle + 1]["words"] == [FRAME[1]] * LANES for cycle in markers)
    return latency


# the marker

def test_marker_is_not_in_prbs7():
    """No 16-bit window of PRBS7 equals the marker at any rotation."""
    stream = prbs7_at(np.arange(127 + 16))
    windows = {int(sum(int(bit) << i for i, bit in enumerate(stream[start:start + 16]))) for start in range(127)}
    assert len(windows) == 127
    assert not windows & set(rotations(MARKER))


def test_marker_occurs_once_a_framing_sequence():
    """From PRBS7 at any phase or from idle into the framing sequence, the marker is found only where it was sent."""
    frame_bits = list(from_words(np.array(FRAME * 3), 16))
    marker_bits = list(from_words(np.array([MARKER]), 16))
    heads = [list(prbs7_at(np.arange(phase, phase + 64))) for phase in range(127)] + [[0] * 64]
    for head in heads:
        bits = head + frame_bits
        found = [start for start in range(len(bits) - 15) if bits[start:start + 16] == marker_bits]
        assert found == [64, 128, 192], f"head {head[:16]}: marker at {found}"


# alignment

@cocotb.test()
async def aligns_random_rotations_and_skews(dut):
    rng = random.Random(7)
    trials = [([0] * LANES, [0] * LANES), ([3] * LANES, [15] * LANES),
              ([lane % 4 for lane in range(LANES)], [(5 * lane) % 16 for lane in range(LANES)])]
    trials += [([rng.randint(0, 3) for _ in range(LANES)], [rng.randrange(16) for _ in range(LANES)])
               for _ in range(10)]
    latencies = []
    for skews, shifts in trials:
        sent, received, valid_from = link(rng, skews, shifts)
        outputs = await run(dut, received, valid_from)
        done = next(cycle for cycle, out in enumerate(outputs) if out["done"])
        # two repeats from the start of framing, plus the largest skew
        assert done <= PRBS_WORDS + 8 + max(skews) + 2, f"done only at cycle {done}"
        latencies.append(check_aligned(outputs, sent) - max(skews))
    # the latest lane's word spans its cycle and the next, then the rotation and output registers
    assert latencies == [2] * len(trials), f"latency beyond the largest skew: {latencies}"


@cocotb.test()
async def last_lane_late_by_one_to_three_words(dut):
    # The review's case: lanes 0 to 14 lock together and lane 15 two words later, so
    # the arrival tree still holds the earlier lanes' values when the last lane locks.
    # The other trials put one lane early or late by 1 to 3 words, low and high in turn.
    rng = random.Random(21)
    trials = [[0] * 15 + [2], [0] * 15 + [1], [0] * 15 + [3], [3] + [0] * 15, [1] * 15 + [0],
              [0] * 7 + [3] + [0] * 8, [2] * 15 + [0], [0, 1, 2, 3] * 4]
    for skews in trials:
        sent, received, valid_from = link(rng, skews, [rng.randrange(16) for _ in range(LANES)])
        outputs = await run(dut, received, valid_from)
        latency = check_aligned(outputs, sent)
        assert latency - max(skews) == 2, f"skews {skews}: latency {latency}"


@cocotb.test()
async def restart_aligns_again(dut):
    rng = random.Random(3)
    sent, received, valid_from = link(rng, [3, 0] * 8, [9] * LANES)
    outputs = await run(dut, received, valid_from)
    check_aligned(outputs, sent)
    sent, received, valid_from = link(rng, [0, 3] * 8, [2] * LANES)
    outputs = await run(dut, received, valid_from)
    check_aligned(outputs, sent)


@cocotb.test()
async def lane_gap_drops_valid(dut):
    rng = random.Random(12)
    skews = [lane % 4 for lane in range(LANES)]
    sent, received, valid_from = link(rng, skews, [6] * LANES)
    # lane 5 (one word late) misses two words in the data
    gap = PRBS_WORDS + 4 * FRAME_REPEATS + 10
    outputs = await run(dut, received, valid_from, gaps={(5, gap), (5, gap + 1)})
    valid = [cycle for cycle, out in enumerate(outputs) if out["valid"]]
    missing = sorted(set(range(valid[0], valid[-1] + 1)) - set(valid))
    # a missing word spoils three windows, and the lane waits two words for the latest
    assert len(missing) == 3, f"invalid output cycles {missing}"
    assert missing == list(range(missing[0], missing[0] + 3))
    latency = missing[0] - gap
    dut._log.info("gap at input cycle %d shows at output cycle %d", gap, missing[0])
    # rotation and output registers, less the input cycle's own edge, plus the delay
    assert latency == 1 + 2, f"gap shows {latency} cycles later"


# errors

@cocotb.test()
async def lane_without_framing_times_out(dut):
    rng = random.Random(9)
    framed = [True] * LANES
    framed[11] = False
    sent, received, valid_from = link(rng, [1] * LANES, [4] * LANES, framed=framed)
    outputs = await run(dut, received, valid_from, cycles=START_CYCLE + TIMEOUT_WORDS + 12)
    errors = [cycle for cycle, out in enumerate(outputs) if out["error"]]
    assert errors, "no error"
    # the word count runs from the cycle after start and stops at the time-out
    assert errors[0] == START_CYCLE + TIMEOUT_WORDS + 1, f"error at cycle {errors[0]}"
    assert errors == list(range(errors[0], len(outputs)))
    assert not any(out["done"] or out["valid"] for out in outputs)


@cocotb.test()
async def skew_over_three_words_fails(dut):
    rng = random.Random(4)
    skews = [0] * LANES
    skews[6] = 4
    sent, received, valid_from = link(rng, skews, [7] * LANES)
    outputs = await run(dut, received, valid_from)
    assert any(out["error"] for out in outputs), "no error"
    assert not any(out["done"] for out in outputs)


@cocotb.test()
async def start_inside_the_framing_fails(dut):
    # lanes that never carry four words without a marker cannot tell one repeat from the next
    rng = random.Random(8)
    sent, received, valid_from = link(rng, [2] * LANES, [3] * LANES, valid_from=[0] * LANES)
    outputs = await run(dut, received, valid_from, start_cycle=PRBS_WORDS + 5)
    assert any(out["error"] for out in outputs)
    assert not any(out["done"] for out in outputs)


@cocotb.test()
async def reset_gives_known_outputs(dut):
    dut.start.value = 0
    dut.words_in.value = 0
    dut.valid_in.value = 0
    dut.clk_word.value = 0
    dut.rstb.value = 0
    await Timer(1, unit="ns")
    for name in ["words_out", "words_valid", "done", "error"]:
        assert getattr(dut, name).value.is_resolvable, f"{name} unknown"
    assert not int(dut.done.value) and not int(dut.error.value) and not int(dut.words_valid.value)


def test_word_align_bench():
    from cocotb_tools.check_results import get_results
    from cocotb_tools.runner import get_runner

    root = Path(__file__).resolve().parents[1]
    build_dir = root / "build" / "tb" / "pitar_word_align"
    runner = get_runner("icarus")
    runner.build(
        sources=[root / "rtl" / "pitar_word_align.sv"],
        hdl_toplevel="pitar_word_align",
        build_dir=build_dir,
        always=True,
        timescale=("1ns", "1ps"),
    )
    results = runner.test(
        test_module="test_word_align",
        hdl_toplevel="pitar_word_align",
        build_dir=build_dir,
        test_dir=build_dir,
        results_xml=str(build_dir / "results.xml"),
    )
    tests, failed = get_results(results)
    assert tests > 0 and failed == 0

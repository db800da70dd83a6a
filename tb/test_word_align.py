"""cocotb tests of word alignment: the slices' pitar_word_lane and the common block's pitar_word_align behind
port registers, on framed lanes with random bit rotations and word skews, and the decision on its own."""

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

# the TX die sends the framing sequence for 128 words
PRBS_WORDS = 12
FRAME_REPEATS = 32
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


async def run(dut, received, valid_from, cycles=None, start_cycle=START_CYCLE, gaps=(), used=None):
    """Drive the lanes one word a cycle and record the outputs after each clock.

    gaps holds (lane, cycle) pairs at which a lane's word is not valid.
    """
    cycles = cycles or len(received[0])
    dut.used.value = (1 << LANES) - 1 if used is None else sum(1 << lane for lane in used)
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


def check_aligned(outputs, sent, used=range(LANES)):
    """Every valid output cycle carries the same sent word index on all used lanes, one index a cycle."""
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
        for lane in used:
            if outputs[cycle]["words"][lane] != sent[lane][cycle - latency]:
                misses.append((cycle, lane))
    assert not misses, f"{len(misses)} lane words out of place, first {misses[0]}"

    # the first valid cycles still show the framing sequence, markers all together
    def all_show(cycle, word):
        return all(outputs[cycle]["words"][lane] == word for lane in used)

    markers = [cycle for cycle in valid if all_show(cycle, MARKER)]
    assert markers and all(all_show(cycle + 1, FRAME[1]) for cycle in markers)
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


# alignment through the slices and the common block

# from a lane's word to the output: the word spans its cycle and the next, then the
# rotation register, the slice's output register, the common block's input register and
# the output register
OUTPUT_LATENCY = 4
# From the last lock to done: the lock's way back, the tree's two levels over 16 lanes,
# the delays' way out to the slices and their words' way back with the marker register,
# and up to one framing repeat until the markers come round again.
LOCK_TO_DONE = 1 + 2 + 6 + 3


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
        assert done <= PRBS_WORDS + 8 + max(skews) + 2 + LOCK_TO_DONE, f"done only at cycle {done}"
        latencies.append(check_aligned(outputs, sent) - max(skews))
    assert latencies == [OUTPUT_LATENCY] * len(trials), f"latency beyond the largest skew: {latencies}"


@cocotb.test()
async def last_lane_late_by_one_to_three_words(dut):
    # The design review's M18 case: lanes 0 to 14 lock together and lane 15 two words
    # later, so the arrival tree still holds the earlier lanes' values when the last lane
    # locks. The other trials put one lane early or late by 1 to 3 words, low and high in
    # turn.
    rng = random.Random(21)
    trials = [[0] * 15 + [2], [0] * 15 + [1], [0] * 15 + [3], [3] + [0] * 15, [1] * 15 + [0],
              [0] * 7 + [3] + [0] * 8, [2] * 15 + [0], [0, 1, 2, 3] * 4]
    for skews in trials:
        sent, received, valid_from = link(rng, skews, [rng.randrange(16) for _ in range(LANES)])
        outputs = await run(dut, received, valid_from)
        latency = check_aligned(outputs, sent)
        assert latency - max(skews) == OUTPUT_LATENCY, f"skews {skews}: latency {latency}"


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
    # the output latency less the word's span into the next cycle, plus the lane's delay
    assert latency == OUTPUT_LATENCY - 1 + 2, f"gap shows {latency} cycles later"


@cocotb.test()
async def unused_lane_is_left_out(dut):
    # a lane that the map leaves unused carries no framing and does not hold up the rest
    rng = random.Random(5)
    framed = [True] * LANES
    framed[11] = False
    used = [lane for lane in range(LANES) if lane != 11]
    skews = [lane % 3 for lane in range(LANES)]
    sent, received, valid_from = link(rng, skews, [rng.randrange(16) for _ in range(LANES)], framed=framed)
    outputs = await run(dut, received, valid_from, used=used)
    latency = check_aligned(outputs, sent, used=used)
    assert latency - 2 == OUTPUT_LATENCY, f"latency {latency}"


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
    dut.used.value = (1 << LANES) - 1
    dut.words_in.value = 0
    dut.valid_in.value = 0
    dut.clk_word.value = 0
    dut.rstb.value = 0
    await Timer(1, unit="ns")
    for name in ["words_out", "words_valid", "done", "error"]:
        assert getattr(dut, name).value.is_resolvable, f"{name} unknown"
    assert not int(dut.done.value) and not int(dut.error.value) and not int(dut.words_valid.value)


LANE_TESTS = ["aligns_random_rotations_and_skews", "last_lane_late_by_one_to_three_words", "restart_aligns_again",
              "lane_gap_drops_valid", "unused_lane_is_left_out", "lane_without_framing_times_out",
              "skew_over_three_words_fails", "start_inside_the_framing_fails", "reset_gives_known_outputs"]


# the common block's decision on its own, 18 physical lanes

PHYSICAL = 18
ARRIVAL_BITS = 9
DECISION_TIMEOUT = 384
CHECK_WORDS = 64
# one register level for each fourfold step from 18 lanes to one
TREE_LATENCY = 3
# the map uses the lowest 16 physical lanes when none is bad
LOGICAL_USED = 16


class Decision:
    """The inputs of pitar_word_align as its block's input registers present them, one cycle at a time."""

    def __init__(self, dut):
        self.dut = dut
        self.used = (1 << LOGICAL_USED) - 1
        self.locked = [0] * PHYSICAL
        self.epochs = [0] * PHYSICAL
        self.arrivals = [0] * PHYSICAL
        self.markers = [0] * PHYSICAL
        self.valid = [0] * PHYSICAL
        self.echoes = [0] * PHYSICAL
        self.start = 0
        self.outputs = []

    async def reset(self):
        dut = self.dut
        self.apply()
        dut.rstb.value = 0
        # one clock at a time, from the last decision of a test to the next
        while RUNNING_CLOCKS:
            RUNNING_CLOCKS.pop().stop()
        await Timer(16, unit="ns")
        clock = Clock(dut.clk_word, 8, unit="ns")
        clock.start()
        RUNNING_CLOCKS.append(clock)
        await FallingEdge(dut.clk_word)
        dut.rstb.value = 1

    def apply(self):
        dut = self.dut
        dut.start.value = self.start
        dut.used.value = self.used
        dut.locked.value = pack(self.locked, 1)
        dut.locked_epoch.value = pack(self.epochs, 1)
        dut.arrival.value = pack(self.arrivals, ARRIVAL_BITS)
        dut.marker.value = pack(self.markers, 1)
        dut.valid.value = pack(self.valid, 1)
        dut.delay_echo.value = pack(self.echoes, 2)

    async def cycle(self):
        self.apply()
        await FallingEdge(self.dut.clk_word)
        delay = int(self.dut.delay.value)
        self.outputs.append({
            "delays": [(delay >> (2 * lane)) & 3 for lane in range(PHYSICAL)],
            "epoch": int(self.dut.epoch.value),
            "done": int(self.dut.done.value),
            "error": int(self.dut.error.value),
        })
        self.start = 0
        return self.outputs[-1]


RUNNING_CLOCKS = []


def pack(values, width):
    return sum(value << (width * lane) for lane, value in enumerate(values))


async def lock_with_stale_lane(dut, arrivals, late_lane, late_by, used=range(LOGICAL_USED)):
    """Start, then lock every used lane in the new epoch; late_lane shows a lock of the
    earlier epoch with arrival 0 until it locks late_by cycles after the others.
    arrivals holds one value for each physical lane from 0 on.

    Returns the decision and the cycle of the late lane's lock.
    """
    decision = Decision(dut)
    decision.used = sum(1 << lane for lane in used)
    await decision.reset()
    decision.start = 1
    await decision.cycle()
    epoch = decision.outputs[-1]["epoch"]
    assert epoch == 1, "the start did not toggle the epoch"
    for _ in range(4):
        await decision.cycle()
    for lane in used:
        decision.locked[lane] = 1
        decision.epochs[lane] = epoch
        decision.arrivals[lane] = arrivals[lane]
    decision.epochs[late_lane] = 1 - epoch
    decision.arrivals[late_lane] = 0
    for _ in range(late_by):
        await decision.cycle()
    decision.epochs[late_lane] = epoch
    decision.arrivals[late_lane] = arrivals[late_lane]
    return decision, len(decision.outputs)


@cocotb.test()
async def decision_waits_for_the_tree_after_the_last_lock(dut):
    # M18: lanes 0 to 14 lock at word 24 and lane 15 two words later at 26, its earlier
    # lock still showing meanwhile; then the same with lane 0 late, so the latest sits at
    # either end of the tree
    for late_lane in (15, 0):
        arrivals = [24] * LOGICAL_USED
        arrivals[late_lane] = 26
        decision, locked_at = await lock_with_stale_lane(dut, arrivals, late_lane, 2)
        for _ in range(TREE_LATENCY + 4):
            await decision.cycle()
        changed = next(cycle for cycle, out in enumerate(decision.outputs) if any(out["delays"]))
        assert changed == locked_at + TREE_LATENCY, \
            f"late lane {late_lane}: delays sent at cycle {changed}, its lock at {locked_at}"
        wanted = [26 - arrival for arrival in arrivals] + [0, 0]
        assert decision.outputs[-1]["delays"] == wanted, f"late lane {late_lane}: {decision.outputs[-1]['delays']}"
        assert not any(out["error"] or out["done"] for out in decision.outputs)


@cocotb.test()
async def earliest_and_latest_at_either_end(dut):
    # unequal arrivals in both orders, the earliest on a low lane and then on a high one
    for arrivals in ([30, 33] + [31] * 14, [33] * 14 + [32, 30], [31, 31, 30] + [32] * 12 + [33]):
        decision, _ = await lock_with_stale_lane(dut, arrivals, 7, 1)
        for _ in range(TREE_LATENCY + 2):
            await decision.cycle()
        wanted = [max(arrivals) - arrival for arrival in arrivals] + [0, 0]
        assert decision.outputs[-1]["delays"] == wanted, f"arrivals {arrivals}: {decision.outputs[-1]['delays']}"


@cocotb.test()
async def offsets_count_from_the_lowest_used_lane(dut):
    # lanes 0 and 1 bad, so lane 2 is the reference, as the latest and then as the earliest
    used = range(2, PHYSICAL)
    for arrivals in ([0, 0] + [43] + [40] * 15, [9, 9] + [40] * 15 + [42]):
        decision, _ = await lock_with_stale_lane(dut, arrivals, 11, 1, used=used)
        for _ in range(TREE_LATENCY + 2):
            await decision.cycle()
        latest = max(arrivals[2:])
        wanted = [0, 0] + [latest - arrival for arrival in arrivals[2:]]
        assert decision.outputs[-1]["delays"] == wanted, f"arrivals {arrivals}: {decision.outputs[-1]['delays']}"
        assert not any(out["error"] for out in decision.outputs)


@cocotb.test()
async def spread_over_three_words_fails(dut):
    # four, five and six words from the lowest lane, the last two of which wrap in the
    # tree's offsets, then three words either way of it
    for arrivals in ([24] * 15 + [28], [28] + [24] * 15, [24] * 15 + [29], [30] + [24] * 15,
                     [24] * 8 + [27] + [24] * 6 + [21], [24, 21] + [24] * 13 + [27]):
        decision, locked_at = await lock_with_stale_lane(dut, arrivals, 3, 1)
        for _ in range(TREE_LATENCY + 2):
            await decision.cycle()
        failed = next(cycle for cycle, out in enumerate(decision.outputs) if out["error"])
        assert failed == locked_at + TREE_LATENCY
        assert not any(any(out["delays"]) or out["done"] for out in decision.outputs)


@cocotb.test()
async def done_needs_the_markers_under_the_delays_sent(dut):
    arrivals = [24] * 15 + [26]
    decision, _ = await lock_with_stale_lane(dut, arrivals, 15, 2)
    for _ in range(TREE_LATENCY + 1):
        await decision.cycle()
    delays = decision.outputs[-1]["delays"]
    assert delays == [2] * 15 + [0, 0, 0]

    # markers together but under the old delays, then under the new ones on all but one lane
    decision.markers = [1] * PHYSICAL
    decision.valid = [1] * PHYSICAL
    for _ in range(6):
        await decision.cycle()
    decision.echoes = delays[:]
    decision.echoes[4] = 0
    for _ in range(6):
        await decision.cycle()
    # a used lane without the marker, then the unused lanes without it
    decision.echoes = delays[:]
    decision.markers[9] = 0
    for _ in range(6):
        await decision.cycle()
    assert not any(out["done"] for out in decision.outputs)
    decision.markers = [1] * LOGICAL_USED + [0, 0]
    first = len(decision.outputs)
    for _ in range(3):
        await decision.cycle()
    done = [cycle for cycle, out in enumerate(decision.outputs) if out["done"]]
    # the marker register, then the state
    assert done and done[0] == first + 1, f"done at {done[:1]}, markers from {first}"
    assert not any(out["error"] for out in decision.outputs)


@cocotb.test()
async def no_common_marker_cycle_fails(dut):
    arrivals = [24] * 16
    decision, locked_at = await lock_with_stale_lane(dut, arrivals, 2, 1)
    decision.markers = [1] * PHYSICAL
    decision.markers[6] = 0
    decision.valid = [1] * PHYSICAL
    for _ in range(TREE_LATENCY + CHECK_WORDS + 4):
        await decision.cycle()
    decided = locked_at + TREE_LATENCY
    failed = next(cycle for cycle, out in enumerate(decision.outputs) if out["error"])
    # the check counts from the cycle after the decision and stops at its time-out
    assert failed == decided + CHECK_WORDS + 1, f"error at {failed}, decision at {decided}"
    assert not any(out["done"] for out in decision.outputs)


@cocotb.test()
async def locks_of_an_earlier_epoch_do_not_count(dut):
    # every lane still shows its lock of the epoch before, so the search times out
    decision = Decision(dut)
    await decision.reset()
    decision.locked = [1] * PHYSICAL
    decision.arrivals = [20] * PHYSICAL
    decision.start = 1
    for _ in range(DECISION_TIMEOUT + 4):
        await decision.cycle()
    errors = [cycle for cycle, out in enumerate(decision.outputs) if out["error"]]
    assert errors and errors[0] == DECISION_TIMEOUT + 1, f"error at {errors[:1]}"
    assert not any(any(out["delays"]) for out in decision.outputs)

    # a second start toggles the epoch back, and the same locks now count
    decision.start = 1
    for _ in range(TREE_LATENCY + 2):
        await decision.cycle()
    assert decision.outputs[-1]["epoch"] == 0
    assert not decision.outputs[-1]["error"]
    assert decision.outputs[-1]["delays"] == [0] * PHYSICAL


DECISION_TESTS = ["decision_waits_for_the_tree_after_the_last_lock", "earliest_and_latest_at_either_end",
                  "offsets_count_from_the_lowest_used_lane",
                  "spread_over_three_words_fails", "done_needs_the_markers_under_the_delays_sent",
                  "no_common_marker_cycle_fails", "locks_of_an_earlier_epoch_do_not_count"]


def run_bench(toplevel, sources, testcases):
    from cocotb_tools.check_results import get_results
    from cocotb_tools.runner import get_runner

    root = Path(__file__).resolve().parents[1]
    sources = [root / source for source in sources]
    missing = [str(source) for source in sources if not source.is_file()]
    assert not missing, f"missing sources: {missing}"
    build_dir = root / "build" / "tb" / toplevel
    runner = get_runner("icarus")
    runner.build(
        sources=sources,
        hdl_toplevel=toplevel,
        build_dir=build_dir,
        always=True,
        timescale=("1ns", "1ps"),
    )
    results = runner.test(
        test_module="test_word_align",
        hdl_toplevel=toplevel,
        testcase=testcases,
        build_dir=build_dir,
        test_dir=build_dir,
        results_xml=str(build_dir / "results.xml"),
    )
    tests, failed = get_results(results)
    assert tests == len(testcases) and failed == 0


def test_word_align_lanes_bench():
    run_bench("word_align_top", ["rtl/pitar_word_lane.sv", "rtl/pitar_word_align.sv", "tb/word_align_top.sv"],
              LANE_TESTS)


def test_word_align_decision_bench():
    run_bench("pitar_word_align", ["rtl/pitar_word_align.sv"], DECISION_TESTS)

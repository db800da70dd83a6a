"""cocotb tests of scan_top (PRBS7 checker and phase scan) against stand-in lanes."""

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, Timer

from lanes import CODES, StuckLane, TableLane
from pitar.prbs import check_errors
from pitar.train import STEP_WORDS, WORD_BITS, WORD_PERIOD_NS, run_scan

SETTLE_WORDS = 8

OUTPUTS = [
    "code", "clear", "busy", "done", "bad", "left", "right", "pitch", "errors",
    "result_valid", "result_code", "result_pass", "result_errors",
]


def expect(result, code, left, right):
    found = (result["bad"], result["code"], result["left"], result["right"])
    assert found == (False, code, left, right), f"got bad, code, left, right = {found}"


def expect_bad(result):
    assert result["bad"], f"lane not marked bad: {result}"
    assert (result["code"], result["left"], result["right"]) == (0, 0, 0)


def window_errors(lane, code, first_bit):
    """Errors that the checker must count at code, from the bits of its window."""
    step_bits = STEP_WORDS * WORD_BITS
    bits = lane.receive(code, step_bits, first_bit + code * step_bits)
    return check_errors(bits[SETTLE_WORDS * WORD_BITS - 7:])


def assert_known(dut):
    unknown = [name for name in OUTPUTS if not getattr(dut, name).value.is_resolvable]
    assert not unknown, f"unknown outputs: {unknown}"


# known answers

@cocotb.test()
async def run_sets_its_centre(dut):
    lane = TableLane(runs=[(40, 70)])
    result = await run_scan(dut, lane, first_bit=5)
    expect(result, 55, 40, 70)

    # every window count against the stand-in's own stream
    for code in range(CODES):
        wanted = window_errors(lane, code, 5)
        assert result["errors"][code] == wanted, f"code {code}: {result['errors'][code]} errors, not {wanted}"
    assert min(result["errors"][:40] + result["errors"][71:]) > 0


@cocotb.test()
async def centre_rounds_down(dut):
    result = await run_scan(dut, TableLane(runs=[(40, 71)]))
    expect(result, 55, 40, 71)


@cocotb.test()
async def runs_touching_the_ends_are_dropped(dut):
    result = await run_scan(dut, TableLane(runs=[(0, 30), (50, 55), (100, 127)]))
    expect(result, 52, 50, 55)


@cocotb.test()
async def run_from_first_code_is_dropped(dut):
    expect_bad(await run_scan(dut, TableLane(runs=[(0, 60)])))


@cocotb.test()
async def run_to_last_code_is_dropped(dut):
    expect_bad(await run_scan(dut, TableLane(runs=[(90, 127)])))


@cocotb.test()
async def widest_inner_run_is_kept(dut):
    result = await run_scan(dut, TableLane(runs=[(1, 126)]))
    expect(result, 63, 1, 126)


# ties: the centre nearest code 63.5, then the lower

@cocotb.test()
async def equal_runs_keep_the_one_nearer_the_middle(dut):
    # nearer run second, then first
    result = await run_scan(dut, TableLane(runs=[(20, 30), (60, 70)]))
    expect(result, 65, 60, 70)
    result = await run_scan(dut, TableLane(runs=[(55, 65), (100, 110)]))
    expect(result, 60, 55, 65)


@cocotb.test()
async def equally_near_runs_keep_the_lower(dut):
    # centres 45 and 82, each 18.5 codes from 63.5
    result = await run_scan(dut, TableLane(runs=[(40, 50), (77, 87)]))
    expect(result, 45, 40, 50)


@cocotb.test()
async def one_code_longer_beats_the_middle(dut):
    result = await run_scan(dut, TableLane(runs=[(5, 30), (52, 76)]))
    expect(result, 17, 5, 30)
    result = await run_scan(dut, TableLane(runs=[(50, 74), (100, 125)]))
    expect(result, 112, 100, 125)


@cocotb.test()
async def longer_first_run_wins(dut):
    result = await run_scan(dut, TableLane(runs=[(20, 50), (60, 70)]))
    expect(result, 35, 20, 50)


@cocotb.test()
async def longer_second_run_wins(dut):
    result = await run_scan(dut, TableLane(runs=[(60, 70), (90, 120)]))
    expect(result, 105, 90, 120)


# eye pitch

@cocotb.test()
async def pitch_is_the_widest_step_between_starts(dut):
    # starts 10, 60, 105 and then 10, 55, 105: steps of 50 and 45 in both orders
    result = await run_scan(dut, TableLane(runs=[(10, 35), (60, 85), (105, 126)]))
    assert result["pitch"] == 50, result["pitch"]
    result = await run_scan(dut, TableLane(runs=[(10, 35), (55, 80), (105, 126)]))
    assert result["pitch"] == 50, result["pitch"]


@cocotb.test()
async def pitch_counts_starts_of_runs_at_the_ends(dut):
    # the run to code 127 starts inside the range, the run from code 0 does not
    result = await run_scan(dut, TableLane(runs=[(0, 20), (47, 73), (99, 127)]))
    expect(result, 60, 47, 73)
    assert result["pitch"] == 52, result["pitch"]
    result = await run_scan(dut, TableLane(runs=[(0, 20), (47, 73), (124, 127)]))
    assert result["pitch"] == 77, result["pitch"]
    result = await run_scan(dut, TableLane(runs=[(0, 20), (47, 73), (125, 127)]))
    assert result["pitch"] == 0, result["pitch"]


@cocotb.test()
async def pitch_needs_two_starts(dut):
    result = await run_scan(dut, TableLane(runs=[(0, 20), (60, 80)]))
    expect(result, 70, 60, 80)
    assert result["pitch"] == 0, result["pitch"]
    result = await run_scan(dut, TableLane(runs=[(40, 70)]))
    assert result["pitch"] == 0, result["pitch"]


@cocotb.test()
async def flicker_at_an_edge_adds_no_start(dut):
    # runs of three codes or fewer before or after an eye
    result = await run_scan(dut, TableLane(runs=[(10, 35), (37, 39), (60, 85)]))
    expect(result, 72, 60, 85)
    assert result["pitch"] == 50, result["pitch"]
    result = await run_scan(dut, TableLane(runs=[(6, 8), (10, 35), (56, 56), (60, 85)]))
    assert result["pitch"] == 50, result["pitch"]

    # four codes are an eye
    result = await run_scan(dut, TableLane(runs=[(10, 35), (40, 43), (60, 85)]))
    assert result["pitch"] == 30, result["pitch"]


@cocotb.test()
async def split_run_keeps_the_pitch(dut):
    # starts 10, 21, 60 and 110
    result = await run_scan(dut, TableLane(runs=[(10, 35), (60, 85), (110, 126)], failing=[20]))
    expect(result, 72, 60, 85)
    assert result["pitch"] == 50, result["pitch"]


# glitches and flags

@cocotb.test()
async def glitch_splits_a_run(dut):
    result = await run_scan(dut, TableLane(runs=[(40, 70)], failing=[50]))
    expect(result, 60, 51, 70)


@cocotb.test()
async def fifo_flag_fails_a_code(dut):
    result = await run_scan(dut, TableLane(runs=[(0, 127)]), fifo_fault=lambda code: not 30 <= code <= 90)
    expect(result, 60, 30, 90)
    assert result["errors"] == [0] * CODES


# checked words

@cocotb.test()
async def first_word_before_the_window_passes(dut):
    # the first valid word at word 7 fills the checker's history, so all 16 window words are checked
    result = await run_scan(dut, TableLane(runs=[(40, 70)]), fill_words=lambda code: SETTLE_WORDS - 1)
    expect(result, 55, 40, 70)


@cocotb.test()
async def too_few_checked_words_fail(dut):
    # at codes 50 to 55 the first valid word comes at the window's first word and fills the history
    late = lambda code: SETTLE_WORDS if 50 <= code <= 55 else 6
    result = await run_scan(dut, TableLane(runs=[(40, 70)]), fill_words=late)
    expect(result, 63, 56, 70)
    assert result["errors"][50:56] == [0] * 6


@cocotb.test()
async def no_valid_word_fails(dut):
    result = await run_scan(dut, TableLane(runs=[(40, 70)]), fill_words=lambda code: STEP_WORDS)
    expect_bad(result)
    assert result["errors"] == [0] * CODES


# lanes that cannot train

@cocotb.test()
async def no_run_is_bad(dut):
    expect_bad(await run_scan(dut, TableLane()))


@cocotb.test()
async def stuck_at_zero_is_bad(dut):
    result = await run_scan(dut, StuckLane(0))
    expect_bad(result)
    assert result["errors"] == [0] * CODES


@cocotb.test()
async def stuck_at_one_is_bad(dut):
    result = await run_scan(dut, StuckLane(1))
    expect_bad(result)
    assert min(result["errors"]) == WORD_BITS * (STEP_WORDS - SETTLE_WORDS)


# control

@cocotb.test()
async def restart_clears_the_last_result(dut):
    first = await run_scan(dut, TableLane(runs=[(40, 70)]))
    expect(first, 55, 40, 70)

    dut.valid.value = 1
    dut.data.value = 0
    dut.start.value = 1
    await FallingEdge(dut.clk)
    dut.start.value = 0
    assert dut.busy.value and not dut.done.value
    for _ in range(CODES * STEP_WORDS + 8):
        await FallingEdge(dut.clk)
        if dut.done.value:
            break
    assert dut.done.value and dut.bad.value
    assert (int(dut.left.value), int(dut.right.value)) == (0, 0)


@cocotb.test()
async def reset_gives_known_outputs(dut):
    dut.start.value = 0
    dut.valid.value = 0
    dut.data.value = 0
    dut.fifo_error.value = 0

    # asserted with no clock running
    dut.rstb.value = 0
    await Timer(1, unit="ns")
    assert_known(dut)
    assert not dut.busy.value and not dut.done.value

    # released, then asserted again in the middle of a scan
    clock = Clock(dut.clk, WORD_PERIOD_NS, unit="ns")
    clock.start()
    await FallingEdge(dut.clk)
    dut.rstb.value = 1
    dut.valid.value = 1
    dut.start.value = 1
    await FallingEdge(dut.clk)
    dut.start.value = 0
    for _ in range(100):
        await FallingEdge(dut.clk)
        assert_known(dut)
    assert dut.busy.value
    clock.stop()
    await Timer(1, unit="ns")
    dut.rstb.value = 0
    await Timer(1, unit="ns")
    assert_known(dut)
    assert not dut.busy.value
    assert int(dut.code.value) == 0 and int(dut.errors.value) == 0

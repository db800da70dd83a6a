"""cocotb tests of the phase scan's quick retrain (edge tracking) on retrain_top."""

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge

from lanes import StuckLane, TableLane
from pitar.train import CODES, FIFO_FILL_WORDS, STEP_WORDS, WORD_BITS, WORD_PERIOD_NS

WEIGHTS = [1 << bit for bit in range(WORD_BITS)]
TRACK_WIDTH = 6
TRACK_CODES = 2 * (2 * TRACK_WIDTH + 1)


class Feeder:
    """Drives retrain_top with one lane's words, one word a clock, whatever the code."""

    def __init__(self, dut, lane):
        self.dut = dut
        self.lane = lane
        self.word = 0
        self.hold = 0

    async def reset(self):
        dut = self.dut
        Clock(dut.clk, WORD_PERIOD_NS, unit="ns").start()
        dut.rstb.value = 0
        dut.start.value = 0
        dut.retrain.value = 0
        dut.track_width.value = TRACK_WIDTH
        dut.valid.value = 0
        dut.data.value = 0
        dut.fifo_error.value = 0
        for _ in range(3):
            await FallingEdge(dut.clk)
        dut.rstb.value = 1
        await FallingEdge(dut.clk)

    async def step(self):
        dut = self.dut
        code = int(dut.code.value)
        bits = self.lane.receive(code, WORD_BITS, self.word * WORD_BITS)
        dut.data.value = sum(int(bit) * weight for bit, weight in zip(bits, WEIGHTS))
        if dut.clear.value:
            self.hold = FIFO_FILL_WORDS
        dut.valid.value = 0 if self.hold else 1
        self.hold = max(self.hold - 1, 0)
        self.word += 1
        await FallingEdge(dut.clk)

    async def run(self, request):
        """Pulse start or retrain and feed words until done; return the result."""
        dut = self.dut
        getattr(dut, request).value = 1
        await self.step()
        getattr(dut, request).value = 0
        if not dut.busy.value:
            raise RuntimeError(f"{request} did not start the scan")
        scanned = []
        words = 1
        for _ in range(2 * CODES * STEP_WORDS):
            if dut.result_valid.value:
                scanned.append(int(dut.result_code.value))
            if dut.done.value:
                break
            await self.step()
            words += 1
        else:
            raise RuntimeError("the scan did not finish")
        return {
            "code": int(dut.code.value),
            "left": int(dut.left.value),
            "right": int(dut.right.value),
            "bad": bool(dut.bad.value),
            "fallback": bool(dut.fallback.value),
            "pitch_moved": bool(dut.pitch_moved.value),
            "pitch": int(dut.pitch.value),
            "scanned": scanned,
            "words": words,
        }


def expect(result, code, left, right, fallback, pitch_moved=False):
    found = (result["bad"], result["code"], result["left"], result["right"], result["fallback"],
             result["pitch_moved"])
    wanted = (False, code, left, right, fallback, pitch_moved)
    assert found == wanted, f"got bad, code, left, right, fallback, pitch_moved = {found}, not {wanted}"


def windows(left, right, width=TRACK_WIDTH):
    low = list(range(max(left - width, 0), min(left + width, CODES - 1) + 1))
    high = list(range(max(right - width, 0), min(right + width, CODES - 1) + 1))
    return low + high


async def trained(dut, runs):
    feeder = Feeder(dut, TableLane(runs=runs))
    await feeder.reset()
    feeder.pitch = (await feeder.run("start"))["pitch"]
    return feeder


# tracking

@cocotb.test()
async def retrain_follows_a_run_moved_up(dut):
    feeder = await trained(dut, [(40, 70)])
    feeder.lane = TableLane(runs=[(43, 73)])
    result = await feeder.run("retrain")
    expect(result, 58, 43, 73, False)

    # only the two windows around the kept edges 40 and 70, in order
    assert result["scanned"] == windows(40, 70)
    assert len(result["scanned"]) == TRACK_CODES
    assert result["words"] <= TRACK_CODES * STEP_WORDS + 8


@cocotb.test()
async def retrain_follows_a_run_moved_down(dut):
    feeder = await trained(dut, [(40, 70)])
    feeder.lane = TableLane(runs=[(35, 66)])
    result = await feeder.run("retrain")
    expect(result, 50, 35, 66, False)
    assert result["scanned"] == windows(40, 70)


@cocotb.test()
async def retrain_follows_a_run_that_narrows(dut):
    # edges move in opposite directions by the whole window
    feeder = await trained(dut, [(40, 70)])
    feeder.lane = TableLane(runs=[(46, 64)])
    result = await feeder.run("retrain")
    expect(result, 55, 46, 64, False)


@cocotb.test()
async def retrain_of_a_narrow_run(dut):
    # the two windows overlap and each holds both edges
    feeder = await trained(dut, [(60, 63)])
    feeder.lane = TableLane(runs=[(61, 65)])
    result = await feeder.run("retrain")
    expect(result, 63, 61, 65, False)
    assert result["scanned"] == windows(60, 63)


@cocotb.test()
async def retrain_clips_windows_at_the_range(dut):
    feeder = await trained(dut, [(3, 124)])
    feeder.lane = TableLane(runs=[(2, 122)])
    result = await feeder.run("retrain")
    expect(result, 62, 2, 122, False)
    assert result["scanned"] == list(range(0, 10)) + list(range(118, 128))


@cocotb.test()
async def retrain_ignores_a_glitch_outside_the_run(dut):
    feeder = await trained(dut, [(40, 70)])
    feeder.lane = TableLane(runs=[(36, 36), (38, 72), (75, 75)])
    result = await feeder.run("retrain")
    expect(result, 55, 38, 72, False)


@cocotb.test()
async def retrain_width_is_a_port(dut):
    feeder = await trained(dut, [(40, 70)])
    dut.track_width.value = 2
    feeder.lane = TableLane(runs=[(42, 68)])
    result = await feeder.run("retrain")
    expect(result, 55, 42, 68, False)
    assert result["scanned"] == windows(40, 70, width=2)

    # a move of three codes leaves a window of two
    feeder.lane = TableLane(runs=[(45, 68)])
    result = await feeder.run("retrain")
    expect(result, 56, 45, 68, True)


# one pitch over

@cocotb.test()
async def clipped_left_window_moves_one_pitch_up(dut):
    # kept 3 to 30 (one code longer than the next eye), pitch 50
    feeder = await trained(dut, [(3, 30), (53, 79), (103, 127)])
    assert feeder.pitch == 50
    feeder.lane = TableLane(runs=[(0, 26), (49, 75), (99, 125)])
    result = await feeder.run("retrain")
    expect(result, 62, 49, 75, False, pitch_moved=True)
    assert result["pitch"] == 50
    # the right edge moved 4 codes down, and so do the moved windows
    assert result["scanned"] == windows(3, 30) + windows(49, 76)
    assert len(result["scanned"]) == 10 + 13 + 2 * 13


@cocotb.test()
async def clipped_window_moves_with_the_drift_of_its_other_edge(dut):
    # A drift of the whole track width puts the eye one pitch over at the first code of a
    # window centred on the kept edges plus the pitch, where no edge can be seen.
    feeder = await trained(dut, [(3, 30), (53, 79), (103, 127)])
    feeder.lane = TableLane(runs=[(0, 24), (47, 73), (97, 123)])
    result = await feeder.run("retrain")
    expect(result, 60, 47, 73, False, pitch_moved=True)
    assert result["scanned"] == windows(3, 30) + windows(47, 74)


@cocotb.test()
async def clipped_right_window_moves_one_pitch_down(dut):
    # kept 96 to 121 (one code longer than the eye below), pitch 50
    feeder = await trained(dut, [(46, 70), (96, 121)])
    assert feeder.pitch == 50
    feeder.lane = TableLane(runs=[(52, 76), (102, 127)])
    result = await feeder.run("retrain")
    expect(result, 64, 52, 76, False, pitch_moved=True)
    assert result["scanned"] == windows(96, 121) + windows(52, 77)


@cocotb.test()
async def no_eye_one_pitch_over_falls_back(dut):
    feeder = await trained(dut, [(3, 30), (53, 79), (103, 127)])
    feeder.lane = TableLane(runs=[(0, 26), (90, 110)])
    result = await feeder.run("retrain")
    expect(result, 100, 90, 110, True)
    assert result["scanned"] == windows(3, 30) + windows(49, 76) + list(range(CODES))
    # the full scan's own pitch: one start only
    assert result["pitch"] == 0


@cocotb.test()
async def lost_edge_without_pitch_falls_back(dut):
    feeder = await trained(dut, [(3, 30)])
    assert feeder.pitch == 0
    feeder.lane = TableLane(runs=[(0, 26), (50, 76)])
    result = await feeder.run("retrain")
    expect(result, 63, 50, 76, True)
    assert result["scanned"] == windows(3, 30) + list(range(CODES))


@cocotb.test()
async def unclipped_lost_edge_does_not_move(dut):
    # the left window 34 to 46 misses the moved edge and is not clipped
    feeder = await trained(dut, [(40, 65), (90, 114)])
    assert feeder.pitch == 50
    feeder.lane = TableLane(runs=[(30, 56), (80, 106)])
    result = await feeder.run("retrain")
    expect(result, 43, 30, 56, True)
    assert result["scanned"] == windows(40, 65) + list(range(CODES))


# fallback to a full scan

@cocotb.test()
async def left_edge_outside_its_window_falls_back(dut):
    feeder = await trained(dut, [(40, 70)])
    feeder.lane = TableLane(runs=[(50, 80)])
    result = await feeder.run("retrain")
    expect(result, 65, 50, 80, True)
    assert result["scanned"] == windows(40, 70) + list(range(CODES))


@cocotb.test()
async def right_edge_outside_its_window_falls_back(dut):
    feeder = await trained(dut, [(40, 70)])
    feeder.lane = TableLane(runs=[(41, 80)])
    result = await feeder.run("retrain")
    expect(result, 60, 41, 80, True)
    assert result["scanned"] == windows(40, 70) + list(range(CODES))


@cocotb.test()
async def lost_run_falls_back_to_bad(dut):
    feeder = await trained(dut, [(40, 70)])
    feeder.lane = StuckLane(1)
    result = await feeder.run("retrain")
    assert result["bad"] and result["fallback"]
    assert (result["code"], result["left"], result["right"]) == (0, 0, 0)


@cocotb.test()
async def retrain_without_kept_edges_is_a_full_scan(dut):
    feeder = Feeder(dut, TableLane(runs=[(40, 70)]))
    await feeder.reset()
    result = await feeder.run("retrain")
    expect(result, 55, 40, 70, False)
    assert result["scanned"] == list(range(CODES))

    # a bad lane keeps no edges either
    feeder.lane = TableLane()
    assert (await feeder.run("start"))["bad"]
    feeder.lane = TableLane(runs=[(20, 30)])
    result = await feeder.run("retrain")
    expect(result, 25, 20, 30, False)
    assert result["scanned"] == list(range(CODES))


@cocotb.test()
async def full_scan_after_retrain_clears_fallback(dut):
    feeder = await trained(dut, [(40, 70)])
    feeder.lane = TableLane(runs=[(60, 90)])
    assert (await feeder.run("retrain"))["fallback"]
    result = await feeder.run("start")
    expect(result, 75, 60, 90, False)

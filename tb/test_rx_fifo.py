"""cocotb tests of pitar_rx_fifo: streaming at every clock phase, flags and clear."""

import random
from pathlib import Path

import cocotb
from cocotb.triggers import FallingEdge, RisingEdge, Timer

WORD_PS = 8000
BYTE_PS = 4000
DEPTH = 16
START_LEVEL = 5
STREAM_WORDS = 1100
FIRST_WORD_EARLIEST = 5
FIRST_WORD_LATEST = 6

OUTPUTS = ["word_out", "word_valid", "overflow", "underflow"]


class GatedClock:
    """A clock on a fixed grid that can skip whole cycles, so it keeps its phase."""

    def __init__(self, signal, period_ps, offset_ps):
        self.signal = signal
        self.period = period_ps
        self.offset = offset_ps
        self.skip = 0
        self.task = None

    async def _run(self):
        self.signal.value = 0
        await Timer(self.offset, unit="ps")
        while True:
            if self.skip:
                self.skip -= 1
                await Timer(self.period, unit="ps")
                continue
            self.signal.value = 1
            await Timer(self.period // 2, unit="ps")
            self.signal.value = 0
            await Timer(self.period - self.period // 2, unit="ps")

    def start(self):
        self.task = cocotb.start_soon(self._run())

    def stop(self):
        self.task.cancel()
        self.signal.value = 0


class Lane:
    """Random bytes on every byte clock, the words read back, and the fill seen on each side."""

    def __init__(self, dut, seed):
        self.dut = dut
        self.rng = random.Random(seed)
        self.sent = []
        self.words = []
        self.read_views = []
        self.write_views = []
        self.tasks = []

    async def _write(self):
        while True:
            await FallingEdge(self.dut.clk_byte)
            value = self.rng.randrange(256)
            self.dut.byte_in.value = value
            self.sent.append(value)
            # fill that the next write checks, outside the blanking after a clear
            if int(self.dut.wrstb.value) and int(self.dut.blank.value) == 0:
                self.write_views.append(int(self.dut.write_fill.value))

    async def _read(self):
        while True:
            await FallingEdge(self.dut.clk_word)
            if int(self.dut.word_valid.value):
                self.words.append(int(self.dut.word_out.value))
            else:
                self.words.append(None)
            if int(self.dut.read.value):
                self.read_views.append(int(self.dut.read_fill.value))

    def start(self):
        self.tasks = [cocotb.start_soon(self._write()), cocotb.start_soon(self._read())]

    def stop(self):
        for task in self.tasks:
            task.cancel()

    def received(self, first=0):
        """Bytes of the valid words from word index first, or None where a word was missing."""
        words = self.words[first:]
        while words and words[0] is None:
            words = words[1:]
        if None in words:
            return None
        return [byte for word in words for byte in (word & 0xFF, word >> 8)]

    def in_order(self, received):
        """True when received is one unbroken run of the bytes sent."""
        head = received[:8]
        for offset in range(len(self.sent) - len(received) + 1):
            if self.sent[offset:offset + 8] == head:
                return self.sent[offset:offset + len(received)] == received
        return False


async def started(dut, phase_ps, seed=1):
    """Reset, clocks with the byte clock phase_ps after the word clock, lane running."""
    dut.rstb.value = 0
    dut.wrstb.value = 0
    dut.clear.value = 0
    dut.byte_in.value = 0
    await Timer(500, unit="ps")
    word_clock = GatedClock(dut.clk_word, WORD_PS, 1000)
    byte_clock = GatedClock(dut.clk_byte, BYTE_PS, 1000 + phase_ps)
    word_clock.start()
    byte_clock.start()
    lane = Lane(dut, seed)
    lane.start()
    for _ in range(3):
        await FallingEdge(dut.clk_word)
    dut.wrstb.value = 1
    dut.rstb.value = 1
    return word_clock, byte_clock, lane


async def stopped(word_clock, byte_clock, lane):
    lane.stop()
    word_clock.stop()
    byte_clock.stop()
    await Timer(20, unit="ns")


async def words(dut, count):
    for _ in range(count):
        await FallingEdge(dut.clk_word)


async def clear(dut):
    await FallingEdge(dut.clk_word)
    dut.clear.value = 1
    await FallingEdge(dut.clk_word)
    dut.clear.value = 0


def assert_no_flags(dut):
    assert int(dut.overflow.value) == 0 and int(dut.underflow.value) == 0


# streaming

@cocotb.test()
async def streams_at_every_phase(dut):
    # 32 steps over a word period; a step and the one 4 ns later are the same
    # relative phase but pair the bytes the other way
    report = []
    for step in range(32):
        phase = step * WORD_PS // 32
        clocks = await started(dut, phase, seed=step)
        lane = clocks[2]
        for _ in range(STREAM_WORDS):
            await FallingEdge(dut.clk_word)
            assert_no_flags(dut)
        received = lane.received()
        assert received is not None, f"phase {phase} ps: a word went missing"
        assert len(received) >= 2000, f"phase {phase} ps: only {len(received)} bytes"
        assert lane.in_order(received), f"phase {phase} ps: bytes out of order or dropped"
        low, high = min(lane.read_views), max(lane.write_views)
        report.append((phase, low, high, len(received)))

        # a clear at this phase raises no flag and the stream starts again in order
        await clear(dut)
        first = len(lane.words)
        for _ in range(150):
            await FallingEdge(dut.clk_word)
            assert_no_flags(dut)
        received = lane.received(first)
        assert received is not None and lane.in_order(received), f"phase {phase} ps after clear"
        await stopped(*clocks)

    for phase, low, high, count in report:
        dut._log.info("phase %5d ps: read side sees at least %d bytes, write side at most %d, %d bytes",
                      phase, low, high, count)
    lowest = min(low for _, low, _, _ in report)
    highest = max(high for _, _, high, _ in report)
    dut._log.info("all phases: read view at least %d (underflow below 2), write view at most %d (overflow at %d)",
                  lowest, highest, DEPTH)
    # about three bytes of margin each way
    assert lowest >= START_LEVEL and highest <= DEPTH - 4


@cocotb.test()
async def one_missed_word_is_absorbed(dut):
    for phase in (0, 1750, 4250, 7000):
        clocks = await started(dut, phase, seed=phase)
        word_clock, _, lane = clocks
        await words(dut, 40)
        word_clock.skip = 1
        await words(dut, 200)
        assert_no_flags(dut)
        received = lane.received()
        assert received is not None and lane.in_order(received), f"phase {phase} ps"
        await stopped(*clocks)


# flags

@cocotb.test()
async def stopped_reader_overflows(dut):
    for phase in (0, 1250, 3500, 6250):
        clocks = await started(dut, phase, seed=phase)
        word_clock, _, lane = clocks
        await words(dut, 40)
        assert_no_flags(dut)
        word_clock.skip = 4
        await words(dut, 6)
        assert int(dut.overflow.value) == 1, f"phase {phase} ps: no overflow"
        assert int(dut.underflow.value) == 0
        await words(dut, 30)
        assert int(dut.overflow.value) == 1, f"phase {phase} ps: overflow not sticky"

        # clear re-arms and the stream runs clean again
        await clear(dut)
        assert_no_flags(dut)
        first = len(lane.words)
        await words(dut, 300)
        assert_no_flags(dut)
        received = lane.received(first)
        assert received is not None and lane.in_order(received), f"phase {phase} ps after clear"
        await stopped(*clocks)


@cocotb.test()
async def stopped_writer_underflows(dut):
    for phase in (0, 2250, 5000, 7750):
        clocks = await started(dut, phase, seed=phase)
        _, byte_clock, lane = clocks
        await words(dut, 40)
        assert_no_flags(dut)
        byte_clock.skip = 8
        await words(dut, 6)
        assert int(dut.underflow.value) == 1, f"phase {phase} ps: no underflow"
        assert int(dut.overflow.value) == 0
        await words(dut, 30)
        assert int(dut.underflow.value) == 1, f"phase {phase} ps: underflow not sticky"

        await clear(dut)
        assert_no_flags(dut)
        first = len(lane.words)
        await words(dut, 300)
        assert_no_flags(dut)
        received = lane.received(first)
        assert received is not None and lane.in_order(received), f"phase {phase} ps after clear"
        await stopped(*clocks)


@cocotb.test()
async def missing_byte_clock_underflows(dut):
    dut.rstb.value = 0
    dut.wrstb.value = 0
    dut.clear.value = 0
    dut.byte_in.value = 0
    dut.clk_byte.value = 0
    word_clock = GatedClock(dut.clk_word, WORD_PS, 1000)
    word_clock.start()
    await words(dut, 3)
    dut.rstb.value = 1
    # three words of flush, then eight of waiting
    for cycle in range(11):
        await FallingEdge(dut.clk_word)
        assert int(dut.underflow.value) == 0, f"underflow after {cycle + 1} words"
    await words(dut, 2)
    assert int(dut.underflow.value) == 1
    assert int(dut.word_valid.value) == 0 and int(dut.overflow.value) == 0
    word_clock.stop()
    await Timer(20, unit="ns")


# clear

@cocotb.test()
async def clear_restarts_at_half_full(dut):
    for phase in (0, 3000, 5500):
        clocks = await started(dut, phase, seed=phase)
        lane = clocks[2]
        await words(dut, 60)
        old_bytes = len(lane.sent)
        await clear(dut)
        cleared = len(lane.words)
        views = len(lane.read_views)
        await words(dut, 200)
        assert_no_flags(dut)

        # the read pointer jumps two words after the clear, then the reader waits
        gap = lane.words[cleared:].index(next(w for w in lane.words[cleared:] if w is not None))
        assert 3 <= gap <= 6, f"phase {phase} ps: {gap} idle words after the clear"
        assert lane.read_views[views] in (START_LEVEL, START_LEVEL + 1)
        received = lane.received(cleared)
        assert received is not None and lane.in_order(received)
        # nothing stored before the clear comes out after it
        start = next(offset for offset in range(len(lane.sent)) if lane.sent[offset:offset + 8] == received[:8])
        assert start >= old_bytes - 8, f"phase {phase} ps: old bytes read after the clear"
        await stopped(*clocks)


@cocotb.test()
async def first_word_after_clear(dut):
    # Word j is the one the word clock takes j edges after the edge that takes the clear
    # (the scan's word count). The latest first word over every phase sets the smallest
    # settle, because the checker needs that word to fill its history.
    firsts = []
    for step in range(32):
        phase = step * WORD_PS // 32
        clocks = await started(dut, phase, seed=100 + step)
        await words(dut, 60)
        dut.clear.value = 1
        first = None
        for index in range(20):
            await FallingEdge(dut.clk_word)
            dut.clear.value = 0
            if int(dut.word_valid.value) and first is None:
                first = index + 1
        assert first is not None, f"phase {phase} ps: no word within 20 after the clear"
        firsts.append(first)
        await stopped(*clocks)

    dut._log.info("first valid word after a clear by phase step: %s", firsts)
    dut._log.info("latest first word %d, so a settle of %d words leaves every window word checked",
                  max(firsts), max(firsts) + 1)
    assert min(firsts) == FIRST_WORD_EARLIEST and max(firsts) == FIRST_WORD_LATEST


@cocotb.test()
async def reset_gives_known_outputs(dut):
    dut.clear.value = 0
    dut.byte_in.value = 0
    dut.clk_word.value = 0
    dut.clk_byte.value = 0
    dut.rstb.value = 0
    dut.wrstb.value = 0
    await Timer(1, unit="ns")
    unknown = [name for name in OUTPUTS if not getattr(dut, name).value.is_resolvable]
    assert not unknown, f"unknown outputs: {unknown}"
    assert int(dut.word_valid.value) == 0 and int(dut.word_out.value) == 0
    assert_no_flags(dut)


def test_rx_fifo_bench():
    from cocotb_tools.check_results import get_results
    from cocotb_tools.runner import get_runner

    root = Path(__file__).resolve().parents[1]
    build_dir = root / "build" / "tb" / "pitar_rx_fifo"
    runner = get_runner("icarus")
    runner.build(
        sources=[root / "rtl" / "pitar_rx_fifo.sv"],
        hdl_toplevel="pitar_rx_fifo",
        build_dir=build_dir,
        always=True,
        timescale=("1ns", "1ps"),
    )
    results = runner.test(
        test_module="test_rx_fifo",
        hdl_toplevel="pitar_rx_fifo",
        build_dir=build_dir,
        test_dir=build_dir,
        results_xml=str(build_dir / "results.xml"),
    )
    tests, failed = get_results(results)
    assert tests > 0 and failed == 0

"""cocotb tests of pitar_rx_slice: one lane's bytes through its FIFO, checker, scan, code register and word alignment."""

from pathlib import Path

import cocotb
import numpy as np
from cocotb.triggers import FallingEdge, Timer

from lanes import CODES, TableLane
from pitar.lane import code_levels
from pitar.prbs import check_errors, prbs7_at

WORD_PS = 8000
BYTE_PS = 4000
SETTLE_WORDS = 8
WINDOW_WORDS = 16
TRACK_WIDTH = 6
STEP_WORDS = SETTLE_WORDS + WINDOW_WORDS
TRACK_CODES = 2 * TRACK_WIDTH + 1

# Word clock edges from the edge that takes a request at the port to the edge that flips
# done_toggle, beyond the scanned codes' words: one for the input register, one for the
# code register that done_toggle waits for, and two for each scan phase's last judgement
# and report. The common block's time-out takes the longest, a retrain that moves one
# pitch and then falls back.
OVERHEAD_FORCED = 2
OVERHEAD_ONE_PHASE = 4
OVERHEAD_TWO_PHASES = 6
OVERHEAD_LONGEST = 8

# smallest settle that leaves every window word fully checked at every phase
SETTLE_LEAST = 7

INPUTS = {
    "byte_in": 0, "scan_start": 0, "scan_retrain": 0, "settle_words": SETTLE_WORDS,
    "window_words": WINDOW_WORDS, "track_width": TRACK_WIDTH, "chain_in": 0, "align_epoch": 0, "word_delay": 0,
}
OUTPUTS = [
    "sel", "fine", "done_toggle", "busy", "bad", "chain_out", "locked", "locked_epoch", "arrival", "delay_echo",
    "word", "word_valid", "marker",
]

# framing sequence of the TX die, sent for 128 words
MARKER = 0xF0C5
FRAME = [MARKER, 0x0000, 0xFFFF, 0x0000]
FRAMING_WORDS = 128
# the slice's own status, read inside it; the register chain's tests read the same fields as tokens
STATUS = ["code", "left", "right", "pitch", "bad", "fallback", "pitch_moved", "forced"]

# register chain tokens
LANE_PAGE, FORCE_PAGE, PITCH_PAGE = 0, 1, 2
TAKEN = 31


def token(page, count, write=0, data=0, valid=1):
    return valid | (write << 1) | (page << 2) | (count << 4) | (data << 9)


def token_fields(value):
    return {"valid": value & 1, "write": (value >> 1) & 1, "page": (value >> 2) & 3,
            "count": (value >> 4) & 31, "data": value >> 9}


class PhasedClock:
    """A clock whose first rising edge comes offset_ps after it starts."""

    def __init__(self, signal, period_ps, offset_ps):
        self.signal = signal
        self.period = period_ps
        self.offset = offset_ps
        self.task = None

    async def _run(self):
        self.signal.value = 0
        await Timer(self.offset, unit="ps")
        while True:
            self.signal.value = 1
            await Timer(self.period // 2, unit="ps")
            self.signal.value = 0
            await Timer(self.period - self.period // 2, unit="ps")

    def start(self):
        self.task = cocotb.start_soon(self._run())

    def stop(self):
        self.task.cancel()
        self.signal.value = 0


class Slice:
    """The slice's byte clock fed by a stand-in lane at the slice's own code, and its word-side controls."""

    def __init__(self, dut, lane, phase_ps=1500):
        self.dut = dut
        self.lane = lane
        self.phase = phase_ps
        self.bit = 0
        self.clocks = []
        self.feeder = None
        self.toggles = 0
        self.words = 0

    async def _feed(self):
        weights = 1 << np.arange(8)
        while True:
            await FallingEdge(self.dut.clk_byte)
            bits = np.asarray(self.lane.receive(int(self.dut.code.value), 8, self.bit))
            self.dut.byte_in.value = int(bits @ weights)
            self.bit += 8

    async def start(self, force_enable=0, force_code=0, **settings):
        dut = self.dut
        for name, value in (INPUTS | settings).items():
            getattr(dut, name).value = value
        dut.rstb.value = 0
        await Timer(1, unit="ns")
        self.clocks = [PhasedClock(dut.clk_word, WORD_PS, 1000),
                       PhasedClock(dut.clk_byte, BYTE_PS, 1000 + self.phase)]
        for clock in self.clocks:
            clock.start()
        self.feeder = cocotb.start_soon(self._feed())
        for _ in range(3):
            await FallingEdge(dut.clk_word)
        dut.rstb.value = 1
        await self.idle(8)
        if force_enable or force_code:
            await self.force(force_enable, force_code)

    async def chain(self, value):
        """One token through the slice's register chain; returns the token that leaves it."""
        dut = self.dut
        dut.chain_in.value = value
        await self.cycle()
        dut.chain_in.value = 0
        for _ in range(4):
            await self.cycle()
            out = int(dut.chain_out.value)
            if out & 1:
                return token_fields(out)
        raise RuntimeError(f"token {value:#x} did not leave the slice")

    async def force(self, enable, code):
        """A FORCE_CODE write for this slice."""
        out = await self.chain(token(FORCE_PAGE, 0, write=1, data=(enable << 7) | code))
        assert out["write"] and out["count"] == TAKEN

    async def stop(self):
        self.feeder.cancel()
        for clock in self.clocks:
            clock.stop()
        await Timer(20, unit="ns")

    async def cycle(self):
        """One word clock; counts done_toggle flips and checks the code register's decode."""
        dut = self.dut
        before = int(dut.done_toggle.value)
        await FallingEdge(dut.clk_word)
        self.words += 1
        if int(dut.done_toggle.value) != before:
            self.toggles += 1
        code = int(dut.code.value)
        thermometer = (1 << (code % 8)) - 1
        assert (int(dut.sel.value), int(dut.fine.value)) == (code // 8, thermometer), \
            f"code {code} decoded to sel {int(dut.sel.value)} fine {int(dut.fine.value):07b}"

    async def idle(self, count):
        for _ in range(count):
            await self.cycle()

    async def request(self, name, limit=3 * CODES * STEP_WORDS, during=None):
        """Pulse scan_start or scan_retrain for one word and wait for done_toggle to flip.

        Returns the status and the word clock edges from the one that takes the
        request to the one that flips done_toggle. during(words) runs every word.
        """
        dut = self.dut
        toggles = self.toggles
        getattr(dut, name).value = 1
        await self.cycle()
        getattr(dut, name).value = 0
        edges = 0
        busy_seen = False
        while self.toggles == toggles:
            if edges > limit:
                raise RuntimeError(f"{name}: done_toggle did not flip within {limit} words")
            if during:
                await during(edges)
            await self.cycle()
            edges += 1
            busy_seen |= bool(dut.busy.value)
        status = {name: int(getattr(dut, name).value) for name in STATUS}
        status["edges"] = edges
        status["busy_seen"] = busy_seen

        # exactly one flip, and busy low once it has flipped
        assert not dut.busy.value, f"{name}: busy after done_toggle flipped"
        await self.idle(4 * STEP_WORDS)
        assert self.toggles == toggles + 1, f"{name}: done_toggle flipped {self.toggles - toggles} times"
        return status


class FramedLane:
    """Clean PRBS7 at every code until bit frame_bit, then the framing sequence, then data
    words that carry their index."""

    def __init__(self, frame_bit):
        self.frame_bit = frame_bit

    def receive(self, code, n_bits, start_bit):
        index = np.arange(start_bit, start_bit + n_bits)
        offset = index - self.frame_bit
        word_index = offset // 16
        words = np.where(word_index < FRAMING_WORDS, np.array(FRAME)[word_index % 4],
                         0x8000 | ((word_index - FRAMING_WORDS) & 0x7FFF))
        framed = (words >> (offset % 16)) & 1
        return np.where(offset >= 0, framed, prbs7_at(index)).astype(np.uint8)


def expect(status, code, left, right, **flags):
    found = {name: status[name] for name in ("code", "left", "right")}
    assert found == {"code": code, "left": left, "right": right}, f"got {found}"
    for name, value in flags.items():
        assert status[name] == value, f"{name} is {status[name]}, not {value}"


def assert_known(dut):
    unknown = [name for name in OUTPUTS if not getattr(dut, name).value.is_resolvable]
    assert not unknown, f"unknown outputs: {unknown}"


# code register and decoder

@cocotb.test()
async def every_code_decodes_as_the_lane_script(dut):
    lane = Slice(dut, TableLane(runs=[(40, 70)]))
    await lane.start()
    for code in range(CODES):
        await lane.force(1, code)
        status = await lane.request("scan_start" if code % 2 else "scan_retrain")
        assert status["edges"] == OVERHEAD_FORCED and not status["busy_seen"]
        levels = {f"sel{bit}": (int(dut.sel.value) >> bit) & 1 for bit in range(4)}
        levels |= {f"fine{bit}": (int(dut.fine.value) >> bit) & 1 for bit in range(7)}
        assert status["code"] == code
        assert levels == code_levels(code), f"code {code}: {levels}"
    await lane.stop()


# scans through the FIFO

@cocotb.test()
async def full_scan_trains_and_streams(dut):
    lane = Slice(dut, TableLane(runs=[(10, 35), (60, 86), (110, 126)]))
    await lane.start()
    status = await lane.request("scan_start")
    expect(status, 73, 60, 86, pitch=50, bad=0, fallback=0, pitch_moved=0, forced=0)
    assert status["edges"] == CODES * STEP_WORDS + OVERHEAD_ONE_PHASE

    # the trained lane's words are the clean stream
    bits = []
    while len(bits) < 64 * 16:
        await lane.cycle()
        if dut.word_valid.value:
            word = int(dut.word.value)
            bits += [(word >> bit) & 1 for bit in range(16)]
    assert check_errors(np.array(bits, dtype=np.uint8)) == 0
    await lane.stop()


@cocotb.test()
async def retrain_tracks_the_kept_edges(dut):
    lane = Slice(dut, TableLane(runs=[(40, 70)]))
    await lane.start()
    expect(await lane.request("scan_start"), 55, 40, 70, bad=0)
    lane.lane = TableLane(runs=[(43, 72)])
    status = await lane.request("scan_retrain")
    expect(status, 57, 43, 72, fallback=0, pitch_moved=0)
    assert status["edges"] == 2 * TRACK_CODES * STEP_WORDS + OVERHEAD_ONE_PHASE
    await lane.stop()


@cocotb.test()
async def retrain_moves_one_pitch_and_falls_back(dut):
    lane = Slice(dut, TableLane(runs=[(3, 30), (53, 79), (103, 127)]))
    await lane.start()
    expect(await lane.request("scan_start"), 16, 3, 30, pitch=50)

    # left window 0 to 9 loses its edge; one pitch up finds the eye
    lane.lane = TableLane(runs=[(0, 26), (49, 75), (99, 125)])
    status = await lane.request("scan_retrain")
    expect(status, 62, 49, 75, pitch=50, fallback=0, pitch_moved=1)
    assert status["edges"] == (10 + 3 * TRACK_CODES) * STEP_WORDS + OVERHEAD_TWO_PHASES

    # again at code 0 after a full scan, with no eye one pitch over: the longest scan
    lane.lane = TableLane(runs=[(3, 30), (53, 79), (103, 127)])
    expect(await lane.request("scan_start"), 16, 3, 30, pitch=50)
    lane.lane = TableLane(runs=[(0, 26), (90, 110)])
    status = await lane.request("scan_retrain")
    expect(status, 100, 90, 110, pitch=0, fallback=1, pitch_moved=0, bad=0)
    assert status["edges"] == (10 + 3 * TRACK_CODES + CODES) * STEP_WORDS + OVERHEAD_LONGEST
    await lane.stop()


@cocotb.test()
async def longest_scan_at_full_windows(dut):
    # both pairs of windows unclipped: (128 + 4 x (2 x track + 1)) x (settle + window) plus the overhead
    lane = Slice(dut, TableLane(runs=[(46, 70), (96, 121)]))
    await lane.start()
    expect(await lane.request("scan_start"), 108, 96, 121, pitch=50)
    lane.lane = TableLane(runs=[(20, 40)])
    status = await lane.request("scan_retrain", limit=4 * CODES * STEP_WORDS)
    expect(status, 30, 20, 40, fallback=1, pitch_moved=0)
    assert status["edges"] == (CODES + 4 * TRACK_CODES) * STEP_WORDS + OVERHEAD_LONGEST
    await lane.stop()


@cocotb.test()
async def request_while_busy_is_ignored(dut):
    lane = Slice(dut, TableLane(runs=[(40, 70)]))
    await lane.start()

    async def interrupt(words):
        dut.scan_start.value = int(words in (100, 2000))
        dut.scan_retrain.value = int(words == 1000)
        dut.chain_in.value = token(FORCE_PAGE, 0, write=1, data=(1 << 7) | 99) if words == 999 else 0

    status = await lane.request("scan_start", during=interrupt)
    expect(status, 55, 40, 70, bad=0, forced=0)
    assert status["edges"] == CODES * STEP_WORDS + OVERHEAD_ONE_PHASE
    await lane.stop()


@cocotb.test()
async def too_few_valid_words_fail(dut):
    # the FIFO's first word after a clear comes at word 5 or 6, so a window of words 2 to 5
    # holds at most one word and none that is fully checked
    lane = Slice(dut, TableLane(runs=[(1, 126)]))
    await lane.start(settle_words=2, window_words=4)
    status = await lane.request("scan_start")
    assert status["bad"] == 1 and (status["code"], status["left"], status["right"]) == (0, 0, 0)
    await lane.stop()


@cocotb.test()
async def smallest_settle_checks_every_window_word(dut):
    # A clean lane passes every inner code at the smallest settle at all 16 relative
    # phases. One word less fails every code at the two phases where the FIFO's first
    # word comes latest, which then falls in the window and fills the checker's history.
    bad_phases = []
    for settle in (SETTLE_LEAST, SETTLE_LEAST - 1):
        for step in range(16):
            phase = step * WORD_PS // 16
            lane = Slice(dut, TableLane(runs=[(1, 126)]), phase_ps=phase)
            await lane.start(settle_words=settle, window_words=2)
            status = await lane.request("scan_start")
            await lane.stop()
            if settle == SETTLE_LEAST:
                assert status["bad"] == 0 and (status["left"], status["right"]) == (1, 126), \
                    f"settle {settle}, phase {phase} ps: {status}"
            elif status["bad"]:
                bad_phases.append(phase)
    dut._log.info("settle %d fails every code at phases %s ps", SETTLE_LEAST - 1, bad_phases)
    assert bad_phases == [0, WORD_PS // 2], f"a settle of {SETTLE_LEAST - 1} fails every code at {bad_phases} ps"


# forced code

@cocotb.test()
async def forced_code_applies_without_scanning(dut):
    lane = Slice(dut, TableLane(runs=[(10, 35), (60, 86), (110, 126)]))
    await lane.start()
    expect(await lane.request("scan_start"), 73, 60, 86, pitch=50)

    await lane.force(1, 21)
    status = await lane.request("scan_retrain")
    expect(status, 21, 60, 86, pitch=50, bad=0, forced=1, fallback=0, pitch_moved=0)
    assert status["edges"] == OVERHEAD_FORCED and not status["busy_seen"]

    # a forced code on a bad lane clears bad
    lane.lane = TableLane()
    await lane.force(0, 21)
    assert (await lane.request("scan_start"))["bad"] == 1
    await lane.force(1, 100)
    status = await lane.request("scan_start")
    expect(status, 100, 0, 0, bad=0, forced=1)

    # the next scan without force clears forced
    lane.lane = TableLane(runs=[(40, 70)])
    await lane.force(0, 100)
    status = await lane.request("scan_retrain")
    expect(status, 55, 40, 70, bad=0, forced=0, fallback=0)
    await lane.stop()


@cocotb.test()
async def forced_code_keeps_the_edges_for_a_retrain(dut):
    lane = Slice(dut, TableLane(runs=[(40, 70)]))
    await lane.start()
    expect(await lane.request("scan_start"), 55, 40, 70)
    await lane.force(1, 5)
    expect(await lane.request("scan_start"), 5, 40, 70, forced=1)
    await lane.force(0, 5)
    lane.lane = TableLane(runs=[(42, 71)])
    status = await lane.request("scan_retrain")
    expect(status, 56, 42, 71, forced=0, fallback=0)
    assert status["edges"] == 2 * TRACK_CODES * STEP_WORDS + OVERHEAD_ONE_PHASE
    await lane.stop()


# register chain

@cocotb.test()
async def register_chain_answers_at_count_zero(dut):
    lane = Slice(dut, TableLane(runs=[(3, 30), (53, 79), (103, 127)]))
    await lane.start()
    expect(await lane.request("scan_start"), 16, 3, 30, pitch=50)
    lane.lane = TableLane(runs=[(0, 26), (49, 75), (99, 125)])
    expect(await lane.request("scan_retrain"), 62, 49, 75, pitch_moved=1)

    out = await lane.chain(token(LANE_PAGE, 0))
    assert out["count"] == TAKEN and not out["write"] and out["page"] == LANE_PAGE
    assert out["data"] == 62 | (49 << 7) | (75 << 14), f"lane page {out['data']:#x}"
    out = await lane.chain(token(PITCH_PAGE, 0))
    assert out["data"] == 50 | (1 << 7), f"pitch page {out['data']:#x}"
    assert (await lane.chain(token(FORCE_PAGE, 0)))["data"] == 0

    # a token for a later lane, or one already taken, passes with its data
    out = await lane.chain(token(LANE_PAGE, 5, data=0x2AAAAA))
    assert (out["count"], out["data"]) == (4, 0x2AAAAA)
    out = await lane.chain(token(PITCH_PAGE, TAKEN, data=0x15555))
    assert (out["count"], out["data"]) == (TAKEN, 0x15555)
    out = await lane.chain(token(FORCE_PAGE, 3, write=1, data=(1 << 7) | 44))
    assert out["count"] == 2
    assert (await lane.chain(token(FORCE_PAGE, 0)))["data"] == 0

    # a write at count 0 is held and read back, and the code in use changes only at a request
    await lane.force(1, 44)
    assert (await lane.chain(token(FORCE_PAGE, 0)))["data"] == (1 << 7) | 44
    assert int(dut.code.value) == 62
    expect(await lane.request("scan_retrain"), 44, 49, 75, forced=1)
    out = await lane.chain(token(PITCH_PAGE, 0))
    assert out["data"] == 50 | (1 << 8), f"pitch page {out['data']:#x}"
    await lane.stop()


# word alignment

ALIGN_STATUS = ["locked", "locked_epoch", "arrival", "delay_echo", "word", "word_valid", "marker"]


async def align(lane, epoch, frame_words, shift_bits, words=48):
    """Send the framing frame_words words after the epoch changes, shift_bits late, and
    record the alignment outputs for a number of words."""
    dut = lane.dut
    lane.lane = FramedLane(lane.bit + 16 * frame_words + shift_bits)
    dut.align_epoch.value = epoch
    record = []
    for _ in range(words):
        await lane.cycle()
        record.append({name: int(getattr(dut, name).value) for name in ALIGN_STATUS})
    return record


def marker_phases(record):
    """Cycles modulo 4 at which the aligned words show the marker."""
    return {cycle % 4 for cycle, out in enumerate(record) if out["word_valid"] and out["word"] == MARKER}


def follows_framing(record):
    """The valid aligned words after the first marker run through the framing sequence."""
    words = [out["word"] for out in record if out["word_valid"]]
    first = words.index(MARKER)
    return all(word == FRAME[index % 4] for index, word in enumerate(words[first:]))


@cocotb.test()
async def aligns_on_the_framing_and_delays_by_whole_words(dut):
    arrivals = {}
    for frame_words, shift_bits in ((24, 5), (27, 5), (24, 0), (24, 15)):
        lane = Slice(dut, TableLane(runs=[(40, 70)]))
        await lane.start(force_enable=1, force_code=55)
        await lane.request("scan_start")
        record = await align(lane, 1, frame_words, shift_bits)
        assert record[-1]["locked"] == 1 and record[-1]["locked_epoch"] == 1, f"not locked: {record[-1]}"
        assert not record[0]["locked"]
        assert follows_framing(record), f"shift {shift_bits}: words {[hex(out['word']) for out in record]}"
        flags = [cycle for cycle, out in enumerate(record) if out["marker"]]
        assert flags and flags == [cycle for cycle, out in enumerate(record) if out["word"] == MARKER]
        arrivals[frame_words, shift_bits] = record[-1]["arrival"]

        # a delay of two words moves the markers by two words, and its echo comes with the words
        phases = marker_phases(record)
        dut.word_delay.value = 2
        delayed = []
        for _ in range(12):
            await lane.cycle()
            delayed.append({name: int(getattr(dut, name).value) for name in ALIGN_STATUS})
        settled = [out for out in delayed if out["delay_echo"] == 2]
        assert len(settled) >= 8 and delayed[-1]["delay_echo"] == 2
        assert len(phases) == 1, f"markers at phases {phases}"
        start = delayed.index(settled[0])
        moved = {(len(record) + start + cycle) % 4 for cycle, out in enumerate(delayed[start:])
                 if out["word_valid"] and out["word"] == MARKER}
        assert moved == {(phase + 2) % 4 for phase in phases}, f"markers at {moved}, before at {phases}"

        # the next epoch drops the lock and takes the framing again
        dut.word_delay.value = 0
        again = await align(lane, 0, frame_words, shift_bits)
        assert again[-1]["locked"] == 1 and again[-1]["locked_epoch"] == 0
        assert any(not out["locked"] for out in again[:4])
        assert again[-1]["arrival"] == arrivals[frame_words, shift_bits]
        await lane.stop()

    dut._log.info("arrivals %s", arrivals)
    # the arrival counts whole words from the epoch's change
    assert arrivals[27, 5] == arrivals[24, 5] + 3
    assert arrivals[24, 0] in (arrivals[24, 5], arrivals[24, 5] - 1)


@cocotb.test()
async def no_framing_no_lock(dut):
    lane = Slice(dut, TableLane(runs=[(40, 70)]))
    await lane.start(force_enable=1, force_code=55)
    await lane.request("scan_start")
    dut.align_epoch.value = 1
    for _ in range(600):
        await lane.cycle()
        assert not dut.locked.value
    await lane.stop()


# reset

@cocotb.test()
async def reset_gives_known_outputs(dut):
    for name, value in INPUTS.items():
        getattr(dut, name).value = value
    dut.clk_word.value = 0
    dut.clk_byte.value = 0
    dut.rstb.value = 0
    await Timer(1, unit="ns")
    assert_known(dut)

    # released, then asserted again in the middle of a scan with both clocks stopped
    lane = Slice(dut, TableLane(runs=[(40, 70)]))
    await lane.start()
    for _ in range(16):
        await lane.cycle()
        assert_known(dut)
    dut.scan_start.value = 1
    await lane.cycle()
    dut.scan_start.value = 0
    for _ in range(200):
        await lane.cycle()
        assert_known(dut)
    assert dut.busy.value
    await lane.stop()
    dut.rstb.value = 0
    await Timer(1, unit="ns")
    assert_known(dut)
    values = {name: int(getattr(dut, name).value) for name in OUTPUTS}
    assert all(value == 0 for value in values.values()), f"outputs after reset: {values}"


def test_rx_slice_bench():
    from cocotb_tools.check_results import get_results
    from cocotb_tools.runner import get_runner

    root = Path(__file__).resolve().parents[1]
    sources = [root / "rtl" / name for name in (
        "pitar_reset_sync.sv", "pitar_lane_regs.sv", "pitar_rx_fifo.sv", "pitar_prbs7_check.sv", "pitar_phase_scan.sv", "pitar_word_lane.sv",
        "pitar_rx_slice.sv")]
    missing = [str(source) for source in sources if not source.is_file()]
    assert not missing, f"missing sources: {missing}"
    build_dir = root / "build" / "tb" / "pitar_rx_slice"
    runner = get_runner("icarus")
    runner.build(
        sources=sources,
        hdl_toplevel="pitar_rx_slice",
        build_dir=build_dir,
        always=True,
        timescale=("1ns", "1ps"),
    )
    results = runner.test(
        test_module="test_rx_slice",
        hdl_toplevel="pitar_rx_slice",
        build_dir=build_dir,
        test_dir=build_dir,
        results_xml=str(build_dir / "results.xml"),
    )
    tests, failed = get_results(results)
    assert tests > 0 and failed == 0

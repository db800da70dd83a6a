"""cocotb tests of pitar_wake_rx and pitar_wake_tx on wake_top, with scans and aligner stood in by Python."""

from collections import deque

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer
from cocotb.utils import get_sim_time

LANES = 18
WORD_NS = 8
SCAN_EXTRA_WORDS = 3
ALIGN_GIVE_UP_WORDS = 384
ALIGN_FRAMING_WORDS = 6

# scan registers at reset, and the legal extremes
DEFAULT_REGISTERS = (8, 16, 6)
SMALLEST_REGISTERS = (8, 1, 1)
LARGEST_REGISTERS = (255, 255, 15)

# the slice's overhead and the round trip through the port registers, in words
SCAN_OVERHEAD_WORDS = 16 + 4
TX_MASK_TIMEOUT_WORDS = 2 * ((128 + 4 * (2 * 15 + 1)) * (255 + 255) + 64) + 2048

# states and causes of the sequencers
RX_OFF, RX_DETECT, RX_ENABLE, RX_SETTLE, RX_SCAN, RX_MASK, RX_ALIGN, RX_DATA, RX_IDLE, RX_ERROR = range(10)
TX_OFF, TX_CLOCK, TX_PRBS, TX_APPLY, TX_FRAMING, TX_DATA, TX_IDLE, TX_ERROR = range(8)
CAUSE_CLOCK_TIMEOUT, CAUSE_SCAN_TIMEOUT, CAUSE_LANES, CAUSE_ALIGN_TIMEOUT = 1, 2, 3, 4
CAUSE_MASK_TIMEOUT, CAUSE_PEER, CAUSE_CLOCK_LOST = 5, 6, 7

# budgets of the architecture, in us
COLD_WAKE_LIMIT_US = 60
QUICK_RETRAIN_LIMIT_US = 10


def now_us():
    return get_sim_time("ns") / 1000


def now_words():
    return get_sim_time("ns") // WORD_NS


def scan_timeout_words(settle, window, track):
    """The longest legal scan: a retrain that tracks, moves one pitch, tracks again and falls back."""
    return (128 + 4 * (2 * track + 1)) * (settle + window) + SCAN_OVERHEAD_WORDS


def full_scan_words(settle, window, track):
    return 128 * (settle + window) + SCAN_EXTRA_WORDS


def track_scan_words(settle, window, track):
    return 2 * (2 * track + 1) * (settle + window) + SCAN_EXTRA_WORDS


FULL_SCAN_WORDS = full_scan_words(*DEFAULT_REGISTERS)
TRACK_SCAN_WORDS = track_scan_words(*DEFAULT_REGISTERS)


class Dies:
    """Clocks, the forwarded clock's /8, stand-in lane slices and aligner around wake_top.

    A stand-in slice sees a start start_delay words after the sequencer sent it, and its
    busy, done toggle and bad reach the sequencer report_delay words after they change,
    as through the block's port registers. A busy slice ignores a start. A forced lane
    toggles at once and never raises busy. Lanes in fallback track and then scan in
    full, and lanes in moved track twice (one pitch over) before the full scan. A
    toggle may reach the sequencer toggle_lag words after busy fell, as it does where
    the slice registers its toggle with the code.
    """

    def __init__(self, dut, bad=(), fallback=(), moved=(), forced=(), slow=None, rx_phase_ns=2.7,
                 div8_half_ps=4000, registers=DEFAULT_REGISTERS, start_delay=2, report_delay=2,
                 toggle_lag=0):
        self.dut = dut
        self.bad = set(bad)
        self.fallback = set(fallback)
        self.moved = set(moved)
        self.forced = set(forced)
        self.slow = dict(slow or {})
        self.div8_half_ps = div8_half_ps
        self.rx_phase_ns = rx_phase_ns
        self.registers = registers
        self.clock_works = True
        self.scans_finish = True
        self.align_works = True
        self.started = {}
        self.retrained = {}
        self.ignored = {}
        self.forced_applied = {}
        self.scan_begun = []
        self.scan_ended = {}
        self.scan_ends = []
        self.events = []
        self.patterns = []
        self.scan_left = [0] * LANES
        self.scan_bad = 0
        self.toggles = 0
        self.pulses = deque([(0, 0)] * start_delay)
        self.reports = deque([(0, 0)] * report_delay)
        self.toggle_reports = deque([0] * (report_delay + toggle_lag))

    async def start(self):
        dut = self.dut
        dut.rstb.value = 0
        dut.link_enable_tx.value = 0
        dut.link_enable_rx.value = 0
        dut.div8.value = 0
        dut.scan_busy.value = 0
        dut.done_toggle.value = 0
        dut.lane_bad.value = 0
        dut.force_mask_enable.value = 0
        dut.force_mask.value = 0
        dut.align_done.value = 0
        dut.align_error.value = 0
        self.set_registers(*self.registers)
        Clock(dut.clk_tx, WORD_NS, unit="ns").start()
        await Timer(self.rx_phase_ns, unit="ns")
        Clock(dut.clk_rx, WORD_NS, unit="ns").start()
        for _ in range(3):
            await FallingEdge(dut.clk_rx)
        dut.rstb.value = 1
        cocotb.start_soon(self.forwarded_clock())
        cocotb.start_soon(self.rx_side())
        cocotb.start_soon(self.tx_side())

    def set_registers(self, settle, window, track):
        self.registers = (settle, window, track)
        self.dut.settle_words.value = settle
        self.dut.window_words.value = window
        self.dut.track_width.value = track

    async def forwarded_clock(self):
        # div8 runs only while the TX drives the clock and rx_div is out of reset
        dut = self.dut
        await Timer(1300, unit="ps")
        level = 0
        while True:
            await Timer(self.div8_half_ps, unit="ps")
            if self.clock_works and dut.clock_enable_tx.value and dut.detect_rstb.value:
                level ^= 1
                dut.div8.value = level

    def scan_words(self, lane, retrain):
        words = track_scan_words(*self.registers) if retrain else full_scan_words(*self.registers)
        if retrain and lane in self.moved:
            words += track_scan_words(*self.registers)
        if retrain and lane in self.fallback | self.moved:
            words += full_scan_words(*self.registers)
        return words + self.slow.get(lane, 0)

    def end_scan(self, lane):
        self.toggles ^= 1 << lane
        self.scan_ended[lane] = now_words()
        self.scan_ends.append(now_words())
        self.scan_bad = (self.scan_bad & ~(1 << lane)) | ((lane in self.bad and lane not in self.forced) << lane)

    async def rx_side(self):
        dut = self.dut
        align_words = None
        framing_seen = 0
        pending_start = False
        last = {}
        while True:
            await RisingEdge(dut.clk_rx)
            await ReadOnly()
            self.pulses.append((int(dut.scan_start.value), int(dut.scan_retrain.value)))
            align_start = bool(dut.align_start.value)
            pattern = int(dut.pattern.value)
            watched = {name: int(getattr(dut, name).value) for name in (
                "state_rx", "state_tx", "clock_enable_rx", "lane_rstb", "link_up_rx", "link_up_tx")}
            for name, value in watched.items():
                if last.get(name) != value:
                    self.events.append((now_us(), name, value))
            last = watched
            await FallingEdge(dut.clk_rx)

            # stand-in slices
            start, retrain = self.pulses.popleft()
            if start | retrain:
                self.scan_begun.append(now_words())
            for lane in range(LANES):
                pulse = ((start | retrain) >> lane) & 1
                if self.scan_left[lane] and pulse:
                    self.ignored[lane] = self.ignored.get(lane, 0) + 1
                elif pulse and lane in self.forced:
                    self.forced_applied[lane] = self.forced_applied.get(lane, 0) + 1
                    self.end_scan(lane)
                elif (start >> lane) & 1:
                    self.started[lane] = self.started.get(lane, 0) + 1
                    self.scan_left[lane] = self.scan_words(lane, retrain=False)
                elif (retrain >> lane) & 1:
                    self.retrained[lane] = self.retrained.get(lane, 0) + 1
                    self.scan_left[lane] = self.scan_words(lane, retrain=True)
                elif self.scan_left[lane] and self.scans_finish:
                    self.scan_left[lane] -= 1
                    if not self.scan_left[lane]:
                        self.end_scan(lane)
            busy = sum(1 << lane for lane in range(LANES) if self.scan_left[lane])
            self.reports.append((busy, self.scan_bad))
            self.toggle_reports.append(self.toggles)
            busy, bad = self.reports.popleft()
            toggles = self.toggle_reports.popleft()
            dut.scan_busy.value = busy
            dut.done_toggle.value = toggles
            dut.lane_bad.value = bad

            # stand-in aligner: done and error are levels that hold until it takes the next start
            taken, pending_start = pending_start, align_start
            if taken:
                align_words = 0
                framing_seen = 0
                dut.align_done.value = 0
                dut.align_error.value = 0
            elif align_words is not None:
                align_words += 1
                if pattern == 2:
                    framing_seen += 1
                if self.align_works and framing_seen >= ALIGN_FRAMING_WORDS:
                    dut.align_done.value = 1
                    align_words = None
                elif align_words >= ALIGN_GIVE_UP_WORDS:
                    dut.align_error.value = 1
                    align_words = None

    async def tx_side(self):
        dut = self.dut
        while True:
            await RisingEdge(dut.clk_tx)
            await ReadOnly()
            pattern = int(dut.pattern.value)
            if not self.patterns or self.patterns[-1] != pattern:
                self.patterns.append(pattern)

    async def enable(self, tx=True, rx=True):
        await FallingEdge(self.dut.clk_rx)
        self.dut.link_enable_tx.value = int(tx)
        self.dut.link_enable_rx.value = int(rx)
        return now_us()

    async def wait_for(self, condition, limit_us, what):
        end = now_us() + limit_us
        while now_us() < end:
            await FallingEdge(self.dut.clk_rx)
            if condition():
                return now_us()
        raise AssertionError(f"{what} not reached within {limit_us} us")

    def first(self, name, value):
        return next(time for time, event, level in self.events if event == name and level == value)

    def last(self, name, value):
        return [time for time, event, level in self.events if event == name and level == value][-1]

    def states(self, name):
        return [level for _, event, level in self.events if event == name]


def linked(dut):
    return bool(dut.link_up_rx.value) and bool(dut.link_up_tx.value)


def state(dut, side):
    return int(getattr(dut, f"state_{side}").value)


def cause(dut, side):
    return int(getattr(dut, f"cause_{side}").value)


async def cold_wake(dies):
    start = await dies.enable()
    up = await dies.wait_for(lambda: linked(dies.dut), 80, "link up")
    return up - start


# cold wake

@cocotb.test()
async def cold_wake_of_good_lanes(dut):
    dies = Dies(dut)
    await dies.start()
    elapsed = await cold_wake(dies)
    dut._log.info(f"cold wake {elapsed:.2f} us")
    assert 28 < elapsed < 34, f"cold wake took {elapsed:.2f} us"
    assert elapsed < COLD_WAKE_LIMIT_US

    assert dies.states("state_rx") == [RX_OFF, RX_DETECT, RX_ENABLE, RX_SETTLE, RX_SCAN, RX_MASK, RX_ALIGN, RX_DATA]
    assert dies.states("state_tx") == [TX_OFF, TX_CLOCK, TX_PRBS, TX_APPLY, TX_FRAMING, TX_DATA]
    assert dies.patterns == [0, 1, 2, 4]
    assert dies.first("link_up_rx", 1) > dies.first("state_tx", TX_FRAMING)

    # en after a steady count of at least four windows, then the dividers 16 words later
    enabled = dies.first("clock_enable_rx", 1)
    released = dies.first("lane_rstb", 1)
    detect = dies.first("state_rx", RX_DETECT)
    assert 4 * 32 * WORD_NS / 1000 <= enabled - detect <= 6 * 32 * WORD_NS / 1000
    assert abs((released - enabled) * 1000 - 17 * WORD_NS) <= WORD_NS
    assert 30 <= int(dut.clock_count.value) <= 34 and int(dut.clock_count.value) in (31, 32, 33)

    # every lane scanned once, a full scan
    assert dies.started == {lane: 1 for lane in range(LANES)} and dies.retrained == {}
    assert int(dut.mask_rx.value) == 0 and int(dut.mask_tx.value) == 0
    assert int(dut.retraining.value) == 0
    assert cause(dut, "rx") == 0 and cause(dut, "tx") == 0
    assert not dut.frame_error_tx.value and not dut.frame_error_rx.value


@cocotb.test()
async def cold_wake_at_other_clock_phases(dut):
    dies = Dies(dut, bad=[5], rx_phase_ns=6.9, div8_half_ps=4000)
    await dies.start()
    elapsed = await cold_wake(dies)
    assert elapsed < COLD_WAKE_LIMIT_US
    assert int(dut.mask_rx.value) == 1 << 5 and int(dut.mask_tx.value) == 1 << 5


@cocotb.test()
async def two_bad_lanes_go_to_the_spares(dut):
    dies = Dies(dut, bad=[0, 17])
    await dies.start()
    await cold_wake(dies)
    assert int(dut.mask_rx.value) == (1 << 0) | (1 << 17)
    assert int(dut.mask_tx.value) == (1 << 0) | (1 << 17)


@cocotb.test()
async def three_bad_lanes_end_in_error(dut):
    dies = Dies(dut, bad=[2, 9, 16])
    await dies.start()
    await dies.enable()
    await dies.wait_for(lambda: state(dut, "rx") == RX_ERROR and state(dut, "tx") == TX_ERROR, 60, "error")
    assert cause(dut, "rx") == CAUSE_LANES and cause(dut, "tx") == CAUSE_LANES
    assert int(dut.mask_tx.value) == (1 << 2) | (1 << 9) | (1 << 16)
    assert not dut.clock_enable_rx.value and not dut.lane_rstb.value and not dut.clock_enable_tx.value
    assert not linked(dut)

    # the error holds until the enable drops, and its cause stays readable in off
    for _ in range(200):
        await FallingEdge(dut.clk_rx)
    assert state(dut, "rx") == RX_ERROR
    await dies.enable(False, False)
    for _ in range(4):
        await FallingEdge(dut.clk_rx)
    assert state(dut, "rx") == RX_OFF and state(dut, "tx") == TX_OFF
    assert cause(dut, "rx") == CAUSE_LANES


@cocotb.test()
async def forced_mask_replaces_the_scan(dut):
    dies = Dies(dut, bad=[4])
    await dies.start()
    dut.force_mask_enable.value = 1
    dut.force_mask.value = (1 << 7) | (1 << 11)
    await cold_wake(dies)
    assert int(dut.mask_rx.value) == (1 << 7) | (1 << 11)
    assert int(dut.mask_tx.value) == (1 << 7) | (1 << 11)


# scan handshake across the port registers

def words_at(time_us):
    return round(time_us * 1000 / WORD_NS)


@cocotb.test()
async def scans_end_on_every_done_toggle_not_on_busy(dut):
    # Busy reaches the sequencer five words after the start and lane 9 ends 700 words
    # after the others, so a wait on busy alone would take the mask while lane 9 scans.
    dies = Dies(dut, bad=[9], slow={9: 700}, start_delay=3, report_delay=2)
    await dies.start()
    await cold_wake(dies)
    scan = words_at(dies.first("state_rx", RX_SCAN))
    mask = words_at(dies.first("state_rx", RX_MASK))
    assert mask >= dies.scan_ended[9] + 2, f"mask at word {mask}, lane 9 ended at {dies.scan_ended[9]}"
    assert mask - scan >= FULL_SCAN_WORDS + 700
    assert int(dut.mask_rx.value) == 1 << 9 and int(dut.mask_tx.value) == 1 << 9
    assert dies.started == {lane: 1 for lane in range(LANES)} and dies.ignored == {}
    assert int(dut.lane_finished.value) == (1 << LANES) - 1


@cocotb.test()
async def forced_lanes_toggle_without_busy(dut):
    # a forced lane applies its code and toggles at once; the wait still covers the others
    dies = Dies(dut, bad=[3], forced=[3, 12])
    await dies.start()
    await cold_wake(dies)
    scan = words_at(dies.first("state_rx", RX_SCAN))
    mask = words_at(dies.first("state_rx", RX_MASK))
    assert mask - scan >= FULL_SCAN_WORDS
    assert dies.forced_applied == {3: 1, 12: 1}
    assert dies.started == {lane: 1 for lane in range(LANES) if lane not in (3, 12)}
    assert int(dut.mask_rx.value) == 0


@cocotb.test()
async def every_lane_forced_ends_the_scan_at_once(dut):
    dies = Dies(dut, forced=range(LANES))
    await dies.start()
    await cold_wake(dies)
    scan = words_at(dies.first("state_rx", RX_SCAN))
    mask = words_at(dies.first("state_rx", RX_MASK))
    assert mask - scan <= 10, f"{mask - scan} words in the scan state"
    assert dies.started == {} and dies.forced_applied == {lane: 1 for lane in range(LANES)}


@cocotb.test()
async def late_toggle_of_an_old_scan_does_not_end_the_new_wait(dut):
    # The wake is dropped 200 words into its scan and comes back while the old scans
    # still run. They end in the new wake's settle time, each toggle three words after
    # its busy fell; the new scans start only after that, and the new wait ends on the
    # new scans' toggles.
    dies = Dies(dut, start_delay=3, report_delay=3, toggle_lag=3)
    await dies.start()
    await dies.enable()
    await dies.wait_for(lambda: state(dut, "rx") == RX_SCAN, 5, "scan")
    for _ in range(200):
        await FallingEdge(dut.clk_rx)
    await dies.enable(False, False)
    for _ in range(4):
        await FallingEdge(dut.clk_rx)
    dies.events.clear()
    await cold_wake(dies)
    assert dies.ignored == {}
    assert dies.started == {lane: 2 for lane in range(LANES)}
    assert len(dies.scan_begun) == 2
    mask = words_at(dies.first("state_rx", RX_MASK))
    assert mask - dies.scan_begun[1] >= FULL_SCAN_WORDS
    # every old scan ended before the new ones began, once busy had been low long enough
    old_ends = [word for word in dies.scan_ends if dies.scan_begun[0] < word < dies.scan_begun[1]]
    assert len(old_ends) == LANES and len(dies.scan_ends) == 2 * LANES
    assert dies.scan_begun[1] - max(old_ends) >= 8


# forwarded clock

@cocotb.test()
async def clock_that_never_starts_times_out(dut):
    dies = Dies(dut)
    dies.clock_works = False
    await dies.start()
    start = await dies.enable()
    failed = await dies.wait_for(lambda: state(dut, "rx") == RX_ERROR, 20, "error")
    assert abs((failed - start) * 1000 - 1001 * WORD_NS) <= 3 * WORD_NS
    assert cause(dut, "rx") == CAUSE_CLOCK_TIMEOUT
    assert "clock_enable_rx" not in [event for _, event, level in dies.events if level == 1]
    assert "lane_rstb" not in [event for _, event, level in dies.events if level == 1]
    assert dies.started == {} and int(dut.clock_count.value) == 0

    # the RX reports its error, so the TX stops long before its own time-out
    await dies.wait_for(lambda: state(dut, "tx") == TX_ERROR, 3, "TX error")
    assert cause(dut, "tx") == CAUSE_PEER and not dut.clock_enable_tx.value


@cocotb.test()
async def clock_at_the_wrong_rate_is_not_taken(dut):
    # 100 MHz instead of 125 MHz: about 26 edges a window of 32 words
    dies = Dies(dut, div8_half_ps=5000)
    await dies.start()
    await dies.enable()
    await dies.wait_for(lambda: state(dut, "rx") == RX_ERROR, 20, "error")
    assert cause(dut, "rx") == CAUSE_CLOCK_TIMEOUT
    assert 24 <= int(dut.clock_count.value) <= 27
    assert "clock_enable_rx" not in [event for _, event, level in dies.events if level == 1]


@cocotb.test()
async def clock_lost_in_data_ends_in_error(dut):
    dies = Dies(dut)
    await dies.start()
    await cold_wake(dies)
    dies.clock_works = False
    lost = now_us()
    failed = await dies.wait_for(lambda: state(dut, "rx") == RX_ERROR, 5, "error")
    assert failed - lost < 1.0
    assert cause(dut, "rx") == CAUSE_CLOCK_LOST and not dut.clock_enable_rx.value
    await dies.wait_for(lambda: state(dut, "tx") == TX_ERROR, 3, "TX error")
    assert cause(dut, "tx") == CAUSE_PEER


@cocotb.test()
async def clock_lost_in_the_scan_is_reported_as_such(dut):
    dies = Dies(dut)
    await dies.start()
    await dies.enable()
    await dies.wait_for(lambda: state(dut, "rx") == RX_SCAN, 10, "scan")
    for _ in range(300):
        await FallingEdge(dut.clk_rx)
    dies.clock_works = False
    lost = now_us()
    failed = await dies.wait_for(lambda: state(dut, "rx") == RX_ERROR, 5, "error")
    assert failed - lost < 1.0
    assert cause(dut, "rx") == CAUSE_CLOCK_LOST
    assert not dut.clock_enable_rx.value and not dut.lane_rstb.value
    await dies.wait_for(lambda: state(dut, "tx") == TX_ERROR, 3, "TX error")
    assert cause(dut, "tx") == CAUSE_PEER


@cocotb.test()
async def clock_lost_in_the_alignment_is_reported_as_such(dut):
    dies = Dies(dut)
    dies.align_works = False
    await dies.start()
    await dies.enable()
    await dies.wait_for(lambda: state(dut, "rx") == RX_ALIGN, 40, "alignment")
    dies.clock_works = False
    lost = now_us()
    failed = await dies.wait_for(lambda: state(dut, "rx") == RX_ERROR, 5, "error")
    assert failed - lost < 1.0
    assert cause(dut, "rx") == CAUSE_CLOCK_LOST
    await dies.wait_for(lambda: state(dut, "tx") == TX_ERROR, 3, "TX error")
    assert cause(dut, "tx") == CAUSE_PEER


@cocotb.test()
async def clock_lost_while_settling_is_reported_as_such(dut):
    dies = Dies(dut)
    await dies.start()
    await dies.enable()
    await dies.wait_for(lambda: state(dut, "rx") == RX_SETTLE, 10, "settle")
    dies.clock_works = False
    await dies.wait_for(lambda: state(dut, "rx") == RX_ERROR, 5, "error")
    assert cause(dut, "rx") == CAUSE_CLOCK_LOST and dies.started == {}


# time-outs of the other waits

@cocotb.test()
async def scan_that_never_ends_times_out(dut):
    dies = Dies(dut)
    dies.scans_finish = False
    await dies.start()
    await dies.enable()
    await dies.wait_for(lambda: state(dut, "rx") == RX_ERROR, 50, "error")
    assert cause(dut, "rx") == CAUSE_SCAN_TIMEOUT
    await dies.wait_for(lambda: state(dut, "tx") == TX_ERROR, 3, "TX error")
    assert cause(dut, "tx") == CAUSE_PEER


async def scan_time_out(dut, registers):
    """Words from the scan state to the error with scans that never end, and the sequencer's own figure."""
    dies = Dies(dut, registers=registers)
    dies.scans_finish = False
    await dies.start()
    await dies.enable()
    limit_us = (scan_timeout_words(*registers) + 2000) * WORD_NS / 1000
    await dies.wait_for(lambda: state(dut, "rx") == RX_ERROR, limit_us, "error")
    assert cause(dut, "rx") == CAUSE_SCAN_TIMEOUT
    scan = words_at(dies.first("state_rx", RX_SCAN))
    error = words_at(dies.first("state_rx", RX_ERROR))
    return error - scan, int(dut.wake_rx.scan_timeout.value)


@cocotb.test()
async def scan_time_out_at_the_smallest_legal_registers(dut):
    words, figure = await scan_time_out(dut, SMALLEST_REGISTERS)
    wanted = scan_timeout_words(*SMALLEST_REGISTERS)
    assert wanted == 140 * 9 + SCAN_OVERHEAD_WORDS
    assert figure == wanted, f"time-out {figure}, not {wanted}"
    assert words == wanted + 1, f"error {words} words into the scan"


@cocotb.test()
async def scan_time_out_at_the_largest_legal_registers(dut):
    words, figure = await scan_time_out(dut, LARGEST_REGISTERS)
    wanted = scan_timeout_words(*LARGEST_REGISTERS)
    assert wanted == 252 * 510 + SCAN_OVERHEAD_WORDS and wanted > 1 << 16
    assert figure == wanted, f"time-out {figure}, not {wanted}"
    assert words == wanted + 1, f"error {words} words into the scan"


async def longest_retrain(dut, registers):
    """Cold wake at the reset registers, then a retrain at registers in which lane 4 tracks,
    moves one pitch over, tracks again and falls back, the longest legal scan."""
    dies = Dies(dut, moved=[4])
    await dies.start()
    await cold_wake(dies)
    await dies.enable(False, False)
    dies.set_registers(*registers)
    for _ in range(50):
        await FallingEdge(dut.clk_rx)
    dies.events.clear()
    await dies.enable()
    limit_us = (scan_timeout_words(*registers) + 3000) * WORD_NS / 1000
    await dies.wait_for(lambda: linked(dut) or state(dut, "rx") == RX_ERROR, limit_us, "link or error")
    assert cause(dut, "rx") == 0 and linked(dut)
    scan = words_at(dies.first("state_rx", RX_SCAN))
    mask = words_at(dies.first("state_rx", RX_MASK))
    assert dies.retrained == {lane: 1 for lane in range(LANES)}
    return mask - scan


@cocotb.test()
async def longest_retrain_fits_at_the_smallest_legal_registers(dut):
    words = await longest_retrain(dut, SMALLEST_REGISTERS)
    assert scan_timeout_words(*SMALLEST_REGISTERS) - 30 < words <= scan_timeout_words(*SMALLEST_REGISTERS)


@cocotb.test()
async def longest_retrain_fits_at_the_largest_legal_registers(dut):
    words = await longest_retrain(dut, LARGEST_REGISTERS)
    assert scan_timeout_words(*LARGEST_REGISTERS) - 30 < words <= scan_timeout_words(*LARGEST_REGISTERS)


@cocotb.test()
async def alignment_that_never_ends_times_out(dut):
    dies = Dies(dut)
    dies.align_works = False
    await dies.start()
    await dies.enable()
    await dies.wait_for(lambda: state(dut, "rx") == RX_ERROR, 50, "error")
    assert cause(dut, "rx") == CAUSE_ALIGN_TIMEOUT
    await dies.wait_for(lambda: state(dut, "tx") == TX_ERROR, 3, "TX error")
    assert cause(dut, "tx") == CAUSE_PEER


@cocotb.test()
async def mask_that_never_comes_times_out(dut):
    dies = Dies(dut)
    await dies.start()
    start = await dies.enable(tx=True, rx=False)
    limit_us = (TX_MASK_TIMEOUT_WORDS + 100) * WORD_NS / 1000
    failed = await dies.wait_for(lambda: state(dut, "tx") == TX_ERROR, limit_us, "TX error")
    assert abs((failed - start) * 1000 - (TX_MASK_TIMEOUT_WORDS + 17) * WORD_NS) <= 3 * WORD_NS
    assert cause(dut, "tx") == CAUSE_MASK_TIMEOUT and not dut.clock_enable_tx.value
    assert state(dut, "rx") == RX_OFF


# idle and quick retrain

@cocotb.test()
async def idle_keeps_the_map_and_retrains_quickly(dut):
    dies = Dies(dut, bad=[6])
    await dies.start()
    await cold_wake(dies)

    await dies.enable(False, False)
    for _ in range(100):
        await FallingEdge(dut.clk_rx)
    assert state(dut, "rx") == RX_IDLE and state(dut, "tx") == TX_IDLE
    assert not dut.clock_enable_rx.value and not dut.lane_rstb.value and not dut.detect_rstb.value
    assert not dut.clock_enable_tx.value and int(dut.pattern.value) == 0
    assert int(dut.mask_rx.value) == 1 << 6 and int(dut.mask_tx.value) == 1 << 6

    dies.events.clear()
    elapsed = await cold_wake(dies)
    dut._log.info(f"quick retrain {elapsed:.2f} us")
    assert dies.first("link_up_rx", 1) > dies.first("state_tx", TX_FRAMING)
    assert 7 < elapsed < QUICK_RETRAIN_LIMIT_US, f"quick retrain took {elapsed:.2f} us"
    assert dut.retraining.value

    # the lane on a spare keeps its verdict and is not scanned again
    assert dies.started == {lane: 1 for lane in range(LANES)}
    assert dies.retrained == {lane: 1 for lane in range(LANES) if lane != 6}
    assert int(dut.mask_rx.value) == 1 << 6 and int(dut.mask_tx.value) == 1 << 6


@cocotb.test()
async def retrain_that_falls_back_still_fits_the_scan_time_out(dut):
    dies = Dies(dut, fallback=[3])
    await dies.start()
    await cold_wake(dies)
    await dies.enable(False, False)
    for _ in range(50):
        await FallingEdge(dut.clk_rx)
    elapsed = await cold_wake(dies)
    assert TRACK_SCAN_WORDS * WORD_NS / 1000 + 24 < elapsed < 40


@cocotb.test()
async def wake_aborted_during_the_scan(dut):
    dies = Dies(dut)
    await dies.start()
    await dies.enable()
    await dies.wait_for(lambda: state(dut, "rx") == RX_SCAN, 5, "scan")
    for _ in range(200):
        await FallingEdge(dut.clk_rx)
    await dies.enable(False, False)
    for _ in range(4):
        await FallingEdge(dut.clk_rx)
    assert state(dut, "rx") == RX_OFF and state(dut, "tx") == TX_OFF
    assert not dut.clock_enable_rx.value and not dut.lane_rstb.value

    # the next wake waits for the old scans to end and then starts its own
    await cold_wake(dies)
    assert dies.ignored == {}
    assert dies.started == {lane: 2 for lane in range(LANES)}


@cocotb.test()
async def wake_after_an_error_is_cold(dut):
    dies = Dies(dut)
    dies.clock_works = False
    await dies.start()
    await dies.enable()
    await dies.wait_for(lambda: state(dut, "rx") == RX_ERROR, 20, "error")
    assert state(dut, "tx") == TX_PRBS and dut.frame_error_tx.value == 0
    await dies.enable(False, False)
    for _ in range(10):
        await FallingEdge(dut.clk_rx)
    dies.clock_works = True

    # the RX's error report is still on the wire, and the quiet time keeps it from the next wake
    await cold_wake(dies)
    assert not dut.retraining.value and cause(dut, "rx") == 0
    assert dies.started == {lane: 1 for lane in range(LANES)}


@cocotb.test()
async def reset_gives_known_outputs(dut):
    dut.rstb.value = 0
    for name in ("link_enable_tx", "link_enable_rx", "div8", "scan_busy", "lane_bad",
                 "force_mask_enable", "force_mask", "align_done", "align_error"):
        getattr(dut, name).value = 0
    await Timer(1, unit="ns")
    for handle in dut:
        if handle._name.startswith(("clk", "rstb")):
            continue
        if handle._name in ("clock_enable_tx", "state_tx", "state_rx", "line_tx_to_rx", "mask_rx"):
            assert handle.value.is_resolvable, f"{handle._name} unknown"
    assert int(dut.state_rx.value) == RX_OFF and int(dut.state_tx.value) == TX_OFF
    assert not dut.clock_enable_rx.value and not dut.lane_rstb.value
    assert dut.line_tx_to_rx.value == 1 and dut.line_rx_to_tx.value == 1

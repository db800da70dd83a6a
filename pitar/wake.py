"""Cold wake and quick retrain of the whole module with 18 lane models on the RTL."""

import json
import os
import pickle
import subprocess
import sys
from dataclasses import dataclass, replace
from pathlib import Path

import cocotb
import numpy as np
from cocotb.triggers import FallingEdge, RisingEdge
from cocotb.utils import get_sim_time
from cocotb_tools import runner as cocotb_runner
from cocotb_tools.runner import get_runner

from pitar import measure
from pitar.lane import code_levels
from pitar.model import CODES, LaneModel, LaneParameters, receive_lanes

ROOT = Path(__file__).resolve().parents[1]
# every RTL file, as the lint takes them; the simulator elaborates bench_module's tree alone
RTL = sorted((ROOT / "rtl").glob("*.sv"))
SOURCES = RTL + [ROOT / "tb" / "bench_module.sv"]
TOPLEVEL = "bench_module"

LANES = 18
LOGICAL_LANES = 16
WORD_NS = 8
BYTE_NS = 4

# A lane's bytes are computed CHUNK_BYTES at a time, so the RX sees the TX bytes a few
# chunks late (see Module). clk_rx's analog settling after its byte clock starts is
# stood in for by SETTLE_BYTES of random bytes.
CHUNK_BYTES = 48
SETTLE_BYTES = 10

# wake timing limits of the benches, in RX words (60 us is the specification's)
COLD_WAKE_WORDS = 7500
RETRAIN_WORDS = 7500
IDLE_WORDS = 200
DRIFT_CODES = 3

# The model bench trains this lane on a run that starts within 6 codes of code 0 and
# drifts it toward code 0 by more than that start, so that its left edge leaves the
# range and the retrain must track the same eye one pitch over.
NEAR_ZERO_LANE = 4
NEAR_ZERO_LEFT = range(1, 7)
NEAR_ZERO_AIM = 3
NEAR_ZERO_FIRST_BITS = (1001, 2002, 3003, 4004)
NEAR_ZERO_CHECKED = 8
CLIP_DRIFT_CODES = 5

# RX registers
STATUS = 0x00
BAD = 0x01
MASK = 0x02
USED = 0x03
FORCE_MASK = 0x04
SCAN = 0x05
LANE = 0x20
FORCE_CODE = 0x40
PITCH = 0x60

# RX and TX states
RX_DATA, RX_IDLE, RX_ERROR = 7, 8, 9
TX_DATA, TX_IDLE, TX_ERROR = 5, 6, 7

# the register bus crosses the common block's port registers both ways, and a lane page the register chain
READ_WORDS = 64

# the bench's delays and clocks need Verilator's timing support
VERILATOR_ARGUMENTS = ["--timing"]

PLAN_VARIABLE = "PITAR_WAKE_PLAN"
RESULT_VARIABLE = "PITAR_WAKE_RESULT"


def lane_status(value):
    """Fields of an RX lane register."""
    return {
        "code": value & 0x7F,
        "left": (value >> 8) & 0x7F,
        "right": (value >> 16) & 0x7F,
        "bad": bool((value >> 24) & 1),
        "trained": bool((value >> 25) & 1),
        "fallback": bool((value >> 26) & 1),
        "logical": (value >> 27) & 0x1F,
    }


def pitch_status(value):
    """Fields of an RX lane's pitch register."""
    return {
        "pitch": value & 0x7F,
        "pitch_moved": bool((value >> 8) & 1),
        "forced": bool((value >> 9) & 1),
    }


def wake_status(value):
    """Fields of the RX status register."""
    return {
        "state": value & 0xF,
        "cause": (value >> 4) & 0xF,
        "link_up": bool((value >> 8) & 1),
        "retraining": bool((value >> 9) & 1),
        "refused": bool((value >> 10) & 1),
        "clock_count": (value >> 16) & 0xFF,
    }


def scan_fields(value):
    """Fields of the SCAN register."""
    return {"settle": value & 0xFF, "window": (value >> 8) & 0xFF, "track": (value >> 16) & 0xF}


def scan_word(settle, window, track):
    return (track << 16) | (window << 8) | settle


# delay-line pins

def _pin_table():
    table = {}
    for code in range(CODES):
        levels = code_levels(code)
        sel = sum(levels[f"sel{bit}"] << bit for bit in range(4))
        fine = sum(levels[f"fine{bit}"] << bit for bit in range(7))
        table[sel, fine] = code
    return table


PIN_CODES = _pin_table()


def pin_code(sel, fine):
    """The code that one lane's four selects and seven fine bits stand for, by the lane script's table."""
    try:
        return PIN_CODES[int(sel), int(fine)]
    except KeyError:
        raise ValueError(f"sel {int(sel):#x} and fine {int(fine):#09b} are no code of the delay line; "
                         f"fine must be a thermometer word") from None


def pin_codes(sel, fine, lanes=LANES):
    """Codes of every lane from the flat sel (4 bits a lane) and fine (7 bits a lane) vectors."""
    return [pin_code((sel >> (4 * lane)) & 0xF, (fine >> (7 * lane)) & 0x7F) for lane in range(lanes)]


def code_step_ps(parameters):
    """Mean delay step of the delay line, from its table."""
    return float((parameters.delay_ps[-1] - parameters.delay_ps[0]) / (CODES - 1))


def module_lanes(parameters, seed):
    """18 lanes of one corner: fixed-seed skews within one UI either way and own jitter seeds."""
    if not isinstance(parameters, LaneParameters):
        raise TypeError("parameters must be LaneParameters")
    generator = np.random.default_rng(seed)
    skews = generator.uniform(-parameters.ui_ps, parameters.ui_ps, LANES)
    return [replace(parameters, skew_ps=float(skew), seed=int(seed) * 1000 + lane)
            for lane, skew in enumerate(skews)]


def moved_toward_zero(lane, codes):
    """The lane with its passing runs moved by whole codes toward code 0 (away from it when negative)."""
    if isinstance(lane, CleanRun):
        others = tuple((first - codes, last - codes, shift) for first, last, shift in lane.others)
        return replace(lane, first=lane.first - codes, last=lane.last - codes, others=others)
    # a later sample reaches the same eye at a smaller delay
    return replace(lane, skew_ps=float(lane.skew_ps + codes * code_step_ps(lane)))


def drifted(lanes, seed, codes=DRIFT_CODES):
    """The same lanes after their skew has moved by a number of delay steps, either way."""
    generator = np.random.default_rng(seed + 1)
    signs = generator.choice([-1.0, 1.0], len(lanes))
    moved = []
    for lane, sign in zip(lanes, signs):
        skew = lane.skew_ps + sign * codes * code_step_ps(lane)
        # a lane at the edge of the skew range drifts back into it
        if abs(skew) > lane.ui_ps:
            skew = lane.skew_ps - sign * codes * code_step_ps(lane)
        moved.append(replace(lane, skew_ps=float(skew)))
    return moved


class Sent:
    """Bits the 18 TX lanes have sent, by bit number; bits before the first byte are idle zeros."""

    def __init__(self, capacity=1 << 16):
        self.bits = np.zeros((LANES, capacity), dtype=np.uint8)
        self.first = None
        self.count = 0

    def append(self, index, bits):
        """Put the byte of every lane sent at byte clock index; a gap is filled with zeros."""
        if self.first is None:
            self.first = 8 * index
        start = 8 * index - self.first
        if start < self.count:
            raise RuntimeError(f"TX byte {index} is given twice")
        while start + 8 > self.bits.shape[1]:
            self.bits = np.concatenate([self.bits, np.zeros_like(self.bits)], axis=1)
        self.bits[:, self.count:start] = 0
        self.bits[:, start:start + 8] = bits
        self.count = start + 8

    def lane(self, lane):
        """The lane's stream for LaneModel.receive_stream, or None beyond the outer lanes."""
        if not 0 <= lane < LANES:
            return None

        def stream(bit):
            if self.first is None:
                return np.zeros(bit.shape, dtype=np.uint8)
            place = bit - self.first
            if place.size and place.max() >= self.count:
                raise RuntimeError(f"bit {int(bit.max())} is asked for before the TX has sent it")
            return np.where(place >= 0, self.bits[lane][np.clip(place, 0, None)], 0)

        return stream

    def recent(self, lane, n_bits):
        """The last n_bits the lane sent."""
        return self.bits[lane, max(self.count - n_bits, 0):self.count]


@dataclass(frozen=True)
class CleanRun:
    """A cheap lane: at codes first to last it delivers the bits sent, shift_bits late, and elsewhere noise.

    others holds further runs as (first, last, shift_bits), such as the eyes one
    pitch either side. Its scan finds exactly these runs, and a byte costs a copy
    instead of a model evaluation, which long scans at the largest register
    values need.
    """

    first: int
    last: int
    shift_bits: int = 0
    others: tuple = ()

    def runs(self):
        return ((self.first, self.last, self.shift_bits), *self.others)

    def shift_at(self, code):
        """The bit shift of the run that holds code, or None outside every run."""
        for first, last, shift in self.runs():
            if first <= code <= last:
                return shift
        return None


class Module:
    """bench_module with one LaneModel (or CleanRun) a physical lane.

    What is modelled: every lane's slicer decisions come from its LaneModel at the
    code the RTL drives, for the bits that TX lane actually sent, with the
    neighbouring physical lanes' own bits as crosstalk (the two outer lanes have
    one quiet neighbour). The bytes reach all 18 FIFOs on one shared byte clock,
    since the lanes share the forwarded clock, and the forwarded clock runs only
    while the TX drives it. div8 is the detector's /8 at the word rate.

    The code of each lane is read from its delay-line pins (sel and fine) and
    decoded by the lane script's table, so every case also checks the RTL's decoder;
    a fine word that is not a thermometer code stops the case. word_delays gives
    lanes whole words of extra latency, as routes of unequal length would.

    What is left out: the RX sees a TX byte CHUNK_BYTES plus a few bytes late, about
    200 ns where silicon takes a few ns, because each lane's decisions are computed a
    chunk at a time. clk_rx's settling is a fixed SETTLE_BYTES (40 ns) of random
    bytes after the byte clock starts, and each lane's byte clock does not move with
    its own code. A new code takes effect at the next byte, with no glitch.
    """

    def __init__(self, dut, lanes, seed=1, clock_works=True, word_delays=None):
        self.dut = dut
        self.random = np.random.default_rng(seed)
        self.clock_works = clock_works
        self.word_delays = [0] * LANES if word_delays is None else [int(words) for words in word_delays]
        if len(self.word_delays) != LANES or min(self.word_delays) < 0:
            raise ValueError(f"give {LANES} word delays of 0 or more")
        self.sent = Sent()
        self.streams = [(self.sent.lane(lane), self.sent.lane(lane - 1), self.sent.lane(lane + 1))
                        for lane in range(LANES)]
        self.set_lanes(lanes)
        self.running_bytes = 0
        self.pins = None
        self.codes = [0] * LANES

    def set_lanes(self, lanes):
        """Put new lanes on: LaneModel, LaneParameters to build one from, or CleanRun."""
        if len(lanes) != LANES:
            raise ValueError(f"{len(lanes)} lanes given, not {LANES}")
        self.models = [lane if isinstance(lane, (LaneModel, CleanRun)) else LaneModel(lane) for lane in lanes]
        reach = max([model.reach_bits() for model in self.models if isinstance(model, LaneModel)], default=0)
        self.latency_bytes = CHUNK_BYTES + int(np.ceil(reach / 8)) + 1
        self.cache = [None] * LANES

    async def start(self):
        """Reset both dies with the link disabled, then start feeding the lanes."""
        dut = self.dut
        dut.tx_rstb.value = 0
        dut.rx_rstb.value = 0
        dut.tx_link_enable.value = 0
        dut.rx_link_enable.value = 0
        dut.clock_works.value = int(self.clock_works)
        dut.tx_data.value = 0
        dut.rx_byte_in.value = 0
        dut.address.value = 0
        dut.write.value = 0
        dut.write_data.value = 0
        dut.read.value = 0

        # The simulators differ on whether the clock's first value at time 0 is a falling
        # edge, so we count edges from the first rising one.
        await RisingEdge(dut.rx_clk_word)
        for _ in range(4):
            await FallingEdge(dut.rx_clk_word)
        dut.tx_rstb.value = 1
        dut.rx_rstb.value = 1
        for _ in range(4):
            await FallingEdge(dut.rx_clk_word)
        self.resume()

    def stop_clock(self):
        """The package stops carrying the forwarded clock."""
        self.clock_works = False
        self.dut.clock_works.value = 0

    def resume(self):
        """Feed the lanes again in a later test of the same simulation."""
        cocotb.start_soon(self._lanes())

    # lanes

    def _decide(self, codes, slots):
        # lanes whose block of decisions has run out or whose code has moved get a new block
        stale = [lane for lane in range(LANES) if self.cache[lane] is None or self.cache[lane][0] != codes[lane]
                 or not self.cache[lane][1] <= slots[lane] < self.cache[lane][1] + CHUNK_BYTES]
        modelled = [lane for lane in stale if isinstance(self.models[lane], LaneModel)]
        for slot in sorted({slots[lane] for lane in modelled}):
            group = [lane for lane in modelled if slots[lane] == slot]
            bits = receive_lanes([self.models[lane] for lane in group], [codes[lane] for lane in group],
                                 8 * CHUNK_BYTES, 8 * slot, [self.streams[lane] for lane in group])
            for row, lane in enumerate(group):
                self.cache[lane] = (codes[lane], slot, np.packbits(bits[row], bitorder="little"))
        for lane in stale:
            if not isinstance(self.models[lane], LaneModel):
                bits = self._clean(lane, codes[lane], slots[lane])
                self.cache[lane] = (codes[lane], slots[lane], np.packbits(bits, bitorder="little"))
        return bytes(int(self.cache[lane][2][slots[lane] - self.cache[lane][1]]) for lane in range(LANES))

    def _clean(self, lane, code, slot):
        run = self.models[lane]
        shift = run.shift_at(code)
        bits = self.streams[lane][0](8 * slot + np.arange(8 * CHUNK_BYTES)
                                     - (run.shift_bits if shift is None else shift)).astype(np.uint8)
        if shift is None:
            bits ^= self.random.integers(0, 2, bits.size, dtype=np.uint8)
        return bits

    def pin_codes(self):
        """Every lane's code as its delay-line pins carry it now."""
        pins = (int(self.dut.sel.value), int(self.dut.fine.value))
        if pins != self.pins:
            self.codes = pin_codes(*pins)
            self.pins = pins
        return self.codes

    async def _lanes(self):
        dut = self.dut
        while True:
            await FallingEdge(dut.tx_clk_byte)

            # TX bytes of this byte clock, bit 0 first on the wire; the clock falls at whole periods
            index = int(round(get_sim_time("ps") / (BYTE_NS * 1000))) - 1
            sent = int(dut.tx_byte_out.value).to_bytes(LANES, "little")
            self.sent.append(index, np.unpackbits(np.frombuffer(sent, dtype=np.uint8),
                                                  bitorder="little").reshape(LANES, 8))

            # RX bytes for the next byte clock edge, once the lanes' byte clock runs
            running = self.clock_works and bool(dut.tx_clock_enable.value) and bool(dut.en.value) \
                and bool(dut.lane_rstb.value)
            if not running:
                self.running_bytes = 0
                continue
            self.running_bytes += 1
            if self.running_bytes <= SETTLE_BYTES:
                received = self.random.integers(0, 256, LANES, dtype=np.uint8).tobytes()
            else:
                slot = index - self.latency_bytes
                received = self._decide(self.pin_codes(), [slot - 2 * words for words in self.word_delays])
            dut.rx_byte_in.value = int.from_bytes(received, "little")

    # control and status

    def enable(self, on=True):
        self.dut.tx_link_enable.value = int(on)
        self.dut.rx_link_enable.value = int(on)

    async def words(self, count):
        for _ in range(count):
            await FallingEdge(self.dut.rx_clk_word)

    async def until(self, condition, limit_words):
        """RX words until condition() holds, checked at each falling edge; None past the limit."""
        for words in range(limit_words + 1):
            if condition():
                return words
            await FallingEdge(self.dut.rx_clk_word)
        return None

    def link_up(self):
        return bool(self.dut.rx_link_up.value) and bool(self.dut.tx_link_up.value)

    def in_error(self):
        return int(self.dut.rx_state.value) == RX_ERROR or int(self.dut.tx_state.value) == TX_ERROR

    async def read(self, address):
        """One register read; the data may come any number of cycles after the strobe, up to READ_WORDS."""
        dut = self.dut
        await FallingEdge(dut.rx_clk_word)
        dut.address.value = address
        dut.read.value = 1
        await FallingEdge(dut.rx_clk_word)
        dut.read.value = 0
        for _ in range(READ_WORDS):
            if dut.read_valid.value:
                return int(dut.read_data.value)
            await FallingEdge(dut.rx_clk_word)
        raise RuntimeError(f"no read data for register {address:#04x} within {READ_WORDS} words")

    async def write(self, address, value):
        dut = self.dut
        await FallingEdge(dut.rx_clk_word)
        dut.address.value = address
        dut.write_data.value = value
        dut.write.value = 1
        await FallingEdge(dut.rx_clk_word)
        dut.write.value = 0

    async def lanes(self):
        """Every lane's LANE and PITCH fields."""
        return [lane_status(await self.read(LANE + lane)) | pitch_status(await self.read(PITCH + lane))
                for lane in range(LANES)]

    async def status(self):
        return wake_status(await self.read(STATUS))

    async def wake(self, limit_words):
        """Raise the link enables and count RX words until both dies are in data or one is in error."""
        self.enable(True)
        return await self.until(lambda: self.link_up() or self.in_error(), limit_words)

    async def sleep(self, words=IDLE_WORDS):
        self.enable(False)
        await self.words(words)

    async def check_data(self, words=48, seed=7):
        """Send fixed-seed words on the 16 logical lanes and find them again at the RX.

        Every lane's words must come out in order and in the same cycles as the
        other lanes' words. Returns the logical lanes that fail.
        """
        dut = self.dut
        generator = np.random.default_rng(seed)
        sent = generator.integers(0, 1 << 16, (words, LOGICAL_LANES), dtype=np.int64)
        received = []
        for cycle in range(words + 64):
            await FallingEdge(dut.tx_clk_word)
            row = sent[cycle] if cycle < words else np.zeros(LOGICAL_LANES, dtype=np.int64)
            dut.tx_data.value = sum(int(word) << (16 * lane) for lane, word in enumerate(row))
            await RisingEdge(dut.rx_clk_word)
            if dut.rx_words_valid.value:
                value = int(dut.rx_words.value)
                received.append([(value >> (16 * lane)) & 0xFFFF for lane in range(LOGICAL_LANES)])
        received = np.array(received, dtype=np.int64).reshape(-1, LOGICAL_LANES)
        starts = [_find(received[:, lane], sent[:, lane]) for lane in range(LOGICAL_LANES)]
        found = [start for start in starts if start is not None]
        common = max(set(found), key=found.count) if found else None
        return [lane for lane, start in enumerate(starts) if start is None or start != common]


def _find(stream, words):
    # where the sent words appear in order, one after another, in the stream
    for start in range(stream.size - words.size + 1):
        if np.array_equal(stream[start:start + words.size], words):
            return start
    return None


def pass_map(lane, first_bit=0):
    """Codes at which the lane's own model scan finds no error (a CleanRun's own runs)."""
    if isinstance(lane, CleanRun):
        return np.array([lane.shift_at(code) is not None for code in range(CODES)])
    return LaneModel(lane).scan_errors(first_bit=first_bit) == 0


# bits at which the model's own scans start, for the edges that jitter moves from scan to scan
CHECK_SCAN_BITS = (0, 1000, 2000, 3000, 4000)


def code_inside_run(lane, status):
    """Whether a trained code and its edges sit in a passing run of the lane's own scans.

    The RTL's windows fall on other bits of the stream than the model's, and where
    the delay steps are short an edge moves by more than a code between scans that
    start at other bits. So the lane's model scans from each of CHECK_SCAN_BITS: the
    code must pass in every one, and each edge must lie within one code of the
    span of that edge over the scans. A lane without jitter gives one span of a
    single code, which is the rule of one code either way.
    """
    code, left, right = status["code"], status["left"], status["right"]
    lows, highs = [], []
    for first_bit in CHECK_SCAN_BITS:
        passing = pass_map(lane, first_bit)
        if not passing[code]:
            return False
        low = code
        while low > 0 and passing[low - 1]:
            low -= 1
        high = code
        while high < CODES - 1 and passing[high + 1]:
            high += 1
        lows.append(low)
        highs.append(high)
    return min(lows) - 1 <= left <= max(lows) + 1 and min(highs) - 1 <= right <= max(highs) + 1


def near_zero_skew(parameters, passing_at=None, drift_codes=CLIP_DRIFT_CODES):
    """A skew at which the scan's rule trains the lane on a run whose left edge lies in codes 1 to 6.

    Skews are searched over one UI either way, on a grid of one delay step, and
    again at fifths of a step around every grid point whose lowest run starts near
    code 0. The skew leaves room for drift_codes of drift toward code 0 within the
    UI. passing_at(skew, first_bit) gives the pass map of a scan that starts at
    first_bit, by default the lane's own model scan. Of the skews found we prefer
    the one whose run leads the next longest by the most (up to 2 codes), then the
    one whose left edge is nearest NEAR_ZERO_AIM, then the smallest skew, and of
    the first NEAR_ZERO_CHECKED of them keep the one that the rule picks near code
    0 in the most scans that start at NEAR_ZERO_FIRST_BITS. Raises RuntimeError
    when there is none.
    """
    if passing_at is None:
        def passing_at(skew, first_bit):
            return pass_map(replace(parameters, skew_ps=float(skew)), first_bit)
    maps = {}

    def passing(skew, first_bit=0):
        if (skew, first_bit) not in maps:
            maps[skew, first_bit] = passing_at(skew, first_bit)
        return maps[skew, first_bit]

    def judge(skew, first_bit=0):
        found = measure.edges(passing(skew, first_bit))
        if found is None or found[0] not in NEAR_ZERO_LEFT:
            return None
        others = [last - first for first, last in measure.inside_runs(passing(skew, first_bit)) if first != found[0]]
        lead = (found[1] - found[0]) - max(others, default=-1)
        return min(lead, 2), -abs(found[0] - NEAR_ZERO_AIM), -abs(skew)

    step = code_step_ps(parameters)
    highest = parameters.ui_ps - drift_codes * step
    candidates = set()
    for skew in np.arange(-parameters.ui_ps, highest + 1e-9, step):
        skew = float(skew)
        runs = measure.inside_runs(passing(skew)) or [(CODES, CODES)]
        low = min(first for first, _ in runs)
        # where a run has just left code 0, the lowest inside run is the next eye up
        if low <= NEAR_ZERO_LEFT[-1] + 1 or low >= code_pitch_codes(parameters) - 1:
            candidates.update(skew + fraction * step for fraction in (-0.4, -0.2, 0.0, 0.2, 0.4))
    ranked = sorted(((judge(skew), skew) for skew in candidates
                     if -parameters.ui_ps <= skew <= highest and judge(skew) is not None), reverse=True)
    if not ranked:
        raise RuntimeError(f"no skew within one UI either way trains the lane on a run that starts in codes "
                           f"{NEAR_ZERO_LEFT[0]} to {NEAR_ZERO_LEFT[-1]}")

    # The RTL's windows fall on other bits, where an edge code can go either way, so
    # of the best few we keep the one that the rule picks near code 0 in most other scans.
    def holds(skew):
        return sum(judge(skew, first_bit) is not None for first_bit in NEAR_ZERO_FIRST_BITS)

    best = max(ranked[:NEAR_ZERO_CHECKED], key=lambda entry: (holds(entry[1]), entry[0]))
    return best[1]


def code_pitch_codes(parameters):
    """One UI in delay steps, the distance between successive eyes in codes."""
    return parameters.ui_ps / code_step_ps(parameters)


def module_plan(parameters, seed):
    """The wake's lanes, their drifted copies for the retrain, and whether a lane was placed near code 0.

    Every lane has its fixed-seed skew (module_lanes) and drifts DRIFT_CODES either
    way (drifted), except NEAR_ZERO_LANE where near_zero_skew finds a skew that
    trains it on a run near code 0: then it takes that skew and drifts
    CLIP_DRIFT_CODES toward code 0. Where no skew does, it stays like the others.
    """
    lanes = module_lanes(parameters, seed)
    try:
        skew = near_zero_skew(lanes[NEAR_ZERO_LANE])
    except RuntimeError:
        return lanes, drifted(lanes, seed), False
    lanes[NEAR_ZERO_LANE] = replace(lanes[NEAR_ZERO_LANE], skew_ps=skew)
    moved = drifted(lanes, seed)
    moved[NEAR_ZERO_LANE] = moved_toward_zero(lanes[NEAR_ZERO_LANE], CLIP_DRIFT_CODES)
    return lanes, moved, True


@cocotb.test()
async def module_wake(dut):
    """Cold wake, idle, skew drift and quick retrain of all 18 lanes; figures as JSON."""
    with open(os.environ[PLAN_VARIABLE], "rb") as stream:
        plan = pickle.load(stream)
    module = Module(dut, plan["lanes"], seed=plan["seed"])
    await module.start()
    result = {"cold_words": None, "retrain_words": None}

    # cold wake
    words = await module.wake(COLD_WAKE_WORDS)
    status = await module.status()
    result["cold_status"] = status
    if words is None or not module.link_up():
        result["failure"] = f"cold wake did not reach data (state {status['state']}, cause {status['cause']})"
        _write(result)
        return
    result["cold_words"] = words
    result["cold_lanes"] = await module.lanes()

    # idle, drift, quick retrain
    await module.sleep()
    module.set_lanes(plan["moved"])
    words = await module.wake(RETRAIN_WORDS)
    status = await module.status()
    result["retrain_status"] = status
    if words is None or not module.link_up():
        result["failure"] = f"quick retrain did not reach data (state {status['state']}, cause {status['cause']})"
        _write(result)
        return
    result["retrain_words"] = words
    result["retrain_lanes"] = await module.lanes()
    _write(result)


def _write(result):
    Path(os.environ[RESULT_VARIABLE]).write_text(json.dumps(result, indent=1) + "\n")


def _check_sources(sources):
    for source in sources:
        if not Path(source).is_file():
            raise FileNotFoundError(f"source {source} is missing")


def _build(runner, sources, toplevel, build_dir, log_file, **options):
    # the runner exits rather than raises when it runs under pytest
    try:
        runner.build(sources=sources, hdl_toplevel=toplevel, build_dir=build_dir, always=True,
                     timescale=("1ns", "1ps"), log_file=log_file, **options)
    except (subprocess.CalledProcessError, SystemExit) as stop:
        raise RuntimeError(f"the build failed, see {log_file}") from stop


def build_verilator(sources, toplevel, build_dir, jobs=1):
    """Compile the sources once with Verilator, for run_cocotb's verilator_build; returns the build folder."""
    _check_sources(sources)
    build_dir = Path(build_dir).resolve()
    build_dir.mkdir(parents=True, exist_ok=True)
    # the runner's make takes its job count from this module constant
    cocotb_runner.MAX_PARALLEL_BUILD_JOBS = max(1, int(jobs))
    _build(get_runner("verilator"), sources, toplevel, build_dir, build_dir / "build.log",
           build_args=VERILATOR_ARGUMENTS)
    if not (build_dir / toplevel).is_file():
        raise RuntimeError(f"Verilator left no simulator in {build_dir}")
    return build_dir


def run_cocotb(module, testcase, toplevel, sources, out_dir, extra_env, seed=1, verilator_build=None):
    """Run cocotb testcases; returns {testcase: passed} from the results file.

    The sources are built on Icarus in out_dir, unless verilator_build names a
    folder that build_verilator has compiled them into.
    """
    _check_sources(sources)
    out_dir = Path(out_dir).resolve()
    out_dir.mkdir(parents=True, exist_ok=True)
    results_xml = out_dir / "results.xml"
    results_xml.unlink(missing_ok=True)
    if verilator_build is None:
        runner = get_runner("icarus")
        build_dir = out_dir / "sim_build"
        _build(runner, sources, toplevel, build_dir, out_dir / "build.log")
    else:
        runner = get_runner("verilator")
        build_dir = Path(verilator_build).resolve()
    try:
        runner.test(test_module=module, testcase=testcase, hdl_toplevel=toplevel, hdl_toplevel_lang="verilog",
                    build_dir=build_dir, test_dir=out_dir, seed=seed, results_xml=str(results_xml),
                    extra_env=extra_env, log_file=out_dir / "sim.log")
    except SystemExit as stop:
        if not results_xml.is_file():
            raise RuntimeError(f"the simulation did not run, see {out_dir / 'sim.log'}") from stop
    if not results_xml.is_file():
        raise RuntimeError(f"the simulation wrote no results, see {out_dir / 'sim.log'}")
    return read_results(results_xml)


def read_results(results_xml):
    """{testcase: passed} of a cocotb results file; a garbled file raises RuntimeError."""
    import xml.etree.ElementTree as tree

    try:
        cases = list(tree.parse(results_xml).iter("testcase"))
    except tree.ParseError as error:
        raise RuntimeError(f"{results_xml} is no results file: {error}") from None
    outcome = {}
    for case in cases:
        if not case.get("name"):
            raise RuntimeError(f"{results_xml} holds a testcase without a name")
        failed = any(child.tag in ("failure", "error") for child in case)
        outcome[case.get("name")] = not failed
    return outcome


def wake_figures(parameters, seed=1, out_dir="build/wake"):
    """Cold wake, idle and quick retrain of the whole module on the RTL, on one corner's lanes.

    Eighteen LaneModels are built from parameters with fixed-seed skews within one
    UI either way, and drive pitar_top through bench_module on Icarus as Module
    describes. Where it can, module_plan chooses NEAR_ZERO_LANE's skew so that the
    model's own scan trains it on a run that starts in codes 1 to 6. After the
    cold wake the link idles, every lane's skew moves by DRIFT_CODES delay steps
    either way, NEAR_ZERO_LANE's by CLIP_DRIFT_CODES toward code 0 so that a run
    near code 0 would lose its left edge in a clipped window, and the link wakes
    again with a quick retrain. Times are counted in RX word clocks (8 ns) of the
    simulation, from the link enable to both dies in data, all lanes trained and
    aligned.

    The RTL's scan counts its windows on other bits than the model's, and where
    two eyes are equal in codes the tie rule keeps the one nearest code 63.5, so
    NEAR_ZERO_LANE may train on another eye. That is the design's own choice, not
    a failure: near_zero_left_edge records its left edge after the cold wake (-1
    when no skew placed it near code 0), and beside retrain_fallbacks and
    retrain_pitch_moves it shows whether the retrain held a clipped lane.

    Returns wake_time_us, retrain_time_us, margin_ui, retrain_fallbacks (lanes
    whose retrain fell back to a full scan), retrain_pitch_moves (lanes whose
    retrain tracked the same eye one pitch over) and near_zero_left_edge.
    margin_ui is the worst lane's code_margin_ui at its trained code, after the
    cold wake and after the retrain: a dual-Dirac estimate at 1e-12 with the
    lanes' random jitter (3 ps rms on clock and on data unless the parameters
    say otherwise) and the deterministic jitter of the eye without jitter (ISI
    and PRBS7 crosstalk of both neighbours) with the clock's wander, less twice
    the centring and duty error of the code. Raises RuntimeError when the RTL does not reach data or
    trains a lane outside its passing run.
    """
    if not isinstance(parameters, LaneParameters):
        raise TypeError("parameters must be LaneParameters")
    lanes, moved, placed = module_plan(parameters, seed)
    out_dir = Path(out_dir).resolve()
    out_dir.mkdir(parents=True, exist_ok=True)
    plan_file = out_dir / "wake_plan.pkl"
    result_file = out_dir / "wake.json"
    result_file.unlink(missing_ok=True)
    with open(plan_file, "wb") as stream:
        pickle.dump({"lanes": lanes, "moved": moved, "seed": int(seed)}, stream)

    outcome = run_cocotb("pitar.wake", "module_wake", TOPLEVEL, SOURCES, out_dir,
                         {PLAN_VARIABLE: str(plan_file), RESULT_VARIABLE: str(result_file)}, seed=seed)
    if not outcome.get("module_wake") or not result_file.is_file():
        raise RuntimeError(f"the module wake failed in simulation, see {out_dir / 'sim.log'}")
    result = json.loads(result_file.read_text())
    if "failure" in result:
        raise RuntimeError(result["failure"])

    margins = {}
    for phase, phase_lanes in (("cold_lanes", lanes), ("retrain_lanes", moved)):
        margins[phase] = []
        for lane, (status, lane_parameters) in enumerate(zip(result[phase], phase_lanes)):
            if status["bad"] or not code_inside_run(lane_parameters, status):
                raise RuntimeError(f"lane {lane} after the {phase.split('_')[0]} wake holds code {status['code']} "
                                   f"with edges {status['left']} and {status['right']}, outside its passing run")
            margins[phase].append(LaneModel(lane_parameters).code_margin_ui(status["code"]))
    return wake_summary(result, margins, placed)


def wake_summary(result, margins, placed=True):
    """wake_figures' figures from the bench's result and the lanes' margins (UI) of each wake.

    margins holds a list of margins under cold_lanes and one under retrain_lanes, and
    margin_ui is the smallest of all of them. The fallbacks and pitch moves count
    the retrain's lanes alone. near_zero_left_edge is NEAR_ZERO_LANE's left edge
    after the cold wake where placed, and -1 where no skew placed it near code 0.
    """
    return {
        "wake_time_us": result["cold_words"] * WORD_NS / 1000,
        "retrain_time_us": result["retrain_words"] * WORD_NS / 1000,
        "margin_ui": float(min(margin for phase in margins.values() for margin in phase)),
        "retrain_fallbacks": sum(1 for status in result["retrain_lanes"] if status["fallback"]),
        "retrain_pitch_moves": sum(1 for status in result["retrain_lanes"] if status["pitch_moved"]),
        "near_zero_left_edge": result["cold_lanes"][NEAR_ZERO_LANE]["left"] if placed else -1,
    }


def main(argv=None):
    import argparse

    parser = argparse.ArgumentParser(prog="python3 -m pitar.wake", description=__doc__.splitlines()[0])
    parser.add_argument("parameters", help="lane parameters (.npz) of one corner, as the lane flow saves them")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--out-dir", default="build/wake")
    arguments = parser.parse_args(argv)
    figures = wake_figures(LaneParameters.load(arguments.parameters), arguments.seed, arguments.out_dir)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

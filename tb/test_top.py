"""cocotb tests of pitar_top: both dies' logic around a byte-level stand-in of the lanes."""

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer
from cocotb.utils import get_sim_time

LANES = 18
LOGICAL = 16
FLIP_SPACING = 37
LATENCY_BITS = 24
RX_DATA, RX_ERROR = 7, 9
TX_ERROR = 7
CAUSE_CLOCK_TIMEOUT, CAUSE_LANES, CAUSE_PEER = 1, 3, 6
STATUS = 0x00
LANE = 0x20
FORCE_CODE = 0x40
PITCH = 0x60
READ_WORDS = 64


def lane_codes(dut):
    """Each lane's code from its delay line selects: sel x 8 plus the fine bits that are set."""
    sel = int(dut.sel.value)
    fine = int(dut.fine.value)
    codes = []
    for lane in range(LANES):
        coarse = (sel >> (4 * lane)) & 0xF
        bits = (fine >> (7 * lane)) & 0x7F
        count = bin(bits).count("1")
        if bits != (1 << count) - 1:
            raise AssertionError(f"lane {lane}: fine bits {bits:07b} are no thermometer code")
        codes.append(8 * coarse + count)
    return codes


class Lanes:
    """Forwarded clock, byte clocks and lanes between the two dies' logic.

    Each physical lane delivers the TX bits LATENCY_BITS plus its own skew later.
    Inside its passing run of codes the bits arrive clean; outside it every 37th
    bit is flipped. A stuck lane delivers zeros.
    """

    def __init__(self, dut, runs, skews, stuck=()):
        self.dut = dut
        self.runs = list(runs)
        self.skews = list(skews)
        self.stuck = set(stuck)
        self.sent = [[] for _ in range(LANES)]
        self.read_bit = None
        self.word = 0
        self.clock_works = True

    async def start(self):
        dut = self.dut
        for name in ("tx_rstb", "rx_rstb", "tx_link_enable", "rx_link_enable", "div8", "clkw",
                     "rx_byte_in", "tx_data", "address", "write", "write_data", "read"):
            getattr(dut, name).value = 0
        Clock(dut.tx_clk_word, 8, unit="ns").start()
        Clock(dut.tx_clk_byte, 4, unit="ns").start()
        await Timer(3100, unit="ps")
        Clock(dut.rx_clk_word, 8, unit="ns").start()
        for _ in range(4):
            await FallingEdge(dut.rx_clk_word)
        dut.tx_rstb.value = 1
        dut.rx_rstb.value = 1
        cocotb.start_soon(self.transmit())
        cocotb.start_soon(self.forwarded_clock())
        cocotb.start_soon(self.core_data())

    async def transmit(self):
        dut = self.dut
        while True:
            await RisingEdge(dut.tx_clk_byte)
            await ReadOnly()
            out = int(dut.tx_byte_out.value)
            for lane in range(LANES):
                self.sent[lane].append((out >> (8 * lane)) & 0xFF)

    def bits(self, lane, first):
        """Eight bits of the lane's TX stream from bit index first, bit 0 first."""
        index, shift = divmod(first, 8)
        stream = self.sent[lane]
        if index < 0 or index + 1 >= len(stream):
            return 0
        return ((stream[index] | (stream[index + 1] << 8)) >> shift) & 0xFF

    def received(self, lane, first, code):
        if lane in self.stuck:
            return 0
        value = self.bits(lane, first)
        low, high = self.runs[lane]
        if not low <= code <= high:
            for bit in range(8):
                if (first + bit) % FLIP_SPACING == 0:
                    value ^= 1 << bit
        return value

    async def forwarded_clock(self):
        # div8 runs while the TX drives the clock and rx_div is out of reset; the
        # lanes' byte clocks need clk_rx's en and the dividers' release as well
        dut = self.dut
        await Timer(1700, unit="ps")
        phase = 0
        while True:
            await Timer(2, unit="ns")
            clock = self.clock_works and bool(dut.tx_clock_enable.value)
            if clock and dut.detect_rstb.value and phase % 2 == 0:
                dut.div8.value = 1 - int(dut.div8.value)
            lanes_run = clock and dut.en.value and dut.lane_rstb.value
            if lanes_run:
                level = 1 - (int(dut.clkw.value) & 1)
                if level == 0:
                    # bytes change on the falling edge and are taken on the rising edge
                    codes = lane_codes(dut)
                    if self.read_bit is None:
                        self.read_bit = 8 * len(self.sent[0]) - LATENCY_BITS
                    value = 0
                    for lane in range(LANES):
                        value |= self.received(lane, self.read_bit - self.skews[lane], codes[lane]) << (8 * lane)
                    dut.rx_byte_in.value = value
                    self.read_bit += 8
                dut.clkw.value = (1 << LANES) - 1 if level else 0
            else:
                self.read_bit = None
                dut.clkw.value = 0
            phase += 1

    async def core_data(self):
        dut = self.dut
        while True:
            await FallingEdge(dut.tx_clk_word)
            self.word += 1
            dut.tx_data.value = sum(data_word(self.word, lane) << (16 * lane) for lane in range(LOGICAL))

    async def enable(self, level):
        await FallingEdge(self.dut.rx_clk_word)
        self.dut.tx_link_enable.value = level
        self.dut.rx_link_enable.value = level
        return get_sim_time("ns") / 1000

    async def wait_link(self, limit_us):
        dut = self.dut
        end = get_sim_time("ns") / 1000 + limit_us
        while get_sim_time("ns") / 1000 < end:
            await FallingEdge(dut.rx_clk_word)
            if dut.rx_link_up.value and dut.tx_link_up.value:
                return get_sim_time("ns") / 1000
            if int(dut.rx_state.value) == 9:
                raise AssertionError(f"RX error, cause {int(dut.rx_error_cause.value)}")
        raise AssertionError(f"no link within {limit_us} us")

    async def read(self, address):
        # the register bus is registered at the common block's ports, so read_valid is awaited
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
        raise AssertionError(f"no read data for register {address:#04x}")

    async def write(self, address, data):
        dut = self.dut
        await FallingEdge(dut.rx_clk_word)
        dut.address.value = address
        dut.write_data.value = data
        dut.write.value = 1
        await FallingEdge(dut.rx_clk_word)
        dut.write.value = 0


def data_word(word, lane):
    return (word * 0x0101 + lane * 0x1111 + (word >> 3)) & 0xFFFF


async def check_data(dut, words=40):
    """Every logical lane carries the same TX word in each cycle, and the words run on."""
    seen = []
    for _ in range(200):
        await FallingEdge(dut.rx_clk_word)
        if not dut.rx_words_valid.value:
            continue
        value = int(dut.rx_words.value)
        lane_words = [(value >> (16 * lane)) & 0xFFFF for lane in range(LOGICAL)]
        seen.append(lane_words)
        if len(seen) == words:
            break
    assert len(seen) == words, f"only {len(seen)} valid words"
    first = next(word for word in range(1, 100000) if data_word(word, 0) == seen[0][0])
    for offset, lane_words in enumerate(seen):
        wanted = [data_word(first + offset, lane) for lane in range(LOGICAL)]
        assert lane_words == wanted, f"word {offset}: {[hex(w) for w in lane_words]}"


async def lane_result(lanes, lane):
    word = await lanes.read(LANE + lane)
    return {"code": word & 0x7F, "left": (word >> 8) & 0x7F, "right": (word >> 16) & 0x7F,
            "bad": (word >> 24) & 1, "logical": (word >> 27) & 0x1F}


RUNS = [(30 + 2 * lane, 70 + 3 * lane) for lane in range(LANES)]
SKEWS = [(5 * lane) % 23 for lane in range(LANES)]


@cocotb.test()
async def cold_wake_and_data(dut):
    lanes = Lanes(dut, RUNS, SKEWS)
    await lanes.start()
    start = await lanes.enable(1)
    up = await lanes.wait_link(60)
    dut._log.info(f"cold wake of 18 lanes: {up - start:.2f} us")
    assert up - start < 60
    for lane in range(LANES):
        low, high = RUNS[lane]
        result = await lane_result(lanes, lane)
        wanted = {"code": (low + high) // 2, "left": low, "right": high, "bad": 0,
                  "logical": lane if lane < LOGICAL else 31}
        assert result == wanted, f"lane {lane}: {result}, not {wanted}"
    assert int(dut.tx_mask.value) == 0
    await check_data(dut)


@cocotb.test()
async def stuck_lane_goes_to_a_spare_and_retrains(dut):
    lanes = Lanes(dut, RUNS, SKEWS, stuck=[7])
    await lanes.start()
    await lanes.enable(1)
    await lanes.wait_link(60)
    assert int(dut.tx_mask.value) == 1 << 7
    assert (await lane_result(lanes, 7))["bad"] == 1
    assert (await lane_result(lanes, 8))["logical"] == 7
    await check_data(dut)

    # idle, the lanes drift by three codes, and a quick retrain follows them
    await lanes.enable(0)
    for _ in range(100):
        await FallingEdge(dut.rx_clk_word)
    assert not dut.en.value and not dut.lane_rstb.value and not dut.tx_clock_enable.value
    lanes.runs = [(low + 3, high + 3) for low, high in RUNS]
    start = await lanes.enable(1)
    up = await lanes.wait_link(20)
    dut._log.info(f"quick retrain: {up - start:.2f} us")
    assert up - start < 10
    for lane in range(LANES):
        if lane == 7:
            continue
        low, high = lanes.runs[lane]
        result = await lane_result(lanes, lane)
        assert (result["code"], result["left"], result["right"]) == ((low + high) // 2, low, high), f"lane {lane}: {result}"
    await check_data(dut)


@cocotb.test()
async def three_stuck_lanes_end_in_error(dut):
    lanes = Lanes(dut, RUNS, SKEWS, stuck=[1, 8, 15])
    await lanes.start()
    await lanes.enable(1)
    for _ in range(60000 // 8):
        await FallingEdge(dut.rx_clk_word)
        if int(dut.rx_state.value) == RX_ERROR and int(dut.tx_state.value) == TX_ERROR:
            break
    assert (int(dut.rx_error_cause.value), int(dut.tx_error_cause.value)) == (CAUSE_LANES, CAUSE_LANES)
    assert int(dut.tx_mask.value) == (1 << 1) | (1 << 8) | (1 << 15)
    status = await lanes.read(STATUS)
    assert (status & 0xF, (status >> 4) & 0xF, (status >> 8) & 1) == (RX_ERROR, CAUSE_LANES, 0)
    assert not dut.en.value and not dut.lane_rstb.value and not dut.tx_clock_enable.value
    assert not dut.rx_words_valid.value


@cocotb.test()
async def clock_that_never_starts_is_reported(dut):
    lanes = Lanes(dut, RUNS, SKEWS)
    lanes.clock_works = False
    await lanes.start()
    await lanes.enable(1)
    for _ in range(12000 // 8):
        await FallingEdge(dut.rx_clk_word)
    status = await lanes.read(STATUS)
    assert (status & 0xF, (status >> 4) & 0xF, (status >> 16) & 0xFF) == (RX_ERROR, CAUSE_CLOCK_TIMEOUT, 0)
    assert (int(dut.tx_state.value), int(dut.tx_error_cause.value)) == (TX_ERROR, CAUSE_PEER)
    assert not dut.en.value and not dut.lane_rstb.value and not dut.detect_rstb.value
    assert int(dut.sel.value) == 0 and int(dut.fine.value) == 0


@cocotb.test()
async def code_override_in_data_waits_for_the_next_wake(dut):
    # The override is written in data: the delay line keeps its code until the next
    # wake, whose retrain applies it without a scan and ends with the framing sequence.
    lanes = Lanes(dut, RUNS, SKEWS)
    await lanes.start()
    await lanes.enable(1)
    await lanes.wait_link(60)
    before = lane_codes(dut)
    low, high = RUNS[5]
    forced_code = high - 4
    assert forced_code != before[5]
    await lanes.write(FORCE_CODE + 5, (1 << 31) | forced_code)
    for _ in range(50):
        await FallingEdge(dut.rx_clk_word)
    assert lane_codes(dut) == before
    assert (await lanes.read(PITCH + 5)) >> 9 & 1 == 0
    await check_data(dut)

    await lanes.enable(0)
    for _ in range(100):
        await FallingEdge(dut.rx_clk_word)
    assert lane_codes(dut) == before
    await lanes.enable(1)
    await lanes.wait_link(20)
    after = lane_codes(dut)
    assert after[5] == forced_code
    assert [code for lane, code in enumerate(after) if lane != 5] == \
        [code for lane, code in enumerate(before) if lane != 5]
    result = await lane_result(lanes, 5)
    assert (result["code"], result["bad"]) == (forced_code, 0)
    assert (await lanes.read(PITCH + 5)) >> 9 & 1 == 1
    await check_data(dut)


@cocotb.test()
async def pitch_page_shows_each_lane(dut):
    lanes = Lanes(dut, RUNS, SKEWS)
    await lanes.start()
    await lanes.enable(1)
    await lanes.wait_link(60)
    for lane in range(LANES):
        word = await lanes.read(PITCH + lane)
        # one passing run a lane, so no eye pitch was found, nothing moved and nothing forced
        assert word == 0, f"lane {lane}: pitch page {word:#x}"

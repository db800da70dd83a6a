"""cocotb tests of pitar_regs with 18 lanes' register stages: field positions, overrides, scan timing, refused writes and dropped reads."""

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, Timer

LANES = 18
STATUS, BAD, MASK, USED, FORCE_MASK, SCAN, LANE, FORCE_CODE, PITCH = 0x00, 0x01, 0x02, 0x03, 0x04, 0x05, 0x20, 0x40, 0x60
SETTLE_MIN = 8
REFUSED_BIT = 10
DROPPED_BIT = 11

# a lane page's token leaves the register block, passes two registers in each stage and
# comes back into the block's read register
CHAIN_WORDS = 2 * LANES + 2
READ_WORDS = CHAIN_WORDS + 8


# every lane's pitch differs, and one is 0 (not found)
PITCHES = [0 if lane == 6 else (9 * lane + 20) % 128 for lane in range(LANES)]


def pack(values, width):
    return sum(value << (width * index) for index, value in enumerate(values))


def field(word, low, width):
    return (word >> low) & ((1 << width) - 1)


async def started(dut):
    dut.rstb.value = 0
    dut.address.value = 0
    dut.write.value = 0
    dut.write_data.value = 0
    dut.read.value = 0

    # every lane differs, and left and right differ from the code
    codes = [(5 * lane + 3) % 128 for lane in range(LANES)]
    lefts = [(7 * lane + 11) % 128 for lane in range(LANES)]
    rights = [(3 * lane + 90) % 128 for lane in range(LANES)]
    logical = [31 if lane in (4, 17) else lane - (lane > 4) for lane in range(LANES)]
    dut.lane_code.value = pack(codes, 7)
    dut.lane_left.value = pack(lefts, 7)
    dut.lane_right.value = pack(rights, 7)
    dut.lane_bad.value = 1 << 4
    dut.lane_trained.value = ((1 << LANES) - 1) & ~(1 << 4)
    dut.lane_fallback.value = 1 << 9
    dut.lane_pitch.value = pack(PITCHES, 7)
    dut.lane_pitch_moved.value = (1 << 2) | (1 << 11)
    dut.lane_forced.value = 1 << 13
    dut.lane_logical.value = pack(logical, 5)
    dut.lane_used.value = ((1 << LANES) - 1) & ~((1 << 4) | (1 << 17))
    dut.mask.value = 1 << 4
    dut.wake_state.value = 7
    dut.error_cause.value = 5
    dut.link_up.value = 1
    dut.retraining.value = 0
    dut.clock_count.value = 33

    Clock(dut.clk, 8, unit="ns").start()
    await FallingEdge(dut.clk)
    dut.rstb.value = 1
    await FallingEdge(dut.clk)
    return codes, lefts, rights, logical


async def read_timed(dut, address):
    """One read; the data and the word clock edges from the strobe's to the one that shows it."""
    dut.address.value = address
    dut.read.value = 1
    await FallingEdge(dut.clk)
    dut.read.value = 0
    for edges in range(1, READ_WORDS):
        if dut.read_valid.value:
            data = int(dut.read_data.value)
            await FallingEdge(dut.clk)
            assert not dut.read_valid.value, f"read_valid held for register {address:#04x}"
            return data, edges
        await FallingEdge(dut.clk)
    raise AssertionError(f"no read data for register {address:#04x} within {READ_WORDS} words")


async def read(dut, address):
    return (await read_timed(dut, address))[0]


async def write(dut, address, data):
    """One write; a FORCE_CODE write is awaited until it has come round the chain."""
    dut.address.value = address
    dut.write_data.value = data
    dut.write.value = 1
    await FallingEdge(dut.clk)
    dut.write.value = 0
    for _ in range(READ_WORDS):
        if not dut.writes_pending.value:
            return
        await FallingEdge(dut.clk)
    raise AssertionError(f"the write to {address:#04x} did not come round the chain")


@cocotb.test()
async def status_fields(dut):
    await started(dut)
    status = await read(dut, STATUS)
    assert (field(status, 0, 4), field(status, 4, 4), field(status, 8, 1), field(status, 9, 1)) == (7, 5, 1, 0)
    assert field(status, 16, 8) == 33 and field(status, 10, 6) == 0 and field(status, 24, 8) == 0
    assert field(status, REFUSED_BIT, 1) == 0 and field(status, DROPPED_BIT, 1) == 0
    assert await read(dut, BAD) == 1 << 4
    assert await read(dut, MASK) == 1 << 4
    assert await read(dut, USED) == ((1 << LANES) - 1) & ~((1 << 4) | (1 << 17))


@cocotb.test()
async def lane_fields(dut):
    codes, lefts, rights, logical = await started(dut)
    for lane in range(LANES):
        word = await read(dut, LANE + lane)
        found = (field(word, 0, 7), field(word, 8, 7), field(word, 16, 7),
                 field(word, 24, 1), field(word, 25, 1), field(word, 26, 1), field(word, 27, 5))
        wanted = (codes[lane], lefts[lane], rights[lane], int(lane == 4), int(lane != 4), int(lane == 9), logical[lane])
        assert found == wanted, f"lane {lane}: {found}, not {wanted}"
        assert field(word, 7, 1) == field(word, 15, 1) == field(word, 23, 1) == 0


@cocotb.test()
async def read_latency(dut):
    await started(dut)
    assert (await read_timed(dut, STATUS))[1] == 1
    for address in (LANE, LANE + 17, FORCE_CODE + 9, PITCH + 4):
        data, edges = await read_timed(dut, address)
        assert edges == CHAIN_WORDS, f"{address:#04x} took {edges} words"
    # an address outside every page reads at once
    assert await read_timed(dut, LANE + LANES) == (0, 1)


@cocotb.test()
async def read_in_flight_drops_the_next(dut):
    codes, *_ = await started(dut)
    dut.address.value = LANE + 7
    dut.read.value = 1
    await FallingEdge(dut.clk)
    dut.address.value = STATUS
    await FallingEdge(dut.clk)
    dut.read.value = 0

    # the lane read alone comes back, and the drop is flagged until STATUS is read
    answers = []
    for _ in range(READ_WORDS):
        if dut.read_valid.value:
            answers.append(int(dut.read_data.value))
        await FallingEdge(dut.clk)
    assert len(answers) == 1 and field(answers[0], 0, 7) == codes[7], f"answers {answers}"
    assert field(await read(dut, BAD), 0, LANES) == 1 << 4
    assert field(await read(dut, STATUS), DROPPED_BIT, 1) == 1
    assert field(await read(dut, STATUS), DROPPED_BIT, 1) == 0

    # a lane read in the same cycle as a FORCE_CODE write is dropped, and the write is taken
    dut.address.value = FORCE_CODE + 2
    dut.write_data.value = (1 << 31) | 17
    dut.write.value = 1
    dut.read.value = 1
    await FallingEdge(dut.clk)
    dut.write.value = 0
    dut.read.value = 0
    for _ in range(READ_WORDS):
        assert not dut.read_valid.value
        await FallingEdge(dut.clk)
    assert int(dut.force_code_enable.value) == 1 << 2
    assert field(await read(dut, STATUS), DROPPED_BIT, 1) == 1


@cocotb.test()
async def write_pending_until_it_comes_round(dut):
    await started(dut)
    dut.address.value = FORCE_CODE + 17
    dut.write_data.value = (1 << 31) | 99
    dut.write.value = 1
    await FallingEdge(dut.clk)
    dut.write.value = 0
    pending = 0
    while dut.writes_pending.value:
        pending += 1
        assert pending < READ_WORDS
        await FallingEdge(dut.clk)
    assert pending == CHAIN_WORDS - 1, f"pending for {pending} words"
    assert int(dut.force_code_enable.value) == 1 << 17 and field(int(dut.force_code.value), 17 * 7, 7) == 99


@cocotb.test()
async def reset_values(dut):
    await started(dut)
    scan = await read(dut, SCAN)
    assert (field(scan, 0, 8), field(scan, 8, 8), field(scan, 16, 4)) == (8, 16, 6)
    assert await read(dut, FORCE_MASK) == 0
    for lane in range(LANES):
        assert await read(dut, FORCE_CODE + lane) == 0
    assert int(dut.force_code_enable.value) == 0 and int(dut.force_mask_enable.value) == 0
    assert (int(dut.settle_words.value), int(dut.window_words.value), int(dut.track_width.value)) == (8, 16, 6)


@cocotb.test()
async def forced_codes_reach_their_own_lane(dut):
    await started(dut)
    await write(dut, FORCE_CODE + 3, (1 << 31) | 0x55)
    await write(dut, FORCE_CODE + 16, 0x2A)
    assert await read(dut, FORCE_CODE + 3) == (1 << 31) | 0x55
    assert await read(dut, FORCE_CODE + 16) == 0x2A
    assert int(dut.force_code_enable.value) == 1 << 3
    codes = int(dut.force_code.value)
    assert field(codes, 3 * 7, 7) == 0x55 and field(codes, 16 * 7, 7) == 0x2A
    assert codes & ~((0x7F << 21) | (0x7F << 112)) == 0


@cocotb.test()
async def forced_mask_and_scan_timing(dut):
    await started(dut)
    await write(dut, FORCE_MASK, (1 << 31) | 0x20001)
    assert int(dut.force_mask_enable.value) == 1 and int(dut.force_mask.value) == 0x20001
    assert await read(dut, FORCE_MASK) == (1 << 31) | 0x20001

    await write(dut, SCAN, (4 << 16) | (32 << 8) | 12)
    assert (int(dut.settle_words.value), int(dut.window_words.value), int(dut.track_width.value)) == (12, 32, 4)
    assert field(await read(dut, STATUS), REFUSED_BIT, 1) == 0


def scan_word(settle, window, track):
    return (track << 16) | (window << 8) | settle


def scan_outputs(dut):
    return int(dut.settle_words.value), int(dut.window_words.value), int(dut.track_width.value)


@cocotb.test()
async def scan_timing_that_checks_nothing_is_refused(dut):
    await started(dut)
    await write(dut, SCAN, scan_word(12, 32, 4))
    refused = [(SETTLE_MIN - 1, 32, 4), (0, 32, 4), (12, 0, 4), (12, 32, 0), (0, 0, 0), (255, 0, 15)]
    for timing in refused:
        await write(dut, SCAN, scan_word(*timing))
        assert scan_outputs(dut) == (12, 32, 4), f"{timing} was taken"
        assert field(await read(dut, SCAN), 0, 20) == scan_word(12, 32, 4)
        assert field(await read(dut, STATUS), REFUSED_BIT, 1) == 1, f"{timing} not flagged"

    # the flag holds through reads and other writes, and the next accepted write clears it
    await write(dut, FORCE_MASK, 0)
    assert field(await read(dut, STATUS), REFUSED_BIT, 1) == 1
    await write(dut, SCAN, scan_word(SETTLE_MIN, 1, 1))
    assert scan_outputs(dut) == (SETTLE_MIN, 1, 1)
    assert field(await read(dut, STATUS), REFUSED_BIT, 1) == 0

    # the largest values are legal
    await write(dut, SCAN, scan_word(255, 255, 15))
    assert scan_outputs(dut) == (255, 255, 15)
    assert field(await read(dut, STATUS), REFUSED_BIT, 1) == 0


@cocotb.test()
async def pitch_page_fields(dut):
    await started(dut)
    for lane in range(LANES):
        word = await read(dut, PITCH + lane)
        found = (field(word, 0, 7), field(word, 8, 1), field(word, 9, 1))
        wanted = (PITCHES[lane], int(lane in (2, 11)), int(lane == 13))
        assert found == wanted, f"lane {lane}: {found}, not {wanted}"
        assert field(word, 7, 1) == 0 and field(word, 10, 22) == 0
    await write(dut, PITCH + 4, 0xFFFFFFFF)
    assert field(await read(dut, PITCH + 4), 0, 7) == PITCHES[4]


@cocotb.test()
async def read_only_and_empty_addresses(dut):
    codes, *_ = await started(dut)
    for address in (STATUS, BAD, MASK, USED, LANE + 2):
        await write(dut, address, 0xFFFFFFFF)
    assert int(dut.force_code_enable.value) == 0 and int(dut.force_mask_enable.value) == 0
    assert field(await read(dut, LANE + 2), 0, 7) == codes[2]
    for address in (0x06, 0x1F, LANE + LANES, 0x3F, FORCE_CODE + LANES, 0x5F, PITCH + LANES, 0x7F, 0x80, 0xFF):
        assert await read(dut, address) == 0, f"address {address:#x} reads data"
    await write(dut, FORCE_CODE + LANES, (1 << 31) | 5)
    assert int(dut.force_code_enable.value) == 0


@cocotb.test()
async def reset_gives_known_outputs(dut):
    dut.rstb.value = 0
    dut.read.value = 0
    dut.write.value = 0
    await Timer(1, unit="ns")
    for name in ("read_data", "read_valid", "writes_pending", "force_code_enable", "force_code",
                 "force_mask_enable", "force_mask", "settle_words", "window_words", "track_width"):
        assert getattr(dut, name).value.is_resolvable, f"{name} unknown"

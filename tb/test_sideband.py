"""cocotb tests of pitar_sideband: two ends on word clocks of one frequency and unknown phase."""

import random

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge, Timer

PERIOD_PS = 8000
OVERSAMPLE = 8
FRAME_BITS = 24
FRAME_CYCLES = FRAME_BITS * OVERSAMPLE


class Link:
    """Both ends of sideband_top, with end b's clock started phase_ps after end a's."""

    def __init__(self, dut):
        self.dut = dut
        self.clocks = []
        self.listeners = []
        self.log = {"a": [], "b": []}
        self.errors = {"a": 0, "b": 0}

    async def start(self, phase_ps):
        dut = self.dut
        for clock in self.clocks:
            clock.stop()
        for listener in self.listeners:
            listener.cancel()
        dut.clk_a.value = 0
        dut.clk_b.value = 0
        dut.rstb.value = 0
        dut.flip_ab.value = 0
        dut.flip_ba.value = 0
        for end in "ab":
            getattr(dut, f"send_{end}").value = 0
            getattr(dut, f"send_type_{end}").value = 0
            getattr(dut, f"send_payload_{end}").value = 0
        await Timer(PERIOD_PS, unit="ps")
        clock_a = Clock(dut.clk_a, PERIOD_PS, unit="ps")
        clock_b = Clock(dut.clk_b, PERIOD_PS, unit="ps")
        clock_a.start()
        if phase_ps:
            await Timer(phase_ps, unit="ps")
        clock_b.start()
        self.clocks = [clock_a, clock_b]
        for _ in range(3):
            await FallingEdge(dut.clk_a)
        dut.rstb.value = 1
        self.log = {"a": [], "b": []}
        self.errors = {"a": 0, "b": 0}
        self.listeners = [cocotb.start_soon(self.listen(end)) for end in "ab"]

    async def listen(self, end):
        dut = self.dut
        clock = getattr(dut, f"clk_{end}")
        while True:
            await RisingEdge(clock)
            await Timer(1, unit="ps")
            if getattr(dut, f"received_{end}").value:
                self.log[end].append((int(getattr(dut, f"received_type_{end}").value),
                                      int(getattr(dut, f"received_payload_{end}").value)))
            if getattr(dut, f"frame_error_{end}").value:
                self.errors[end] += 1

    async def send(self, end, kind, payload):
        """Send one frame from end and return once it has left the wire."""
        dut = self.dut
        clock = getattr(dut, f"clk_{end}")
        await FallingEdge(clock)
        assert not getattr(dut, f"send_busy_{end}").value
        getattr(dut, f"send_{end}").value = 1
        getattr(dut, f"send_type_{end}").value = kind
        getattr(dut, f"send_payload_{end}").value = payload
        await FallingEdge(clock)
        getattr(dut, f"send_{end}").value = 0
        while getattr(dut, f"send_busy_{end}").value:
            await FallingEdge(clock)


async def settle(dut):
    # the far end decides the stop bit a few cycles after the frame has left
    for _ in range(OVERSAMPLE):
        await FallingEdge(dut.clk_a)


@cocotb.test()
async def idle_line_is_high(dut):
    link = Link(dut)
    await link.start(3000)
    for _ in range(50):
        await FallingEdge(dut.clk_a)
        assert dut.line_ab.value == 1 and dut.line_ba.value == 1
        assert not dut.send_busy_a.value and not dut.send_busy_b.value
    assert link.log == {"a": [], "b": []} and link.errors == {"a": 0, "b": 0}


@cocotb.test()
async def frame_on_the_wire(dut):
    # type 6, payload 0x2A5C3: bit 0 first, start low, even parity, stop high
    link = Link(dut)
    await link.start(0)
    kind, payload = 6, 0x2A5C3
    bits = [0] + [(kind >> i) & 1 for i in range(3)] + [(payload >> i) & 1 for i in range(18)]
    bits += [sum(bits) % 2, 1]
    assert bits[-2] == 1

    dut.send_type_a.value = kind
    dut.send_payload_a.value = payload
    await FallingEdge(dut.clk_a)
    dut.send_a.value = 1
    await FallingEdge(dut.clk_a)
    dut.send_a.value = 0
    seen = []
    for _ in range(FRAME_CYCLES):
        seen.append(int(dut.line_ab.value))
        await FallingEdge(dut.clk_a)
    assert seen == [bit for bit in bits for _ in range(OVERSAMPLE)]
    assert not dut.send_busy_a.value and dut.line_ab.value == 1
    await settle(dut)
    assert link.log["b"] == [(kind, payload)]


@cocotb.test()
async def frames_cross_at_every_phase(dut):
    rng = random.Random(11)
    link = Link(dut)
    for step in range(16):
        phase = step * PERIOD_PS // 16
        await link.start(phase)
        sent = {"a": [], "b": []}
        frames = [(0x7, 0x3FFFF), (0x0, 0x00000), (0x1, 0x00001), (0x4, 0x20000)]
        frames += [(rng.randrange(8), rng.randrange(1 << 18)) for _ in range(4)]
        for kind, payload in frames:
            # both directions at once, the b side with the payload reversed
            back = int(f"{payload:018b}"[::-1], 2)
            task = cocotb.start_soon(link.send("b", kind ^ 5, back))
            await link.send("a", kind, payload)
            await task
            sent["a"].append((kind, payload))
            sent["b"].append((kind ^ 5, back))
        await settle(dut)
        assert link.log["b"] == sent["a"], f"phase {phase} ps: a to b got {link.log['b']}"
        assert link.log["a"] == sent["b"], f"phase {phase} ps: b to a got {link.log['a']}"
        assert link.errors == {"a": 0, "b": 0}, f"phase {phase} ps: {link.errors}"


@cocotb.test()
async def back_to_back_frames(dut):
    link = Link(dut)
    await link.start(5500)
    frames = [(3, 0x15555), (5, 0x2AAAA), (2, 0x0F0F0)]
    for kind, payload in frames:
        await link.send("a", kind, payload)
    await settle(dut)
    assert link.log["b"] == frames and link.errors["b"] == 0


async def send_with_flip(link, bit, phase):
    """Send one frame from a to b with the wire inverted for the whole of one bit."""
    dut = link.dut
    await FallingEdge(dut.clk_a)
    dut.send_type_a.value = 5
    dut.send_payload_a.value = 0x1B2C7
    dut.send_a.value = 1
    await FallingEdge(dut.clk_a)
    dut.send_a.value = 0
    for _ in range(bit * OVERSAMPLE - 1):
        await FallingEdge(dut.clk_a)
    await RisingEdge(dut.clk_a)
    await Timer(phase, unit="ps")
    dut.flip_ab.value = 1
    await Timer(OVERSAMPLE * PERIOD_PS, unit="ps")
    dut.flip_ab.value = 0
    while dut.send_busy_a.value:
        await FallingEdge(dut.clk_a)
    await settle(dut)


@cocotb.test()
async def flipped_bit_is_dropped_and_flagged(dut):
    link = Link(dut)
    for bit in range(1, FRAME_BITS):
        phase = 1000 + 500 * (bit % 8)
        await link.start(phase)
        await send_with_flip(link, bit, 100)
        assert link.log["b"] == [], f"bit {bit}: frame with a flipped bit was taken: {link.log['b']}"
        assert link.errors["b"] == 1, f"bit {bit}: {link.errors['b']} frame errors, not 1"

        # the next clean frame goes through
        await link.send("a", 2, 0x3C3C3)
        await settle(dut)
        assert link.log["b"] == [(2, 0x3C3C3)] and link.errors["b"] == 1


@cocotb.test()
async def short_glitch_is_outvoted(dut):
    # one sample's worth of noise in the middle of every bit changes nothing
    link = Link(dut)
    await link.start(2000)
    dut.send_type_a.value = 1
    dut.send_payload_a.value = 0x12345
    await FallingEdge(dut.clk_a)
    dut.send_a.value = 1
    await FallingEdge(dut.clk_a)
    dut.send_a.value = 0
    for _ in range(FRAME_BITS):
        for sample in range(OVERSAMPLE):
            dut.flip_ab.value = 1 if sample == 4 else 0
            await FallingEdge(dut.clk_a)
    dut.flip_ab.value = 0
    await settle(dut)
    assert link.log["b"] == [(1, 0x12345)] and link.errors["b"] == 0


@cocotb.test()
async def reset_gives_known_outputs(dut):
    dut.rstb.value = 0
    for end in "ab":
        getattr(dut, f"send_{end}").value = 0
    dut.flip_ab.value = 0
    dut.flip_ba.value = 0
    await Timer(1, unit="ns")
    for name in ("send_busy", "received", "received_type", "received_payload", "frame_error"):
        for end in "ab":
            assert getattr(dut, f"{name}_{end}").value.is_resolvable, f"{name}_{end} unknown"
    assert dut.line_ab.value == 1 and dut.line_ba.value == 1

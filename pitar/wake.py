"""Cold wake and quick retrain of the whole module on Icarus, with 18 lane models on the RTL."""

import json
import os
import pickle
import sys
from dataclasses import replace
from pathlib import Path

import cocotb
import numpy as np
from cocotb.triggers import FallingEdge, RisingEdge
from cocotb.utils import get_sim_time
from cocotb_tools.runner import get_runner

from pitar.model import CODES, LaneModel, LaneParameters, receive_lanes

ROOT = Path(__file__).resolve().parents[1]
RTL = [ROOT / "rtl" / name for name in (
    "pitar_prbs7.sv", "pitar_prbs7_check.sv", "pitar_phase_scan.sv", "pitar_rx_fifo.sv",
    "pitar_tx_lane.sv", "pitar_word_align.sv", "pitar_lane_map.sv", "pitar_lane_steer_tx.sv",
    "pitar_lane_steer_rx.sv", "pitar_sideband.sv", "pitar_wake_tx.sv", "pitar_wake_rx.sv",
    "pitar_regs.sv", "pitar_tx.sv", "pitar_rx.sv", "pitar_top.sv")]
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

# RX registers
STATUS = 0x00
BAD = 0x01
MASK = 0x02
USED = 0x03
LANE = 0x20

# RX and TX states
RX_DATA, RX_IDLE, RX_ERROR = 7, 8, 9
TX_DATA, TX_IDLE, TX_ERROR = 5, 6, 7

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


def wake_status(value):
    """Fields of the RX status register."""
    return {
        "state": value & 0xF,
        "cause": (value >> 4) & 0xF,
        "link_up": bool((value >> 8) & 1),
        "retraining": bool((value >> 9) & 1),
        "clock_count": (value >> 16) & 0xFF,
    }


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


class Module:
    """bench_module on Icarus with one LaneModel a physical lane.

    What is modelled: every lane's slicer decisions come from its LaneModel at the
    code the RTL drives, for the bits that TX lane actually sent, with the
    neighbouring physical lanes' own bits as crosstalk (the two outer lanes have
    one quiet neighbour). The bytes reach all 18 FIFOs on one shared byte clock,
    since the lanes share the forwarded clock, and the forwarded clock runs only
    while the TX drives it. div8 is the detector's /8 at the word rate.

    What is left out: the RX sees a TX byte CHUNK_BYTES plus a few bytes late, about
    200 ns where silicon takes a few ns, because each lane's decisions are computed a
    chunk at a time. clk_rx's settling is a fixed SETTLE_BYTES (40 ns) of random
    bytes after the byte clock starts, and each lane's byte clock does not move with
    its own code. A new code takes effect at the next byte, with no glitch.
    """

    def __init__(self, dut, lanes, seed=1, clock_works=True):
        self.dut = dut
        self.random = np.random.default_rng(seed)
        self.clock_works = clock_works
        self.sent = Sent()
        self.streams = [(self.sent.lane(lane), self.sent.lane(lane - 1), self.sent.lane(lane + 1))
                        for lane in range(LANES)]
        self.set_lanes(lanes)
        self.running_bytes = 0

    def set_lanes(self, lanes):
        """Put new lane models (LaneModel, or LaneParameters to build one from) on the lanes."""
        if len(lanes) != LANES:
            raise ValueError(f"{len(lanes)} lanes given, not {LANES}")
        self.models = [lane if isinstance(lane, LaneModel) else LaneModel(lane) for lane in lanes]
        reach = max(model.reach_bits() for model in self.models)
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
        for _ in range(4):
            await FallingEdge(dut.rx_clk_word)
        dut.tx_rstb.value = 1
        dut.rx_rstb.value = 1
        for _ in range(4):
            await FallingEdge(dut.rx_clk_word)
        self.resume()

    def resume(self):
        """Feed the lanes again in a later test of the same simulation."""
        cocotb.start_soon(self._lanes())

    # lanes

    def _decide(self, codes, slot_byte):
        # lanes whose block of decisions has run out or whose code has moved get a new block
        stale = [lane for lane in range(LANES) if self.cache[lane] is None or self.cache[lane][0] != codes[lane]
                 or not self.cache[lane][1] <= slot_byte < self.cache[lane][1] + CHUNK_BYTES]
        if stale:
            bits = receive_lanes([self.models[lane] for lane in stale], [codes[lane] for lane in stale],
                                 8 * CHUNK_BYTES, 8 * slot_byte, [self.streams[lane] for lane in stale])
            for row, lane in enumerate(stale):
                self.cache[lane] = (codes[lane], slot_byte, np.packbits(bits[row], bitorder="little"))
        return bytes(int(self.cache[lane][2][slot_byte - self.cache[lane][1]]) for lane in range(LANES))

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
                value = int(dut.code.value)
                codes = [(value >> (7 * lane)) & 0x7F for lane in range(LANES)]
                received = self._decide(codes, index - self.latency_bytes)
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
        dut = self.dut
        await FallingEdge(dut.rx_clk_word)
        dut.address.value = address
        dut.read.value = 1
        await FallingEdge(dut.rx_clk_word)
        dut.read.value = 0
        if not dut.read_valid.value:
            raise RuntimeError(f"no read data for register {address:#04x}")
        return int(dut.read_data.value)

    async def lanes(self):
        return [lane_status(await self.read(LANE + lane)) for lane in range(LANES)]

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


def pass_map(parameters, first_bit=0):
    """Codes at which the lane's own model scan finds no error."""
    return LaneModel(parameters).scan_errors(first_bit=first_bit) == 0


def code_inside_run(parameters, status):
    """Whether a trained code and its edges sit in a passing run of the lane's own scan.

    The RTL's windows fall on other bits of the stream than the model's, so an
    edge may differ by a code where jitter lands differently.
    """
    passing = pass_map(parameters)
    code, left, right = status["code"], status["left"], status["right"]
    if not passing[code]:
        return False
    low = code
    while low > 0 and passing[low - 1]:
        low -= 1
    high = code
    while high < CODES - 1 and passing[high + 1]:
        high += 1
    return abs(low - left) <= 1 and abs(high - right) <= 1


@cocotb.test()
async def module_wake(dut):
    """Cold wake, idle, skew drift and quick retrain of all 18 lanes; figures as JSON."""
    with open(os.environ[PLAN_VARIABLE], "rb") as stream:
        plan = pickle.load(stream)
    lanes = plan["lanes"]
    module = Module(dut, lanes, seed=plan["seed"])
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
    cold = await module.lanes()
    result["cold_lanes"] = cold

    # idle, drift, quick retrain
    await module.sleep()
    moved = drifted(lanes, plan["seed"])
    module.set_lanes(moved)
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


def run_cocotb(module, testcase, toplevel, sources, out_dir, extra_env, seed=1):
    """Build and run cocotb testcases on Icarus; returns {testcase: passed} from the results file."""
    for source in sources:
        if not Path(source).is_file():
            raise FileNotFoundError(f"source {source} is missing")
    out_dir = Path(out_dir).resolve()
    out_dir.mkdir(parents=True, exist_ok=True)
    results_xml = out_dir / "results.xml"
    results_xml.unlink(missing_ok=True)
    runner = get_runner("icarus")
    runner.build(sources=sources, hdl_toplevel=toplevel, build_dir=out_dir / "sim_build", always=True,
                 timescale=("1ns", "1ps"), log_file=out_dir / "build.log")
    # the runner exits rather than raises when it runs under pytest
    try:
        runner.test(test_module=module, testcase=testcase, hdl_toplevel=toplevel, build_dir=out_dir / "sim_build",
                    test_dir=out_dir, seed=seed, results_xml=str(results_xml), extra_env=extra_env,
                    log_file=out_dir / "sim.log")
    except SystemExit as stop:
        if not results_xml.is_file():
            raise RuntimeError(f"the simulation did not run, see {out_dir / 'sim.log'}") from stop
    if not results_xml.is_file():
        raise RuntimeError(f"the simulation wrote no results, see {out_dir / 'sim.log'}")
    return read_results(results_xml)


def read_results(results_xml):
    import xml.etree.ElementTree as tree

    outcome = {}
    for case in tree.parse(results_xml).iter("testcase"):
        failed = any(child.tag in ("failure", "error") for child in case)
        outcome[case.get("name")] = not failed
    return outcome


def wake_figures(parameters, seed=1, out_dir="build/wake"):
    """Cold wake, idle and quick retrain of the whole module on the RTL, on one corner's lanes.

    Eighteen LaneModels are built from parameters with fixed-seed skews within one
    UI either way (module_lanes), and drive pitar_top through bench_module on Icarus
    as Module describes. After the cold wake the link idles, every lane's skew moves
    by DRIFT_CODES delay steps either way, and the link wakes again with a quick
    retrain. Times are counted in RX word clocks (8 ns) of the simulation, from the
    link enable to both dies in data, all lanes trained and aligned.

    Returns wake_time_us, retrain_time_us, margin_ui and retrain_fallbacks, the
    number of lanes whose edge left its window so that the retrain scanned them in
    full (a run that drifts onto code 0 or 127 does so). margin_ui is the worst
    lane's code_margin_ui at its trained code, after the cold wake and after the
    retrain: a dual-Dirac estimate at 1e-12 with the lanes' random jitter (3 ps rms
    on clock and on data unless the parameters say otherwise) and the deterministic
    jitter of the eye without jitter (ISI and PRBS7 crosstalk of both neighbours)
    with the clock's wander, less twice the centring and duty error of the code. Raises RuntimeError when the
    RTL does not reach data or trains a lane outside its passing run.
    """
    lanes = module_lanes(parameters, seed)
    out_dir = Path(out_dir).resolve()
    out_dir.mkdir(parents=True, exist_ok=True)
    plan_file = out_dir / "wake_plan.pkl"
    result_file = out_dir / "wake.json"
    result_file.unlink(missing_ok=True)
    with open(plan_file, "wb") as stream:
        pickle.dump({"lanes": lanes, "seed": int(seed)}, stream)

    outcome = run_cocotb("pitar.wake", "module_wake", TOPLEVEL, SOURCES, out_dir,
                         {PLAN_VARIABLE: str(plan_file), RESULT_VARIABLE: str(result_file)}, seed=seed)
    if not outcome.get("module_wake") or not result_file.is_file():
        raise RuntimeError(f"the module wake failed in simulation, see {out_dir / 'sim.log'}")
    result = json.loads(result_file.read_text())
    if "failure" in result:
        raise RuntimeError(result["failure"])

    margins = {}
    for phase, phase_lanes in (("cold_lanes", lanes), ("retrain_lanes", drifted(lanes, seed))):
        margins[phase] = []
        for lane, (status, lane_parameters) in enumerate(zip(result[phase], phase_lanes)):
            if status["bad"] or not code_inside_run(lane_parameters, status):
                raise RuntimeError(f"lane {lane} after the {phase.split('_')[0]} wake holds code {status['code']} "
                                   f"with edges {status['left']} and {status['right']}, outside its passing run")
            margins[phase].append(LaneModel(lane_parameters).code_margin_ui(status["code"]))
    return wake_summary(result, margins)


def wake_summary(result, margins):
    """wake_figures' figures from the bench's result and the lanes' margins (UI) of each wake.

    margins holds a list of margins under cold_lanes and one under retrain_lanes, and
    margin_ui is the smallest of all of them.
    """
    return {
        "wake_time_us": result["cold_words"] * WORD_NS / 1000,
        "retrain_time_us": result["retrain_words"] * WORD_NS / 1000,
        "margin_ui": float(min(margin for phase in margins.values() for margin in phase)),
        "retrain_fallbacks": sum(1 for status in result["retrain_lanes"] if status["fallback"]),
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

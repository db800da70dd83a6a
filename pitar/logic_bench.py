"""Self-checking bench of the module's logic around the lane model, on Icarus."""

import argparse
import concurrent.futures
import importlib.util
import os
import pickle
import resource
import sys
from dataclasses import replace
from pathlib import Path

import cocotb
import numpy as np
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, Timer

from pitar import measure, wake
from pitar.lane import stdout_to
from pitar.model import LaneModel, LaneParameters
from pitar.prbs import to_words
from pitar.wake import (BAD, LANES, MASK, RX_DATA, RX_ERROR, RX_IDLE, TX_DATA, TX_ERROR, TX_IDLE, USED, WORD_NS,
                        Module, code_inside_run, code_step_ps, module_lanes)

ROOT = wake.ROOT
SYNTHETIC = ROOT / "tests" / "cases" / "synthetic_lane.py"
PARAMETERS_VARIABLE = "PITAR_LOGIC_PARAMETERS"
SEED = 1

# error causes of the wake sequencers
CAUSE_CLOCK_TIMEOUT = 1
CAUSE_LANES = 3
CAUSE_PEER = 6

# a lane whose slicer offset is a whole volt decides the same level at every code
STUCK_V = 1.0

FULL_SCAN_WORDS = 128 * 24
# twice the retrain's window of 6 codes either side of an edge
FAR_DRIFT_CODES = 12

# FIFO case
FIFO_PHASES = 16
FIFO_WORDS = 1000
FIFO_STOP_WORDS = 12

# Module cases, a simulation for each group, the groups side by side. The retrain cases continue
# the link of the case before, so they share the cold wake's simulation.
MODULE_GROUPS = [
    ["cold_wake", "quick_retrain_after_drift", "edge_outside_window_falls_back"],
    ["stuck_lane_goes_to_spare"],
    ["three_bad_lanes_end_in_error"],
    ["skew_extremes_on_alternate_lanes"],
    ["forwarded_clock_never_starts"],
]
MODULE_CASES = [case for group in MODULE_GROUPS for case in group]
FIFO_CASES = ["fifo_every_clock_phase"]

_link = {}


def _parameters():
    with open(os.environ[PARAMETERS_VARIABLE], "rb") as stream:
        return pickle.load(stream)


def _stuck(parameters, level):
    return replace(parameters, offset_v=STUCK_V if level == 0 else -STUCK_V)


def _drift_inside(parameters, status, codes):
    """The lane with its skew moved by whole codes, so that its run stays inside the code range.

    The run moves toward the middle of the range where the skew's own range allows,
    and the other way where it does not. A later sample moves the runs to lower codes.
    """
    toward_middle = 1.0 if status["code"] > 63 else -1.0
    for sign in (toward_middle, -toward_middle):
        skew = parameters.skew_ps + sign * codes * code_step_ps(parameters)
        left, right = status["left"] - sign * codes, status["right"] - sign * codes
        if abs(skew) <= parameters.ui_ps and left >= 1 and right <= 126:
            return replace(parameters, skew_ps=float(skew))
    raise AssertionError(f"no drift of {codes} codes keeps the run {status['left']}..{status['right']} inside")


async def _trained(module, lanes, what):
    found = await module.lanes()
    for lane, (status, parameters) in enumerate(zip(found, lanes)):
        assert not status["bad"] and status["trained"], f"{what}: lane {lane} is not trained ({status})"
        assert code_inside_run(parameters, status), \
            f"{what}: lane {lane} holds code {status['code']} and edges {status['left']}, {status['right']}, " \
            f"outside its passing run"
    return found


async def _in_data(module, words, limit, what):
    assert words is not None, f"{what}: no data state within {limit} words"
    assert int(module.dut.rx_state.value) == RX_DATA and int(module.dut.tx_state.value) == TX_DATA, \
        f"{what}: states RX {int(module.dut.rx_state.value)}, TX {int(module.dut.tx_state.value)}"
    status = await module.status()
    assert status["link_up"] and status["cause"] == 0, f"{what}: status {status}"
    return status


async def _data_through(module, what):
    missing = await module.check_data()
    assert not missing, f"{what}: logical lanes {missing} did not carry their words"


@cocotb.test()
async def cold_wake(dut):
    """All 18 lanes train inside their passing runs, no lane is steered out and data flows."""
    lanes = module_lanes(_parameters(), SEED)
    module = Module(dut, lanes, seed=SEED)
    await module.start()
    words = await module.wake(wake.COLD_WAKE_WORDS)
    await _in_data(module, words, wake.COLD_WAKE_WORDS, "cold wake")
    dut._log.info("cold wake took %.2f us", words * WORD_NS / 1000)
    found = await _trained(module, lanes, "cold wake")
    assert await module.read(MASK) == 0 and int(dut.tx_mask.value) == 0, "a lane was steered out"
    assert [status["logical"] for status in found] == list(range(16)) + [31, 31], "lane map is not the identity"
    await _data_through(module, "cold wake")
    _link.update(module=module, lanes=lanes, found=found)


@cocotb.test()
async def quick_retrain_after_drift(dut):
    """Idle keeps the codes; after every lane has drifted 3 codes the retrain tracks the edges."""
    assert "module" in _link, "no link from the cold wake to retrain"
    module, lanes, before = _link.pop("module"), _link["lanes"], _link["found"]
    module.resume()
    await module.sleep()
    assert int(dut.rx_state.value) == RX_IDLE and int(dut.tx_state.value) == TX_IDLE, "not idle"
    assert not dut.en.value and not dut.lane_rstb.value, "clk_rx or the lane dividers run in idle"
    kept = await module.lanes()
    assert [(s["code"], s["left"], s["right"]) for s in kept] == \
        [(s["code"], s["left"], s["right"]) for s in before], "idle lost codes or edges"

    # every edge stays inside the range, so each one moves within its window
    moved = [_drift_inside(parameters, status, wake.DRIFT_CODES) for parameters, status in zip(lanes, kept)]
    module.set_lanes(moved)
    module.enable(True)
    await module.words(40)
    assert (await module.status())["retraining"], "the wake is not a retrain"
    words = await module.until(lambda: module.link_up() or module.in_error(), wake.RETRAIN_WORDS)
    await _in_data(module, words, wake.RETRAIN_WORDS, "retrain")
    total = words + 40
    dut._log.info("quick retrain took %.2f us", total * WORD_NS / 1000)
    found = await _trained(module, moved, "retrain")
    assert not any(status["fallback"] for status in found), "a lane fell back to a full scan"
    assert total < FULL_SCAN_WORDS, f"the retrain took {total} words, as long as a full scan"
    await _data_through(module, "retrain")
    _link.update(module=module, lanes=moved, found=found)


@cocotb.test()
async def edge_outside_window_falls_back(dut):
    """A lane whose run moves 12 codes, past its 6-code windows, falls back to a full scan."""
    assert "module" in _link, "no link from the retrain to drift again"
    module, lanes, before = _link.pop("module"), _link["lanes"], _link["found"]
    module.resume()
    await module.sleep()
    victim = 5
    moved = list(lanes)
    moved[victim] = _drift_inside(lanes[victim], before[victim], FAR_DRIFT_CODES)
    module.set_lanes(moved)
    words = await module.wake(wake.RETRAIN_WORDS)
    await _in_data(module, words, wake.RETRAIN_WORDS, "fallback")
    found = await _trained(module, moved, "fallback")
    fell_back = [lane for lane, status in enumerate(found) if status["fallback"]]
    assert fell_back == [victim], f"lanes {fell_back} fell back, not lane {victim} alone"
    assert words > FULL_SCAN_WORDS, f"the wake took {words} words, shorter than a full scan"
    await _data_through(module, "fallback")


def _carries(sent, words):
    # the 16-bit words, bit 0 first, one after another somewhere in the sent bits
    for start in range(sent.size - 16 * words.size + 1):
        if np.array_equal(to_words(sent[start:start + 16 * words.size], 16), words):
            return True
    return False


@cocotb.test()
async def stuck_lane_goes_to_spare(dut):
    """A lane stuck at 0 passes the checker at every code, is marked bad, and the spare takes over."""
    stuck = 5
    lanes = module_lanes(_parameters(), SEED)
    lanes[stuck] = _stuck(lanes[stuck], 0)
    module = Module(dut, lanes, seed=SEED)
    await module.start()
    words = await module.wake(wake.COLD_WAKE_WORDS)
    await _in_data(module, words, wake.COLD_WAKE_WORDS, "stuck lane")
    found = await module.lanes()
    assert found[stuck]["bad"] and not found[stuck]["trained"], f"stuck lane {found[stuck]}"
    others = [lane for lane in range(LANES) if lane != stuck]
    for lane in others:
        assert code_inside_run(lanes[lane], found[lane]), f"lane {lane} {found[lane]} outside its run"
    assert await module.read(BAD) == 1 << stuck, "bad-lane register"
    assert await module.read(MASK) == 1 << stuck and int(dut.tx_mask.value) == 1 << stuck, "mask on the dies"
    assert await module.read(USED) == ((1 << 17) - 1) & ~(1 << stuck), "used lanes"
    expected = [physical - (physical > stuck) if physical != stuck and physical < 17 else 31
                for physical in range(LANES)]
    assert [status["logical"] for status in found] == expected, "lane map"

    # logical words through the link, and on the TX physical lanes that now carry them
    generator = np.random.default_rng(11)
    sent = generator.integers(0, 1 << 16, (24, 16), dtype=np.int64)
    missing = await module.check_data(words=24, seed=11)
    assert not missing, f"logical lanes {missing} did not carry their words"
    for logical in range(stuck, 16):
        physical = logical + 1
        assert _carries(module.sent.recent(physical, 16 * 200), sent[:, logical]), \
            f"physical lane {physical} does not carry logical lane {logical}"


@cocotb.test()
async def three_bad_lanes_end_in_error(dut):
    """Three lanes that cannot calibrate are more than the spares: both dies end in error."""
    bad = {2: 0, 9: 1, 15: 0}
    lanes = module_lanes(_parameters(), SEED)
    for lane, level in bad.items():
        lanes[lane] = _stuck(lanes[lane], level)
    module = Module(dut, lanes, seed=SEED)
    await module.start()
    module.enable(True)
    words = await module.until(lambda: int(dut.rx_state.value) == RX_ERROR and int(dut.tx_state.value) == TX_ERROR,
                               wake.COLD_WAKE_WORDS)
    assert words is not None, f"states RX {int(dut.rx_state.value)}, TX {int(dut.tx_state.value)}, not both error"
    await module.words(400)
    mask = sum(1 << lane for lane in bad)
    status = await module.status()
    assert status["state"] == RX_ERROR and status["cause"] == CAUSE_LANES and not status["link_up"], \
        f"status {status}"
    assert int(dut.tx_error_cause.value) == CAUSE_LANES, f"TX cause {int(dut.tx_error_cause.value)}"
    assert await module.read(BAD) == mask and await module.read(MASK) == mask, "bad lanes and mask"
    assert not dut.rx_link_up.value and not dut.tx_link_up.value and not dut.rx_words_valid.value


@cocotb.test()
async def skew_extremes_on_alternate_lanes(dut):
    """Skew of one UI late on even lanes and one UI early on odd lanes: all train, data flows."""
    base = _parameters()
    lanes = [replace(lane, skew_ps=base.ui_ps if index % 2 == 0 else -base.ui_ps)
             for index, lane in enumerate(module_lanes(base, SEED))]
    module = Module(dut, lanes, seed=SEED)
    await module.start()
    words = await module.wake(wake.COLD_WAKE_WORDS)
    await _in_data(module, words, wake.COLD_WAKE_WORDS, "skew extremes")
    await _trained(module, lanes, "skew extremes")
    await _data_through(module, "skew extremes")


@cocotb.test()
async def forwarded_clock_never_starts(dut):
    """With the local clocks running and no forwarded clock, the wake times out, status readable."""
    lanes = module_lanes(_parameters(), SEED)
    module = Module(dut, lanes, seed=SEED, clock_works=False)
    await module.start()
    module.enable(True)
    saw_clock = False
    for _ in range(2000):
        await FallingEdge(dut.rx_clk_word)
        saw_clock |= bool(dut.clkw_running.value) or bool(dut.div8.value)
        if int(dut.rx_state.value) == RX_ERROR:
            break
    assert not saw_clock, "a lane byte clock or div8 ran with no forwarded clock"
    assert int(dut.rx_state.value) == RX_ERROR, f"RX state {int(dut.rx_state.value)}, not error"
    assert not dut.en.value and not dut.lane_rstb.value, "clk_rx or the lane dividers released"
    status = await module.status()
    assert status["state"] == RX_ERROR and status["cause"] == CAUSE_CLOCK_TIMEOUT, f"status {status}"
    assert status["clock_count"] == 0, f"clock count {status['clock_count']}"
    await module.words(600)
    assert int(dut.tx_state.value) == TX_ERROR and int(dut.tx_error_cause.value) == CAUSE_PEER, \
        f"TX state {int(dut.tx_state.value)} cause {int(dut.tx_error_cause.value)}"


@cocotb.test()
async def fifo_every_clock_phase(dut):
    """One lane's model bytes through its FIFO at 16 phases of the byte clock: no drop, flags work."""
    parameters = _parameters()
    model = LaneModel(parameters)
    code = measure.edges(model.scan_errors() == 0)[2]
    stream = np.packbits(model.receive(code, 8 * (FIFO_WORDS * 2 + 200), 0), bitorder="little")
    failures = []
    for step in range(FIFO_PHASES):
        phase_ns = step * WORD_NS / FIFO_PHASES
        problem = await _fifo_at_phase(dut, stream, phase_ns)
        if problem:
            failures.append(f"phase {phase_ns:.2f} ns: {problem}")
    assert not failures, "; ".join(failures)


async def _fifo_at_phase(dut, stream, phase_ns):
    dut.rstb.value = 0
    dut.wrstb.value = 0
    dut.clear.value = 0
    dut.byte_in.value = 0
    word_clock = Clock(dut.clk_word, WORD_NS, unit="ns")
    byte_clock = Clock(dut.clk_byte, WORD_NS // 2, unit="ns")
    word_clock.start()
    await Timer(int(round(phase_ns * 1000)) + 10, unit="ps")
    byte_clock.start()
    state = {"next": 1, "words": []}

    async def feed():
        while True:
            await FallingEdge(dut.clk_byte)
            dut.byte_in.value = int(stream[state["next"] % stream.size])
            state["next"] += 1

    async def collect():
        while True:
            await FallingEdge(dut.clk_word)
            if dut.word_valid.value:
                state["words"].append(int(dut.word_out.value))

    for _ in range(3):
        await FallingEdge(dut.clk_word)
    dut.rstb.value = 1

    # the first byte after the write reset is the stream's first
    await FallingEdge(dut.clk_byte)
    dut.byte_in.value = int(stream[0])
    dut.wrstb.value = 1
    feeder = cocotb.start_soon(feed())
    collector = cocotb.start_soon(collect())
    try:
        for _ in range(FIFO_WORDS):
            await FallingEdge(dut.clk_word)
            if dut.overflow.value or dut.underflow.value:
                return "a flag rose while streaming"
        words = state["words"]
        if len(words) < FIFO_WORDS - 16:
            return f"only {len(words)} words came out"
        if not _in_order(stream, words):
            return "the words are not the bytes in order"

        # a stopped reader must overflow, and a clear must start it afresh
        word_clock.stop()
        await Timer(FIFO_STOP_WORDS * WORD_NS, unit="ns")
        word_clock = Clock(dut.clk_word, WORD_NS, unit="ns")
        word_clock.start()
        for _ in range(4):
            await FallingEdge(dut.clk_word)
        if not dut.overflow.value:
            return "no overflow with the reader stopped"
        dut.clear.value = 1
        await FallingEdge(dut.clk_word)
        dut.clear.value = 0
        state["words"] = []
        for _ in range(64):
            await FallingEdge(dut.clk_word)
        if dut.overflow.value or dut.underflow.value:
            return "the flags stay after a clear"
        if len(state["words"]) < 40 or not _in_order(stream, state["words"]):
            return "no ordered stream after the clear"
        return None
    finally:
        feeder.cancel()
        collector.cancel()
        word_clock.stop()
        byte_clock.stop()


def _in_order(stream, words):
    # every word is the next two bytes of the stream, low byte first, from one start
    pairs = stream[0::2].astype(np.int64) | (stream[1::2].astype(np.int64) << 8)
    odd = stream[1:-1:2].astype(np.int64) | (stream[2::2].astype(np.int64) << 8)
    words = np.asarray(words, dtype=np.int64)
    for candidates in (pairs, odd):
        for start in range(min(candidates.size - words.size + 1, 300)):
            if np.array_equal(candidates[start:start + words.size], words):
                return True
    return False


# runner



def synthetic_parameters():
    """The lane parameters of the test case under tests/cases, built without any simulation."""
    if not SYNTHETIC.is_file():
        raise FileNotFoundError(f"missing file {SYNTHETIC}")
    spec = importlib.util.spec_from_file_location("synthetic_lane", SYNTHETIC)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module.synthetic_parameters()


def run_bench(parameters, out_dir):
    """Run every case; returns [(case, passed)] in order, a missing result counted as failed."""
    out_dir = Path(out_dir).resolve()
    out_dir.mkdir(parents=True, exist_ok=True)
    parameters_file = out_dir / "lane_parameters.pkl"
    with open(parameters_file, "wb") as stream:
        pickle.dump(parameters, stream)
    environment = {PARAMETERS_VARIABLE: str(parameters_file)}
    runs = [(group, wake.TOPLEVEL, wake.SOURCES, out_dir / f"module_{number}")
            for number, group in enumerate(MODULE_GROUPS)]
    runs.append((FIFO_CASES, "pitar_rx_fifo", [ROOT / "rtl" / "pitar_rx_fifo.sv"], out_dir / "fifo"))
    outcome = {}
    with stdout_to(out_dir / "stdout.log"), concurrent.futures.ThreadPoolExecutor(len(runs)) as pool:
        jobs = [pool.submit(wake.run_cocotb, "pitar.logic_bench", cases, toplevel, sources, folder, environment,
                            seed=SEED) for cases, toplevel, sources, folder in runs]
        for job in jobs:
            outcome.update(job.result())
    return [(case, outcome.get(case)) for case in MODULE_CASES + FIFO_CASES]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m pitar.logic_bench", description=__doc__.splitlines()[0])
    parser.add_argument("--parameters", help="lane parameters (.npz) as the lane flow saves them; "
                                             "without it the synthetic test case")
    parser.add_argument("--out-dir", default=str(ROOT / "build" / "logic_bench"))
    arguments = parser.parse_args(argv)
    try:
        parameters = (LaneParameters.load(arguments.parameters) if arguments.parameters
                      else synthetic_parameters())
        results = run_bench(parameters, arguments.out_dir)
    except (OSError, RuntimeError, ValueError) as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1

    for case, passed in results:
        print(f"{case}: {'pass' if passed else 'FAIL' if passed is False else 'FAIL, no result'}")
    failures = sum(1 for _, passed in results if not passed)
    print(f"failures = {failures}")
    print(f"cases = {len(results)}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"simulation CPU time: {usage.ru_utime + usage.ru_stime:.0f} s", file=sys.stderr)
    # a case without a result means the simulation itself stopped
    return 1 if any(passed is None for _, passed in results) else 0


if __name__ == "__main__":
    sys.exit(main())

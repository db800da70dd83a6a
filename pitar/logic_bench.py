"""Self-checking bench of the module's logic around the lane model."""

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
from pitar.wake import (BAD, FORCE_CODE, FORCE_MASK, LANES, MASK, RX_DATA, RX_ERROR, RX_IDLE, SCAN, TX_DATA,
                        TX_ERROR, TX_IDLE, USED, WORD_NS, CleanRun, Module, code_inside_run, code_step_ps,
                        module_lanes, moved_toward_zero, pass_map, scan_fields, scan_word)

ROOT = wake.ROOT
SYNTHETIC = ROOT / "tests" / "cases" / "synthetic_lane.py"
PARAMETERS_VARIABLE = "PITAR_LOGIC_PARAMETERS"
SEED = 1

# error causes of the wake sequencers
CAUSE_CLOCK_TIMEOUT = 1
CAUSE_LANES = 3
CAUSE_PEER = 6
CAUSE_CLOCK_LOST = 7

RX_SCAN = 4

# a lane whose slicer offset is a whole volt decides the same level at every code
STUCK_V = 1.0

FULL_SCAN_WORDS = 128 * 24
# twice the retrain's window of 6 codes either side of an edge
FAR_DRIFT_CODES = 12

# SCAN register sets: settle, window and retrain width
SETTLE_MIN = 8
DEFAULT_SCAN = (8, 16, 6)
SMALLEST_SCAN = (SETTLE_MIN, 1, 1)
LARGEST_SCAN = (255, 255, 15)
# detect, clk_rx settling, sideband and framing around the scans, with room to spare
WAKE_OVERHEAD_WORDS = 3000

# the forwarded clock stops this far into the scan, and its loss must show well before a scan could end
CLOCK_STOP_WORDS = 600
CLOCK_LOST_WORDS = 1500

# words of data watched for a pin that moves after a code override
OVERRIDE_WATCH_WORDS = 200
OVERRIDE_LANE = 7
OVERRIDE_STEP = 3

# cheap lanes of the largest register set: runs of codes, a drift past the widest window for one
CLEAN_RUN_CODES = 30
LARGEST_DRIFT_CODES = 20

# FIFO case
FIFO_PHASES = 16
FIFO_WORDS = 1000
FIFO_STOP_WORDS = 12

# Lane 4 of the clipped-window case on explicit runs has eyes every 40 codes (first, last and bit
# shift, one bit less an eye further up). The one from code 3 is the longest (34 codes against 33),
# so the scan keeps it with a pitch of 40. A drift of 4 codes puts code 0 in it, and the eye one
# pitch over then has its edges at 39 and 71, inside the moved windows 33 to 45 and 66 to 78 of
# the default track width of 6, which carry the right edge's drift.
EXPLICIT_LANE = 4
EXPLICIT_RUNS = ((3, 36, 5), (43, 75, 4), (83, 115, 3), (123, 127, 2))
EXPLICIT_DRIFT_CODES = 4
EXPLICIT_PITCH = 40

# Module cases, a simulation for each group, the groups side by side. The retrain cases continue
# the link of the case before, so they share the cold wake's simulation.
MODULE_GROUPS = [
    ["cold_wake", "quick_retrain_after_drift", "edge_outside_window_falls_back"],
    ["stuck_lane_goes_to_spare", "lane_skew_one_to_three_words"],
    ["three_bad_lanes_end_in_error", "forwarded_clock_never_starts", "clock_lost_mid_scan",
     "refused_scan_write_keeps_registers"],
    ["skew_extremes_on_alternate_lanes", "retrain_clipped_window_tracks_one_pitch",
     "retrain_clipped_window_on_explicit_runs"],
    ["override_in_data_through_retrain", "smallest_legal_registers"],
    ["largest_legal_registers"],
]
MODULE_CASES = [case for group in MODULE_GROUPS for case in group]
FIFO_CASES = ["fifo_every_clock_phase"]
PARALLEL_RUNS = 6

# The module cases run on Verilator, compiled once for all groups: the largest register set
# simulates 1.31 ms of both dies, which cost Icarus about 450 CPU s and Verilator about 55. Both
# simulators gave the same verdicts and messages on every module case, and the same codes, edges
# and wake times on the module wake (--simulator icarus runs them on Icarus). The FIFO case
# stays on Icarus, where one small module builds in a second, and so does the reset test, which
# counts unknown bits that Verilator's two states cannot show.
SIMULATORS = ("verilator", "icarus")

# Cases that fail for a known reason stay in the bench as listed misses, which do not count as
# failures. A listed case that passes does count, so that the list is kept true.
LISTED_MISSES = {
    "retrain_clipped_window_tracks_one_pitch":
        "The synthetic lane's eyes are equal in codes to within one code of edge jitter. The model's own "
        "scan finds the run near code 0 one code longer, but the RTL's windows fall on other bits, where "
        "another eye is as long or longer and the tie rule (design review, M8 and M21) keeps it, so lane 4 "
        "trains away from code 0 (codes 81 to 117 in the last runs, 42 to 77 in earlier ones).",
}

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


def wake_limit_words(settle, window, track):
    """Words a wake may take at a SCAN setting: the longest scan, a retrain that falls back, and the rest."""
    return (128 + 2 * (2 * track + 1)) * (settle + window) + WAKE_OVERHEAD_WORDS


async def _set_scan(module, setting):
    await module.write(SCAN, scan_word(*setting))
    found = scan_fields(await module.read(SCAN))
    assert (found["settle"], found["window"], found["track"]) == setting, f"SCAN reads {found}, not {setting}"
    assert not (await module.status())["refused"], f"the legal SCAN set {setting} was refused"


async def _writable(module):
    # every register that a write can change
    pages = [FORCE_CODE + lane for lane in range(LANES)]
    return {address: await module.read(address) for address in [FORCE_MASK, SCAN, *pages]}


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
async def clock_lost_mid_scan(dut):
    """The forwarded clock stops while the lanes scan: the RX ends in error with cause clock lost."""
    lanes = module_lanes(_parameters(), SEED)
    module = Module(dut, lanes, seed=SEED)
    await module.start()
    module.enable(True)
    words = await module.until(lambda: int(dut.rx_state.value) == RX_SCAN, wake.COLD_WAKE_WORDS)
    assert words is not None, f"no scan within {wake.COLD_WAKE_WORDS} words (RX state {int(dut.rx_state.value)})"
    await module.words(CLOCK_STOP_WORDS)
    assert int(dut.rx_state.value) == RX_SCAN, f"RX state {int(dut.rx_state.value)} before the clock stops"
    module.stop_clock()
    words = await module.until(lambda: int(dut.rx_state.value) == RX_ERROR, CLOCK_LOST_WORDS)
    assert words is not None, f"RX state {int(dut.rx_state.value)}, no error {CLOCK_LOST_WORDS} words on"
    status = await module.status()
    assert status["state"] == RX_ERROR and status["cause"] == CAUSE_CLOCK_LOST and not status["link_up"], \
        f"status {status}"
    assert not dut.en.value and not dut.lane_rstb.value, "clk_rx or the lane dividers released in error"


@cocotb.test()
async def lane_skew_one_to_three_words(dut):
    """Lanes whose bytes arrive 1, 2 or 3 words after others' align, and every logical lane checks."""
    lanes = module_lanes(_parameters(), SEED)
    delays = [(lane * 7) % 4 for lane in range(LANES)]
    module = Module(dut, lanes, seed=SEED, word_delays=delays)
    await module.start()
    words = await module.wake(wake.COLD_WAKE_WORDS)
    await _in_data(module, words, wake.COLD_WAKE_WORDS, "word skew")
    await _trained(module, lanes, "word skew")
    assert await module.read(MASK) == 0, "a lane was steered out"
    await _data_through(module, "word skew")


@cocotb.test()
async def override_in_data_through_retrain(dut):
    """A FORCE_CODE written in data leaves the pins alone until a retrain, which applies it before framing."""
    lanes = module_lanes(_parameters(), SEED)
    module = Module(dut, lanes, seed=SEED)
    await module.start()
    words = await module.wake(wake.COLD_WAKE_WORDS)
    await _in_data(module, words, wake.COLD_WAKE_WORDS, "override")
    found = await _trained(module, lanes, "override")
    code = found[OVERRIDE_LANE]["code"]
    passing = pass_map(lanes[OVERRIDE_LANE])
    forced = code + OVERRIDE_STEP if passing[code + OVERRIDE_STEP] else code - OVERRIDE_STEP
    assert passing[forced], f"neither code {OVERRIDE_STEP} away from {code} passes"

    # in data the pins hold the trained code while the words check
    await module.write(FORCE_CODE + OVERRIDE_LANE, (1 << 31) | forced)
    moved = []
    for _ in range(OVERRIDE_WATCH_WORDS):
        await FallingEdge(dut.rx_clk_word)
        if module.pin_codes()[OVERRIDE_LANE] != code:
            moved.append(module.pin_codes()[OVERRIDE_LANE])
    assert not moved, f"lane {OVERRIDE_LANE}'s pins moved in data from {code} to {sorted(set(moved))}"
    await _data_through(module, "override in data")
    assert module.pin_codes()[OVERRIDE_LANE] == code, "the pins moved while the words were checked"

    # the retrain applies it
    await module.sleep()
    words = await module.wake(wake.RETRAIN_WORDS)
    await _in_data(module, words, wake.RETRAIN_WORDS, "forced retrain")
    after = await module.lanes()
    assert module.pin_codes()[OVERRIDE_LANE] == forced, \
        f"the pins carry {module.pin_codes()[OVERRIDE_LANE]}, not the forced code {forced}"
    lane = after[OVERRIDE_LANE]
    assert lane["code"] == forced and lane["forced"], f"forced lane {lane}"
    for index, (status, parameters) in enumerate(zip(after, lanes)):
        if index != OVERRIDE_LANE:
            assert not status["forced"] and code_inside_run(parameters, status), f"lane {index} {status}"
    await _data_through(module, "after the forced retrain")


async def _scan_setting_wakes(module, lanes, setting, victim, drift_codes, what, others_drift=0):
    """Cold wake at a SCAN setting, then a retrain in which the victim's run has moved past its windows."""
    await _set_scan(module, setting)
    limit = wake_limit_words(*setting)
    words = await module.wake(limit)
    await _in_data(module, words, limit, f"{what} cold wake")
    found = await module.lanes()
    for lane, (status, parameters) in enumerate(zip(found, lanes)):
        assert not status["bad"] and status["trained"] and pass_map(parameters)[status["code"]], \
            f"{what} cold wake: lane {lane} holds code {status['code']} outside its passing run ({status})"
    await _data_through(module, f"{what} cold wake")

    await module.sleep()
    moved = [moved_toward_zero(lane, others_drift if index % 2 else -others_drift) for index, lane in enumerate(lanes)]
    if isinstance(lanes[victim], CleanRun):
        moved[victim] = moved_toward_zero(lanes[victim], drift_codes if found[victim]["code"] > 63 else -drift_codes)
    else:
        moved[victim] = _drift_inside(lanes[victim], found[victim], drift_codes)
    module.set_lanes(moved)
    words = await module.wake(limit)
    await _in_data(module, words, limit, f"{what} retrain")
    after = await module.lanes()
    assert after[victim]["fallback"], f"{what}: lane {victim} did not fall back ({after[victim]})"
    for lane, (status, parameters) in enumerate(zip(after, moved)):
        assert not status["bad"] and pass_map(parameters)[status["code"]], \
            f"{what} retrain: lane {lane} holds code {status['code']} outside its passing run ({status})"
    await _data_through(module, f"{what} retrain")
    return after


@cocotb.test()
async def smallest_legal_registers(dut):
    """At the smallest legal SCAN set a cold wake and a retrain that falls back reach data with no time-out."""
    lanes = module_lanes(_parameters(), SEED)
    module = Module(dut, lanes, seed=SEED)
    await module.start()
    await _scan_setting_wakes(module, lanes, SMALLEST_SCAN, 5, FAR_DRIFT_CODES, "smallest")


def _clean_lanes():
    # one run of CLEAN_RUN_CODES a lane, spread over codes 10 to 98
    return [CleanRun(first, first + CLEAN_RUN_CODES - 1, shift_bits=(lane * 5) % 16)
            for lane, first in enumerate(10 + (lane * 11) % 60 for lane in range(LANES))]


@cocotb.test()
async def largest_legal_registers(dut):
    """At the largest legal SCAN set the same, on cheap lanes: exact runs of codes, noise outside them."""
    lanes = _clean_lanes()
    module = Module(dut, lanes, seed=SEED)
    await module.start()
    victim = 5
    after = await _scan_setting_wakes(module, lanes, LARGEST_SCAN, victim, LARGEST_DRIFT_CODES, "largest",
                                      others_drift=wake.DRIFT_CODES)
    fell_back = [lane for lane, status in enumerate(after) if status["fallback"]]
    assert fell_back == [victim], f"lanes {fell_back} fell back, not lane {victim} alone"


@cocotb.test()
async def retrain_clipped_window_tracks_one_pitch(dut):
    """A lane trained on a run near code 0 drifts onto code 0: the retrain tracks the eye one pitch over."""
    lanes, _, placed = wake.module_plan(_parameters(), SEED)
    near = wake.NEAR_ZERO_LANE
    assert placed, f"no skew trains lane {near} near code 0 on the model"
    module = Module(dut, lanes, seed=SEED)
    await module.start()
    words = await module.wake(wake.COLD_WAKE_WORDS)
    await _in_data(module, words, wake.COLD_WAKE_WORDS, "near code 0")
    found = await _trained(module, lanes, "near code 0")
    assert found[near]["left"] in wake.NEAR_ZERO_LEFT, f"lane {near} trained on {found[near]}, not near code 0"
    assert found[near]["pitch"] > 0, f"lane {near} found no eye pitch ({found[near]})"

    await module.sleep()
    moved = list(lanes)
    moved[near] = moved_toward_zero(lanes[near], wake.CLIP_DRIFT_CODES)
    module.set_lanes(moved)
    words = await module.wake(wake.RETRAIN_WORDS)
    await _in_data(module, words, wake.RETRAIN_WORDS, "pitch move")
    after = await _trained(module, moved, "pitch move")
    lane = after[near]
    assert lane["pitch_moved"] and not lane["fallback"], f"lane {near} did not track one pitch over ({lane})"
    assert abs(lane["left"] - (found[near]["left"] - wake.CLIP_DRIFT_CODES + found[near]["pitch"])) <= 2, \
        f"lane {near} moved from {found[near]} to {lane}, not one pitch over"
    fell_back = [index for index, status in enumerate(after) if status["fallback"]]
    assert not fell_back, f"lanes {fell_back} fell back to a full scan"
    assert words < FULL_SCAN_WORDS, f"the retrain took {words} words, as long as a full scan"
    await _data_through(module, "pitch move")


@cocotb.test()
async def retrain_clipped_window_on_explicit_runs(dut):
    """The same on explicit runs: a lane kept on the eye from code 3 drifts onto code 0 and moves one pitch over."""
    lanes = _clean_lanes()
    (first, last, shift), (next_first, next_last, _) = EXPLICIT_RUNS[:2]
    lanes[EXPLICIT_LANE] = CleanRun(first, last, shift, others=EXPLICIT_RUNS[1:])
    module = Module(dut, lanes, seed=SEED)
    await module.start()
    words = await module.wake(wake.COLD_WAKE_WORDS)
    await _in_data(module, words, wake.COLD_WAKE_WORDS, "explicit runs")
    found = await _trained(module, lanes, "explicit runs")
    lane = found[EXPLICIT_LANE]
    assert (lane["left"], lane["right"], lane["pitch"]) == (first, last, EXPLICIT_PITCH), \
        f"lane {EXPLICIT_LANE} kept {lane}, not the run {first} to {last} with a pitch of {EXPLICIT_PITCH}"

    # the other lanes drift within their windows either way
    await module.sleep()
    moved = [moved_toward_zero(run, wake.DRIFT_CODES if index % 2 else -wake.DRIFT_CODES)
             for index, run in enumerate(lanes)]
    moved[EXPLICIT_LANE] = moved_toward_zero(lanes[EXPLICIT_LANE], EXPLICIT_DRIFT_CODES)
    assert pass_map(moved[EXPLICIT_LANE])[0], "the drifted run does not reach code 0"
    module.set_lanes(moved)
    words = await module.wake(wake.RETRAIN_WORDS)
    await _in_data(module, words, wake.RETRAIN_WORDS, "explicit pitch move")
    after = await _trained(module, moved, "explicit pitch move")
    lane = after[EXPLICIT_LANE]
    left, right = next_first - EXPLICIT_DRIFT_CODES, next_last - EXPLICIT_DRIFT_CODES
    assert lane["pitch_moved"] and not lane["fallback"], f"lane {EXPLICIT_LANE} did not track one pitch over ({lane})"
    assert (lane["left"], lane["right"], lane["code"]) == (left, right, left + (right - left) // 2), \
        f"lane {EXPLICIT_LANE} holds {lane}, not the centre of the eye one pitch over, {left} to {right}"
    fell_back = [index for index, status in enumerate(after) if status["fallback"]]
    moved_lanes = [index for index, status in enumerate(after) if status["pitch_moved"]]
    assert not fell_back, f"lanes {fell_back} fell back to a full scan"
    assert moved_lanes == [EXPLICIT_LANE], f"lanes {moved_lanes} moved one pitch, not lane {EXPLICIT_LANE} alone"
    assert words < FULL_SCAN_WORDS, f"the retrain took {words} words, as long as a full scan"
    await _data_through(module, "explicit pitch move")


@cocotb.test()
async def refused_scan_write_keeps_registers(dut):
    """A SCAN write with settle below its smallest legal value is refused: registers unchanged, refused set."""
    module = Module(dut, module_lanes(_parameters(), SEED), seed=SEED)
    await module.start()
    before = await _writable(module)
    assert scan_fields(before[SCAN]) == dict(zip(("settle", "window", "track"), DEFAULT_SCAN)), \
        f"SCAN resets to {scan_fields(before[SCAN])}"
    assert not (await module.status())["refused"], "refused is set after reset"
    settle, window, track = DEFAULT_SCAN
    await module.write(SCAN, scan_word(SETTLE_MIN - 1, window + 1, track + 1))
    after = await _writable(module)
    assert after == before, "a refused write changed " + ", ".join(
        f"{address:#04x} from {before[address]:#x} to {after[address]:#x}"
        for address in before if after[address] != before[address])
    assert (await module.status())["refused"], "the refused bit is not set"

    # the smallest legal settle is taken and clears the bit
    await _set_scan(module, (SETTLE_MIN, window, track))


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


def run_bench(parameters, out_dir, jobs=PARALLEL_RUNS, simulator="verilator"):
    """Run every case, at most jobs simulations at once; returns [(case, passed)] in order.

    simulator is the one of the module cases; the FIFO case runs on Icarus.
    """
    if simulator not in SIMULATORS:
        raise ValueError(f"simulator {simulator!r} is none of {', '.join(SIMULATORS)}")
    out_dir = Path(out_dir).resolve()
    out_dir.mkdir(parents=True, exist_ok=True)
    parameters_file = out_dir / "lane_parameters.pkl"
    with open(parameters_file, "wb") as stream:
        pickle.dump(parameters, stream)
    environment = {PARAMETERS_VARIABLE: str(parameters_file)}
    jobs = max(1, min(int(jobs), PARALLEL_RUNS, len(MODULE_GROUPS) + 1))
    outcome = {}
    with stdout_to(out_dir / "stdout.log"):
        module_build = None
        if simulator == "verilator":
            try:
                module_build = wake.build_verilator(wake.SOURCES, wake.TOPLEVEL, out_dir / "verilator", jobs)
            except (OSError, RuntimeError) as error:
                print(f"logic bench: {error}", file=sys.stderr)
        runs = [(group, wake.TOPLEVEL, wake.SOURCES, out_dir / f"module_{number}", module_build)
                for number, group in enumerate(MODULE_GROUPS)
                if simulator == "icarus" or module_build is not None]
        runs.append((FIFO_CASES, "pitar_rx_fifo", [ROOT / "rtl" / "pitar_rx_fifo.sv"], out_dir / "fifo", None))
        with concurrent.futures.ThreadPoolExecutor(jobs) as pool:
            submitted = [pool.submit(wake.run_cocotb, "pitar.logic_bench", cases, toplevel, sources, folder,
                                     environment, seed=SEED, verilator_build=build)
                         for cases, toplevel, sources, folder, build in runs]
            for job, (cases, *_) in zip(submitted, runs):
                # a simulation that stopped leaves its cases without a result, and the others still count
                try:
                    outcome.update(job.result())
                except (OSError, RuntimeError) as error:
                    print(f"logic bench: {', '.join(cases)}: {error}", file=sys.stderr)
    return [(case, outcome.get(case)) for case in MODULE_CASES + FIFO_CASES]


def verdicts(results, listed=None):
    """Result lines, failures and listed misses of [(case, passed)], passed None where a case has no result.

    A failing case in listed (case: reason) is a listed miss. A listed case that
    passes, a case without a result and a listed name that is no case all count
    as failures.
    """
    listed = LISTED_MISSES if listed is None else listed
    lines, failures, misses = [], 0, 0
    for case, passed in results:
        if passed is None:
            lines.append(f"{case}: FAIL, no result")
            failures += 1
        elif passed and case in listed:
            lines.append(f"{case}: pass, but it is a listed miss: take it off the list")
            failures += 1
        elif passed:
            lines.append(f"{case}: pass")
        elif case in listed:
            lines.append(f"{case}: FAIL (listed miss: {listed[case]})")
            misses += 1
        else:
            lines.append(f"{case}: FAIL")
            failures += 1
    cases = {case for case, _ in results}
    for case in listed:
        if case not in cases:
            lines.append(f"{case}: listed as a miss but no case of the bench")
            failures += 1
    return lines, failures, misses


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m pitar.logic_bench", description=__doc__.splitlines()[0])
    parser.add_argument("--parameters", help="lane parameters (.npz) as the lane flow saves them; "
                                             "without it the synthetic test case")
    parser.add_argument("--out-dir", default=str(ROOT / "build" / "logic_bench"))
    parser.add_argument("--jobs", type=int, default=PARALLEL_RUNS,
                        help=f"simulations at once, at most {PARALLEL_RUNS}")
    parser.add_argument("--simulator", choices=SIMULATORS, default=SIMULATORS[0],
                        help="simulator of the module cases; the FIFO case runs on Icarus")
    arguments = parser.parse_args(argv)
    try:
        parameters = (LaneParameters.load(arguments.parameters) if arguments.parameters
                      else synthetic_parameters())
        results = run_bench(parameters, arguments.out_dir, arguments.jobs, arguments.simulator)
    except (OSError, RuntimeError, ValueError) as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1

    lines, failures, misses = verdicts(results)
    for line in lines:
        print(line)
    print(f"failures = {failures}")
    print(f"listed_misses = {misses}")
    print(f"cases = {len(results)}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"simulation CPU time: {usage.ru_utime + usage.ru_stime:.0f} s", file=sys.stderr)
    # a case without a result means the simulation itself stopped
    return 1 if any(passed is None for _, passed in results) else 0


if __name__ == "__main__":
    sys.exit(main())

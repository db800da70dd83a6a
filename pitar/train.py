"""Lane training: the RTL phase scan on Icarus, fed by a lane model."""

import json
import os
import pickle
import random
from pathlib import Path

import cocotb
import numpy as np
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge
from cocotb_tools.check_results import get_results
from cocotb_tools.runner import get_runner

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [
    ROOT / "rtl" / "pitar_prbs7_check.sv",
    ROOT / "rtl" / "pitar_phase_scan.sv",
    ROOT / "tb" / "scan_top.sv",
]
TOPLEVEL = "scan_top"

CODES = 128
WORD_BITS = 16
STEP_WORDS = 24
WORD_PERIOD_NS = 8
PRBS_PERIOD = 127

# The FIFO holds its output after a clear until it is half full and the pointer has
# crossed into the word clock. Its first word comes 5 or 6 words after the clear's word,
# so the bench takes the later.
FIFO_FILL_WORDS = 6

MODEL_VARIABLE = "PITAR_LANE_MODEL"
RESULT_VARIABLE = "PITAR_TRAIN_RESULT"
FIRST_BIT_VARIABLE = "PITAR_TRAIN_FIRST_BIT"

_WEIGHTS = 1 << np.arange(WORD_BITS, dtype=np.int64)


def _received(lane, code, n_bits, start_bit):
    bits = np.asarray(lane.receive(code, n_bits, start_bit))
    if bits.shape != (n_bits,):
        raise ValueError(f"lane returned {bits.shape} bits for code {code}, not {n_bits}")
    if not np.all((bits == 0) | (bits == 1)):
        raise ValueError(f"lane returned a bit that is not 0 or 1 at code {code}")
    return bits.astype(np.int64)


async def run_scan(dut, lane, first_bit=0, fifo_fault=None, fill_words=None):
    """Reset scan_top, start one scan and feed it the lane's words until done.

    The TX stream runs on from first_bit, one word a clock, whatever the code.
    fifo_fault, if given, tells whether the FIFO overflows at a code, which
    raises the FIFO's sticky flag until the next clear. fill_words, if given,
    gives the invalid words after each clear at a code in place of FIFO_FILL_WORDS.
    """
    Clock(dut.clk, WORD_PERIOD_NS, unit="ns").start()

    # reset and start
    dut.rstb.value = 0
    dut.start.value = 0
    dut.valid.value = 0
    dut.data.value = 0
    dut.fifo_error.value = 0
    for _ in range(3):
        await FallingEdge(dut.clk)
    dut.rstb.value = 1
    await FallingEdge(dut.clk)
    dut.start.value = 1
    await FallingEdge(dut.clk)
    dut.start.value = 0
    if not dut.busy.value:
        raise RuntimeError("the scan did not start")

    # words
    errors = {}
    block_code = None
    block_word = 0
    block = None
    hold = 0
    flag = False
    for word in range(CODES * STEP_WORDS + 8):
        if dut.result_valid.value:
            errors[int(dut.result_code.value)] = int(dut.result_errors.value)
        if dut.done.value:
            break

        code = int(dut.code.value)
        if code != block_code or word - block_word >= STEP_WORDS:
            block = _received(lane, code, STEP_WORDS * WORD_BITS, first_bit + word * WORD_BITS)
            block_code = code
            block_word = word
        offset = (word - block_word) * WORD_BITS
        dut.data.value = int(block[offset:offset + WORD_BITS] @ _WEIGHTS)

        clear = bool(dut.clear.value)
        if clear:
            hold = fill_words(code) if fill_words else FIFO_FILL_WORDS
        dut.valid.value = 0 if hold else 1
        hold = max(hold - 1, 0)

        dut.fifo_error.value = int(flag)
        flag = not clear and (flag or bool(fifo_fault and fifo_fault(code)))

        await FallingEdge(dut.clk)
    else:
        raise RuntimeError("the scan did not finish")

    missing = sorted(set(range(CODES)) - set(errors))
    if missing:
        raise RuntimeError(f"no result for codes {missing[:8]}")
    return {
        "code": int(dut.code.value),
        "left": int(dut.left.value),
        "right": int(dut.right.value),
        "bad": bool(dut.bad.value),
        "pitch": int(dut.pitch.value),
        "errors": [errors[code] for code in range(CODES)],
        "first_bit": first_bit,
    }


@cocotb.test()
async def train_lane(dut):
    """Scan against the pickled lane model and write the result as JSON."""
    model_file = Path(os.environ[MODEL_VARIABLE])
    result_file = Path(os.environ[RESULT_VARIABLE])
    first_bit = int(os.environ[FIRST_BIT_VARIABLE])
    with open(model_file, "rb") as stream:
        lane = pickle.load(stream)
    result = await run_scan(dut, lane, first_bit=first_bit)
    result_file.write_text(json.dumps(result, indent=1) + "\n")


def train(model, seed=1, out_dir="build/train"):
    """Train one lane: run the RTL scan against model and return its result.

    The seed picks the PRBS7 bit that the RX word clock meets first. The
    returned dict holds code, left, right, bad, the 128 window error counts
    (errors) and that first bit (first_bit).
    """
    if not callable(getattr(model, "receive", None)):
        raise TypeError("the model has no receive(code, n_bits, start_bit)")
    for source in SOURCES:
        if not source.is_file():
            raise FileNotFoundError(f"RTL source {source} is missing")

    out_dir = Path(out_dir).resolve()
    out_dir.mkdir(parents=True, exist_ok=True)
    model_file = out_dir / "lane_model.pkl"
    result_file = out_dir / "train.json"
    results_xml = out_dir / "results.xml"
    for stale in (result_file, results_xml):
        stale.unlink(missing_ok=True)
    with open(model_file, "wb") as stream:
        pickle.dump(model, stream)
    first_bit = random.Random(seed).randrange(PRBS_PERIOD)

    # simulation logs go to files, so that a caller's stdout stays clean
    runner = get_runner("icarus")
    runner.build(
        sources=SOURCES,
        hdl_toplevel=TOPLEVEL,
        build_dir=out_dir / "sim_build",
        always=True,
        timescale=("1ns", "1ps"),
        log_file=out_dir / "build.log",
    )
    # the runner exits rather than raises when it runs under pytest
    try:
        runner.test(
            test_module="pitar.train",
            testcase="train_lane",
            hdl_toplevel=TOPLEVEL,
            build_dir=out_dir / "sim_build",
            test_dir=out_dir,
            seed=seed,
            results_xml=str(results_xml),
            extra_env={
                MODEL_VARIABLE: str(model_file),
                RESULT_VARIABLE: str(result_file),
                FIRST_BIT_VARIABLE: str(first_bit),
            },
            log_file=out_dir / "sim.log",
        )
    except SystemExit as stop:
        raise RuntimeError(f"training failed in simulation, see {out_dir / 'sim.log'}") from stop

    tests, failed = get_results(results_xml)
    if tests != 1 or failed:
        raise RuntimeError(f"training failed in simulation, see {out_dir / 'sim.log'}")
    result = json.loads(result_file.read_text())
    if len(result["errors"]) != CODES:
        raise RuntimeError(f"{result_file} holds {len(result['errors'])} error counts, not {CODES}")
    return result

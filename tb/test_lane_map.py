"""cocotb tests of pitar_lane_map and the lane steering on both dies."""

import itertools
import random
from pathlib import Path

import cocotb
from cocotb.triggers import Timer

PHYSICAL = 18
LOGICAL = 16
NONE = 31


def reference(bad):
    """Shift repair: logical lane i on the i-th good physical lane."""
    good = [lane for lane in range(PHYSICAL) if lane not in bad]
    physical_of_logical = [good[i] if i < len(good) else NONE for i in range(LOGICAL)]
    logical_of_physical = [NONE] * PHYSICAL
    for logical, physical in enumerate(physical_of_logical):
        if physical != NONE:
            logical_of_physical[physical] = logical
    return physical_of_logical, logical_of_physical, len(bad) > 2


def fields(value, count, width):
    return [(int(value) >> (width * i)) & ((1 << width) - 1) for i in range(count)]


async def apply(dut, bad, words):
    dut.bad.value = sum(1 << lane for lane in bad)
    dut.logical_in.value = sum(word << (16 * i) for i, word in enumerate(words))
    await Timer(1, unit="ns")
    return {
        "physical_of_logical": fields(dut.physical_of_logical.value, LOGICAL, 5),
        "logical_of_physical": fields(dut.logical_of_physical.value, PHYSICAL, 5),
        "used": fields(dut.used.value, PHYSICAL, 1),
        "error": int(dut.error.value),
        "physical": fields(dut.physical.value, PHYSICAL, 16),
        "logical_out": fields(dut.logical_out.value, LOGICAL, 16),
    }


def check(bad, words, got):
    physical_of_logical, logical_of_physical, error = reference(bad)
    assert got["physical_of_logical"] == physical_of_logical, f"bad {bad}"
    assert got["logical_of_physical"] == logical_of_physical, f"bad {bad}"
    assert got["used"] == [int(lane != NONE) for lane in logical_of_physical], f"bad {bad}"
    assert got["error"] == int(error), f"bad {bad}"
    # steering reaches two lanes either way, which covers every map without error
    if not error:
        for lane, logical in enumerate(logical_of_physical):
            wanted = words[logical] if logical != NONE else 0
            assert got["physical"][lane] == wanted, f"bad {bad}: physical lane {lane}"
        assert got["logical_out"] == words, f"bad {bad}: data not steered back"


def random_words(rng):
    return [rng.randrange(1 << 16) for _ in range(LOGICAL)]


@cocotb.test()
async def no_bad_lane_leaves_the_spares_unused(dut):
    rng = random.Random(1)
    words = random_words(rng)
    got = await apply(dut, [], words)
    check([], words, got)
    assert got["physical_of_logical"] == list(range(16))
    assert got["logical_of_physical"][16:] == [NONE, NONE]
    assert got["used"] == [1] * 16 + [0, 0]
    assert got["physical"][:16] == words and got["physical"][16:] == [0, 0]


@cocotb.test()
async def every_single_bad_lane(dut):
    rng = random.Random(2)
    for bad in range(PHYSICAL):
        words = random_words(rng)
        check([bad], words, await apply(dut, [bad], words))


@cocotb.test()
async def every_pair_of_bad_lanes(dut):
    rng = random.Random(3)
    for pair in itertools.combinations(range(PHYSICAL), 2):
        words = random_words(rng)
        check(list(pair), words, await apply(dut, list(pair), words))


@cocotb.test()
async def known_maps(dut):
    rng = random.Random(4)
    words = random_words(rng)
    # lane 3 bad: logical 3 moves to physical 4, logical 15 to physical 16
    got = await apply(dut, [3], words)
    assert got["physical_of_logical"][:5] == [0, 1, 2, 4, 5] and got["physical_of_logical"][15] == 16
    assert got["logical_of_physical"][3] == NONE and got["logical_of_physical"][17] == NONE
    # lanes 0 and 17 bad: everything moves up one and the last spare is the bad lane
    got = await apply(dut, [0, 17], words)
    assert got["physical_of_logical"] == list(range(1, 17))
    assert got["used"] == [0] + [1] * 16 + [0]
    # two spares used
    got = await apply(dut, [7, 8], words)
    assert got["physical_of_logical"][6:9] == [6, 9, 10] and got["physical_of_logical"][15] == 17


@cocotb.test()
async def three_bad_lanes_are_an_error(dut):
    rng = random.Random(5)
    triples = [(0, 1, 2), (15, 16, 17), (2, 9, 16)] + [tuple(sorted(rng.sample(range(PHYSICAL), 3))) for _ in range(20)]
    for triple in triples:
        words = random_words(rng)
        got = await apply(dut, list(triple), words)
        check(list(triple), words, got)
        assert got["error"] == 1
        # fifteen lanes still mapped, the last logical lane has none
        assert got["physical_of_logical"][15] == NONE and sum(got["used"]) == 15
    got = await apply(dut, list(range(18)), random_words(rng))
    assert got["error"] == 1 and got["used"] == [0] * 18
    assert got["physical_of_logical"] == [NONE] * 16 and got["logical_out"] == [0] * 16


def test_lane_map_bench():
    from cocotb_tools.check_results import get_results
    from cocotb_tools.runner import get_runner

    root = Path(__file__).resolve().parents[1]
    build_dir = root / "build" / "tb" / "pitar_lane_map_top"
    runner = get_runner("icarus")
    runner.build(
        sources=[root / "rtl" / "pitar_lane_map.sv", root / "rtl" / "pitar_lane_steer_tx.sv",
                 root / "rtl" / "pitar_lane_steer_rx.sv", root / "tb" / "pitar_lane_map_top.sv"],
        hdl_toplevel="pitar_lane_map_top",
        build_dir=build_dir,
        always=True,
        timescale=("1ns", "1ps"),
    )
    results = runner.test(
        test_module="test_lane_map",
        hdl_toplevel="pitar_lane_map_top",
        build_dir=build_dir,
        test_dir=build_dir,
        results_xml=str(build_dir / "results.xml"),
    )
    tests, failed = get_results(results)
    assert tests > 0 and failed == 0

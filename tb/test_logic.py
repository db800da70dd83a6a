"""pytest entry: the logic's cocotb benches and the training flow on Icarus."""

from pathlib import Path

import pytest
from cocotb_tools.check_results import get_results
from cocotb_tools.runner import get_runner

from lanes import ShortLane, TableLane
from pitar.train import CODES, ROOT, train

TB = Path(__file__).resolve().parent
RTL = ROOT / "rtl"
BUILD = ROOT / "build" / "tb"

BENCHES = {
    "pitar_prbs7": ("test_prbs7", [RTL / "pitar_prbs7.sv"]),
    "pitar_prbs7_check": ("test_prbs7_check", [RTL / "pitar_prbs7_check.sv"]),
    "scan_top": (
        "test_phase_scan",
        [RTL / "pitar_prbs7_check.sv", RTL / "pitar_phase_scan.sv", TB / "scan_top.sv"],
    ),
}


@pytest.mark.parametrize("toplevel", list(BENCHES))
def test_bench(toplevel):
    module, sources = BENCHES[toplevel]
    build_dir = BUILD / toplevel
    runner = get_runner("icarus")
    runner.build(
        sources=sources,
        hdl_toplevel=toplevel,
        build_dir=build_dir,
        always=True,
        timescale=("1ns", "1ps"),
    )
    results = runner.test(
        test_module=module,
        hdl_toplevel=toplevel,
        build_dir=build_dir,
        test_dir=build_dir,
        results_xml=str(build_dir / "results.xml"),
    )
    tests, failed = get_results(results)
    assert tests > 0 and failed == 0


def test_train_finds_the_centre():
    result = train(TableLane(runs=[(40, 70)]), seed=3, out_dir=BUILD / "train")
    assert (result["bad"], result["code"], result["left"], result["right"]) == (False, 55, 40, 70)
    assert len(result["errors"]) == CODES
    passing = [code for code, count in enumerate(result["errors"]) if count == 0]
    assert passing == list(range(40, 71))


def test_train_rejects_a_garbled_lane():
    with pytest.raises(RuntimeError):
        train(ShortLane(), out_dir=BUILD / "train_garbled")


def test_train_rejects_a_model_without_receive():
    with pytest.raises(TypeError):
        train(object(), out_dir=BUILD / "train_none")

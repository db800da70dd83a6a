"""pytest entry: cocotb benches of the control logic (retrain, sideband, wake, registers, tops) on Icarus."""

from pathlib import Path

import pytest
from cocotb_tools.check_results import get_results
from cocotb_tools.runner import get_runner

from pitar.train import ROOT

TB = Path(__file__).resolve().parent
RTL = ROOT / "rtl"
BUILD = ROOT / "build" / "tb"

BENCHES = {
    "retrain_top": (
        "test_phase_retrain",
        [RTL / "pitar_prbs7_check.sv", RTL / "pitar_phase_scan.sv", TB / "retrain_top.sv"],
    ),
    "sideband_top": ("test_sideband", [RTL / "pitar_sideband.sv", TB / "sideband_top.sv"]),
    "wake_top": (
        "test_wake",
        [RTL / "pitar_sideband.sv", RTL / "pitar_wake_tx.sv", RTL / "pitar_wake_rx.sv", TB / "wake_top.sv"],
    ),
    "regs_top": ("test_regs", [RTL / "pitar_regs.sv", RTL / "pitar_lane_regs.sv", TB / "regs_top.sv"]),
    "pitar_top": ("test_top", sorted(RTL.glob("*.sv"))),
}


@pytest.mark.parametrize("toplevel", list(BENCHES))
def test_bench(toplevel):
    module, sources = BENCHES[toplevel]
    missing = [str(source) for source in sources if not source.is_file()]
    assert not missing, f"missing sources: {missing}"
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

"""The reset test: its count on a known answer, its refusals, and the two dies' logic."""

import importlib.util
from pathlib import Path

import pytest

TB = Path(__file__).resolve().parent
ROOT = TB.parent
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("reset_test", TB / "reset_test.py")
reset_test = importlib.util.module_from_spec(spec)
spec.loader.exec_module(reset_test)


def test_known_answer(tmp_path):
    result = reset_test.run(CASES / "reset_known.sv", sources=[], top="reset_known_bench", build_dir=tmp_path)
    assert result["by_output"] == {"floating": [1], "late": [5], "loose": [0, 1, 2]}
    assert result["unknown"] == 5
    assert result["bits"] == 4 + 3 + 2 + 8
    assert result["samples"] == ["first", "second"]


def test_unknown_in_either_sample_counts_once():
    lines = ["sample a q 0x", "sample b q x0", "sample c q xx", "reset bench done"]
    assert reset_test.count_unknown(lines)["unknown"] == 2


def test_bench_that_stops_early_fails():
    with pytest.raises(ValueError, match="end"):
        reset_test.count_unknown(["sample a q 00"])


def test_bench_without_samples_fails():
    with pytest.raises(ValueError, match="no sample"):
        reset_test.count_unknown(["reset bench done"])


def test_sample_missing_an_output_fails():
    lines = ["sample a q 00", "sample a r 1", "sample b q 00", "reset bench done"]
    with pytest.raises(ValueError, match="same outputs"):
        reset_test.count_unknown(lines)


def test_missing_bench_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        reset_test.run(tmp_path / "none.sv", sources=[], top="none", build_dir=tmp_path)


def test_bench_that_does_not_compile_fails(tmp_path):
    broken = tmp_path / "broken.sv"
    broken.write_text("module broken; logic a = ; endmodule\n")
    with pytest.raises(RuntimeError, match="iverilog"):
        reset_test.run(broken, sources=[], top="broken", build_dir=tmp_path)

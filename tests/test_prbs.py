import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from pitar.prbs import PERIOD, check_errors, from_words, prbs7, prbs7_at, to_words

ROOT = Path(__file__).resolve().parents[1]


def longest_run(bits, value):
    best = run = 0
    for bit in bits:
        run = run + 1 if bit == value else 0
        best = max(best, run)
    return best


def test_first_bits_from_all_ones():
    # the register holds seven ones, so six zeros come first
    assert "".join(map(str, prbs7(16))) == "0000001000001100"


def test_recurrence_and_period():
    bits = prbs7(3 * PERIOD)
    assert np.array_equal(bits[7:], bits[:-7] ^ bits[1:-6])
    assert np.array_equal(bits[:PERIOD], bits[PERIOD:2 * PERIOD])
    assert all(not np.array_equal(bits[:PERIOD], np.roll(bits[:PERIOD], s)) for s in range(1, PERIOD))
    assert bits[:PERIOD].sum() == 64
    assert longest_run(np.tile(bits[:PERIOD], 2), 1) == 7
    assert longest_run(np.tile(bits[:PERIOD], 2), 0) == 6


def test_other_seed_is_a_shift():
    reference = prbs7(PERIOD)
    shifted = prbs7(PERIOD, seed=0x01)
    assert not np.array_equal(reference, shifted)
    assert any(np.array_equal(np.roll(reference, s), shifted) for s in range(PERIOD))


def test_seed_bit_zero_is_newest():
    # seed 0x01: b[-1] = 1, the rest 0, so b[0] = b[-7] ^ b[-6] = 0 and b[5] = b[-2] ^ b[-1] = 1
    bits = prbs7(7, seed=0x01)
    assert list(bits[:6]) == [0, 0, 0, 0, 0, 1]


def test_periodic_lookup():
    bits = prbs7(2 * PERIOD)
    assert np.array_equal(prbs7_at(np.arange(-PERIOD, 0)), bits[:PERIOD])
    assert np.array_equal(prbs7_at(np.arange(10, 200)), bits[10:200])
    with pytest.raises(ValueError):
        prbs7_at(np.array([0.5]))


def test_checker_counts_a_flip_three_times():
    bits = prbs7(300)
    assert check_errors(bits) == 0
    bits[100] ^= 1
    assert check_errors(bits) == 3
    # a stuck lane passes a self-synchronising checker
    assert check_errors(np.zeros(300, dtype=np.uint8)) == 0
    assert check_errors(np.ones(300, dtype=np.uint8)) == 300 - 7


def test_words_bit_zero_first():
    bits = np.zeros(32, dtype=np.uint8)
    bits[0] = 1
    bits[17] = 1
    assert list(to_words(bits, 16)) == [1, 2]
    assert list(to_words(bits, 8)) == [1, 0, 2, 0]
    stream = prbs7(16 * PERIOD)
    assert np.array_equal(from_words(to_words(stream, 16), 16), stream)
    assert np.array_equal(from_words(to_words(stream, 8), 8), stream)


@pytest.mark.parametrize("call", [
    lambda: prbs7(-1),
    lambda: prbs7(10, seed=0),
    lambda: prbs7(10, seed=0x80),
    lambda: to_words(np.zeros(12, dtype=np.uint8), 8),
    lambda: to_words(np.array([0, 2] * 8), 16),
    lambda: to_words([], 8),
    lambda: to_words(np.zeros(16), 12),
    lambda: from_words([256], 8),
    lambda: from_words([-1], 16),
    lambda: from_words([1.5], 16),
    lambda: check_errors([0, 1, 1]),
    lambda: check_errors([np.nan] * 10),
])
def test_bad_input_raises(call):
    with pytest.raises(ValueError):
        call()


def test_matches_rtl_generator(tmp_path):
    source = ROOT / "rtl" / "pitar_prbs7.sv"
    assert source.is_file(), "the RTL generator is missing"
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus is not installed"
    bench = tmp_path / "prbs_bench.sv"
    bench.write_text("""`timescale 1ns/1ps
module prbs_bench;
  logic clk = 0, rstb = 0, enable = 0, load = 0;
  logic [15:0] data;
  pitar_prbs7 dut (.clk(clk), .rstb(rstb), .enable(enable), .load(load), .seed(7'h7f), .data(data));
  always #4 clk = ~clk;
  initial begin
    repeat (2) @(negedge clk);
    rstb = 1;
    enable = 1;
    repeat (20) begin
      @(posedge clk);
      #1 $display("%0d", data);
    end
    $finish;
  end
endmodule
""")
    image = tmp_path / "prbs_bench.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), str(source), str(bench)], check=True)
    output = subprocess.run(["vvp", "-n", str(image)], check=True, capture_output=True, text=True).stdout
    words = [int(line) for line in output.splitlines() if line.strip().isdigit()]
    assert len(words) == 20
    assert words == list(to_words(prbs7(20 * 16), 16))

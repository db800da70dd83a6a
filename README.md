# PITAR

PITAR is a die-to-die PHY module for chiplets on an organic package, designed at transistor level on IHP SG13G2 at 1.2 V. A module carries 16 data lanes and 2 spares at 2 Gb/s, a forwarded half-rate clock at 1 GHz, and a 16-bit word a lane at 125 MHz. Every lane trains itself: its own 128-code delay line sweeps the sampling clock while a PRBS7 checker counts errors, and the lane keeps the centre of its largest passing run. Nothing under the package has to be probed to bring a lane up.

This tree holds the first lane: one data bit and the forwarded clock, every block of the data path on transistors, carrying PRBS7 through pads and a 20 mm package channel in ngspice, at a delay-line code found by the phase-scan logic running against the lane model.

## Block diagram

```
 TX die                                                          package                         RX die
 PRBS7 words -> kit flip-flops -> tx_ser8 (8:4, 4:2, 2:1) -> tx_driver -> pad_esd ==pkg20mm== pad_esd -> slicer even/odd -> sr_latch -> rx_deser 2:8 -> kit flip-flops
 1 GHz -> tx_div (/2 /4 /8) ---> tx_clock_lane (2:1 of 1,0) -> tx_driver -> pad_esd ==pkg20mm== pad_esd -> clk_rx -> spine -> dcdl (code) -> slicer clocks
                                                                                                          \-> det -> rx_div /8 -> clock-present count
 phase scan (pitar_phase_scan) on the model: code 0..127, PRBS7 checker errors a code, centre of the largest inside run -> dcdl code
```

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells as xschem schematics (clk_div2, latch, tx_mux2, tx_driver, pad_esd, clk_rx, dcdl, slicer, sr_latch, vref_div) |
| `spice/` | hand-written levels above the leaves (tx_ser2, tx_ser8, tx_div, tx_lane, tx_clock_lane, rx_deser, rx_lane, rx_clock, lane) |
| `channel/` | the coupled RLGC model of the 20 mm package trace, written by `pitar/channel.py` |
| `bench/` | ngspice decks of the blocks |
| `rtl/` | PRBS7 generator, self-synchronising checker and the phase-scan engine |
| `tb/` | cocotb benches on Icarus |
| `pitar/` | the lane model, the measurements and the lane script |
| `signoff/` | the sign-off configuration, the locked limits and the list of open items |
| `doc/` | datasheet, design review, design notes and plots |

## Results

RESULTS_TABLE

## Commands

```
make lane      # the whole lane at typical: block runs, model, training, transistor lane
make test      # builds everything, runs the tests, then signoff run signoff/pitar.toml
```

`make test` is the project's test command and ends in `signoff run signoff/pitar.toml`. The project needs the `signoff` tool of this machine. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in `signoff/pending` with its reason. Other tools used are ngspice 45, xschem, Icarus Verilog, Verilator and the IHP SG13G2 PDK under `$PDK_ROOT`, and from PyPI numpy, scipy, matplotlib, cocotb and pytest (`requirements.txt`). `.ci/run` installs the Python packages into `build/venv` and runs `make test`.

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

Every figure below comes from the schematic (xschem netlists of the leaf cells, kit models at the corner) unless it says model. The run that made each one is named under the table. The corners are tt (1.2 V, 25 C), ss (1.14 V, 125 C, resistors and capacitors wcs) and ff (1.26 V, -40 C, bcs).

| Figure | tt | ss | ff | Limit | Source |
|---|---|---|---|---|---|
| PRBS7 errors in the transistor lane, of bits compared | 0 of 150 | not run | not run | 0, at least 127 compared | schematic, run 8 (development run, not signed off) |
| Eye width and height at the slicer input | 0.899 UI, 1122 mV | | | at least 0.65 UI at ss, 300 mV | schematic, run 8 |
| Energy a bit (TX 1.48, RX 0.32, delay line 0.37, clock share 0.20) | 2.37 pJ | | | at most 10 at tt | schematic, run 8 |
| Model eye width against the transistors' | 8.5% | | | at most 20% | model and schematic, run 8 |
| TX pad bits wrong of 128 PRBS7 bits | 0 | 0 | 0 | 0 (own row) | schematic, run 1 |
| Far-pad swing of the TX (mV) | 1187 | 1065 | 1300 | | schematic, run 1 |
| Far-pad 20-80% rise (ps) | 137 | 158 | 122 | | schematic, run 1 |
| Driver output impedance (ohm) | 50.4 | 65.5 | 42.1 | 45 to 55 at tt (own row) | schematic, run 1 |
| TX energy of the data lane (pJ/bit) | 1.53 | 1.30 | 1.77 | | schematic, run 1 |
| Slicer offset, mean and 3 sigma over 20 samples (mV) | -15.9 to 23.4 | | | within +-50 | schematic with mismatch, run 2 |
| Deserialiser capture margin, worst stream (ps) | 212 | 216 | 154 | at least 100 at ss and ff (own rows) | schematic, run 3 |
| Delay range, code 0 to 127 (ps) | 1705 | 2358 | 1241 | at least 950 at ff | schematic, run 4 |
| Smallest delay step (ps) | -2.2 | -118 | -0.23 | above 0 | schematic, run 4, unmet |
| Largest delay step (ps) | 22.0 | 158 | 17.1 | at most 25 | schematic, run 4, unmet at ss |
| Delay steps over 10 mismatch samples at tt, smallest and largest (ps) | -22.6 to -4.5, 19.1 to 283.8 | | | above 0, at most 25 | schematic with mismatch, run 9, unmet |
| Delay sensitivity to vdd_clk at code 64 (ps/mV) | 2.92 | 4.11 | 1.79 | 2.7 budgeted | schematic, run 4 |
| clk_rx transitions while squelched with a floating pad | 0 | 0 | 0 | 0 (own row) | schematic, run 5 |
| clk_rx settling after a restart from a static pad (ns) | 16.4 | 35.5 | 10.3 | at most 1000 (own row) | schematic, run 5 |
| clk_rx duty error after settling (ps) | 10.8 | 19.5 | 5.6 | 20 budgeted | schematic, run 5 |
| Channel loss at 1 GHz (dB) | 4.01 | | | 4 | model of the channel, run 6 |
| Trained code, left and right edge | 73, 56, 90 | | | | model with the RTL scan, run 7 |
| Model eye width at the slicer input (UI) | 0.975 | | | | model, run 7 |
| Model timing margin at 1e-12 (UI) | 0.856 | | | at least 0.3 (stretch) | model, run 7 |

Runs:
1. `signoff sim signoff/pitar.toml tx --corner C` for C in tt, ss and ff (bench `bench/tx_lane.sp`, 128 bits of PRBS7 through the channel into a pad and a 10 fF load).
2. `signoff sim signoff/pitar.toml slicer --corner tt --samples 20`.
3. `signoff sim signoff/pitar.toml rx_deser --corner C`, worst of even and odd setup and hold.
4. `signoff sim signoff/pitar.toml dcdl --corner C --samples 0`, all 128 codes on the rising edges of out and outb.
5. `signoff sim signoff/pitar.toml clk_rx --corner C`.
6. `python3 -m pytest tests/test_channel.py` and `python3 -m pitar.channel plot doc/img/channel_loss.png`.
7. The model stage of `python3 -m pitar.lane` at tt on the schematic's block runs (delay table from the dcdl bench, pulses and clock offset from the calibration run at code 0), trained by `pitar_phase_scan` on Icarus. This run was made while developing the lane flow, outside `signoff run`.
8. The lane stage of the same development run at tt: the whole lane on schematic transistors at the trained code 73, 124 ns of PRBS7, with the bits compared after clk_rx had settled. Its analysis came from a later revision of `pitar/lane.py` than the one committed here, which differs in how it handles a clk_rx that did not start from its settled bias (it waits 35 ns before comparing bits, where the committed script stops with an error). The eye below is from this run.
9. The first full run of `.ci/run` on a clean clone (`signoff run signoff/pitar.toml` after the tests). It repeated the figures of runs 1, 2 and 4, and of run 3 at ss and ff, unchanged. It took 54 minutes on 8 cores: 1 minute of tests and about 50 minutes of `signoff run`, which is set by the delay-line deck (about 10 CPU minutes a run, at 3 corners and 10 mismatch samples) and by the model benches. This is well over the 30 minutes aimed at.

The transistor lane has not yet been judged in `signoff run`. In the first full run the committed lane script's calibration run at code 0 found no operating point for the whole lane at tt and ss (ngspice's time step became too small at the TX pad's ESD diode). At ff the model stage went through (trained code 34, edges 10 and 58, model eye 0.978 UI) and the lane run's own operating point failed, so the lane bench gave no figure at any corner. The development run above passed that point, and its lane transient alone needed about 40 CPU minutes at tt, against about 4 assumed in the plan (one CPU second a simulated bit). The rows that it carries (PRBS at tt and at every corner, bits compared, eye width and height, energy and the model's agreement) stand in `signoff/pending` until the lane run is made faster. The delay line misses its step rows at every corner, which the design notes explain.

![Channel loss and pulse response](doc/img/channel_loss.png)

![Eye at the slicer input, tt, run 8](doc/img/eye_tt.png)


## Commands

```
make lane      # the whole lane at typical: block runs, model, training, transistor lane
make test      # builds everything, runs the tests, then signoff run signoff/pitar.toml
```

`make test` is the project's test command and ends in `signoff run signoff/pitar.toml`. The project needs the `signoff` tool of this machine. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in `signoff/pending` with its reason. Other tools used are ngspice 45, xschem, Icarus Verilog, Verilator and the IHP SG13G2 PDK under `$PDK_ROOT`, and from PyPI numpy, scipy, matplotlib, cocotb and pytest (`requirements.txt`). `.ci/run` installs the Python packages into `build/venv` and runs `make test`.

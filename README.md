# PITAR

PITAR is a die-to-die PHY module for chiplets on an organic package, designed at transistor level on IHP SG13G2 at 1.2 V. A module carries 16 data lanes and 2 spares at 2 Gb/s, a forwarded half-rate clock at 1 GHz, and a 16-bit word a lane at 125 MHz. Every lane trains itself: its own 128-code delay line sweeps the sampling clock while a PRBS7 checker counts errors, and the lane keeps the centre of its largest passing run. Nothing under the package has to be probed to bring a lane up.

This tree holds one data lane and the forwarded clock on transistors, carrying PRBS7 through pads and a 20 mm package channel in ngspice at tt, ss and ff, at a delay-line code found by the phase-scan logic running against the lane model. It also holds the module's logic for both dies (18 lanes, lane repair, word alignment, sideband, wake and quick retrain), which wakes all 18 lanes on the model at each corner. The logic is built as the four blocks that a PHY places beside its lanes and that the kit's stock OpenROAD flow hardens: an RX slice and a TX slice for each of the 18 lanes, and each die's common block, with the module tops as wires between them. The IBIS view of the TX driver and the receive pad (`ibis/pitar.ibs`, written by `make ibis`) is checked against the transistors through the same channel.

## Block diagram

```
 TX die                                                          package                         RX die
 core words -> pitar_tx (gearbox, lane map) -> tx_ser8 (8:4, 4:2, 2:1) -> tx_driver -> pad_esd ==pkg20mm== pad_esd -> slicer even/odd -> sr_latch -> rx_deser 2:8 -> pitar_rx (FIFO, checker, scan, align)
 1 GHz -> tx_div (/2 /4 /8) ---> tx_clock_lane (2:1 of 1,0) -> tx_driver -> pad_esd ==pkg20mm== pad_esd -> clk_rx -> spine -> dcdl (code) -> slicer clocks
                                                                                                          \-> det -> rx_div /8 -> clock-present count in pitar_rx
 phase scan (pitar_phase_scan): code 0..127, PRBS7 checker errors a code, centre of the largest inside run -> dcdl code
```

In the lane bench the word flip-flops on both sides are left out to save run time: the TX word enters the serialiser from bench sources through 1 kohm, timed as the flip-flops on clk250's falling edge would send it, and the RX word is read at clkw's rising edge with the flip-flops' D-pin gates left on the deserialiser's outputs. A bit that moves inside the kit flip-flop's capture window counts as an error. The TX bench keeps its kit flip-flops.

## Results

Every figure below comes from the schematic (xschem netlists of the leaf cells, kit models at the corner) unless it says model or extracted. Since run 51 the delay line is simulated as drawn: every bench that holds it takes its extracted netlist (Magic's capacitance-only extraction with each transistor's parallel fingers merged, `make layout`), while the other blocks stay schematics; its rows say "extracted". The run that made each figure is named in its Source column, and the run record describes every run. The corners are tt (1.2 V, 25 C), ss (1.14 V, 125 C, resistors and capacitors wcs) and ff (1.26 V, -40 C, bcs). A run of 136 compared bits proves no low error rate, and ngspice's devices carry no noise in a transient.

| Figure | tt | ss | ff | Limit | Source |
|---|---|---|---|---|---|
| PRBS7 errors in the transistor lane, of bits compared | 0 of 136 | 0 of 136 | 0 of 136 | 0, at least 127 compared | schematic, delay line extracted, run 91 |
| Trained code, left and right edge | 42, 26, 59 | 58, 47, 69 | 40, 17, 63 | | model with the RTL scan, delay line extracted, run 91 |
| Eye width at the slicer input (UI) | 0.897 | 0.828 | 0.940 | at least 0.65 at ss | schematic, delay line extracted, run 91 |
| Eye height at the slicer input (mV) | 1120 | 955 | 1185 | at least 300 | schematic, delay line extracted, run 91 |
| Sampling instant less the centre of the slicer's own eye, even and odd slicer (UI, positive late) | -0.005, -0.018 | -0.019, -0.028 | -0.010, +0.027 | at most 0.07 in magnitude (own row) | schematic, delay line extracted, run 91 |
| Energy a bit, TX and RX of one bit, the delay line and the clock share over 16 lanes (pJ) | 4.81 | 4.17 | 5.52 | at most 10 at tt | schematic, delay line extracted, run 91 |
| Model eye width at ref (UI) and its error against the transistors, even and odd victim pulses | 0.921, 2.7% | 0.903, 9.1% | 0.944, 0.4% | at most 20% | model and schematic, delay line extracted, run 91 |
| Neighbour calibration pulses against the channel model's crosstalk pulse, rms over its peak to peak (%) | 1.9 | 1.9 | 3.9 | at most 10 (own row) | model, pulses from the schematic, run 91 |
| Slicer offset carried by the model, nominal plus or minus 3 sigma of 20 mismatch runs at the corner, whichever leaves the smaller margin (mV) | -14.2 | -16.0 | -13.2 | | model, from the slicer's schematic, run 91 |
| Largest step of the model's delay table (ps), with its upper code | 13.63 at 23 | 21.32 at 96 | 12.12 at 80 | at most 25 at ss (own row) | model, delay line extracted, run 91 |
| clk_rx settling in the lane from the clock pad's first edge (ns) | 2.3 | 8.4 | 1.2 | | schematic, run 91 |
| Cold wake of 18 lanes on the RTL (us) | 30.5 | 30.5 | 30.5 | at most 60 | model with the RTL, run 91 |
| Quick retrain after a drift of 3 codes, with one lane drifted 5 codes toward code 0 (us); left edge of that lane after the cold wake; lanes that moved one eye pitch over and that fell back to a full scan | 13.7; 4; 1, 0 | 13.7; 4; 1, 0 | 13.5; 3; 2, 0 | at most 10 (stretch) | model with the RTL, run 91 |
| Timing margin at 1e-12, worst of 18 lanes, with 45 ps of clock wander (UI) | 0.651 | 0.606 | 0.680 | at least 0.3 (stretch) | model, run 91 |
| Voltage margin with split supplies, TX 1.26 V and RX 1.14 V, then the reverse (mV) | 449, 404 | 389, 342 | 475, 459 | | model, run 91 |
| Logic bench, failed of cases run, and listed misses | 0 of 16, 1 | | | 0 failed, at least 6 run | RTL on Verilator and Icarus around the model, run 91 |
| Logic blocks through the stock OpenROAD flow, worst of the four: setup and hold slack at the slow and the fast corner with a 5% derate (ns) | +0.240, +0.105; +0.800, +0.038 | | | at least 0 each | flow after routing, run 91 |
| The same, detailed-routing and antenna violations, and the derate measured (%) | 0, 0, 5.00 | | | 0, 0, at least 5 | flow after routing, run 91 |
| Output bits unknown after reset, forwarded clock stopped, of 2,985 sampled (every output of the tops and the four blocks) | 0 | | | 0 | RTL on Icarus, run 91 |
| TX pad bits wrong of 128 PRBS7 bits | 0 | 0 | 0 | 0 (own row) | schematic, run 73 |
| Far-pad swing (mV) and 20-80% rise (ps) of the TX | 1187, 137 | 1065, 158 | 1300, 122 | | schematic, run 73 |
| IBIS driver against the transistors at the far pad, swing and 20-80% rise errors (%) | below 0.0001, 0.11 | below 0.0001, 0.23 | below 0.0001, 0.03 | at most 15 each | IBIS model and schematic, run 73 |
| IBIS driver against the transistors at the pad into 1 pF behind 50 ohm, rms and 20-80% errors (%) | 0.10, 0.84 | 0.21, 1.93 | 0.07, 0.34 | at most 0.5 and 5 (own rows) | IBIS model and schematic, run 85 |
| The same into a 35 ohm line terminated in 50 ohm to VDD/2, incident step (%) | 0.90, 19.1 | 1.14, 18.9 | 0.62, 15.2 | at most 2 and 25 (own rows) | IBIS model and schematic, run 85 |
| IBIS file against a fresh sweep, worst of each table's full scale (%) | 0.017 | 0.022 | 0.019 | at most 1 (own row) | schematic, run 92 |
| Driver output impedance (ohm) | 50.4 | 65.5 | 42.1 | 45 to 55 at tt (own row) | schematic, run 73 |
| Slicer offset, worse end of mean and 3 sigma over 20 samples (mV) | 20.8 | | | within +-50 | schematic with mismatch, run 91 |
| Slicer: q right before its clock falls, slowest decision of 5 to 50 mV on the delay line's clocks at code 127, at -40 C and 125 C (ps) | 214, 240 | 58, 108 | 296, 304 | | schematic, delay line extracted, slicer decision bench, run 91 |
| Slicer regeneration time constant at -40 C and 125 C (ps), fitted to the step decisions of 5 to 20 mV | 39.3, 22.9 | 75.2, 46.1 | 24.8, 62.8 | | schematic, delay line extracted, slicer decision bench, run 91 |
| Slicer decisions of 5 to 50 mV whose q is not right 50 ps before the clock falls, on the delay line's clocks at code 127, at -40 C and 125 C (of 64) | 0, 0 | 0, 0 | 0, 0 | 0 (own row) | schematic, delay line extracted, run 91 |
| Deserialiser on the delay line's own clocks at codes 0 and 127: worst capture margin (ps), bits wrong of 48 | | 224, 0 | 140, 0 | margins at least 100 and 0 bits at ss and ff (own rows) | schematic, delay line extracted, run 91 |
| Delay range, code 0 to 127 (ps) | 1595 | 2241 | 1175 | at least 950 at ff | extracted, step bench, run 91 |
| The same on Magic's own netlist, fingers unmerged (ps) | | | 1176 | at least 950 at ff (drawn row) | extracted, `signoff/dcdl.toml`, run 73 |
| Smallest and largest delay step (ps), with the upper code of each | 10.6 at 120, 14.08 at 16 | 13.4 at 96, 22.5 at 96 | 7.88 at 64, 12.72 at 80 | above 0, at most 25 | extracted, step bench, run 91 |
| Delay steps over 10 mismatch samples at tt, smallest and largest (ps) | 1.10, 21.51 | | | above 0, at most 25 | extracted with mismatch, step bench, run 91 |
| Delay steps over 10 mismatch samples at ss and ff, smallest and largest (ps) | | 1.55 (sample 5), 32.94 (sample 2), all 10 samples above 25; on Magic's netlist 5.15 (sample 2), 32.40 (sample 1), all 10 above 25 | 2.03 (sample 2), 16.53 (sample 6); none below 0 | design targets of the review's finding L3 | extracted with mismatch, step bench, runs 55 and 56 |
| outb - out at codes 0, 64 and 127 (ps) | -4.5, -2.9, -3.3 | -9.0, -4.2, 2.6 | -2.8, -0.4, -0.5 | at most 20 in magnitude (own row) | extracted, step bench, run 91 |
| Fine span against the mean tap, codes 0, 7 and 120 held | 0.888 | 0.877 | 0.869 | 0.83 to 1.0 (own row) | extracted, run 73 |
| Delay sensitivity to vdd_clk at codes 0, 64 and 127, line alone (ps/mV) | 1.42, 2.50, 3.57 | 2.15, 3.81, 5.46 | 0.94, 1.59, 2.30 | | extracted (Magic's netlist), `make dcdl-vdd`, run 60 |
| The same from the clock pad, clk_rx and the spine on the moved supply (ps/mV) | 1.89, 2.97, 4.04 | 2.78, 4.45, 6.10 | 1.22, 1.87, 2.60 | | as above |
| Clock path from the pad at code 127, worse of out and outb (ps/mV), and the vdd_clk ripple that the timing budget's 27 ps allows there (mV peak to peak) | 4.13, 6.5 | 6.32, 4.3 | 2.69, 10.0 | at most 2.7 ps/mV (own row; tt and ss on the pending list) | schematic, delay line extracted, lane bench, run 91 |
| Sampling clock wander over settled cycles, peak to peak at the clock pad, the spine and the line's output (ps), and rms at the output | 10.2, 23.9, 27.3; 6.2 | 14.9, 32.4, 35.0; 8.1 | 9.1, 18.1, 20.0; 4.5 | at most 45 at the output, the figure the model carries (own row) | schematic, delay line extracted, run 91 |
| Delay line energy a clock cycle (pJ) | 5.48 | 4.78 | 6.25 | | extracted, step bench, run 91 |
| Delay line area (um2) and its wiring capacitance (fF) | 7692, 1264 | | | | drawn, `signoff run signoff/dcdl.toml`, run 73 |
| Delay line supply grid: worst wire and via cut current over their limits, worst static drop from the straps (mV) | | 0.26, 0.07, 2.30 | 0.27, 0.08, 0.71 | at most 1, 1 and 5 at ss and ff (own rows) | extracted, supply bench, run 73 |
| Steps (ps) and fine span on Magic's high-capacitance wiring at ss and its low-capacitance wiring at ff | | 13.8 to 21.9, 0.885 | 7.64 to 13.71, 0.852 | | extracted, `make dcdl-wiring`, run 57 |
| Spine 20-80% rise and fall at the far lane (ps) | 74.6, 63.7 | 101.1, 89.2 | 55.3, 49.8 | at most 125 each (own rows) | schematic, run 73 |
| The same at in in the step bench, from copies of clk_rx's output stages (ps) | 74.0, 63.1 | 101.3, 88.9 | 54.0, 49.3 | | schematic, step bench, run 73 |
| clk_rx: det's rising edges in a 20 ns hold with en low, and runts as en rises and falls at 16 phases | 20, 0 | 20, 0 | 20, 0 | at least 19, and 0 (own rows) | schematic, run 73 |
| clk_rx transitions while squelched, its floating pad coupled to a running clock | 0 | 0 | 0 | 0 (own row) | schematic, run 73 |
| clk_rx settling after a restart from a static pad (ns) and duty error (ps) | 15.4, 10.4 | 31.5, 18.9 | 10.3, 5.9 | at most 1000 ns (own row) | schematic, run 73 |
| Channel loss at 1 GHz, S21 between 50 ohm ends and in situ (dB) | 4.01, 1.39 | | | 4 (S21) | model of the channel, run 5 |

The eye and the bathtub below are drawn by `make plots RUN=73` from run 73's sign-off folder; the channel plot comes from the channel model and the layout plot from the drawn line at commit 335adfd, by the same target.

![Channel loss and pulse response, S21 and in situ; model of the channel](doc/img/channel_loss.png)

![Eye at the slicer input at ss; schematic with the delay line extracted, run 73](doc/img/eye_ss.png)

![Bathtub of the lane model at tt, ss and ff; model, run 73](doc/img/bathtub.png)

![The delay line as drawn by layout/dcdl.tcl at commit 335adfd; drawn layout](doc/img/dcdl_layout.png)

## Documents

- `doc/datasheet.rst`, the lane datasheet, every figure with the run that made it
- `doc/design_notes.rst`, each failure met while building PITAR with its cause and fix, and the source tree
- `doc/design_review.rst`, the review findings and the work that covers each
- `doc/registers.rst`, the register map
- `doc/runs.rst`, the run record, every run numbered in the order it was made

## Commands

```
make test             # builds everything, then the tests and signoff run on every configuration
make lane             # the whole lane at typical: block runs, model, training, transistor lane
make flow             # the four logic blocks through the stock OpenROAD flow, as CI runs them
make flow-top         # the whole RX logic as one block through the same flow, not part of CI
```

The other make targets are listed in the Makefile and in the run record. The last whole CI run (run 98) took 55.7 minutes of wall time and 375 CPU minutes on 8 cores, on the machine of run 94 (67.4 minutes, 434 CPU minutes), which ran one block's flow alone at about 2.2 times the CPU time that it took in run 90 (run 95); run 91, on the same design, took 30.5 minutes and 208 CPU minutes. All three are over the 200 CPU minutes that keep a 2-core machine within CI's limit (pending list, ci_time), and runs 94 and 98 are over the 40 minutes of wall time aimed at. CI flows the four logic blocks (`make flow`) and no module top. The whole RX logic as one block is about 62,000 instances after placement, and its detailed routing alone outlasts CI's time: `make flow-top` ran it once (run 75), and a limit of 100 minutes stopped it in the fourth iteration of detailed routing, with no slack read and no clean route.

`make test` is the project's test command. It runs `signoff run` on `signoff/pitar.toml`, with pytest and `signoff run` on `signoff/dcdl.toml` alongside, and prints the delay line's report, the open items of `signoff/pending` (signoff itself prints only the rows of its own checks from that list) and then the pytest log after the lane's. The project needs the `signoff` tool of this machine. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in `signoff/pending` with its reason. Other tools used are ngspice 45, xschem, Magic (which draws the delay line), Icarus Verilog, Verilator, Yosys and OpenROAD with the stock OpenROAD flow scripts under `$FLOW_HOME` (which harden the logic blocks), and the IHP SG13G2 PDK under `$PDK_ROOT`, and from PyPI numpy, scipy, matplotlib, cocotb, pytest, pytest-xdist and pyibis-ami (`requirements.txt`). `.ci/run` installs the Python packages into `build/venv` and runs `make test`.

# PITAR

PITAR is a die-to-die PHY module for chiplets on an organic package, designed at transistor level on IHP SG13G2 at 1.2 V. A module carries 16 data lanes and 2 spares at 2 Gb/s, a forwarded half-rate clock at 1 GHz, and a 16-bit word a lane at 125 MHz. Every lane trains itself: its own 128-code delay line sweeps the sampling clock while a PRBS7 checker counts errors, and the lane keeps the centre of its largest passing run. Nothing under the package has to be probed to bring a lane up.

This tree holds one data lane and the forwarded clock on transistors, carrying PRBS7 through pads and a 20 mm package channel in ngspice at tt, ss and ff, at a delay-line code found by the phase-scan logic running against the lane model. It also holds the module's logic for both dies (18 lanes, lane repair, word alignment, sideband, wake and quick retrain), which wakes all 18 lanes on the model at each corner.

## Block diagram

```
 TX die                                                          package                         RX die
 core words -> pitar_tx (gearbox, lane map) -> tx_ser8 (8:4, 4:2, 2:1) -> tx_driver -> pad_esd ==pkg20mm== pad_esd -> slicer even/odd -> sr_latch -> rx_deser 2:8 -> pitar_rx (FIFO, checker, scan, align)
 1 GHz -> tx_div (/2 /4 /8) ---> tx_clock_lane (2:1 of 1,0) -> tx_driver -> pad_esd ==pkg20mm== pad_esd -> clk_rx -> spine -> dcdl (code) -> slicer clocks
                                                                                                          \-> det -> rx_div /8 -> clock-present count in pitar_rx
 phase scan (pitar_phase_scan): code 0..127, PRBS7 checker errors a code, centre of the largest inside run -> dcdl code
```

In the lane bench the word flip-flops on both sides are left out to save run time: the TX word enters the serialiser from bench sources through 1 kohm, timed as the flip-flops on clk250's falling edge would send it, and the RX word is read at clkw's rising edge with the flip-flops' D-pin gates left on the deserialiser's outputs. A bit that moves inside the kit flip-flop's capture window counts as an error. The TX bench keeps its kit flip-flops.

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells as xschem schematics (clk_div2, latch, tx_mux2, tx_driver, pad_esd, clk_rx, dcdl, slicer, sr_latch, vref_div); the delay line's own children are in `xschem/dcdl/` |
| `layout/` | the delay line drawn for Magic: `dcdl.tcl` draws its cells from rows of fingers, places them, wires them and lays its supply grid, writing the grid's wiring and loads in `build/layout/dcdl_supply.txt`, and `make layout` writes `build/layout/dcdl.gds`, extracts it (`signoff extract`) and merges each transistor's parallel fingers into one instance (`pitar/merge_fingers.py`) in `build/extracted/dcdl_merged.spice`, the netlist that every bench holding the delay line simulates; `extract_variant.tcl` extracts the same GDS with Magic's high- or low-capacitance wiring (`make dcdl-wiring`) |
| `spice/` | hand-written levels above the leaves (tx_ser2, tx_ser8, tx_div, tx_lane, tx_clock_lane, rx_deser, rx_lane, spine, rx_clock, lane); `spine` is the clock spine's wire and the 17 delay-line inputs that a bench does not hold |
| `channel/` | the coupled RLGC model of the 20 mm package trace, written by `pitar/channel.py` |
| `bench/` | ngspice decks of the blocks; for the delay line the step bench (`dcdl.sp`: both codes of every carry and the fine codes of taps 0, 8 and 15), the full sweep of all 128 codes (`dcdl_sweep.sp`), the short table run that the lane and model take (`dcdl_table.sp`), and held-code runs for the fine span (`dcdl_span.sp`), for the range of its own configuration (`dcdl_range.sp`) and for its supply sensitivity (`dcdl_vdd.sp`, `make dcdl-vdd`), all on the circuit in `dcdl_held.inc`, which the supply bench (`pitar/dcdl_supply.py`) also takes with every cell group on its own supply probe; the step bench and the sweep take their clock through copies of clk_rx's output stages into the loaded spine (`spine_buffer.inc`) and carry the lane's clock loads as copies of their clock inputs (`lane_loads.inc`), and every other delay-line deck and the deserialiser's take it through the pad, clk_rx and the spine (`spine_drive.inc`) |
| `rtl/` | the logic: PRBS7, checker, phase scan with quick retrain, TX lane, RX FIFO, word alignment, lane map and steering, sideband, wake sequencers, registers, and the tops `pitar_tx`, `pitar_rx`, `pitar_top` (register map in `doc/registers.rst`) |
| `tb/` | cocotb benches on Icarus, and the reset test |
| `pitar/` | the lane model, the measurements, the lane script, the 18-lane wake harness, the logic bench, and the delay line's supply grid solver (`supply_grid.py`) and wiring sums (`wiring.py`) |
| `signoff/` | the sign-off configurations (`pitar.toml`, `dcdl.toml`), the locked limits and the list of open items |
| `tests/` | pytest, behavioural stand-ins in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | datasheet, design review, design notes and plots |

## Results

Every figure below comes from the schematic (xschem netlists of the leaf cells, kit models at the corner) unless it says model or extracted. Since run 51 the delay line is simulated as drawn: every bench that holds it takes its extracted netlist (Magic's capacitance-only extraction with each transistor's parallel fingers merged, `make layout`), while the other blocks stay schematics; its rows say "extracted". The run that made each figure is named under the table. The corners are tt (1.2 V, 25 C), ss (1.14 V, 125 C, resistors and capacitors wcs) and ff (1.26 V, -40 C, bcs). A run of 136 compared bits proves no low error rate, and ngspice's devices carry no noise in a transient.

| Figure | tt | ss | ff | Limit | Source |
|---|---|---|---|---|---|
| PRBS7 errors in the transistor lane, of bits compared | 0 of 136 | 0 of 136 | 0 of 136 | 0, at least 127 compared | schematic, delay line extracted, run 61 |
| Trained code, left and right edge | 43, 25, 61 | 31, 19, 44 | 40, 15, 65 | | model with the RTL scan, delay line extracted, run 61 |
| Eye width at the slicer input (UI) | 0.898 | 0.827 | 0.941 | at least 0.65 at ss | schematic, delay line extracted, run 61 |
| Eye height at the slicer input (mV) | 1120 | 959 | 1182 | at least 300 | schematic, delay line extracted, run 61 |
| Energy a bit, TX and RX of one bit, the delay line and the clock share over 16 lanes (pJ) | 4.81 | 4.19 | 5.51 | at most 10 at tt | schematic, delay line extracted, run 61 |
| Model eye width (UI) and its error against the transistors | 0.969, 8.0% | 0.951, 14.9% | 0.981, 4.2% | at most 20% | model and schematic, delay line extracted, run 61 |
| clk_rx settling in the lane from the clock pad's first edge (ns) | 2.3 | 8.4 | 1.2 | | schematic, run 61 |
| Cold wake of 18 lanes on the RTL (us) | 30.4 | 30.4 | 30.4 | at most 60 | model with the RTL, run 61 |
| Quick retrain after a drift of 3 codes (us), lanes that fell back to a full scan | 32.7, 1 | 9.1, 0 | 9.1, 0 | at most 10 (stretch) | model with the RTL, run 61 |
| Timing margin at 1e-12, worst of 18 lanes (UI) | 0.799 | 0.755 | 0.824 | at least 0.3 (stretch) | model, run 61 |
| Voltage margin with split supplies, TX 1.26 V and RX 1.14 V, then the reverse (mV) | 477, 458 | 413, 402 | 498, 505 | | model, run 61 |
| Logic bench, failed of cases run | 0 of 8 | | | 0 failed, at least 6 run | RTL on Icarus around the model, run 61 |
| Output bits unknown after reset, forwarded clock stopped | 0 | | | 0 | RTL on Icarus, run 61 |
| TX pad bits wrong of 128 PRBS7 bits | 0 | 0 | 0 | 0 (own row) | schematic, run 61 |
| Far-pad swing (mV) and 20-80% rise (ps) of the TX | 1187, 137 | 1065, 158 | 1300, 122 | | schematic, run 61 |
| Driver output impedance (ohm) | 50.4 | 65.5 | 42.1 | 45 to 55 at tt (own row) | schematic, run 61 |
| Slicer offset, worse end of mean and 3 sigma over 20 samples (mV) | 23.4 | | | within +-50 | schematic with mismatch, run 61 |
| Deserialiser on the delay line's own clocks at codes 0 and 127: worst capture margin (ps), bits wrong of 48 | | 248, 2 | 156, 0 | margins at least 100 and 0 bits at ss and ff (own rows; the bits at ss are on the pending list) | schematic, delay line extracted, run 61 |
| Delay range, code 0 to 127 (ps) | 1595 | 2240 | 1174 | at least 950 at ff | extracted, step bench, run 61 |
| The same on Magic's own netlist, fingers unmerged (ps) | | | 1175 | at least 950 at ff (drawn row) | extracted, `signoff/dcdl.toml`, run 61 |
| Smallest and largest delay step (ps), with the upper code of each | 10.5 at 120, 14.11 at 16 | 13.6 at 96, 22.4 at 96 | 7.71 at 122, 12.77 at 80 | above 0, at most 25 | extracted, step bench, run 61 |
| Delay steps over 10 mismatch samples at tt, smallest and largest (ps) | 1.32 (sample 2), 21.56 (sample 10) | | | above 0, at most 25 | extracted with mismatch, step bench, run 61 |
| Delay steps over 10 mismatch samples at ss and ff, smallest and largest (ps) | | 1.55 (sample 5), 32.94 (sample 2), all 10 samples above 25; on Magic's netlist 5.15 (sample 2), 32.40 (sample 1), all 10 above 25 | 2.03 (sample 2), 16.53 (sample 6); none below 0 | design targets of the review's finding L3 | extracted with mismatch, step bench, runs 55 and 56 |
| outb - out at codes 0, 64 and 127 (ps) | -3.8, -2.2, -2.8 | -8.2, -3.1, 3.4 | -2.3, 0.0, 2.1 | at most 20 in magnitude (own row) | extracted, step bench, run 61 |
| Fine span against the mean tap, codes 0, 7 and 120 held | 0.886 | 0.878 | 0.861 | 0.83 to 1.0 (own row) | extracted, run 61 |
| Delay sensitivity to vdd_clk at codes 0, 64 and 127, line alone (ps/mV) | 1.42, 2.50, 3.57 | 2.15, 3.81, 5.46 | 0.94, 1.59, 2.30 | | extracted (Magic's netlist), `make dcdl-vdd`, run 60 |
| The same from the clock pad, clk_rx and the spine on the moved supply (ps/mV) | 1.89, 2.97, 4.04 | 2.78, 4.45, 6.10 | 1.22, 1.87, 2.60 | 2.7 budgeted (pending list) | as above |
| Delay line energy a clock cycle (pJ) | 5.45 | 4.76 | 6.23 | | extracted, step bench, run 61 |
| Delay line area (um2) and its wiring capacitance (fF) | 7692, 1264 | | | | drawn, `signoff run signoff/dcdl.toml`, run 61 |
| Delay line supply grid: worst wire and via cut current over their limits, worst static drop from the straps (mV) | | 0.26, 0.07, 2.30 | 0.27, 0.08, 0.71 | at most 1, 1 and 5 at ss and ff (own rows) | extracted, supply bench, run 61 |
| Steps (ps) and fine span on Magic's high-capacitance wiring at ss and its low-capacitance wiring at ff | | 13.8 to 21.9, 0.885 | 7.64 to 13.71, 0.852 | | extracted, `make dcdl-wiring`, run 57 |
| Spine 20-80% rise and fall at the far lane (ps) | 74.6, 63.7 | 101.1, 89.2 | 55.3, 49.8 | at most 125 each (own rows) | schematic, run 61 |
| The same at in in the step bench, from copies of clk_rx's output stages (ps) | 74.0, 63.1 | 101.3, 88.9 | 53.9, 49.3 | | schematic, step bench, run 61 |
| clk_rx: det's rising edges in a 20 ns hold with en low, and runts as en rises and falls at 16 phases | 20, 0 | 20, 0 | 20, 0 | at least 19, and 0 (own rows) | schematic, run 61 |
| clk_rx transitions while squelched, its floating pad coupled to a running clock | 0 | 0 | 0 | 0 (own row) | schematic, run 61 |
| clk_rx settling after a restart from a static pad (ns) and duty error (ps) | 15.4, 10.4 | 31.5, 18.9 | 10.3, 5.9 | at most 1000 ns (own row) | schematic, run 61 |
| Channel loss at 1 GHz, S21 between 50 ohm ends and in situ (dB) | 4.01, 1.39 | | | 4 (S21) | model of the channel, run 5 |

The delay line's steps come from the step bench: both codes of every carry (codes 8k-1 and 8k) and every fine code of taps 0, 8 and 15 are measured, 50 codes in all, and the other 78 codes are taken from the fine stage that every tap shares, fitted to both measured ends of their tap. The full sweep of all 128 codes (`make dcdl-sweep`) measures every code with the real lane loads and a period of settling, on the same driver. We hold the two to 3.5 ps on any code and 1.5 ps on the smallest and the largest step, and at the three corners they agree within 3.1 ps on measured codes and 3.0 ps on estimated ones, and within 0.7 and 1.2 ps on the smallest and largest step (run 37). That check ran on the schematic before the delay line was drawn, and was not run again on its extraction.

| make dcdl-sweep (run 37) | tt | ss | ff |
|---|---|---|---|
| Largest delay difference, measured codes (ps) | 2.48 | 3.13 | 2.20 |
| Largest delay difference, estimated codes (ps) | 2.19 | 3.04 | 2.03 |
| Steps, rms and largest difference (ps) | 0.74, 1.90 | 1.01, 3.20 | 0.80, 2.50 |
| Smallest step, step bench against sweep (ps) | 10.48 against 10.60 | 13.60 against 13.19 | 6.30 against 7.00 |
| Largest step, step bench against sweep (ps) | 15.16 against 14.00 | 19.00 against 19.80 | 10.37 against 10.60 |
| Summed short table against the sweep, largest difference (ps) | 3.32 | 4.15 | 5.20 |

Runs:
1. The full `.ci/run` on a clean clone of commit dbf1cce (`make test`: build, pytest, then `signoff run` on `signoff/pitar.toml` and `signoff/dcdl.toml`). It ended in SIGNOFF FAIL for one reason: the delay-line sweep at ff did not finish inside its 25-minute limit, so the delay range and the ff steps came from run 2. The limit is now 60 minutes. Every other failed item was on the pending list. The same run's faults check caught all three planted faults.
2. `signoff sim signoff/pitar.toml dcdl --corner C --samples 0` for C in tt, ss and ff on the same delay line, each a single run on a machine with other simulations running (716, 669 and 811 CPU seconds).
3. `make dcdl-mismatch`: ten mismatch samples of the full sweep at ss and at ff, on a machine with other simulations running (311 CPU minutes in all). At ss one sample has a step below 0 and three have one above 25 ps, and at ff two samples have a step below 0 (-1.47 and -0.34 ps).
4. The crossed corners below, with a configuration that is not committed (the locked corners stay as they are).
5. `python3 -m pitar.channel figures` and `make plots`.
6. `signoff sim signoff/pitar.toml clk_rx --corner C` for C in tt, ss and ff, after run 1, with the squelched lane's pad coupled to the running clock through 5 fF. Run 1 had the pad uncoupled and also gave 0.
7. `signoff sim signoff/dcdl.toml dcdl --corner tt,ss,ff`: the delay line's own configuration, whose bench holds codes 0 and 127 and then code 64 with vdd_clk 10 mV up and down, each measured on the third launch with the line running. Its range agrees with the sweep's within 1.2 ps.
8. `signoff sim signoff/pitar.toml lane --corner tt` with ngspice's default charge tolerance and with `chgtol=1e-13` in the whole-lane decks, on the same tree, to check the second before it went in. The two runs overlapped in time, and the charge tolerance was their only difference.
9. The full `.ci/run` on a clean clone of commit 8675aa7, on this machine with nothing else running: 46.3 minutes (2777 s). SIGNOFF OPEN for both configurations, every failed item on the pending list, 263 tests passed and all three planted faults caught.
10. The same on commit 5f15a63: 40.2 minutes (2410 s), with the same verdicts.
11. The same on commit 41f3c16: 39.9 minutes (2392 s), with the same verdicts. The lane and model figures in the table above come from this run.
12. The same on commit df80318, which changed only how the benches and the Makefile are written: 41.2 minutes (2472 s), with the same verdicts, 263 tests passed and all three faults caught.
13. `signoff sim signoff/pitar.toml dcdl --corner C --samples 0 -j 1` on variants of the sweep deck, each in its own worktree, two to four runs side by side on this machine: the deck of commit 08aa111 at tt, ss and ff (715, 681 and 1013 CPU s), the same without the lane loads at tt and ff (605 and 795 s), one clock period a code at tt and ss (530 and 600 s), two clock periods a code at tt and ss (684 and 698 s), and the largest time step at 10 ps (tt, 1078 s), 40 ps (ss, 785 s) and 80 ps (tt, 843 s). The CPU times of runs that did not overlap exactly compare only roughly.
14. The full `.ci/run` on a clean clone of commit 0a66704, whose sweep ran without the lane loads, on this machine with nothing else running: 40.0 minutes (2399 s). SIGNOFF FAIL for pitar: besides the pending rows, mismatch sample 2 at tt gave a smallest step of -0.41 ps. 265 tests passed and all three planted faults were caught. The sweep has its loads again.
15. `signoff sim signoff/pitar.toml clk_rx --corner C` for C in tt, ss and ff with the bench's runs at 150 ns, three runs side by side on this machine, against run 14's 200 ns runs of the same corners.
16. The full `.ci/run` on a clean clone of commit fee7ff8 (the sweep with its loads, the tx rows before the clk_rx rows, clk_rx runs of 150 ns), on this machine with nothing else running: 39.1 minutes (2347 s). SIGNOFF OPEN for both configurations, every failed item on the pending list, 263 tests passed and all three planted faults caught. Every lane, model, delay-line and logic figure is the same as in runs 11 and 12.
17. The full `.ci/run` on a clean clone of commit 6b163e1, which adds only the printing of the open items to run 16's, on this machine with nothing else running: 37.6 minutes (2258 s), with the same verdicts, 263 tests passed and all three faults caught.

19. `signoff sim signoff/pitar.toml clk_rx --corner C` for C in tt, ss and ff on the glitch-free squelch, three runs side by side on a loaded machine (286, 263 and 303 CPU s).
20. `signoff sim signoff/pitar.toml rx_deser --corner C` with the deserialiser clocked by the delay line at codes 127 and 0: at ss and ff with the clock pad starting from a rail (4 and 0 bits wrong, 302 and 600 CPU s), then at ss once more with the pad resting at vdd/2 before the clock starts, as every delay-line bench now does (1 bit wrong).
21. `signoff sim signoff/dcdl.toml dcdl --corner tt,ss` on commit 83ad27a's circuits, for the supply sensitivity at tt and ss; CI runs this configuration at ff only, where its figures are run 31's.
22. `signoff sim signoff/pitar.toml dcdl_table --corner C` for C in tt, ss and ff, with the fine units at 0.34 um.
23. `signoff sim signoff/pitar.toml dcdl --corner C --samples 0` for C in tt and ss, with the fine units at 0.34 um.
24. The sizing attempts of the design notes (Matching at every carry, last cut): table runs at tt, ss and ff and step-bench runs with `--samples 3`, each attempt in its own run folder, with other simulations running.
25. Two held-code decks that are not committed, with code 0 held: one reads every stage's rising and falling delay on the tenth launch at tt, ss and ff for three sizes of the input stage, the other reads out and outb over 35 launches at tt and ss, with the clock pad starting from a rail and then from vdd/2.
26. `make dcdl-sweep CORNER=C` for C in tt, ss and ff, with the fine units at 0.34 um (the sweep and the step bench side by side on the same netlist, 995, 1095 and 1184 CPU s for the sweep on a loaded machine).
27. `signoff sim signoff/pitar.toml dcdl --corner tt --samples 10`, with the fine units at 0.34 um (steps 4.65 to 26.19 ps), at 0.35 um (stopped after five samples) and at 0.375 um (1.56 to 23.03 ps; 3897 CPU s for the 11 runs, eight at once).
28. `make dcdl-mismatch JOBS=6` on commit 83ad27a's circuits: ten samples each at ss and ff with the nominal runs, 11214 CPU s for the 22 runs. The target exits with an error because the rows fail at ss, which is what it records.
29. `signoff sim signoff/pitar.toml lane --corner C` for C in tt, ss and ff with the fine units at 0.34 um: every lane row met (1130, 944 and 1360 CPU s).
30. `make model-speed`: 277,000 bits a second of `receive()` (200 calls of 400 bits on the made-up lane of `tests/cases/synthetic_lane.py`), with four other simulations sharing the machine. It is a benchmark to record, and no test holds it.
31. The full `.ci/run` on a clean clone of commit 83ad27a, with shared/ beside it and an empty HOME, on this machine with nothing else running: 40.4 minutes (2426 s) of wall time and 256 CPU minutes (15245 s user, 92 s system). SIGNOFF OPEN for both configurations, every failed item on the pending list, 288 tests passed and all three planted faults caught. The 13 step-bench runs took 87 CPU minutes (376 to 476 s each, read from the processes every 3 s). The deserialiser's ff run (607 s) started last of the own rows and ended the simulations, so the own rows now start with the deserialiser's, then the clock receiver's.
32. The full `.ci/run` on a clean clone of commit dacb90d, whose own rows start with the deserialiser's and the clock receiver's, in the same way as run 31: 42.9 minutes (2574 s) of wall time and 293 CPU minutes (17458 s user, 104 s system), with the same verdicts and figures, 288 tests passed and all three faults caught. Every bench took 8 to 18% more CPU time than in run 31 for the same work (the 13 step-bench runs 102 CPU minutes, 446 to 556 s each), and the tests 27.0 minutes of wall time beside the sign-off, so the new row order bought nothing measurable.
33. `signoff sim` of variants of the step bench at tt, each in a configuration that is not committed, one to eight runs side by side on this machine, so their CPU times compare only roughly: the deck of commit dacb90d (478 CPU s); with copies of clk_rx's output stages in place of the pad and clk_rx (417 s, and 430 and 488 s at ss and ff); with the code changes timed at the tap (332 s); with half a period of settling (282 s, and 312 and 358 s at ss and ff); with the clock from 1 ns and the first code after 1 ns (301 s, against 309 s for the same deck from 3 ns side by side); with a sine into the gate (252 s); and with the lane loads as copies of their clock inputs (204 s, against 238 s for the deck before it side by side). Tried and dropped: KLU (293 s against 282), gear (slower in its short runs, stopped), reltol 2e-3 (279 s), abstol 1e-10 (300 s), vntol 1e-5 (293 s), and no lane loads (232 s against 273 s).
34. `signoff sim signoff/pitar.toml dcdl --corner tt --samples 10 -j 6` and `--corner ss,ff --samples 0 -j 2` side by side, on the step bench with the copied output stages, the timing at the tap, half a period of settling and the short start, and the fine units at 0.375 um: 3928 CPU s for the 13 runs, and steps from -0.52 ps (sample 3, code 48) to 20.85 ps over the ten samples. The same samples 1 to 3 with a period of settling and the code changes timed at in (the first variant of run 33) gave smallest steps of 6.20, 3.80 and 0.28 ps.
35. The same as run 34 with the sine into the gate and the fine units at 0.36 um: 3349 CPU s for the 13 runs, steps from 2.28 to 22.56 ps over the ten samples.
36. The same as run 35 with the lane loads as copies of their clock inputs, the committed step bench, with `-j 5` at tt and the three sweeps of run 37 beside it for its first ten minutes: 2656 CPU s (44.3 CPU minutes) for the 13 runs, steps from 2.79 ps (sample 3, code 48) to 22.17 ps (sample 2, code 56) over the ten samples.
37. `signoff sim signoff/pitar.toml dcdl_sweep --corner tt,ss,ff -j 3`, the full sweep on the same circuits, compared with run 36's nominal step-bench runs by `python3 -m pitar.dcdl_steps`, which is what `make dcdl-sweep` does at one corner; and `signoff sim signoff/pitar.toml dcdl_table --corner tt,ss,ff`, compared with the same sweeps by `python3 -m pitar.dcdl_table` (the table takes its clock through the pad and clk_rx, the sweep through the copied stages).
38. `make dcdl-mismatch JOBS=8` on the committed step bench with the fine units at 0.36 um: ten samples each at ss and ff with the nominal runs, 4818 CPU s for the 22 runs. At ss the steps run from 3.40 ps (sample 2, code 96) to 34.91 ps (sample 2, code 56), with 7 of 10 samples above 25 ps, and at ff from 1.49 ps (sample 7, code 96) to 16.20 ps (sample 2, code 56). The target exits with an error because the rows fail at ss, which is what it records.
39. `signoff sim signoff/pitar.toml dcdl_span --corner tt,ss,ff` with the fine units at 0.36 um: fine span 0.879, 0.877 and 0.881 of the mean tap.
40. The full `.ci/run` on a clean clone of commit a1e5da3, with shared/ beside it and an empty HOME, on this machine with nothing else running: 28.2 minutes (1694 s) of wall time and 203 CPU minutes (12094 s user, 92 s system). SIGNOFF OPEN for both configurations, every failed item on the pending list, 295 tests passed and all three planted faults caught. The 13 step-bench runs took 44.5 CPU minutes (187 to 263 s each, read from the processes every 3 s). The lane at ff ended the simulations 25.0 minutes into the sign-off and the deserialiser at ff 25.7 minutes in, and the faults took the next 1.7 minutes.
41. `signoff sim signoff/dcdl.toml dcdl --corner tt,ss` on commit a1e5da3's circuits, for the supply sensitivity at tt and ss; CI runs this configuration at ff only, where its figures are run 40's.
42. The full `.ci/run` on a clean clone of commit c1883ba, which reads each code's delays once in the step bench and merges two test files, in the same way as run 40: 29.5 minutes (1772 s) of wall time and 214 CPU minutes (12749 s user, 97 s system), with the same verdicts and every figure the same as run 40's, 295 tests passed and all three faults caught. The 13 step-bench runs took 44.6 CPU minutes (174 to 271 s each).

43. The drawn delay line's cells, then the whole line, through `signoff run --only drc,lvs` of a configuration that is not committed, and `signoff run signoff/dcdl.toml` on the first drawing (chain inverters at L 0.165, fine loads 0.36 um, each tap its own cell): DRC and LVS clean, and the drawn row met at ff with 978.2 ps on Magic's netlist (608 s for the one ff run).
44. `signoff sim signoff/pitar.toml dcdl_span --corner tt` on the first drawing, on Magic's netlist (1,218 transistors) and on the merged one (372 instances): fine span 1.0989 and 1.0982 of the mean tap, mean tap 82.38 and 82.37 ps. With the fingers merged by ng instead of m, 1.254 and 72.13 ps. A two-stage deck that is not committed gave 44.51 ps for four single fingers and for m=4, and 37.73 ps for ng=4.
45. `signoff sim signoff/pitar.toml dcdl_span --corner tt` on variants of the first drawing, each in its own copy of the tree: fine loads 0.36, 0.31, 0.28 and 0.24 um at L 0.165 gave 1.099, 1.057, 1.027 and 0.992 of a tap of 82.4 ps; at L 0.19 and 0.2 with 0.36 um, 0.940 (95.9 ps) and 0.880 (101.5 ps).
46. `signoff sim signoff/pitar.toml dcdl_span --corner tt,ss,ff` with the chain at L 0.2: 0.902, 0.768 and 0.910 of a tap. The ss deck was run again by hand with capacitors taken out of the extracted netlist: all of f1's and f2's gave 1.001, those between f1 and f2 alone 0.892, f1's 0.957, f2's 0.951, and the fine loads' wiring 0.599.
47. The same bench at tt, ss and ff on variants with the f1 and f2 buses apart and the chain in one cell, each in its own copy: with the fine driver at 4.68/1.56 um and loads 0.33 um, 0.910, 0.860 and 0.888; at 6.24/2.08 um with loads 0.40, 0.70 and 0.90 um, 0.710, 0.695 and 0.694, then 0.859, 0.829 and 0.841, then 0.958, 0.911 and 0.939; at 3.6/1.2 um with 0.27 um, 1.142, 0.994 and 1.113; at 5.46/1.82 um with 0.55 um, 0.907, 0.873 and 0.882. Switches of 1.2 um with loads 0.30 um gave 1.041, 0.958 and 1.038, and of 0.5 um with 0.44 um 0.800, 0.766 and 0.801.
48. `signoff sim signoff/pitar.toml dcdl --corner ss,ff` and `--corner tt --samples 10` on the kept driver (5.46/1.82 um) with loads of 0.5 um: steps 15.4 to 29.32 ps at ss (29.32 at code 64) and outb - out 19.8 ps at code 127; at tt 10.98 to 15.82 ps, and 5.15 to 23.04 ps over the ten samples.
49. Held codes 48, 56, 64 and 72 at tt, ss and ff by a deck that is not committed, across the fixes of the last mux's inputs: the tap from code 56 to 64 came to 147.5 ps at ss against 140.7 for its neighbours, then to 146.1 with the tracks of the mux's inner nodes moved away from its output, and to 143.6 with the runs into the last mux across row 3; at ff it went from 70.9 against 75.1 to 72.9 against 73.5.
50. The step bench at tt, ss and ff (`signoff sim signoff/pitar.toml dcdl --corner tt,ss,ff --samples 0`) for the splitter's inverting arm at 1.2/0.6, 1.4/0.7 and 1.6/0.8 um, and then with the fine loads at 0.5 and 0.55 um and the tt mismatch samples of the latter.
51. The full `.ci/run` on a clean clone of commit 51bcc8e, with shared/ beside it and an empty HOME, on this machine with nothing else running: 37.3 minutes (2239 s) of wall time and 235 CPU minutes (13968 s user, 118 s system). SIGNOFF OPEN for pitar, with every failed item on the pending list, and SIGNOFF PASS for the delay line's own configuration (DRC, LVS, extraction and the drawn row); 303 tests passed and all four planted faults were caught (two in each configuration). The 13 step-bench runs took 45.7 CPU minutes (3.3 to 4.5 each, read from the processes every 3 s); the lane's three whole-lane runs 45.0, its table runs 27.6 and its calibration runs 22.1; the drawn row on Magic's own netlist 10.2.
52. `make dcdl-mismatch JOBS=6` on commit 51bcc8e's drawn line, beside `signoff sim signoff/pitar.toml dcdl --corner tt,ss,ff --schematic --samples 0 -j 3` (the same sizes on the schematic, with no wiring), both after run 51 (91 CPU minutes for the 22 mismatch runs, 11 for the three schematic runs). The mismatch target exits with an error, because ss sample 1 stopped in ngspice with "timestep too small" at 147 ns and because the rows fail at ss, which is what it records; the failed sample was not traced. The schematic runs gave a range of 1814, 2521 and 1354 ps and largest steps of 34.83, 48.19 and 26.35 ps at tt, ss and ff (datasheet, Delay line layout).
53. `signoff run signoff/dcdl.toml --only drc,lvs,faults` after commit aa3d856, which rewrote parts of `layout/dcdl.tcl` (a helper for minimum lengths, one block for narrow fingers' islands, comments) without changing what it draws: DRC and LVS passed and both faults were caught, and the merged extracted netlist equals run 51's line for line. The whole `.ci/run` was not run again after it.
54. `signoff sim signoff/pitar.toml dcdl dcdl_span dcdl_supply --corner tt,ss,ff --samples 0 -j 8` and `signoff sim signoff/pitar.toml dcdl --corner tt --samples 10 -j 4` on commit 335adfd, the delay line with its supply grid, the rearranged fine units and fine loads of 0.56 um: the nominal steps, span, skew and energy, the supply bench's figures, and steps from 1.32 (sample 2) to 21.56 ps (sample 10) over the ten tt samples (19.9 CPU minutes for the 11 runs of the second command). Runs of the same benches on the way there, on the earlier drawings of commits 8d6921e and ebd3493 and of the working tree between them, are in the design notes (Straps off the taps' pitch, Fine span of the rearranged unit, Time step lost in the step bench at ss).
55. `make dcdl-mismatch JOBS=4` on commit 335adfd's circuits, beside run 56: ten samples each at ss and ff with the nominal runs, 11.7 minutes of wall time and 40.7 CPU minutes for the 22 runs. At ss the steps run from 1.55 ps (sample 5) to 32.94 ps (sample 2), every sample above 25 ps; at ff from 2.03 ps (sample 2) to 16.53 ps (sample 6). The target exits with an error because the rows fail at ss, which is what it records.
56. `make dcdl-mismatch-magic JOBS=4` on the same circuits: ten ss samples on Magic's netlist, each finger its own device, 19.2 minutes of wall time and 66.1 CPU minutes for the 11 runs. The steps run from 5.15 ps (sample 2) to 32.40 ps (sample 1), every sample above 25 ps; the target exits with an error for the same reason.
57. `make dcdl-wiring JOBS=2` on the same circuits: Magic's hrhc extraction at ss (1395 fF of wiring against the nominal 1264) gives a range of 2267.3 ps, steps of 13.8 to 21.9 ps and a span of 0.885; its lrlc extraction at ff (1130 fF) gives 1162.6 ps, 7.64 to 13.71 ps and 0.852 (4.7 minutes, 5.9 CPU minutes for the four runs).
58. The ff range lowered, in a copy of commit 335adfd that is not committed: chain inverters at L 0.18 (with the spine's copies of the lead stage) and fine loads first at 0.50 um (span 0.952, 0.956 and 0.929 at tt, ss and ff), then at 0.38 um (0.875, 0.883 and 0.846). With 0.38 um the step bench gave ranges of 1416.6, 1985.7 and 1041.2 ps, steps of 9.81 to 14.14, 11.4 to 19.59 and 6.75 to 11.69 ps and outb - out up to 8.0, 12.4 and 5.8 ps at tt, ss and ff, and ten ss samples gave steps from 1.00 ps (sample 5) to 30.73 ps (sample 6), 7 of 10 samples above 25 ps (19.3 CPU minutes for the ten samples and their nominal run).
59. `signoff sim signoff/pitar.toml dcdl --corner tt,ss,ff --schematic --samples 0 -j 3` on commit 335adfd's sizes, with no wiring: ranges of 1815, 2523.6 and 1355 ps, steps of 11.2 to 31.81, 16.10 to 43.93 and 7.30 to 23.87 ps (datasheet, Delay line layout).
60. `make dcdl-vdd JOBS=3` on commit 335adfd's drawn line (Magic's netlist): the supply sensitivity at codes 0, 64 and 127 of the line alone is 1.42, 2.50 and 3.57 ps/mV at tt, 2.15, 3.81 and 5.46 at ss and 0.94, 1.59 and 2.30 at ff, and from the clock pad 1.89, 2.97 and 4.04, 2.78, 4.45 and 6.10, and 1.22, 1.87 and 2.60 ps/mV (5.2 minutes, 14.2 CPU minutes).
61. The full `.ci/run` on a clean clone of commit a7350c1, with shared/ beside it and an empty HOME, on this machine with nothing else running: 17.3 minutes (1039 s) of wall time and 124 CPU minutes (7389 s user, 65 s system). SIGNOFF OPEN for pitar, with every failed item on the pending list (the deserialiser decided 2 of 48 bits wrong at ss, both 5 mV bits, at code 127, and 1 at code 0), and SIGNOFF PASS for the delay line's own configuration (DRC, LVS, extraction, the drawn row at 1175.3 ps on Magic's netlist at ff, and both faults caught); 411 tests passed and both planted faults of `signoff/pitar.toml` were caught. The lane and delay-line figures of the table above come from this run, and every delay-line figure equals run 54's.

The eye below is from run 1 at tt, on the delay line before this cut. In run 61 the quick retrain meets its 10 us stretch row at ss and ff (9.1 us), and at tt one lane of 18 falls back to a full scan (32.7 us); in run 51 it was the other way round (9.1 us at tt, 32.7 and 32.9 us at ss and ff), and in run 31 the fallback came at every corner. In the earlier runs the lane's passing run touched code 0 after the drift, which the architecture's edge rule does not use; the fallbacks of runs 31, 40, 51 and 61 were not traced to their lane.

Cost. A whole CI run on 8 cores took 17.3 minutes and 124 CPU minutes in run 61, against 37.3 minutes and 235 CPU minutes in run 51 and 28.2 and 29.5 minutes (203 and 214 CPU minutes) in runs 40 and 42. The sign-off of `signoff/pitar.toml` took 16.2 minutes of it and the tests, at a lower priority beside it, 12.6. Little of the difference is the work's: the drawn row now measures the range alone, where its supply sensitivity had taken about 8 CPU minutes (it moved to `make dcdl-vdd`), and the supply bench adds two runs of about half a CPU minute each. Most of it is the machine: on this session's machine a step-bench run took 1.8 CPU minutes (run 54, ten mismatch samples and the nominal run in 19.9), against 3.5 in run 51's CI, so CPU minutes compare only between runs on the same machine. The 30 minutes aimed at are met in run 61, and on 2 cores its 124 CPU minutes would take about an hour against the 120 allowed.

Crossed corners (run 4, each block's shortest bench once; the rows are those of the locked corners):

| Figure | ss, 1.14 V, -40 C | ff, 1.14 V, 125 C | ss, passives bcs | ff, 1.26 V, -40 C, passives wcs |
|---|---|---|---|---|
| TX pad bits wrong of 128 | 0 | 0 | 0 | 0 |
| Driver output impedance (ohm) | 59.4 | 48.6 | 63.8 | 47.3 |
| Deserialiser bits wrong of 48, worst capture margin (ps) | 2, 216 | 0, 200 | 0, 208 | 0, 152 |
| clk_rx quiet transitions, settling (ns) | 0, 29.5 | 0, 12.3 | 0, 23.5 | 0, 15.3 |
| Fine span against the mean tap, range (ps) | 0.840, 1798 | 0.908, 1503 | 0.875, 2047 | 0.888, 1089 |
| Slicer offset without mismatch (mV) | 3.7 | 1.5 | 0.9 | 2.3 |

The deserialiser misses two 5 mV bits at ss and -40 C, which the design notes follow up and the pending list holds.

![Channel loss and pulse response, S21 and in situ](doc/img/channel_loss.png)

![Eye at the slicer input, tt, run 1](doc/img/eye_tt.png)

![The delay line as drawn, from layout/dcdl.tcl at commit 335adfd (make plots)](doc/img/dcdl_layout.png)

## Commands

```
make lane             # the whole lane at typical: block runs, model, training, transistor lane
make test             # builds everything, then the tests and signoff run on every configuration
make dcdl-mismatch    # ten mismatch samples of the delay line's step bench at ss and ff
make dcdl-mismatch-magic # ten ss mismatch samples on Magic's netlist, each finger its own device
make dcdl-wiring      # the step and span benches on Magic's high-C wiring at ss and low-C at ff
make dcdl-vdd         # the drawn line's supply sensitivity at codes 0, 64 and 127, every corner
make dcdl-sweep       # the step bench against the full sweep of all 128 codes, at CORNER
make dcdl-table-check # the summed short table against the full sweep, at CORNER
make model-speed      # the lane model's bits a second, a benchmark to record
make layout           # the delay line's GDS, its extraction and the merged netlist that the benches simulate
make plots            # the channel plot and the layout plot (the latter with $PYTHON_EXE, which has KLayout)
python3 tb/reset_test.py
python3 -m pitar.logic_bench
```

`make test` is the project's test command. It runs `signoff run` on `signoff/pitar.toml`, with pytest and `signoff run` on `signoff/dcdl.toml` alongside, and prints the delay line's report, the open items of `signoff/pending` (signoff itself prints only the rows of its own checks from that list) and then the pytest log after the lane's. The project needs the `signoff` tool of this machine. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in `signoff/pending` with its reason. Other tools used are ngspice 45, xschem, Magic (which draws the delay line), Icarus Verilog, Verilator and the IHP SG13G2 PDK under `$PDK_ROOT`, and from PyPI numpy, scipy, matplotlib, cocotb, pytest and pytest-xdist (`requirements.txt`). `.ci/run` installs the Python packages into `build/venv` and runs `make test`.

Run record
==========

This record holds the runs that made the figures of the results table (PITAR, Results), the datasheet and the design notes. The runs are numbered in the order they were made and are never renumbered. Number 18 is not used.

Runs
----

**1.** The full ``.ci/run`` on a clean clone of commit dbf1cce (``make test``: build, pytest, then ``signoff run`` on ``signoff/pitar.toml`` and ``signoff/dcdl.toml``). It ended in SIGNOFF FAIL for one reason: the delay-line sweep at ff did not finish inside its 25-minute limit, so the delay range and the ff steps came from run 2. The limit is now 60 minutes. Every other failed item was on the pending list. The same run's faults check caught all three planted faults.

**2.** ``signoff sim signoff/pitar.toml dcdl --corner C --samples 0`` for C in tt, ss and ff on the same delay line, each a single run on a machine with other simulations running (716, 669 and 811 CPU seconds).

**3.** ``make dcdl-mismatch``: ten mismatch samples of the full sweep at ss and at ff, on a machine with other simulations running (311 CPU minutes in all). At ss one sample has a step below 0 and three have one above 25 ps, and at ff two samples have a step below 0 (-1.47 and -0.34 ps).

**4.** The crossed corners below, with a configuration that is not committed (the locked corners stay as they are).

**5.** ``python3 -m pitar.channel figures`` and ``make plots``.

**6.** ``signoff sim signoff/pitar.toml clk_rx --corner C`` for C in tt, ss and ff, after run 1, with the squelched lane's pad coupled to the running clock through 5 fF. Run 1 had the pad uncoupled and also gave 0.

**7.** ``signoff sim signoff/dcdl.toml dcdl --corner tt,ss,ff``: the delay line's own configuration, whose bench holds codes 0 and 127 and then code 64 with vdd_clk 10 mV up and down, each measured on the third launch with the line running. Its range agrees with the sweep's within 1.2 ps.

**8.** ``signoff sim signoff/pitar.toml lane --corner tt`` with ngspice's default charge tolerance and with ``chgtol=1e-13`` in the whole-lane decks, on the same tree, to check the second before it went in. The two runs overlapped in time, and the charge tolerance was their only difference.

**9.** The full ``.ci/run`` on a clean clone of commit 8675aa7, on this machine with nothing else running: 46.3 minutes (2777 s). SIGNOFF OPEN for both configurations, every failed item on the pending list, 263 tests passed and all three planted faults caught.

**10.** The same on commit 5f15a63: 40.2 minutes (2410 s), with the same verdicts.

**11.** The same on commit 41f3c16: 39.9 minutes (2392 s), with the same verdicts. The lane and model figures of the results table (PITAR, Results) came from this run.

**12.** The same on commit df80318, which changed only how the benches and the Makefile are written: 41.2 minutes (2472 s), with the same verdicts, 263 tests passed and all three faults caught.

**13.** ``signoff sim signoff/pitar.toml dcdl --corner C --samples 0 -j 1`` on variants of the sweep deck, each in its own worktree, two to four runs side by side on this machine: the deck of commit 08aa111 at tt, ss and ff (715, 681 and 1013 CPU s), the same without the lane loads at tt and ff (605 and 795 s), one clock period a code at tt and ss (530 and 600 s), two clock periods a code at tt and ss (684 and 698 s), and the largest time step at 10 ps (tt, 1078 s), 40 ps (ss, 785 s) and 80 ps (tt, 843 s). The CPU times of runs that did not overlap exactly compare only roughly.

**14.** The full ``.ci/run`` on a clean clone of commit 0a66704, whose sweep ran without the lane loads, on this machine with nothing else running: 40.0 minutes (2399 s). SIGNOFF FAIL for pitar: besides the pending rows, mismatch sample 2 at tt gave a smallest step of -0.41 ps. 265 tests passed and all three planted faults were caught. The sweep has its loads again.

**15.** ``signoff sim signoff/pitar.toml clk_rx --corner C`` for C in tt, ss and ff with the bench's runs at 150 ns, three runs side by side on this machine, against run 14's 200 ns runs of the same corners.

**16.** The full ``.ci/run`` on a clean clone of commit fee7ff8 (the sweep with its loads, the tx rows before the clk_rx rows, clk_rx runs of 150 ns), on this machine with nothing else running: 39.1 minutes (2347 s). SIGNOFF OPEN for both configurations, every failed item on the pending list, 263 tests passed and all three planted faults caught. Every lane, model, delay-line and logic figure is the same as in runs 11 and 12.

**17.** The full ``.ci/run`` on a clean clone of commit 6b163e1, which adds only the printing of the open items to run 16's, on this machine with nothing else running: 37.6 minutes (2258 s), with the same verdicts, 263 tests passed and all three faults caught.

**19.** ``signoff sim signoff/pitar.toml clk_rx --corner C`` for C in tt, ss and ff on the glitch-free squelch, three runs side by side on a loaded machine (286, 263 and 303 CPU s).

**20.** ``signoff sim signoff/pitar.toml rx_deser --corner C`` with the deserialiser clocked by the delay line at codes 127 and 0: at ss and ff with the clock pad starting from a rail (4 and 0 bits wrong, 302 and 600 CPU s), then at ss once more with the pad resting at vdd/2 before the clock starts, as every delay-line bench now does (1 bit wrong).

**21.** ``signoff sim signoff/dcdl.toml dcdl --corner tt,ss`` on commit 83ad27a's circuits, for the supply sensitivity at tt and ss; CI runs this configuration at ff only, where its figures are run 31's.

**22.** ``signoff sim signoff/pitar.toml dcdl_table --corner C`` for C in tt, ss and ff, with the fine units at 0.34 um.

**23.** ``signoff sim signoff/pitar.toml dcdl --corner C --samples 0`` for C in tt and ss, with the fine units at 0.34 um.

**24.** The sizing attempts of the design notes (Matching at every carry, last cut): table runs at tt, ss and ff and step-bench runs with ``--samples 3``, each attempt in its own run folder, with other simulations running.

**25.** Two held-code decks that are not committed, with code 0 held: one reads every stage's rising and falling delay on the tenth launch at tt, ss and ff for three sizes of the input stage, the other reads out and outb over 35 launches at tt and ss, with the clock pad starting from a rail and then from vdd/2.

**26.** ``make dcdl-sweep CORNER=C`` for C in tt, ss and ff, with the fine units at 0.34 um (the sweep and the step bench side by side on the same netlist, 995, 1095 and 1184 CPU s for the sweep on a loaded machine).

**27.** ``signoff sim signoff/pitar.toml dcdl --corner tt --samples 10``, with the fine units at 0.34 um (steps 4.65 to 26.19 ps), at 0.35 um (stopped after five samples) and at 0.375 um (1.56 to 23.03 ps; 3897 CPU s for the 11 runs, eight at once).

**28.** ``make dcdl-mismatch JOBS=6`` on commit 83ad27a's circuits: ten samples each at ss and ff with the nominal runs, 11214 CPU s for the 22 runs. The target exits with an error because the rows fail at ss, which is what it records.

**29.** ``signoff sim signoff/pitar.toml lane --corner C`` for C in tt, ss and ff with the fine units at 0.34 um: every lane row met (1130, 944 and 1360 CPU s).

**30.** ``make model-speed``: 277,000 bits a second of ``receive()`` (200 calls of 400 bits on the made-up lane of ``tests/cases/synthetic_lane.py``), with four other simulations sharing the machine. It is a benchmark to record, and no test holds it.

**31.** The full ``.ci/run`` on a clean clone of commit 83ad27a, with shared/ beside it and an empty HOME, on this machine with nothing else running: 40.4 minutes (2426 s) of wall time and 256 CPU minutes (15245 s user, 92 s system). SIGNOFF OPEN for both configurations, every failed item on the pending list, 288 tests passed and all three planted faults caught. The 13 step-bench runs took 87 CPU minutes (376 to 476 s each, read from the processes every 3 s). The deserialiser's ff run (607 s) started last of the own rows and ended the simulations, so the own rows now start with the deserialiser's, then the clock receiver's.

**32.** The full ``.ci/run`` on a clean clone of commit dacb90d, whose own rows start with the deserialiser's and the clock receiver's, in the same way as run 31: 42.9 minutes (2574 s) of wall time and 293 CPU minutes (17458 s user, 104 s system), with the same verdicts and figures, 288 tests passed and all three faults caught. Every bench took 8 to 18% more CPU time than in run 31 for the same work (the 13 step-bench runs 102 CPU minutes, 446 to 556 s each), and the tests 27.0 minutes of wall time beside the sign-off, so the new row order bought nothing measurable.

**33.** ``signoff sim`` of variants of the step bench at tt, each in a configuration that is not committed, one to eight runs side by side on this machine, so their CPU times compare only roughly: the deck of commit dacb90d (478 CPU s); with copies of clk_rx's output stages in place of the pad and clk_rx (417 s, and 430 and 488 s at ss and ff); with the code changes timed at the tap (332 s); with half a period of settling (282 s, and 312 and 358 s at ss and ff); with the clock from 1 ns and the first code after 1 ns (301 s, against 309 s for the same deck from 3 ns side by side); with a sine into the gate (252 s); and with the lane loads as copies of their clock inputs (204 s, against 238 s for the deck before it side by side). Tried and dropped: KLU (293 s against 282), gear (slower in its short runs, stopped), reltol 2e-3 (279 s), abstol 1e-10 (300 s), vntol 1e-5 (293 s), and no lane loads (232 s against 273 s).

**34.** ``signoff sim signoff/pitar.toml dcdl --corner tt --samples 10 -j 6`` and ``--corner ss,ff --samples 0 -j 2`` side by side, on the step bench with the copied output stages, the timing at the tap, half a period of settling and the short start, and the fine units at 0.375 um: 3928 CPU s for the 13 runs, and steps from -0.52 ps (sample 3, code 48) to 20.85 ps over the ten samples. The same samples 1 to 3 with a period of settling and the code changes timed at in (the first variant of run 33) gave smallest steps of 6.20, 3.80 and 0.28 ps.

**35.** The same as run 34 with the sine into the gate and the fine units at 0.36 um: 3349 CPU s for the 13 runs, steps from 2.28 to 22.56 ps over the ten samples.

**36.** The same as run 35 with the lane loads as copies of their clock inputs, the committed step bench, with ``-j 5`` at tt and the three sweeps of run 37 beside it for its first ten minutes: 2656 CPU s (44.3 CPU minutes) for the 13 runs, steps from 2.79 ps (sample 3, code 48) to 22.17 ps (sample 2, code 56) over the ten samples.

**37.** ``signoff sim signoff/pitar.toml dcdl_sweep --corner tt,ss,ff -j 3``, the full sweep on the same circuits, compared with run 36's nominal step-bench runs by ``python3 -m pitar.dcdl_steps``, which is what ``make dcdl-sweep`` does at one corner; and ``signoff sim signoff/pitar.toml dcdl_table --corner tt,ss,ff``, compared with the same sweeps by ``python3 -m pitar.dcdl_table`` (the table takes its clock through the pad and clk_rx, the sweep through the copied stages).

**38.** ``make dcdl-mismatch JOBS=8`` on the committed step bench with the fine units at 0.36 um: ten samples each at ss and ff with the nominal runs, 4818 CPU s for the 22 runs. At ss the steps run from 3.40 ps (sample 2, code 96) to 34.91 ps (sample 2, code 56), with 7 of 10 samples above 25 ps, and at ff from 1.49 ps (sample 7, code 96) to 16.20 ps (sample 2, code 56). The target exits with an error because the rows fail at ss, which is what it records.

**39.** ``signoff sim signoff/pitar.toml dcdl_span --corner tt,ss,ff`` with the fine units at 0.36 um: fine span 0.879, 0.877 and 0.881 of the mean tap.

**40.** The full ``.ci/run`` on a clean clone of commit a1e5da3, with shared/ beside it and an empty HOME, on this machine with nothing else running: 28.2 minutes (1694 s) of wall time and 203 CPU minutes (12094 s user, 92 s system). SIGNOFF OPEN for both configurations, every failed item on the pending list, 295 tests passed and all three planted faults caught. The 13 step-bench runs took 44.5 CPU minutes (187 to 263 s each, read from the processes every 3 s). The lane at ff ended the simulations 25.0 minutes into the sign-off and the deserialiser at ff 25.7 minutes in, and the faults took the next 1.7 minutes.

**41.** ``signoff sim signoff/dcdl.toml dcdl --corner tt,ss`` on commit a1e5da3's circuits, for the supply sensitivity at tt and ss; CI runs this configuration at ff only, where its figures are run 40's.

**42.** The full ``.ci/run`` on a clean clone of commit c1883ba, which reads each code's delays once in the step bench and merges two test files, in the same way as run 40: 29.5 minutes (1772 s) of wall time and 214 CPU minutes (12749 s user, 97 s system), with the same verdicts and every figure the same as run 40's, 295 tests passed and all three faults caught. The 13 step-bench runs took 44.6 CPU minutes (174 to 271 s each).

**43.** The drawn delay line's cells, then the whole line, through ``signoff run --only drc,lvs`` of a configuration that is not committed, and ``signoff run signoff/dcdl.toml`` on the first drawing (chain inverters at L 0.165, fine loads 0.36 um, each tap its own cell): DRC and LVS clean, and the drawn row met at ff with 978.2 ps on Magic's netlist (608 s for the one ff run).

**44.** ``signoff sim signoff/pitar.toml dcdl_span --corner tt`` on the first drawing, on Magic's netlist (1,218 transistors) and on the merged one (372 instances): fine span 1.0989 and 1.0982 of the mean tap, mean tap 82.38 and 82.37 ps. With the fingers merged by ng instead of m, 1.254 and 72.13 ps. A two-stage deck that is not committed gave 44.51 ps for four single fingers and for m=4, and 37.73 ps for ng=4.

**45.** ``signoff sim signoff/pitar.toml dcdl_span --corner tt`` on variants of the first drawing, each in its own copy of the tree: fine loads 0.36, 0.31, 0.28 and 0.24 um at L 0.165 gave 1.099, 1.057, 1.027 and 0.992 of a tap of 82.4 ps; at L 0.19 and 0.2 with 0.36 um, 0.940 (95.9 ps) and 0.880 (101.5 ps).

**46.** ``signoff sim signoff/pitar.toml dcdl_span --corner tt,ss,ff`` with the chain at L 0.2: 0.902, 0.768 and 0.910 of a tap. The ss deck was run again by hand with capacitors taken out of the extracted netlist: all of f1's and f2's gave 1.001, those between f1 and f2 alone 0.892, f1's 0.957, f2's 0.951, and the fine loads' wiring 0.599.

**47.** The same bench at tt, ss and ff on variants with the f1 and f2 buses apart and the chain in one cell, each in its own copy: with the fine driver at 4.68/1.56 um and loads 0.33 um, 0.910, 0.860 and 0.888; at 6.24/2.08 um with loads 0.40, 0.70 and 0.90 um, 0.710, 0.695 and 0.694, then 0.859, 0.829 and 0.841, then 0.958, 0.911 and 0.939; at 3.6/1.2 um with 0.27 um, 1.142, 0.994 and 1.113; at 5.46/1.82 um with 0.55 um, 0.907, 0.873 and 0.882. Switches of 1.2 um with loads 0.30 um gave 1.041, 0.958 and 1.038, and of 0.5 um with 0.44 um 0.800, 0.766 and 0.801.

**48.** ``signoff sim signoff/pitar.toml dcdl --corner ss,ff`` and ``--corner tt --samples 10`` on the kept driver (5.46/1.82 um) with loads of 0.5 um: steps 15.4 to 29.32 ps at ss (29.32 at code 64) and outb - out 19.8 ps at code 127; at tt 10.98 to 15.82 ps, and 5.15 to 23.04 ps over the ten samples.

**49.** Held codes 48, 56, 64 and 72 at tt, ss and ff by a deck that is not committed, across the fixes of the last mux's inputs: the tap from code 56 to 64 came to 147.5 ps at ss against 140.7 for its neighbours, then to 146.1 with the tracks of the mux's inner nodes moved away from its output, and to 143.6 with the runs into the last mux across row 3; at ff it went from 70.9 against 75.1 to 72.9 against 73.5.

**50.** The step bench at tt, ss and ff (``signoff sim signoff/pitar.toml dcdl --corner tt,ss,ff --samples 0``) for the splitter's inverting arm at 1.2/0.6, 1.4/0.7 and 1.6/0.8 um, and then with the fine loads at 0.5 and 0.55 um and the tt mismatch samples of the latter.

**51.** The full ``.ci/run`` on a clean clone of commit 51bcc8e, with shared/ beside it and an empty HOME, on this machine with nothing else running: 37.3 minutes (2239 s) of wall time and 235 CPU minutes (13968 s user, 118 s system). SIGNOFF OPEN for pitar, with every failed item on the pending list, and SIGNOFF PASS for the delay line's own configuration (DRC, LVS, extraction and the drawn row); 303 tests passed and all four planted faults were caught (two in each configuration). The 13 step-bench runs took 45.7 CPU minutes (3.3 to 4.5 each, read from the processes every 3 s); the lane's three whole-lane runs 45.0, its table runs 27.6 and its calibration runs 22.1; the drawn row on Magic's own netlist 10.2.

**52.** ``make dcdl-mismatch JOBS=6`` on commit 51bcc8e's drawn line, beside ``signoff sim signoff/pitar.toml dcdl --corner tt,ss,ff --schematic --samples 0 -j 3`` (the same sizes on the schematic, with no wiring), both after run 51 (91 CPU minutes for the 22 mismatch runs, 11 for the three schematic runs). The mismatch target exits with an error, because ss sample 1 stopped in ngspice with "timestep too small" at 147 ns and because the rows fail at ss, which is what it records; the failed sample was not traced. The schematic runs gave a range of 1814, 2521 and 1354 ps and largest steps of 34.83, 48.19 and 26.35 ps at tt, ss and ff (datasheet, Delay line layout).

**53.** ``signoff run signoff/dcdl.toml --only drc,lvs,faults`` after commit aa3d856, which rewrote parts of ``layout/dcdl.tcl`` (a helper for minimum lengths, one block for narrow fingers' islands, comments) without changing what it draws: DRC and LVS passed and both faults were caught, and the merged extracted netlist equals run 51's line for line. The whole ``.ci/run`` was not run again after it.

**54.** ``signoff sim signoff/pitar.toml dcdl dcdl_span dcdl_supply --corner tt,ss,ff --samples 0 -j 8`` and ``signoff sim signoff/pitar.toml dcdl --corner tt --samples 10 -j 4`` on commit 335adfd, the delay line with its supply grid, the rearranged fine units and fine loads of 0.56 um: the nominal steps, span, skew and energy, the supply bench's figures, and steps from 1.32 (sample 2) to 21.56 ps (sample 10) over the ten tt samples (19.9 CPU minutes for the 11 runs of the second command). Runs of the same benches on the way there, on the earlier drawings of commits 8d6921e and ebd3493 and of the working tree between them, are in the design notes (Straps off the taps' pitch, Fine span of the rearranged unit, Time step lost in the step bench at ss).

**55.** ``make dcdl-mismatch JOBS=4`` on commit 335adfd's circuits, beside run 56: ten samples each at ss and ff with the nominal runs, 11.7 minutes of wall time and 40.7 CPU minutes for the 22 runs. At ss the steps run from 1.55 ps (sample 5) to 32.94 ps (sample 2), every sample above 25 ps; at ff from 2.03 ps (sample 2) to 16.53 ps (sample 6). The target exits with an error because the rows fail at ss, which is what it records.

**56.** ``make dcdl-mismatch-magic JOBS=4`` on the same circuits: ten ss samples on Magic's netlist, each finger its own device, 19.2 minutes of wall time and 66.1 CPU minutes for the 11 runs. The steps run from 5.15 ps (sample 2) to 32.40 ps (sample 1), every sample above 25 ps; the target exits with an error for the same reason.

**57.** ``make dcdl-wiring JOBS=2`` on the same circuits: Magic's hrhc extraction at ss (1395 fF of wiring against the nominal 1264) gives a range of 2267.3 ps, steps of 13.8 to 21.9 ps and a span of 0.885; its lrlc extraction at ff (1130 fF) gives 1162.6 ps, 7.64 to 13.71 ps and 0.852 (4.7 minutes, 5.9 CPU minutes for the four runs).

**58.** The ff range lowered, in a copy of commit 335adfd that is not committed: chain inverters at L 0.18 (with the spine's copies of the lead stage) and fine loads first at 0.50 um (span 0.952, 0.956 and 0.929 at tt, ss and ff), then at 0.38 um (0.875, 0.883 and 0.846). With 0.38 um the step bench gave ranges of 1416.6, 1985.7 and 1041.2 ps, steps of 9.81 to 14.14, 11.4 to 19.59 and 6.75 to 11.69 ps and outb - out up to 8.0, 12.4 and 5.8 ps at tt, ss and ff, and ten ss samples gave steps from 1.00 ps (sample 5) to 30.73 ps (sample 6), 7 of 10 samples above 25 ps (19.3 CPU minutes for the ten samples and their nominal run).

**59.** ``signoff sim signoff/pitar.toml dcdl --corner tt,ss,ff --schematic --samples 0 -j 3`` on commit 335adfd's sizes, with no wiring: ranges of 1815, 2523.6 and 1355 ps, steps of 11.2 to 31.81, 16.10 to 43.93 and 7.30 to 23.87 ps (datasheet, Delay line layout).

**60.** ``make dcdl-vdd JOBS=3`` on commit 335adfd's drawn line (Magic's netlist): the supply sensitivity at codes 0, 64 and 127 of the line alone is 1.42, 2.50 and 3.57 ps/mV at tt, 2.15, 3.81 and 5.46 at ss and 0.94, 1.59 and 2.30 at ff, and from the clock pad 1.89, 2.97 and 4.04, 2.78, 4.45 and 6.10, and 1.22, 1.87 and 2.60 ps/mV (5.2 minutes, 14.2 CPU minutes).

**61.** The full ``.ci/run`` on a clean clone of commit a7350c1, with shared/ beside it and an empty HOME, on this machine with nothing else running: 17.3 minutes (1039 s) of wall time and 124 CPU minutes (7389 s user, 65 s system). SIGNOFF OPEN for pitar, with every failed item on the pending list (the deserialiser decided 2 of 48 bits wrong at ss, both 5 mV bits, at code 127, and 1 at code 0), and SIGNOFF PASS for the delay line's own configuration (DRC, LVS, extraction, the drawn row at 1175.3 ps on Magic's netlist at ff, and both faults caught); 411 tests passed and both planted faults of ``signoff/pitar.toml`` were caught. The lane and delay-line figures of the results table (PITAR, Results) come from this run, and every delay-line figure equals run 54's.

**62.** ``make dcdl-sweep CORNER=ss`` on commit 4905151's drawn line (the merged extraction), the full sweep and the step bench side by side, beside other simulations (8.7 minutes of wall time for the sweep; CPU time not recorded). The step bench agrees with the sweep within 2.10 ps on its 50 measured codes (code 88) and 2.31 ps on its 78 estimated ones (code 37); its smallest step is 13.60 ps against the sweep's 11.90 ps (+1.70 ps, both at code 96) and its largest 22.40 against 21.90 ps (+0.50 ps, code 96); the ranges are 2240.5 and 2240.8 ps.

**63.** Copies of run 61's whole-lane deck at ss, with the spine, the delay line's output, the clock pads, clk1g and clk500 saved and not committed, each run alone on one thread beside other simulations: the deck as it is (404 CPU s), with the four neighbour sources held at 0 (365 CPU s), with a largest time step of 4 ps in place of 20 ps (1220 CPU s), with clk_rx's input stage and second stage at twice their width (450 CPU s), and with clk_rx's inner nodes saved (432 CPU s). Rising edges after 20 ns, with a straight line taken out, wander by 34.6, 3.2, 35.7, 32.9 and 34.6 ps peak to peak at the delay line's output, 30.3, 3.1, 30.7, 27.4 and 30.3 ps at the spine, and 12.7, 3.3, 14.0, 12.7 and 12.7 ps at the RX clock pad's mid-swing crossing; in the last run 12.5 ps at clk_rx's bias node, 24.5 ps at swing and 29.0 ps at sharp.

**64.** The lane script's supply run (``supply_sensitivity`` of ``pitar/lane.py``) at ss, code 64, on run 61's header and cell netlists (the merged extraction), by a script that is not committed: 4.60 ps/mV from the pad and 3.96 for the line alone, against 4.45 and 3.81 on Magic's netlist in run 60 (31 s of wall time for the two runs).

**65.** ``signoff sim signoff/pitar.toml lane model --corner ss -j 2`` on the work tree after commit 4905151, with the lane bench's supply run and wander figures and the model carrying 40 ps of clock wander: trained code 87 (75 to 99, against 31 in run 61), 0 errors of 136 bits, eye 0.828 UI, clock path 5.02 ps/mV from the pad and 4.38 for the line at code 87 (ripple limit 5.4 mV), wander 14.4 ps at the clock pad, 32.4 ps at the spine and 37.6 ps (8.6 ps rms) at the line's output, and on the model a worst margin of 0.671 UI over 18 lanes with one retrain fallback (32.9 us).

**66.** The slicer decision bench and the deserialiser bench with its probes, first on the slicer of commit 4905151 and then with two reset switches added (M19 and M20, attempt 1), each by ``signoff sim signoff/pitar.toml BENCH --corner C -j 1 --samples 0`` in its own run folder, and ``--at temp=-40`` at ss for the cold slow crossing. Before the repair, at ss, latn - latp stood at +3.8 and -7.1 mV at the slicer bench's edges, always in favour of the last decision, and a 5 mV decision took 438 ps after a decision of the other sign and 401 ps after one of the same sign; in the deserialiser bench the two wrong bits at ss started from -28.8 and -13.6 mV with an input of -5.1 and -5.3 mV and ref within 0.2 mV of vdd/2. With attempt 1 the deserialiser decided 0 of 48 bits wrong at ss (margins 404, 274, 312 and 360 ps) and at ff (572, 156, 436 and 424 ps), and 4 of 48 at ss and -40 C, every one a slow decision on the odd slicer.

**67.** The same benches with attempt 2 of the slicer (attempt 1 with the tail at 6 um, the latch NMOS at 1 um and PMOS at 0.75 um, the first buffers' NMOS at 0.3 um), kept: the deserialiser decides 0 of 48 bits wrong at ss (margins 470, 268, 398 and 324 ps), at ff (572, 138, 478 and 404 ps) and at ss and -40 C (364, 266, 196 and 328 ps, the slowest decision ending 52 ps after clkb falls); the slicer decision bench's 5 mV decisions take 383 and 366 ps at ss, 472 and 470 ps at ss and -40 C, and its regeneration time constant is 38.8, 53.8 and 31.5 ps at tt, ss and ff and 83.5 ps at ss and -40 C, with no wrong decision from 5 to 50 mV at either temperature of any corner (``signoff sim signoff/pitar.toml slicer_decision -j 2 --samples 0``). The slicer's nominal offset is 1.30, 1.12 and 2.83 mV at tt, ss and ff, and over 20 mismatch samples at tt the row reads 23.4 mV (samples -6.87 to 16.11 mV). The whole lane at ss (``lane --corner ss``, on a tree whose model carried 40 ps of clock wander) trained code 59 and decided 0 of 136 bits wrong, with an eye of 0.828 UI and 956 mV, 4.18 pJ a bit, and 4.27 ps/mV from the clock pad at that code.

**68.** The full ``.ci/run`` on a clean clone of commit 7631333, with shared/ beside it and an empty HOME, on this machine with nothing else running: 19.8 minutes (1187 s) of wall time and 145 CPU minutes (8606 s user, 74 s system). SIGNOFF OPEN for pitar, every failed item on the pending list (the IBIS and flow rows, which have no bench yet, and ``clock_supply_sensitivity`` at ss, 4.267 ps/mV at code 59), and SIGNOFF PASS for the delay line's own configuration (the drawn row at 1176.3 ps on Magic's netlist at ff, and both faults caught); 424 tests passed and both planted faults of ``signoff/pitar.toml`` were caught. The trained codes are 43, 59 and 94 at tt, ss and ff, the clock path reads 2.56, 4.27 and 2.26 ps/mV there, the line's output wanders by 27.1, 35.5 and 21.7 ps, the deserialiser decides 0 of 48 bits wrong at ss and ff, the model's worst margin with 45 ps of clock wander is 0.718, 0.667 and 0.727 UI, and the quick retrain takes 9.1 us at every corner with no fallback. The lane, slicer and delay-line figures of the results table (PITAR, Results) come from this run.

**69.** ``signoff sim signoff/pitar.toml model --corner tt`` on a tree whose neighbour sources send one bit and then zero, before the slicer's offset went into the model: the calibrated neighbour pulses differ from the channel model's crosstalk pulse by 2% of its peak to peak (1.4 mV rms; peak 40.6 mV against 40.2, lowest point -38.6 mV against -37.2), the model's eye is 0.962 UI and its worst margin 0.700 UI, and the trained code is 43. Run 68's step pulses, read from its ``lane_parameters.npz`` and put through the same comparison, give 15, 17 and 14% at tt, ss and ff (at tt a peak of 40.6 mV against 40.2 but a lowest point of only -13.8 mV against -37.2, and an area of 0.026 V*UI where the channel model's pulse has none).

**70.** ``signoff sim signoff/pitar.toml lane --corner C`` for C in tt, ss and ff on the tree that became commit 584ad4f. Trained codes 42 (26 to 59), 31 (20 to 42) and 40 (17 to 63), against 43, 59 and 94 in run 68: at ss the scan found three passing runs of 23 codes (20 to 42, 48 to 70 and 76 to 98) and at ff two of 47 (17 to 63 and 71 to 117), and it keeps the first of equal runs. 0 errors of 136 bits at every corner; eye 0.898, 0.828 and 0.941 UI and 1120, 959 and 1183 mV; 4.81, 4.20 and 5.52 pJ a bit; model eye 0.950, 0.913 and 0.968 UI, 7.2, 12.3 and 4.0% from the transistors'; one lane's margin at 1e-12 on the model 0.740, 0.704 and 0.759 UI. The slicer bench's deck at the corner gives a nominal offset of 1.30, 1.12 and 2.83 mV and a sigma of 6.45, 6.40 and 6.54 mV over 20 mismatch runs, and the model carries +20.6, +20.3 and +22.4 mV. Each slicer's sampling instant less its eye's centre is -0.011, -0.019 and -0.015 UI (even) and -0.025, +0.050 and +0.021 UI (odd). The model's largest delay step is 13.42 ps (code 15), 21.49 ps (code 96) and 11.65 ps (code 80). The clock path from the pad reads 2.56, 3.48 and 1.70 ps/mV at the trained code (ripple allowed 10.6, 7.8 and 15.9 mV peak to peak), the line's output wanders by 27.0, 38.9 and 19.6 ps peak to peak (6.3, 8.9 and 4.4 ps rms), the spine by 24.6, 32.5 and 18.3 ps and the clock pad by 10.9, 14.4 and 9.3 ps, and clk_rx settles in 2.3, 8.4 and 1.2 ns.

**71.** The planted fault ``tests/faults/dcdl_fine_load_length.patch`` in a copy of the tree: ``make layout``, then ``signoff sim signoff/pitar.toml dcdl_table --corner ss`` (111 CPU s). The fine span is 0.772 of a tap, the carries 28.7 to 36.3 ps, and the largest step 36.29 ps at code 96. A first version of the fault, whose loop over the fine units' f1 and f2 pins stopped one unit short, was dropped: signoff's extraction in ``make layout`` refused the layout, because LVS found 201 nets in the layout and 199 in the schematic.

**72.** ``signoff sim signoff/pitar.toml ibis --corner C`` for C in tt, ss and ff (about 95 CPU s for the three), and ``make ibis``, which wrote a file byte for byte the same as the committed ``ibis/pitar.ibs``. The far pad swings by 1201.7, 1141.6 and 1261.8 mV on transistors and on the IBIS driver alike (below 0.0001% apart), the 20-80% rise is 136.00 and 136.15 ps, 172.99 and 173.38 ps and 111.68 and 111.72 ps (0.11, 0.23 and 0.03% apart) and the 80-20% fall 130.94 and 131.17 ps, 169.55 and 170.41 ps and 112.24 and 112.31 ps (0.17, 0.51 and 0.06%), transistors first. The file differs from the fresh sweep by 0.017, 0.020 and 0.019% of full scale, and C_comp is 260.9, 287.8 and 246.9 fF for the driver and 216.7, 219.3 and 214.2 fF for the receive pad at tt, ss and ff.

**73.** The full ``.ci/run`` on a clean clone of commit 584ad4f, with shared/ beside it and an empty HOME, on this machine with no other simulation running: 22.9 minutes (1376 s) of wall time and 153 CPU minutes (9065 s user, 87 s system). SIGNOFF OPEN for pitar, every failed item on the pending list (the seven flow rows, which have no bench yet, and ``clock_supply_sensitivity`` at ss, 3.48 ps/mV at code 31), and SIGNOFF PASS for the delay line's own configuration (the drawn row at 1176.3 ps on Magic's netlist at ff, and both faults caught); 526 tests passed and all three planted faults of ``signoff/pitar.toml`` were caught, the new one by ``model_code_step`` with 36.29 ps at ss. Every figure of the lane bench is the same as in run 70, and every IBIS figure the same as in run 72. The neighbour pulses differ from the channel model's by 1.8, 1.8 and 3.8% at tt, ss and ff. On the model the worst margin of 18 lanes is 0.687, 0.629 and 0.709 UI, the cold wake takes 30.4 us at every corner, and the quick retrain takes 9.1 us at tt and 33.1 and 32.9 us at ss and ff, where 2 and 1 lanes fell back to a full scan, so the stretch row is missed there. The split supplies leave 492 and 365, 446 and 324, and 511 and 424 mV. The slicer, deserialiser, clk_rx, TX and delay-line figures equal run 68's. The figures of the results table (PITAR, Results) come from this run, except where a row names another.

**74.** ``signoff sim signoff/pitar.toml model --corner C`` at tt and ss on commit 1b42c05 (the logic as hardened blocks, with the scan's tie rule, the eye pitch and the one-pitch retrain, and the model bench's lane placed near code 0), and at ff on the tree that became commit e74cd5e. At tt the lane trained on code 82 (66 to 99), the cold wake took 30.50 us, the near-zero lane trained on a run from code 4 and moved one pitch over in the retrain, and the retrain took 13.86 us with no fallback. At ss the code was 59 (48 to 70), the near-zero lane's run started at code 4 and moved one pitch over, and the retrain took 13.86 us. At ff on commit 1b42c05 the bench stopped after the retrain, because lane 15 held edges 80 and 125 while the model's scan from bit 0 gave 78 to 125 (design notes, An edge check tighter than the edge's jitter). On the later tree the ff lane trained on code 40 (17 to 63); the near-zero lane trained on codes 58 to 104, since the RTL kept another eye there, and fell back to a full scan after its drift of 5 codes, while lane 16, trained on codes 2 to 49, moved one pitch over, so the retrain took 33.83 us.

**75.** ``make flow-top`` (the whole of ``pitar_rx`` as one block through the stock flow) on commit 1b42c05, whose aligner still sat in the RX common block, with two threads and a limit of 100 minutes, on this machine beside other runs. Synthesis took 2.6 minutes, placement gave 61,940 instances (1.13 mm2 of cells at 40% utilisation), the clock tree took 5.7 minutes and global routing 20.9 minutes. The limit stopped detailed routing in its fourth iteration, after 23,926, 8,678 and 7,250 violations at the ends of the first three, so the run gave no slack and no clean route.

**76.** The full ``.ci/run`` on a clean clone of commit e74cd5e, with shared/ beside it and an empty HOME, on this machine with two pytest runs and a logic bench of the next commit's tree beside it for about 17 of its first 20 minutes: 52.7 minutes (3165 s) of wall time and 195 CPU minutes (11544 s user, 160 s system). SIGNOFF OPEN for pitar, the one failed item on the pending list (``clock_supply_sensitivity`` at tt and ss, 3.358 and 4.267 ps/mV at codes 82 and 59), and SIGNOFF PASS for the delay line's own configuration; 603 tests passed and all three planted faults of ``signoff/pitar.toml`` and both of ``signoff/dcdl.toml`` were caught. The flow's seven rows are met: over the four blocks the worst setup slack is +0.239 ns at the slow corner and +0.802 ns at the fast one (both the RX slice), the worst hold slack +0.098 and +0.040 ns (the RX common block), the derate 5.00% early and late, and no detailed-routing or antenna violation. The RX slice has 3,921 cells on 69,486 um2, the TX slice 390 on 8,392 um2, the RX common block 13,521 on 259,196 um2 and the TX common block 3,804 on 72,291 um2; their flows took 11.2, 1.8, 37.2 and 11.5 minutes of wall time (8.4, 1.0, 34.1 and 8.6 CPU minutes). The logic bench ran 16 cases with no failure and one listed miss, and the reset test found no unknown bit of 3,098. The trained codes are 82, 59 and 40 at tt, ss and ff, the lane decides 0 of 136 bits wrong at each, and the cold wake takes 30.5 us; the quick retrain takes 13.9, 13.9 and 33.8 us, with the near-zero lane trained from code 4 at tt and ss and moving one pitch over, and at ff one lane moving one pitch over and one falling back to a full scan. The lane's figures at the new codes are in the results table (PITAR, Results); every delay-line, slicer, deserialiser, clk_rx, TX and IBIS figure equals run 73's.

**77.** The full ``.ci/run`` on a clean clone of commit d0876c4 (the reset synchronisers in one module, and the documents of run 76), with shared/ beside it and an empty HOME, on this machine with nothing else running: 51.6 minutes (3095 s) of wall time and 204 CPU minutes (12089 s user, 161 s system), over the 200 CPU minutes that keep a 2-core machine within CI's limit. The same verdicts as run 76: SIGNOFF OPEN for pitar with ``clock_supply_sensitivity`` at tt and ss on the pending list, SIGNOFF PASS for the delay line, 603 tests passed and every planted fault caught. The flow's rows are met: worst setup slack +0.251 and +0.808 ns at the slow and fast corners (the RX slice), worst hold slack +0.105 and +0.042 ns (the TX common block), derate 5.00%, no routing or antenna violation; the RX slice has 3,838 cells on 68,690 um2, the TX slice 389 on 8,392 um2, the RX common block 13,630 on 260,314 um2 and the TX common block 3,887 on 73,178 um2, and their flows took 12.1, 4.7, 38.0 and 11.3 minutes of wall time (9.3, 3.0, 34.9 and 8.4 CPU minutes). Every lane and model figure equals run 76's.

**78.** The RX common block alone through the stock flow, three runs side by side on one routing thread each, then ``make flow`` on the tree that became the next commit, on this machine with no simulation beside them. On commit 6341390, where the block takes every lane's code, edges, pitch and flags at its ports and sends the forced codes out (1,757 port bits, 9,906 cells and 2,500 flops after synthesis): with global routing's capacity on Metal2 and Metal3 cut to half and on Metal4 and Metal5 to 0.8, the flow took 27.5 minutes (27.5 CPU minutes), 20.5 of them in detailed routing; at utilisation 30% and placement density 0.35 it took 27.1 (27.1). With the register chain in place of those ports (1,117 port bits, 8,663 cells and 1,712 flops) it took 25.3 minutes (25.3 CPU minutes), 20.0 in detailed routing, whose first three passes took 4.9, 4.2 and 3.8 minutes however large the die. ``make flow`` with the chain and the common block on two routing threads then took 14.1 minutes of wall time and 43.8 CPU minutes for all four blocks: the RX common block 13.4 minutes (24.8 CPU minutes) with 10,846 cells on 191,334 um2, the RX slice 7.7 with 4,196 cells on 74,806 um2, the TX common block 6.7 and the TX slice 2.3. Every row of the flow is met: worst setup slack +0.245 and +0.806 ns at the slow and fast corners (the RX slice), worst hold slack +0.105 and +0.038 ns (the TX and RX common blocks), derate 5.00%, no routing or antenna violation.

**79.** The full ``.ci/run`` on a clean clone of commit 4948465 (the register chain through the RX slices, and the RX common block's flow on two routing threads), with shared/ beside it and an empty HOME, on this machine with nothing else running: 37.4 minutes (2242 s) of wall time and 218 CPU minutes (12892 s user, 189 s system). SIGNOFF OPEN for pitar, the one failed item on the pending list (``clock_supply_sensitivity`` at tt and ss, 3.358 and 4.267 ps/mV at codes 82 and 59), SIGNOFF PASS for the delay line's own configuration, 604 tests passed in 23.5 minutes beside the sign-off, and every planted fault caught. The flow's rows are met: worst setup slack +0.245 and +0.806 ns (the RX slice), worst hold slack +0.105 ns (the TX common block) and +0.038 ns (the RX common block), derate 5.00%, no routing or antenna violation; the blocks' cells, areas and slacks equal run 78's, and their flows took 14.5, 5.7, 22.4 and 13.3 minutes of wall time (10.5, 3.6, 33.2 and 9.5 CPU minutes) for the RX slice, the TX slice, the RX common block and the TX common block. The logic bench ran 16 cases with no failure and one listed miss, and the reset test found no unknown bit of 2,985 (the lanes' status and forced-code ports are gone from the blocks, and each slice's chain output is sampled instead). Every lane figure, the trained codes (82, 59, 40) and the cold wake (30.5 us) equal run 77's. The module's register reads of every lane after the cold wake now take 40 cycles each, so the retrain starts at another bit phase: it takes 13.7, 13.7 and 33.6 us at tt, ss and ff (one lane one pitch over at every corner, and one falling back at ff, as before), and the worst margin of 18 lanes is 0.697, 0.629 and 0.726 UI (0.698, 0.629 and 0.719 in run 77).

**80.** ``signoff sim signoff/pitar.toml ibis --corner tt,ss,ff -j 1`` on the tree that became the next commit, with the bench's loads unlike the fixtures, and the same on a copy of the tree with ``tests/faults/ibis_wrong_file.patch`` applied (C_comp three times too large, the pull-up and pull-down tables at 0.6 of their values), on this machine beside other runs: 119.6 and 101.3 CPU seconds. With the committed file, into 1 pF behind 50 ohm the rms difference over the swing is 0.101, 0.208 and 0.068% and the worst 20-80% time error 0.84, 1.93 and 0.34% at tt, ss and ff; into the 35 ohm line terminated in 50 ohm to VDD/2 they are 0.90, 1.14 and 0.62% and 19.1, 18.9 and 15.2% on the incident step. With the wrong file the capacitor's figures are 2.06, 2.91 and 1.60% and 22.9, 25.8 and 21.3%, the line's 0.96, 1.26 and 1.05% and 6.8, 7.3 and 5.2%, the channel's swing error 3.3e-7% and its rise and fall errors 5.22 and 5.20% at tt, and ``ibis_table`` reads 200%. Design runs of single decks (C_comp alone at 1.2, 1.5, 0.8 and 3 times, the tables alone at 0.6 and 0.9) showed that a table scaled as a whole leaves every load's figures unchanged, and C_comp at 1.2 times gives 0.31% and 3.0% at tt.

**81.** ``make lane-drift`` in its two steps: ``signoff sim signoff/pitar.toml model --corner tt,ss -j 2`` (4.3 minutes, 14.5 CPU minutes), then ``python3 -m pitar.lane_drift`` on that run with two workers (33.1 minutes, 70.7 CPU minutes), on this machine beside other runs. The trained codes are 59 at ss and 82 at tt, as in the sign-off's model runs, and the lanes as trained give eyes of 0.828 and 0.898 UI. At ss the RX clock path's supply 30 mV up moves the even and odd slicers by -0.246 and -0.257 UI with no bit wrong, 30 mV down by +0.291 and +0.287 UI with 2 of 136 wrong, and 60 mV up puts their clock edges across the edge of their slots, where the bench cannot place them (an estimate against the trained run's slots gives -0.475 and -0.489 UI), with no bit wrong. At tt 60 mV up moves them by -0.414 and -0.360 UI with no bit wrong, 60 mV down by +0.404 and +0.456 UI with 10 wrong, and the whole lane 60 C warmer by +0.200 and +0.256 UI with none. No word flop's capture window was violated in any run, and the latency stayed at 21 bits at ss and 22 at tt except at tt with 60 mV down (21). The target exits with an error because of the unplaced case.

**82.** ``signoff sim signoff/pitar.toml slicer_decision --corner tt,ss,ff -j 2`` with the bench on the delay line's clocks at code 127 and both slicers on one pad, on the committed slicer, on this machine beside other runs: 19.2 minutes and 37.1 CPU minutes for its six runs. The worst decision of 5 mV and above stands in the SR latch 122 and 138 ps before the clock falls at tt at -40 and 125 C, and 244 and 232 ps before at ff, with no case wrong; at ss it ends 146 ps after the fall at -40 C with 29 of 64 cases wrong and 48 ps after at 125 C with 17 wrong. clk is high for at least 534 to 576 ps and clkb for 486 to 496 ps, and the regeneration time constant is 40.0 and 30.4 ps at tt, 83.7 and 53.6 ps at ss and 24.1 and 19.8 ps at ff. One sizing attempt, the pair at 12 um (6 fingers, L 0.25 um) and the tail at 12 um with the second buffers' NMOS and PMOS swapped to 2 and 1 um, gave -500 and -500 ps with 4 and 8 cases wrong at tt, -14 ps with 6 wrong at ss and -40 C and -414 ps with 5 wrong at ss and 125 C (ff not run), and an offset of 19.94 mV at 3 sigma (it was not kept). For 12 minutes of that attempt its sizing stood in the tree's netlist of the slicer, and two lane runs of other work started in that time simulated it; their figures are not used.

**83.** ``signoff sim signoff/pitar.toml lane --corner C -j 1`` at tt, ss and ff one at a time, with the supply deck timing out's and outb's rising edges at code 127 and at the trained code, on a tree with other work's edits of the model in progress, on this machine beside other runs (999, 755 and 967 CPU s); and ``signoff sim signoff/dcdl.toml dcdl_vdd`` at tt and at ss and ff (281 and 412 CPU s) on Magic's netlist of the line. From the clock pad at code 127 the path moves by 4.05 and 4.13 ps/mV on out and outb at tt, 6.14 and 6.34 at ss and 2.60 and 2.70 at ff, and the line alone by 3.72, 5.77 and 2.40 on the worse edge; at codes 0, 64 and 127 the dcdl configuration gives 1.94, 3.19 and 4.13 ps/mV at tt, 2.86, 4.85 and 6.33 at ss and 1.24, 2.05 and 2.59 at ff on the worse edge. The ss lane run started while the slicer sizing of run 82 stood in the slicer's netlist, and the supply deck loads out and outb with copies of the slicer, so none of its figures is used; the CI run holds the figures that the documents give.

**84.** ``signoff sim signoff/pitar.toml model --corner C -j 2`` and ``signoff sim signoff/pitar.toml lane --corner C -j 2`` at tt, ss and ff, one bench and corner at a time, with the model's even and odd victim pulses, its odd clock offset and each slicer judged in the bits that it takes, on this machine beside other runs (model 365, 423 and 426 CPU s; lane 731 and 1025 CPU s at tt and ff, ss not timed). The model trains codes 43 (27 to 59), 58 (47 to 70) and 40 (17 to 63) at tt, ss and ff. Its eye at ref is 0.922, 0.903 and 0.945 UI against the transistors' 0.898, 0.829 and 0.941, errors of 2.6, 9.0 and 0.4%, where the one-pulse model of the same calibration gives 0.962, 0.930 and 0.979 UI (7.1, 12.2 and 4.0%). The model's even and odd sampling instants less the centres of their own eyes are -0.001 and +0.015 UI at tt, -0.060 and -0.007 at ss and -0.008 and +0.015 at ff, against the transistors' +0.014 and -0.000, -0.027 and -0.037, and -0.015 and +0.021. One lane's margin at 1e-12 is 0.711, 0.692 and 0.731 UI, the worst of 18 lanes 0.646, 0.630 and 0.682, and the slicer offset carried -18.0, -18.1 and -16.8 mV; the quick retrain takes 38.3 us at every corner with one lane falling back to a full scan. The first lane run at tt and the ss lane run of run 83 started while the slicer sizing of run 82 stood in the slicer's netlist, so neither is used.

**85.** The full ``.ci/run`` on a clean clone of commit 59deba7 (the review's repairs P1 to P5), with shared/ beside it and an empty HOME, on this machine with nothing else running: 34.0 minutes (2039 s) of wall time and 237 CPU minutes (14017 s user, 186 s system). SIGNOFF OPEN for pitar, its two failed rows on the pending list (``clock_supply_sensitivity``: 4.127, 6.326 and 2.702 ps/mV at code 127 on outb at tt, ss and ff; ``slicer_small_decisions``: 29 and 17 of 64 at ss at -40 and 125 C, none at tt and ff), SIGNOFF PASS for the delay line, 653 tests passed and all five planted faults of ``signoff/pitar.toml`` caught, the IBIS wrong file by both capacitor rows. The trained codes are 43, 58 and 40; the model's eye at ref is 0.921, 0.903 and 0.945 UI, 2.6, 9.0 and 0.4% from the transistors'; the worst margin of 18 lanes is 0.646, 0.630 and 0.682 UI; the quick retrain takes 38.3 us at every corner with one lane falling back; the IBIS rows into the unlike loads read as in run 80; and the flow's rows equal run 79's.

**86.** Attempt 2 of the slicer's deadline, the latch's drivers moved into the slicer (a pmos on the second buffer's output sets q, an nmos on the first buffer's output resets it, the first buffers' nmos at 0.15 um, the sr_latch cell a keeper of 0.15/0.5 um devices), in a copy of commit 8f89622: ``signoff sim signoff/pitar.toml slicer_decision --corner tt,ss,ff -j 3`` (709 s wall, 1959 s CPU) gives q right 212 and 238 ps before the clock falls at tt at -40 and 125 C, 18 and 100 ps at ss and 302 and 308 ps at ff, with 6 of 64 cases wrong at ss and -40 C (the odd slicer's 5 mV cases) and none elsewhere, and a regeneration time constant of 79.6 ps at the cold crossing. Its 3 sigma offset at tt is 23.47 mV over 20 samples and its nominal offset 1.78, 0.65 and 2.83 mV at tt, ss and ff. ``rx_deser`` at ss, ff and ss at -40 C decides 0 of 48 bits wrong, but the even stream's hold at ff fell to 98 ps against a limit of 100 (138 ps before); with a kit buffer ahead of the retiming latch the margins are 548/272 and 556/234 ps at ss, 574/142 and 540/358 ps at ff and 438/274 and 406/244 ps at the cold crossing (even setup/hold, odd setup/hold). Thirteen sizings on a copy of the bench cut to 5 and 10 mV ranked the path on the way, among them q driven from latn itself, which was 504 ps late. Not run: the lane, model and IBIS benches.

**87.** Attempt 3, the slicer core alone, in another copy of commit 8f89622: with the pair at 5 um and L 0.3 um, the tail at 8 um, the latch pmos at 0.5 um and the reset switches at 0.75 um, ``slicer_decision --corner tt,ss,ff -j 3`` (34.4 CPU minutes) gives 0 wrong at tt and ff (leads 138 and 150 ps, 224 and 234 ps), 20 wrong at ss and -40 C (64 ps after the fall) and 12 at ss and 125 C (20 ps after), and a regeneration time constant of 78.6 ps at the cold crossing. The 3 sigma offset at tt is 20.54 mV and the nominal offset 2.22, 1.24 and 4.08 mV at tt, ss and ff; ``rx_deser`` decides every bit right at ss, ff and the cold crossing. About 40 sizings on cut-down copies of the bench went before it: a 6 um pair missed 3 cases at ff from its kickback, and no latch sizing, added cross-coupled pair or drain precharge moved the regeneration from 50 to 300 mV at the crossing.

**88.** Attempts 2 and 3 together and with smaller pairs, each in a copy of commit 8f89622 with the deserialiser bench's edge search bounded, ``signoff sim signoff/pitar.toml slicer_decision``, ``rx_deser`` and ``slicer --samples 0`` at the corners named, up to nine runs side by side on this machine. With attempt 3's 5 um pair every decision is right 66 ps before the fall at ss and -40 C, 110 at ss and 125 C, 212 and 240 at tt and 284 and 298 at ff, but the nominal offset at ff is 4.57 mV and ``rx_deser`` at ff takes one 5 mV bit wrong (2.78 mV at the pad, ref 0.47 mV up). With a 4 um pair at L 0.25 um 5 cases miss at the cold crossing (36 ps before the fall), and at L 0.3 um 2 miss (44 ps), both with 0 bits wrong at ff. The kept slicer has a 4.5 um pair at L 0.3 um: q is right at least 58 ps before the fall at ss and -40 C, 108 at ss and 125 C, 214 and 240 at tt and 296 and 304 at ff, with no case of 5 to 50 mV wrong, and regeneration time constants of 75.2 and 46.1 ps at ss. ``rx_deser`` decides 0 of 48 bits wrong with margins of 556/270 and 562/224 ps at ss, 572/140 and 538/354 ps at ff and 484/266 and 512/232 ps at ss and -40 C. The nominal offset is 2.39, 0.90 and 3.82 mV at tt, ss and ff, the 3 sigma offset at tt 20.81 mV over 20 samples, and the planted short reference-side transistor moves it to -95.07 mV. ``signoff sim signoff/pitar.toml lane --corner tt,ss,ff -j 3`` on the committed tree trains codes 42, 58 and 40 and decides 0 of 136 bits wrong at each, with eyes of 0.897, 0.828 and 0.940 UI and the clock path at code 127 moving by 4.13, 6.32 and 2.69 ps/mV on outb.

**89.** The quick retrain's fallback traced on the model bench, ``signoff sim signoff/pitar.toml model --corner C -j 2`` at tt, ss and ff, and a copy of the wake test that prints the near-zero lane's scanned codes: after its 5 to 6 code drift, the eye one pitch over starts on the first code of the moved left window (code 39 at tt, 27 at ss, 53 at ff), where no edge can be counted, and the lane falls back (38.3 us). On commit 60fec9d, with the one-pulse model, the same window saw a failing code first at tt and ss. With the moved windows carrying the measured drift, the retrain takes 13.672 us at every corner with no fallback, one lane moving one pitch over at tt and ss and two at ff, and the worst margin of 18 lanes stays at 0.646, 0.630 and 0.682 UI. ``signoff sim signoff/pitar.toml logic`` runs 16 cases with no failure and one listed miss, and ``pytest tb tests -k "retrain or wake or phase"`` passed 58 tests.

**90.** ``flow/flow.sh rx_slice`` with the retrain's change, alone on one block (10.5 minutes, 10.5 CPU minutes): the flow finished, but the slack script divided by zero, as the worst hold path at the fast corner ran from a reset stage's Q straight to a FIFO flop's reset pin. With the script taking the worst register path that has a data delay, the block's worst setup slack is +0.240 ns at the slow corner and its worst hold slack +0.048 ns at the fast one, with a derate of 5.00% and no antenna violation.

**91.** The full ``.ci/run`` on a clean clone of commit 5ddf620 (the slicer's repair, the retrain's moved windows with the drift, the slack script's repair), with shared/ beside it and an empty HOME, on this machine with nothing else running: 30.5 minutes (1832 s) of wall time and 208 CPU minutes (12291 s user, 168 s system). SIGNOFF OPEN for pitar, its one failed row on the pending list (``clock_supply_sensitivity``: 4.135 and 6.317 ps/mV at code 127 on outb at tt and ss; ff meets it at 2.692), SIGNOFF PASS for the delay line, 653 tests passed and all five planted faults of ``signoff/pitar.toml`` caught. ``slicer_small_decisions`` is met at every corner and both temperature ends, q right at least 214 and 240 ps before the clock falls at tt, 58 and 108 ps at ss and 296 and 304 ps at ff (at -40 and 125 C). The trained codes are 42, 58 and 40; the lane decides 0 of 136 bits wrong at each, with eyes of 0.897, 0.828 and 0.940 UI; the model's eye at ref is 0.921, 0.903 and 0.944 UI, 2.7, 9.1 and 0.4% from the transistors'; the worst margin of 18 lanes is 0.651, 0.606 and 0.680 UI; the quick retrain takes 13.67, 13.67 and 13.48 us with no lane falling back. The flow's rows are met: worst setup slack +0.240 and +0.800 ns, worst hold slack +0.105 and +0.038 ns, derate 5.00%, no routing or antenna violation. The IBIS file, written before the slicer's repair, differed from the fresh sweep by 0.79% of a table's full scale in the receiver's C_comp, within the row's 1%. A process sampler beside the run (``ps`` every 5 s, which misses processes shorter than that and counted 193 of the 208 CPU minutes) gave about 41 CPU minutes to the flows, 34 to the slicer decision bench, 20 to the lane runs and 14 to the lane and model benches' calibration runs, 17 to the delay line's step bench with its mismatch samples, 12 to its range bench, 9 to pytest's Icarus benches, 8 to the deserialiser bench and 5 each to the clk_rx and TX benches.

**92.** ``make ibis``'s write step on run 91's three sweeps (``python3 -m pitar.ibis write``), which moves the receiver's C_comp from 216.7, 219.3 and 214.2 fF to 218.4, 221.0 and 215.9 fF and four table entries by a few parts in a thousand, the wrong-file patch written anew from the new file (``python3 tests/test_ibis.py``), then ``signoff sim signoff/pitar.toml ibis --corner tt,ss,ff -j 3``: the file lies within 0.017, 0.022 and 0.019% of the sweep, and every other IBIS figure equals run 91's. The same bench with the wrong-file patch misses both capacitor rows (2.91 and 25.78% at ss). The whole ``.ci/run`` was not run again after it.

**93.** ``make lane-drift``'s two steps at ss and ff alone, on commit 5067ae9 with the drift target's cases of ss cooled and ff warmed added (the slicer after its repair), on this machine with nothing else running: ``signoff sim signoff/pitar.toml model --corner ss,ff -j 2`` (6.9 minutes, 25.5 CPU minutes), then ``python3 -m pitar.lane_drift`` on that run with four workers and the cases ``ss_reference``, ``ss_cooler60``, ``ff_reference`` and ``ff_warmer60`` (20.2 minutes, 70.1 CPU minutes). The lanes train to codes 58 at ss and 40 at ff, as in run 91, with eyes of 0.828 and 0.940 UI as trained. At ss the whole lane 60 C cooler (125 to 65 C) moves the even and odd slicers from -0.019 and -0.028 UI to -0.211 and -0.221 UI, 1.61 ps a kelvin on the worse, and at ff 60 C warmer (-40 to 20 C) from -0.010 and +0.027 UI to +0.136 and +0.178 UI, 1.26 ps a kelvin; no bit of 136 is wrong in any of the four runs. The target exited with 0.

**94.** The full ``.ci/run`` on a clean clone of commit 200d8d5 (the drift target's temperature cases and the datasheet's temperature bound; no circuit, logic or model has changed since run 91, and the IBIS file is run 92's), with shared/ beside it and an empty HOME, on this machine with nothing else running: 67.4 minutes (4043 s) of wall time and 434 CPU minutes (25760 s user, 256 s system). SIGNOFF OPEN for pitar, its one failed row on the pending list (``clock_supply_sensitivity``: 4.135 and 6.317 ps/mV at tt and ss; ff meets it at 2.692), SIGNOFF PASS for the delay line, 654 tests passed and all five planted faults of ``signoff/pitar.toml`` caught. Every row of the sign-off table has run 91's figure, and the IBIS file lies within 0.017 to 0.022% of the sweep as in run 92. The detailed routes alone took 49, 19, 13 and 4 CPU minutes for rx_common, rx_slice, tx_common and tx_slice, against about 41 for the four whole flows in run 91.

**95.** ``flow/flow.sh rx_slice`` alone on commit 200d8d5 after run 94, with nothing else running: 22.8 minutes of wall time and 22.8 CPU minutes (1348 s user, 23 s system), of which the detailed route took 17.0, against 10.5 and 10.5 minutes for the same block's whole flow in run 90. The router went through the same four iterations with the same counts of violations as in run 94 and ended with none, so the work was the same and this machine ran it at about 2.2 times the CPU time of run 90. Run 94's CPU time is therefore not a like-for-like figure against run 91's, and the cause of the slower machine was not traced further.

**96.** ``signoff sim signoff/dcdl.toml dcdl_vdd`` on the tree that became commit 9a70651 (the supply deck with its move of vdd_line as a parameter, ``supply_move``), on Magic's netlist of the line, on this machine with nothing else running; wall and CPU time not recorded. With the default move of 10 mV at tt the clock path from the pad moves by 4.059 and 4.135 ps/mV at code 127 on out and outb, as in run 83. With ``--at supply_move=0`` (vdd_line unmoved) the delays at code 127 from the pad to out and outb are 2818.4 and 2824.4 ps at tt and 25 C, 2997.6 and 2999.3 at 89 C, 2981.4 and 2983.5 at 83 C and 2662.5 and 2666.3 at -33 C; 3960.0 and 3974.2 at ss and 125 C, 3776.0 and 3787.9 at 59 C and 3814.0 and 3826.5 at 72 C; 2073.1 and 2075.5 at ff and -40 C, 2282.7 and 2283.1 at 45 C and 2239.2 and 2241.1 at 28 C. Over the spans of the bound that the datasheet gave before (64 K at tt, 66 K at ss, 85 K at ff) the worse edge moves 179.2, 186.3 and 209.6 ps (2.80, 2.82 and 2.47 ps a kelvin), against half the model's margin of run 91, 162.75, 151.5 and 170.0 ps.

**97.** ``make dcdl-temp JOBS=3`` on the same tree, with nothing else running: 8.5 minutes (512 s) of wall time and 19.1 CPU minutes (1142 s user, 3 s system). At code 127 from the pad to out and outb, with vdd_line unmoved: 2818.4 and 2824.4 ps at tt and 25 C, 2978.6 and 2980.5 at 82 C and 2664.9 and 2669.0 at -32 C; 3960.0 and 3974.2 at ss and 125 C and 3810.8 and 3823.4 at 71 C; 2073.1 and 2075.5 at ff and -40 C and 2241.9 and 2243.9 at 29 C. The worse edge moves 160.2 ps warming and 155.4 ps cooling at tt over 57 K (2.81 and 2.73 ps a kelvin), 150.8 ps at ss over 54 K (2.79) and 168.8 ps at ff over 69 K (2.45), each within half the model's margin of run 91. The figures at 25, 125 and -40 C equal run 96's.

**98.** The full ``.ci/run`` on a clean clone of commit 9a70651 (the supply deck's run at the unmoved supply and the datasheet's temperature bound measured at code 127; no circuit, logic or model has changed since run 91), with shared/ beside it and an empty HOME, on this machine with nothing else running: 55.7 minutes (3339 s) of wall time and 375 CPU minutes (22323 s user, 200 s system). SIGNOFF OPEN for pitar, its one failed row on the pending list (``clock_supply_sensitivity``: 4.135 and 6.317 ps/mV at tt and ss; ff meets it at 2.692), SIGNOFF PASS for the delay line, 654 tests passed and all five planted faults of ``signoff/pitar.toml`` caught. The lane bench's supply runs, through the supply deck with its new parameter at its default, give run 94's figures, and the trained codes (42, 58 and 40) and the retrain's 13.67, 13.67 and 13.48 us are unchanged.

**99.** ``signoff sim signoff/dcdl.toml dcdl_vdd --corner tt`` three times on the tree after commit bbdc111, with the supply deck refusing a negative ``supply_move``: with ``--at supply_move=-5`` the run stops with that error and signoff exits with 1; with ``--at supply_move=0 --at temp=25`` and with the default move the figures equal runs 97 and 96 (2818.4 and 2824.4 ps at code 127; 4.059 and 4.135 ps/mV). The whole ``.ci/run`` was not run again after this change.

CI time
-------

Every whole ``.ci/run`` of this record is listed below with its wall time and its CPU time, user and system together, where the run recorded it.

.. list-table::
   :header-rows: 1

   * - Run
     - Commit
     - Wall time (minutes)
     - CPU time (minutes)
   * - 1
     - dbf1cce
     - not recorded
     - not recorded
   * - 9
     - 8675aa7
     - 46.3
     - not recorded
   * - 10
     - 5f15a63
     - 40.2
     - not recorded
   * - 11
     - 41f3c16
     - 39.9
     - not recorded
   * - 12
     - df80318
     - 41.2
     - not recorded
   * - 14
     - 0a66704
     - 40.0
     - not recorded
   * - 16
     - fee7ff8
     - 39.1
     - not recorded
   * - 17
     - 6b163e1
     - 37.6
     - not recorded
   * - 31
     - 83ad27a
     - 40.4
     - 256 (15245 s user, 92 s system)
   * - 32
     - dacb90d
     - 42.9
     - 293 (17458 s user, 104 s system)
   * - 40
     - a1e5da3
     - 28.2
     - 203 (12094 s user, 92 s system)
   * - 42
     - c1883ba
     - 29.5
     - 214 (12749 s user, 97 s system)
   * - 51
     - 51bcc8e
     - 37.3
     - 235 (13968 s user, 118 s system)
   * - 61
     - a7350c1
     - 17.3
     - 124 (7389 s user, 65 s system)
   * - 68
     - 7631333
     - 19.8
     - 145 (8606 s user, 74 s system)
   * - 73
     - 584ad4f
     - 22.9
     - 153 (9065 s user, 87 s system)
   * - 76
     - e74cd5e
     - 52.7
     - 195 (11544 s user, 160 s system)
   * - 77
     - d0876c4
     - 51.6
     - 204 (12089 s user, 161 s system)
   * - 79
     - 4948465
     - 37.4
     - 218 (12892 s user, 189 s system)
   * - 85
     - 59deba7
     - 34.0
     - 237 (14017 s user, 186 s system)
   * - 91
     - 5ddf620
     - 30.5
     - 208 (12291 s user, 168 s system)
   * - 94
     - 200d8d5
     - 67.4
     - 434 (25760 s user, 256 s system), on a machine that ran the same flow at about 2.2 times the CPU time (run 95)
   * - 98
     - 9a70651
     - 55.7
     - 375 (22323 s user, 200 s system), on the machine of run 94

CI aims at 30 minutes on 8 cores and must stay under 200 CPU minutes, because a machine with 2 cores has only CI's limit of 120 minutes. Wall time swung by about a quarter between runs of the same work: run 51 took 37.3 minutes, and a clean-clone run of the same commit that is not in this record took 29.1 minutes and 211 CPU minutes. Both figures are therefore recorded with every run, and the aim is judged on both. Runs 61 (17.3 minutes, 124 CPU minutes), 68 (19.8 minutes, 145 CPU minutes) and 73 (22.9 minutes, 153 CPU minutes) meet both; from run 77 on CI's time is over its aims again, and the pending list holds it (ci_time). Run 68 added the lane bench's two supply runs at each corner (about half a CPU minute each) and the slicer decision bench's six runs (10 to 25 s each), and its pytest took 15.6 minutes beside the sign-off, against 12.6 in run 61; on 2 cores its 145 CPU minutes would take about 73 minutes of the 120 allowed. Run 73 added the IBIS bench (about 95 CPU seconds for three corners in run 72), the slicer bench's 21 runs inside each model and lane bench, and the new fault, and its pytest took 15.6 minutes beside the sign-off with 526 tests; on 2 cores its 153 CPU minutes would take about 77 minutes.

A whole CI run on 8 cores took 17.3 minutes and 124 CPU minutes in run 61, against 37.3 minutes and 235 CPU minutes in run 51 and 28.2 and 29.5 minutes (203 and 214 CPU minutes) in runs 40 and 42. The sign-off of ``signoff/pitar.toml`` took 16.2 minutes of it and the tests, at a lower priority beside it, 12.6. Little of the difference is the work's: the drawn row now measures the range alone, where its supply sensitivity had taken about 8 CPU minutes (it moved to ``make dcdl-vdd``), and the supply bench adds two runs of about half a CPU minute each. Most of it is the machine: on the machine of run 54 a step-bench run took 1.8 CPU minutes (ten mismatch samples and the nominal run in 19.9), against 3.5 in run 51's CI, so CPU minutes compare only between runs on the same machine. The 30 minutes aimed at are met in run 61, and on 2 cores its 124 CPU minutes would take about an hour against the 120 allowed.

Step bench against the full sweep
---------------------------------

The delay line's steps come from the step bench: both codes of every carry (codes 8k-1 and 8k) and every fine code of taps 0, 8 and 15 are measured, 50 codes in all, and the other 78 codes are taken from the fine stage that every tap shares, fitted to both measured ends of their tap. The full sweep of all 128 codes (``make dcdl-sweep``) measures every code with the real lane loads and a period of settling, on the same driver. We hold the two to 3.5 ps on any code and 1.5 ps on the smallest and the largest step, and at the three corners they agree within 3.1 ps on measured codes and 3.0 ps on estimated ones, and within 0.7 and 1.2 ps on the smallest and largest step (run 37). That check ran on the schematic before the delay line was drawn. On the extraction it ran once, at ss (run 62): 2.10 ps on measured codes and 2.31 ps on estimated ones, and +0.50 ps on the largest step, but +1.70 ps on the smallest (13.60 ps against 11.90), over the 1.5 ps we hold it to, so the step bench's smallest step at ss reads high by that much. It was not run on the extraction at tt and ff.

.. list-table::
   :header-rows: 1

   * - make dcdl-sweep (run 37)
     - tt
     - ss
     - ff
   * - Largest delay difference, measured codes (ps)
     - 2.48
     - 3.13
     - 2.20
   * - Largest delay difference, estimated codes (ps)
     - 2.19
     - 3.04
     - 2.03
   * - Steps, rms and largest difference (ps)
     - 0.74, 1.90
     - 1.01, 3.20
     - 0.80, 2.50
   * - Smallest step, step bench against sweep (ps)
     - 10.48 against 10.60
     - 13.60 against 13.19
     - 6.30 against 7.00
   * - Largest step, step bench against sweep (ps)
     - 15.16 against 14.00
     - 19.00 against 19.80
     - 10.37 against 10.60
   * - Summed short table against the sweep, largest difference (ps)
     - 3.32
     - 4.15
     - 5.20

Crossed corners
---------------

Run 4 ran each block's shortest bench once at four crossings that the locked corners do not cover. The rows are those of the locked corners.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss, 1.14 V, -40 C
     - ff, 1.14 V, 125 C
     - ss, passives bcs
     - ff, 1.26 V, -40 C, passives wcs
   * - TX pad bits wrong of 128
     - 0
     - 0
     - 0
     - 0
   * - Driver output impedance (ohm)
     - 59.4
     - 48.6
     - 63.8
     - 47.3
   * - Deserialiser bits wrong of 48, worst capture margin (ps)
     - 2, 216
     - 0, 200
     - 0, 208
     - 0, 152
   * - clk_rx quiet transitions, settling (ns)
     - 0, 29.5
     - 0, 12.3
     - 0, 23.5
     - 0, 15.3
   * - Fine span against the mean tap, range (ps)
     - 0.840, 1798
     - 0.908, 1503
     - 0.875, 2047
     - 0.888, 1089
   * - Slicer offset without mismatch (mV)
     - 3.7
     - 1.5
     - 0.9
     - 2.3

The deserialiser misses two 5 mV bits at ss and -40 C, which the design notes follow up and the pending list holds.

Quick retrain
-------------

In run 61 the quick retrain meets its 10 us stretch row at ss and ff (9.1 us), and at tt one lane of 18 falls back to a full scan (32.7 us). In run 51 it was the other way round (9.1 us at tt, 32.7 and 32.9 us at ss and ff), and in run 31 the fallback came at every corner. In the earlier runs the lane's passing run touched code 0 after the drift, which the architecture's edge rule does not use. The fallbacks of runs 31, 40, 51 and 61 were not traced to their lane. In run 65 one lane fell back at ss (32.9 us), and in run 68 the retrain meets the row at every corner with no fallback (9.1 us). In run 73, with the trained codes moved to the first of equal runs (design notes, Trained codes moved by equal runs), 2 lanes fell back at ss (33.1 us) and 1 at ff (32.9 us), while tt meets the row (9.1 us). Read from the wake's own record, each lane that fell back had been trained on a run of codes near an end of the range (at ss lane 14 on 2 to 25 and lane 8 on 101 to 124, at ff lane 16 on 2 to 48), so that the drifted eye touched code 0 or 127. The row's figure moves with the lanes' jitter draws and trained codes from run to run.

Commands
--------

Besides ``make test`` and ``make lane`` (PITAR, Commands), these commands run parts of the flow on their own.

.. list-table::
   :header-rows: 1

   * - Command
     - What it runs
   * - ``make dcdl-mismatch``
     - Ten mismatch samples of the delay line's step bench at ss and ff
   * - ``make dcdl-mismatch-magic``
     - Ten ss mismatch samples on Magic's netlist, each finger its own device
   * - ``make dcdl-wiring``
     - The step and span benches on Magic's high-C wiring at ss and low-C at ff
   * - ``make dcdl-vdd``
     - The drawn line's supply sensitivity at codes 0, 64 and 127, every corner
   * - ``make dcdl-temp``
     - The clock path's delay from the pad at codes 0, 64 and 127 with its supply unmoved, at each corner's training temperature and at the far end of the datasheet's temperature bound
   * - ``make dcdl-sweep``
     - The step bench against the full sweep of all 128 codes, at ``CORNER``
   * - ``make dcdl-table-check``
     - The summed short table against the full sweep, at ``CORNER``
   * - ``make model-speed``
     - The lane model's bits a second, a benchmark to record
   * - ``make layout``
     - The delay line's GDS, its extraction and the merged netlist that the benches simulate
   * - ``make ibis``
     - The IBIS bench at tt, ss and ff in one call, then ``ibis/pitar.ibs`` written anew from its sweeps
   * - ``make plots RUN=N FROM=folder``
     - The channel plot, the layout plot (with ``$PYTHON_EXE``, which has KLayout) and the datasheet's plots of run N from a sign-off run's spec folder (``build/signoff/pitar/spec`` by default)
   * - ``python3 tb/reset_test.py``
     - The reset test
   * - ``python3 -m pitar.logic_bench``
     - The logic bench
   * - ``make flow``
     - The four hardened logic blocks through the stock OpenROAD flow, side by side, in ``build/flow/BLOCK``; ``python3 -m pitar.flow_report build/flow`` then prints their figures
   * - ``make flow-top``
     - The whole RX logic (``pitar_rx``) as one block through the same flow, in ``build/flow/rx_top``

Design review
=============

The plan was reviewed twice before design work, by reading and hand calculation; no circuit was simulated in either review. The first review reported eight findings (R1 to R8), the second four cases (C1 to C4). The repairs after the first lane were reviewed once more (L1 to L5), and the lane signed off at three corners once again (M1 to M22). Each row gives the failing case, its severity, the fix that the design now carries, and the test or run that covers it. The last column says whether that test exists in this tree yet.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 27 24 8

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - Exists
   * - R1
     - The lane writes a byte every 4 ns and cannot stall, while the 125 MHz reader sees the Gray pointer 16 to 24 ns late. A 4-entry FIFO overruns before the first read, every code fails and every lane is marked bad.
     - high
     - 16-byte FIFO, reads start at half full, sticky overflow and underflow flags fail the current code, settle of 8 words.
     - FIFO test at every relative phase of the two clocks, and the cold-wake case of the logic bench.
     - yes (tb/test_rx_fifo.py at 32 phases; the logic bench's cold-wake and FIFO cases)
   * - R2
     - With no forwarded clock the RX logic has no clock, so no time-out, no status and no synchronous reset. In idle the self-biased clk_rx sits at its trip point and clocks the dividers on noise.
     - high
     - RX logic on the die's own 125 MHz clock, clock presence counted against it, clk_rx squelched by en until the count is steady and through idle, lane dividers held in reset, asynchronous resets.
     - clk_rx bench with en low and a floating pad (quiet output); logic bench case of a missing clock; Icarus reset test with the forwarded clock stopped.
     - yes (bench clk_rx, whose floating pad is coupled to a running clock; the logic bench's missing-clock case; bench reset)
   * - R3
     - The even SR latch changes 100 to 300 ps after the rising edge and the /2 clock toggles 100 to 150 ps after the same edge, so even bits are caught old or new at random.
     - high
     - The even stream is retimed by a latch transparent while the delayed clock is low, so both streams change in the same half cycle. The /2 clock toggles on the rising edge.
     - rx_deser bench at ss and ff printing the capture margin of each stream against the slicer's slowest and fastest decision; the lane's PRBS rows.
     - yes (bench rx_deser)
   * - R4
     - The range is 15 taps plus the fine span, not 16 taps. With 60 ps taps at ff, code 127 reaches 949 ps, below the 950 ps of the specification.
     - high
     - A tap of at least 64 ps at ff and a fine span of 0.83 to 1.0 of a tap at every corner.
     - dcdl bench range and step rows at every corner and over mismatch.
     - yes (the step bench dcdl, on the schematic until the delay line is drawn)
   * - R5
     - A quick-retrain window of the kept code plus or minus 8 holds only runs of 15 codes or fewer. The runs are 16 to 37 codes, so every retrain falls back to a 29 us full scan.
     - medium
     - Edge tracking: rescan 6 codes either side of each kept edge, recentre, one sideband message, framing again; a full scan only when an edge is lost.
     - Logic bench retrain case after a skew drift, and a case where an edge leaves its window.
     - yes (bench logic; bench model prints retrain_time_us)
   * - R6
     - With the TX die at 1.26 V and the RX die at 1.14 V the eye centres on 0.63 V while ref is 0.57 V, 60 mV off against 20 mV allotted. Every CI corner feeds both dies from one supply.
     - medium
     - A 60 mV budget line for the split and a 450 mV eye-height target at ss.
     - The model's split-supply cases at each corner, printing the voltage margin.
     - yes (bench model prints split_tx_high_rx_low_mv and split_tx_low_rx_high_mv)
   * - R7
     - Jitter of 3 ps rms on clock and on data is 4.24 ps between them, 60 ps at 1e-12, not 42 ps. A found edge can lie one step inside the true one, and the 2.5 ns clock path moves 2.7 ps per mV of supply.
     - medium
     - Budget redone to 0.35 UI at the 0.65 UI limit, a 0.75 UI design target at ss, and a decoupled supply net vdd_clk for the clock path.
     - The model's bathtub at 1e-12 with both jitter terms (timing-margin row); the dcdl bench's supply sensitivity in ps/mV.
     - yes (bench model prints margin_ui, and the dcdl bench of the delay line's own configuration prints the supply sensitivity at codes 0, 64 and 127)
   * - R8
     - Each planted fault reruns its row at every corner after the rest, and the lane needs about 240 bits a corner, so the CI time reaches its limit.
     - medium
     - Faults aimed at block decks, the model and the logic bench, and the lane started from clk_rx's settled bias.
     - CI's own timing, recorded in the run record with each run.
     - yes (run record)

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 27 24 8

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - Exists
   * - C1
     - From cold reset en is low, so clk_rx holds its output low and rx_div sees no edges. The clock-present count never becomes steady, en is never raised and every wake times out.
     - high
     - clk_rx has a second output, det, that is never squelched and feeds rx_div, so only the spine is held low.
     - The release of en on transistors (clk_rx bench: det's edges while the spine is held, rows clk_rx_held_det and clk_rx_release_runts); a logic model whose lane clocks depend on en.
     - release on transistors: yes (bench clk_rx); logic model with en-dependent lane clocks: no
   * - C2
     - Both edges of the delayed clock sample data. A fine load on one stage delays the rising and the falling edge differently, so a carry step can pass on one edge and go backwards on the other.
     - high
     - The dcdl bench takes all 127 steps on the rising edges of both out and outb and reports the worse; the step bench measures 50 codes on both outputs and takes the rest from the shared fine stage.
     - bench dcdl, rows delay_step_min and delay_step_max, met at every corner on the schematic; ``make dcdl-sweep`` measures every code.
     - yes
   * - C3
     - In idle the pad sits at a rail and the coupling capacitor charges to it. On restart the inverter input starts about 0.6 V off its bias, and a bias that needs 3 us to settle is still far off after the 1 us that quick retrain allows.
     - medium
     - clk_rx's coupling and feedback are sized to settle within 1 us of a restart from a static pad at either level.
     - clk_rx bench restart cases at every corner (settle time and duty error); restarts settled in 10 to 36 ns on the schematic.
     - yes (bench clk_rx)
   * - C4
     - The IBIS driver tables would be swept on tx_driver alone, without the TX pad's ESD diodes and 200 fF, so the published file lacks clamps and C_comp of the pad.
     - medium
     - Sweep tx_driver together with its pad_esd for every driver table and C_comp, and take the separate TX pad out of the behavioural bench.
     - The bench ``ibis`` at every corner: its own row ``ibis_table`` (the committed file against a fresh sweep) and the specification's rows ``ibis_swing`` and ``ibis_rise``, from the channel driven by tx_driver with pad_esd and by the file's behavioural driver, which holds no TX pad of its own; ``tests/test_ibis.py``.
     - yes (bench ibis; run record, runs 72 and 73)

Review of the lane repairs
--------------------------

The repairs that followed the first lane (ramped start, clk_rx settling, lane cost, delay-line bench and tracking, table cost) were reviewed once more by reading and hand calculation.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 27 24 8

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - Exists
   * - L1
     - A switch that holds clk_rx at its trip point while en is low shorts the inverter input, so det sees only part of the pad swing, en is never released and every wake times out. Released at the DC trip, the bias sits 20 to 30 mV above its running mean.
     - high
     - No switch in clk_rx. Its 15 to 19 ns of settling is far inside the wake's wait. The lane bench starts the clock at the end of the supply ramp, with the bias node and the coupling capacitor at their running values from the calibration run.
     - The lane bench's clk_rx_settle_ns from the pad's first edge, and the release of en on transistors with det running.
     - yes (bench lane for settling; bench clk_rx for the release)
   * - L2
     - The locked wake row holds at every corner, but a logic bench runs at none, so the row has no figure at ss and ff.
     - high
     - The model bench runs the cold wake on the RTL at its own corner, with that corner's delay table and pulses.
     - The wake row at tt, ss and ff (bench model).
     - see the pending list
   * - L3
     - A step target set as a fraction of the tap breaks the 25 ps limit at ss under mismatch, and at ff a carry of 6.2 ps sits 2.5 sigma from zero. CI draws mismatch at tt only.
     - high
     - Targets per corner in ps: at ss the carry plus three sigma at most 23 ps, at ff the carry at least four sigma, a carry sigma of at most 2.5 ps at ss.
     - Mismatch sweeps at ss and ff (``make dcdl-mismatch``, recorded in the run record); the step rows at every corner.
     - see the run record
   * - L4
     - The 128-code table was made about twenty times a CI run, which put CI at 33 to 53 minutes.
     - high
     - The model and lane benches take the table as the sum of sixteen tap delays and seven fine settings from one short run (``bench/dcdl_table.sp``). The full sweep is ``bench/dcdl_sweep.sp``.
     - CI's time in the run record; ``make dcdl-table-check`` compares the summed table with the full sweep.
     - yes
   * - L5
     - A fixed code slot lets the next code change hit an edge still in the line (code 127 takes about 2.5 ns at ss), which brings back the -118 and +158 ps artefacts.
     - medium
     - Each code is measured on edges launched at least a period after its last change, and the next change waits until the measured edge has left the line.
     - The dcdl bench's step rows at ss.
     - yes (bench dcdl, and the full sweep dcdl_sweep)

Review of the lane at three corners
-----------------------------------

The lane that signed off on schematic transistors at tt, ss and ff was reviewed by reading its circuits, netlists, benches, logic, model and tests, with four short decks at tt, one Yosys synthesis, a trial of the stock OpenROAD flow as far as placement and a trial of pyibis-ami's parser. A later reading of the plan's repairs added M17 to M21, and M22 came from a reading of the lane script. Findings whose part is built by later work are listed with that part.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 27 24 8

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - Exists
   * - M1
     - Each delay line's in pin was its first chain inverter (about 27 fF), while rx_clock counted the 17 other lanes as 1.5 fF each: 303 fF on the spine against about 710 fF. With the real load the spine's 20-80% rise at tt went from 63 to 151 ps, so every clock-path figure ran on sharper edges than silicon.
     - high
     - A small input stage in each delay line (dcdl_input, n 1.2 um and p 1.9 um, about 4 fF of gate). The spine in rx_clock is two RC branches of 0.75 mm with 17 copies of that stage and its lead inverter, and the lane's line sits at the far end. Every delay-line bench drives in through the clock pad, clk_rx and the same spine, except the step bench and the full sweep, which take copies of clk_rx's output stages into it and print the edges at in.
     - clk_rx bench rows clk_rx_spine_rise and clk_rx_spine_fall at every corner; tests that compare the spine's copies with the delay line's schematic and the step bench's driver with clk_rx's netlist.
     - yes (benches clk_rx and dcdl; tests/test_spine.py)
   * - M2
     - outb minus out was -12 ps at code 0, -29 at 64 and -42 at 127 at tt, because node t of a tap carried the tap buffer and node h did not. The rx_deser bench used exact complements, so its margins left this out.
     - medium
     - Equal loads on both nodes of a tap (a half-size tap buffer on t and an equal copy on h), and the input stage's ratio set to centre the skew that the fine driver and the splitter leave.
     - Step bench skew at codes 0, 64 and 127 (row dcdl_skew, 20 ps at every corner); rx_deser clocked by the delay line itself at codes 0 and 127.
     - yes (benches dcdl and rx_deser; rx_deser's bits row at ss met since the slicer's repair, run 68 of the run record)
   * - M3
     - Supply sensitivity was measured at code 64 only: 2.25 ps/mV at tt, 3.27 at code 127, about 5 for the whole clock path at code 127 at ss, against 2.7 budgeted.
     - medium
     - Measured at codes 0, 64 and 127, for the line alone and from the clock pad with clk_rx on the moved supply, and held in the timing budget.
     - The delay line's own bench (signoff/dcdl.toml) at every corner, printing supply_ps_per_mv and path_ps_per_mv at each code; figures in the run record and datasheet.
     - yes (bench dcdl_vdd of signoff/dcdl.toml, make dcdl-vdd, and the lane bench at its trained code); the figures are over the budget's 2.7 ps/mV at codes 64 and 127, and the lane bench's own row stands on the pending list at ss
   * - M4
     - Ten mismatch samples gave steps from -1.10 to 26.50 ps at ss and down to -1.47 ps at ff. Mux levels 3 and 4, which change at the carry from 63 to 64, were at the minimum L.
     - high
     - Mux levels 3 and 4 at twice the width and L 0.16 (L 0.2 added 150 ps to code 0), and the fine units sized so that the span is 7/8 of a tap and a carry sits near a fine step.
     - ``make dcdl-mismatch`` at ss and ff, recorded with each sample's worst step and its code; the mismatch rows at tt.
     - tt rows: yes (met); the targets at ss and ff are missed after three attempts and stand on the pending list
   * - M5
     - The 128-code sweep took 170 of CI's 300 CPU minutes before any extraction.
     - high
     - The step bench measures both codes of every carry and the fine codes of taps 0, 8 and 15 on settled edges, and takes the other fine steps from the shared fine stage. It takes the spine's edge from copies of clk_rx's output stages and the lane's loads as copies of their clock inputs. The full sweep is ``make dcdl-sweep``, which compares the two.
     - CI's CPU time of the 13 step-bench runs in the run record; ``make dcdl-sweep`` at tt, ss and ff, recorded.
     - yes (bench dcdl; run record): 44.5 CPU minutes in CI (run record, run 40), and 45.7 on the extracted line (run 51)
   * - M6
     - The schematic's 33 wire-load capacitors would be counted twice in an extracted lane, and the 16 tap-to-mux routes carry no estimate.
     - medium
     - Drop the estimates when the delay line is drawn, and draw the tap-to-mux routes to equal length.
     - Extracted steps beside the schematic's in the datasheet.
     - yes (datasheet, Delay line layout; run record, runs 51 and 52): the estimates are gone (there were 49, not 33), the 16 tap-to-mux routes are one shape with 6.31 to 6.38 fF on each tap's output, and the extracted steps stand beside the schematic's
   * - M7
     - The code left pitar_rx as a 7-bit binary word through a combinational mux; the four selects and seven thermometer bits existed only in the lane script.
     - medium
     - A per-lane code register and decoder in the RTL, every analog pin from a flop.
     - An RTL test of all 128 codes against the lane script's table; the reset test over the new outputs.
     - yes (the RX slice's code register and decoder, ``tb/test_rx_slice.py``; the model-driven benches decode the pins back by the same table and fail on a word that is no code; the reset test samples sel and fine of every lane)
   * - M8
     - A tie kept the lower of equal runs, so at ss the lane sat at codes 2 to 29 and a drift of 3 codes sent the retrain back to a full scan (33 us).
     - medium
     - Among runs of equal length, keep the one whose centre is nearest code 63.5.
     - The retrain case at every corner; the retrain stretch row.
     - yes (the phase scan, ``pitar.measure.edges`` and their tests); the stretch row is missed at every corner in run 76 of the run record, where the retrain holds a lane near code 0 that moves one pitch over (pending list, retrain_stretch)
   * - M9
     - Fixed time-outs of 4000 words ignored the settle and window registers: some legal settings time out every fallback or every wake, and a settle of 1 leaves no checked word.
     - medium
     - Time-outs derived from the registers; settings with no checked word refused.
     - Logic bench cases at the largest and smallest settings.
     - yes (logic bench cases smallest_legal_registers, largest_legal_registers and refused_scan_write_keeps_registers; the wake's own bench measures the time-out to the word at both ends)
   * - M10
     - A forwarded clock lost during a scan or alignment was reported as a lane-count or alignment error.
     - medium
     - clock_lost checked in every state after detection.
     - Logic bench case of a clock that stops mid-scan.
     - yes (logic bench case clock_lost_mid_scan; the wake's own bench in SETTLE, SCAN and ALIGN)
   * - M11
     - The model was compared on eye width only, and without the slicer's offset.
     - medium
     - The transistor lane prints the trained sampling instant against its own eye centre; the model takes the offset from the slicer bench.
     - The lane bench's own row ``sampling_centre`` at every corner (even_centre_ui, odd_centre_ui and the larger, sample_centre_ui); the model bench's slicer_nominal_mv, slicer_sigma_mv and slicer_offset_mv from the slicer bench's deck with 20 mismatch runs at its corner.
     - yes (benches lane and model; run record, runs 70 and 73)
   * - M12
     - No planted circuit fault moved a row of the model.
     - high
     - A circuit slip caught by a row whose figure the model bench prints.
     - ``tests/faults/dcdl_fine_load_length.patch`` (the fine units' loads at L 0.13 um in the layout script and the schematic alike, so LVS still matches), built by ``make layout`` and caught by the model bench's own row ``model_code_step`` at ss.
     - yes (caught in CI, run record, run 73; the fault's figures, run 71)
   * - M13
     - The word aligner's latest and earliest arrivals were one combinational chain over 16 lanes, -15.3 ns of setup slack at the slow corner.
     - high
     - Compare over several cycles or in a registered tree.
     - The flow's setup rows.
     - yes (each lane's marker search, rotation and delay sit in its RX slice, and the common block compares the arrivals in a registered tree; the flow bench, run 76 of the run record)
   * - M14
     - The RX logic as one block (97,740 cells) does not fit CI's time in the flow.
     - high
     - Harden the per-lane slices and each die's common block; the module top is a make target.
     - The flow bench's time in CI and its rows.
     - yes (``make flow``, the flow bench in CI, run 76 of the run record; the whole RX top is ``make flow-top``, run 75)
   * - M15
     - Some measurement tests could not fail as they must (a worst-of pick checked only by bounds, a crossing finder without a known answer or a garbled input).
     - low
     - Unequal values in both orders, a ramp with known crossings both ways, NaN and unequal lengths that must raise.
     - ``tests/test_measure.py``: crossings of an irregularly sampled triangle against its exact times, rising and falling, and NaN, infinite and unequal-length inputs that must raise in eye, find_t_first, crossings, settling_time, energy_per_bit and wander; ``tests/test_wake_figures.py``: wake_summary picks the worst margin in both orders and in either wake.
     - yes (8 of the new tests failed against the old crossings, which raised on nothing)
   * - M16
     - The delay line burns about 2.8 pJ a bit whatever the code, because every tap buffer and mux level toggles.
     - medium
     - Gate the unselected tap buffers, after the specification stands.
     - The lane's energy row and the delay line's energy a cycle.
     - energy row: yes; gating: not planned yet
   * - M17
     - With registered block ports, the wake sees busy still low two cycles after start and goes on with an all-zero mask.
     - high
     - The wake waits for a done event from every lane.
     - The logic bench's cold wake with registered ports.
     - yes (every block port registered; the wake waits for each lane's done toggle; the wake's own bench with a late toggle from an old scan)
   * - M18
     - A registered-tree aligner can decide on stale arrivals and leave a lane 4 words late with no error.
     - high
     - Clear the arrivals at start; decide only once the tree's latency has passed after the last lock.
     - Logic bench case with 1 to 3 words of lane-to-lane skew.
     - yes (logic bench case lane_skew_one_to_three_words; ``tb/test_word_align.py`` with the finding's own case)
   * - M19
     - A code override in data moves the code with no framing after it.
     - medium
     - An override in data takes effect through a retrain.
     - Logic bench case of an override in data.
     - yes (logic bench case override_in_data_through_retrain; ``tb/test_top.py``)
   * - M20
     - A derived time-out can still fail a retrain that falls back, and overflow a 16-bit timer.
     - medium
     - (128 + 2 x (2 x track + 1)) x (settle + window) plus the overhead, on a timer wide enough for the largest values; larger sets refused. With the one-pitch move of M21 the longest legal scan tracks four windows, so the time-out is built as (128 + 4 x (2 x track + 1)) x (settle + window) plus 20 words, on a 17-bit timer that holds the largest set, and sets that leave no checked word are refused.
     - Logic bench cases at the largest and smallest legal registers, with a fallback.
     - yes (logic bench cases smallest_legal_registers and largest_legal_registers, each with a retrain that falls back)
   * - M21
     - The tie rule alone gives no drift room, since the longest run can still start at code 2.
     - low
     - One rule (nearest code 63.5, then the lower); a clipped retrain window tracks the same eye one eye pitch over before a full scan.
     - The retrain case at every corner, with a lane whose eye starts within 6 codes of code 0.
     - yes (the model bench's retrain at every corner places a lane near code 0 where its model allows and prints its edge, near_zero_left_edge; logic bench case retrain_clipped_window_on_explicit_runs); the logic bench's case on the synthetic lane cannot place its lane there and is a listed miss (design notes, The edge eye kept on a linear delay line)
   * - M22
     - The neighbours' calibration pulses are steps, which the model superposes as one-UI pulses, so its crosstalk carries a false low-frequency part.
     - medium
     - One bit followed by zeros for each neighbour, or the step's response less itself one UI later.
     - The model bench's own row ``neighbour_pulses`` at every corner: each calibrated neighbour pulse against the channel model's own crosstalk pulse (neighbour_pulse_error_pct).
     - yes (each neighbour now sends one bit and then zero; run record, runs 69 and 73)

Review of the drawn delay line
------------------------------

The drawn delay line was reviewed by reading its layout script, the finger merge, the schematics, the step bench, the extracted netlists and the sign-off logs of a clean CI run, with hand calculation and no simulation. It reported N1 to N9.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 27 24 8

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - Exists
   * - N1
     - Each row's 0.44 um Metal1 rails are fed from the left end only, through two Via1 cuts, while the chain row draws about 2.7 mA against 0.44 mA for the rail and 0.4 mA a cut; no bench sees the drop.
     - high
     - A grid of TopMetal1 straps every half tap, vss and vdd alternating, each meeting its rail of every row through six cuts a level from Metal2 to Metal5 and two TopVia1 cuts; Metal2 over every rail.
     - The supply bench ``dcdl_supply`` at ss and ff, with its own rows on the worst wire and via current against their limits and the worst drop against 5 mV.
     - yes
   * - N2
     - Every finished ss mismatch sample exceeds 25 ps, and the merged netlist draws one width and length error for all of a transistor's fingers.
     - medium
     - Both spreads measured side by side, and the ff range lowered toward 1030 ps as one attempt.
     - ``make dcdl-mismatch`` at ss and ff on the merged netlist and ``make dcdl-mismatch-magic`` at ss on Magic's, run record, runs 55 and 56; the attempt, run 58.
     - yes (the targets stay on the pending list)
   * - N3
     - The clock path's supply sensitivity is twice its budget (6.02 ps/mV from the pad at code 127 at ss on the schematic), held by no row, and measured on the drawn line at ff only.
     - medium
     - Measured on the drawn line at codes 0, 64 and 127 at every corner, and at the trained code in the lane bench; the datasheet's operating conditions give the vdd_clk ripple that the timing budget allows.
     - ``make dcdl-vdd`` (run record, run 60); the lane bench's own row ``clock_supply_sensitivity`` at the trained code of every corner, against 2.7 ps/mV.
     - yes (the row stays on the pending list at ss)
   * - N4
     - ss and ff are judged on Magic's nominal wiring.
     - medium
     - A second extraction with Magic's high-capacitance variant for ss and its low-capacitance variant for ff.
     - ``make dcdl-wiring``, run record, run 57.
     - yes
   * - N5
     - f1 carries 25.4 fF of wiring and f2 14.8 fF, 11.6 fF of f1's into the fine units' own enable gates.
     - medium
     - f1 and f2 at the two ends of a mirrored fine unit, the enable joins in its middle, the grid kept off the fine nodes' buses.
     - ``tests/test_dcdl_wiring.py`` on the built extraction (within 1 fF), and the span row at every corner.
     - yes
   * - N6
     - The slicer's 5 mV misses at ss have stood unconfirmed since the first lane.
     - medium
     - The slicer decision bench confirmed an incomplete reset of the latch nodes and pair drains, worst on the delay line's short clock low phase, with slow regeneration beside it at the cold crossing; two reset switches on clk, a 6 um tail and a smaller latch.
     - The slicer decision bench at every corner and both temperature ends (own row ``slicer_small_decisions``), and ``deser_bits`` at ss and ff; run record, runs 66 and 67.
     - yes
   * - N7
     - The finger merge's tests pass with the gate, or the channel nets, dropped from its grouping key.
     - low
     - Cases with the same gate and other channel nets, and with the same channel nets and another gate.
     - ``tests/test_merge_fingers.py``.
     - yes
   * - N8
     - The design notes say that CI's time is on the pending list, and it is not; wall time swings by a quarter between runs of the same work.
     - low
     - CPU minutes beside wall time for every whole CI run, the aim judged on both, and the notes and the pending list made to agree with the last run.
     - The run record's table of CI runs and the design notes (Lane, CI over its time), against the last CI run.
     - yes
   * - N9
     - The sampling clock wanders three times the rms jitter that the model assumes (39 ps peak to peak at the line's output at ss).
     - medium
     - Traced to the clock neighbours' crosstalk, passed on with a gain of about 2.5 by clk_rx's first two stages; the model carries 45 ps peak to peak of clock wander as deterministic jitter.
     - The lane bench's wander figures at every corner and its own row ``clock_wander``; the traced runs, run record, run 63.
     - yes

Review of the lane after the IBIS view
--------------------------------------

The landed lane was reviewed by reading the IBIS bench, the model's margins, the slicer decision bench and the clock path's supply figures, with one run of the IBIS bench on a deliberately wrong file and whole-lane runs with the RX clock path's supply moved after training. It reported P1 to P5, and a later whole-lane run at ss across the temperature range P6.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 27 24 8

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
     - Closed
   * - P1
     - Drift of vdd_clk after training is bounded only by the ripple limit, which starts at DC, and a lane retrains only from idle; the timing budget leaves out the sampling clock's 45 ps of wander.
     - high
     - ``make lane-drift`` measures the transistor lane with its clock path's supply moved after training and 60 C warmer; the datasheet gives drift since the last retrain apart from ripple, with the drift a lane at code 127 takes at each corner, and the timing budget's table carries the wander. Retraining lanes in data (the walking spare) is later work.
     - ``make lane-drift`` (run record, run 81); datasheet, Drift since the last retrain and Timing budget.
     - measured and published; the remedy is not built
   * - P2
     - The IBIS rows cannot fail in their channel: a file with C_comp three times too large and the tables at 0.6 passes with 5.2% rise and fall errors.
     - medium
     - Own rows into a 35 ohm line terminated in 50 ohm to VDD/2 and into 1 pF behind 50 ohm, on the pad's rms difference and 20-80% times, and the wrong file as a planted fault.
     - Own rows ``ibis_unlike_capacitor_wave``, ``ibis_unlike_capacitor_edge``, ``ibis_unlike_line_wave`` and ``ibis_unlike_line_edge``; faults ``ibis_wrong_file_wave`` and ``ibis_wrong_file_edge`` (run record, run 80).
     - yes; the line's rows catch only gross errors, and a table scaled as a whole is caught by ``ibis_table`` alone
   * - P3
     - The clock path's supply row is judged at whatever code the scan picks, on out's rising edges alone, while the odd slicer fires on outb.
     - medium
     - The row holds code 127 on the worse of out's and outb's rising edges at every corner, and the trained code's figure is printed beside it.
     - Own row ``clock_supply_sensitivity`` at tt, ss and ff (run record, run 83 and the last CI run).
     - the row is held; it misses at tt and ss and stands on the pending list, and ff meets it at 2.69 ps/mV since the slicer's repair
   * - P4
     - The model takes one victim pulse, launched on an even bit, so it misses the even/odd width difference, and the README set a width with the slicer offset beside an error without it.
     - medium
     - Even and odd victim pulses, the spine's duty error in the odd clock offset, each slicer judged in the bits that it takes, and the width and error from the same model at ref.
     - The model and lane benches at every corner (run record, run 84 and the last CI run); ``tests/test_model.py``.
     - partly: the width error fell at every corner, and the slicers' centres, up to 0.033 UI from the transistors' at ss, stand on the pending list (model_centres)
   * - P5
     - The slicer decision bench has no deadline at the falling clock edge, runs on an ideal clock and holds one slicer alone.
     - medium
     - The bench clocks both slicers from the extracted delay line at code 127 on one pad and ref, and counts a case only if the SR latch is right 50 ps before the clock falls; then the slicer's repair.
     - Own row ``slicer_small_decisions`` at every corner and both temperature ends, and the deserialiser bench at ss, ff and the cold crossing (run record, runs 82 and 88 and the last CI run).
     - met: the slicer drives q from its own buffers with a 4.5 um pair at L 0.3 um, and every decision of 5 to 50 mV stands 58 ps or more before the fall (runs 86 to 88, the last of five attempts kept)
   * - P6
     - Temperature change since the last retrain was unbounded; a lane trained at 125 C at ss errs at -40 C.
     - high
     - Datasheet bound measured at code 127.
     - ``make dcdl-temp`` (run record, run 97).
     - published; replaced a too-large scaled bound

Design review
=============

The plan was reviewed twice before design work, by reading and hand calculation; no circuit was simulated in either review. The first review reported eight findings (R1 to R8), the second four cases (C1 to C4). Each row gives the failing case, its severity, the fix that the design now carries, and the test or run that covers it. The last column says whether that test exists in this tree yet.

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
     - yes (bench dcdl, on the schematic until the delay line is drawn)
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
     - yes (bench model prints margin_ui, and the dcdl bench of the delay line's own configuration prints supply_ps_per_mv)
   * - R8
     - Each planted fault reruns its row at every corner after the rest, and the lane needs about 240 bits a corner, so the CI time reaches its limit.
     - medium
     - Faults aimed at block decks, the model and the logic bench, and the lane started from clk_rx's settled bias.
     - CI's own timing, recorded in the README with each run.
     - yes (README)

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
     - The release of en on transistors and a logic model whose lane clocks depend on en. Neither exists yet, and no bench yet shows det running while clk is held low.
     - no (listed as open)
   * - C2
     - Both edges of the delayed clock sample data. A fine load on one stage delays the rising and the falling edge differently, so a carry step can pass on one edge and go backwards on the other.
     - high
     - The dcdl bench measures all 127 steps on the rising edges of both out and outb and reports the worse.
     - bench dcdl, rows delay_step_min and delay_step_max; both rows are still missed.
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
     - IBIS rows, once the IBIS view is built.
     - no (IBIS view not built)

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
     - settling: yes (bench lane); release of en on transistors: no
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
     - Mismatch sweeps at ss and ff (``make dcdl-mismatch``, recorded in the README); the step rows at every corner.
     - see the README
   * - L4
     - The 128-code table was made about twenty times a CI run, which put CI at 33 to 53 minutes.
     - high
     - The model and lane benches take the table as the sum of sixteen tap delays and seven fine settings from one short run (``bench/dcdl_table.sp``). The dcdl bench keeps the full sweep.
     - CI's time in the README; ``make dcdl-table-check`` compares the summed table with the full sweep.
     - yes
   * - L5
     - A fixed code slot lets the next code change hit an edge still in the line (code 127 takes about 2.5 ns at ss), which brings back the -118 and +158 ps artefacts.
     - medium
     - Each code is measured on edges launched at least a period after its last change, and the next change waits until the measured edge has left the line.
     - The dcdl bench's step rows at ss.
     - yes (bench dcdl)

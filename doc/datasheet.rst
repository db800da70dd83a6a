PITAR lane datasheet
====================

PITAR is a die-to-die PHY module on IHP SG13G2 at 1.2 V. This sheet covers one data lane and the forwarded clock path as they stand in this tree, on schematic transistors with the delay line as drawn, and the IBIS view of the lane's pads. Every figure names the run that made it, and all come from the schematic unless they say model or extracted; the delay line is simulated from its layout's extraction in every bench that holds it.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
   * - Supply (vdd, and vdd_clk for the clock path)
     - 1.2 V, 5% either way
   * - Junction temperature
     - -40 to 125 C
   * - Data rate a lane
     - 2 Gb/s (UI 500 ps)
   * - Forwarded clock
     - 1 GHz, half rate, both edges sample
   * - Core word
     - 16 bits at 125 MHz a lane; 8 bits at 250 MHz at the serialiser and deserialiser
   * - Channel
     - 20 mm package trace, 4 dB at 1 GHz, 200 fF of pad and ESD at each end
   * - vdd_clk ripple below the word rate, peak to peak about its mean since the last retrain
     - at most 4.3 mV at ss, 6.5 mV at tt and 10.0 mV at ff for a lane at any code; 10.3, 6.1 and 15.9 mV at the lane bench's trained codes 42, 58 and 40 at tt, ss and ff (Clock path on its supply, below)
   * - vdd_clk drift since the last retrain, a move of its mean either way
     - at most 24.0 mV at ss, 39.4 mV at tt and 63.2 mV at ff for a lane at code 127, less half the ripple; at ss a sag of more than about 22 mV at code 127 is not allowed either, since the transistor lane made errors at the shift that it gives (Drift since the last retrain, below)
   * - Junction temperature change since the last retrain, a move either way
     - at most 54 K at ss, 57 K at tt and 69 K at ff for a lane at code 127 with vdd_clk unmoved, since a vdd_clk drift or ripple takes its share of the same margin; a larger move needs a retrain (idle, then wake). A lane trained at 125 C at ss makes errors at -40 C (Drift since the last retrain, below)

Lane ports
----------

.. list-table::
   :header-rows: 1

   * - Block
     - Ports
     - Notes
   * - tx_lane
     - d0..d7 clk1g clk500 clk250 pad vdd vss
     - d0 is the first bit on the wire; the word is taken on the rising edge of clk250
   * - tx_clock_lane
     - clk1g clk500 clk250 pad vdd vss
     - pad rises when a d0 bit of the data lane starts
   * - rx_clock
     - pad en rstb clk div8 vdd vss
     - en low holds the spine low while the receiver keeps its bias, and en takes effect only while the spine is low, so every spine pulse is whole; div8 runs from the unsquelched output; clk is the far lane's pin of the spine, which carries 17 more delay-line inputs
   * - rx_lane
     - pad clkin sel0..sel3 fine0..fine6 rstb q0..q7 clkw vdd vdd_clk vss
     - code = 8 x coarse (sel3..sel0) + number of fine bits high; q0 is the earliest bit, captured on the rising edge of clkw
   * - dcdl
     - in sel0..sel3 fine0..fine6 out outb vdd vss
     - out rises after in rises, outb after in falls; in is a small input stage, about 4 fF of gate on the spine

Characteristics
---------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - ss
     - ff
     - Run
   * - Driver output impedance (ohm)
     - 50.4
     - 65.5
     - 42.1
     - ``signoff sim signoff/pitar.toml tx --corner C`` (run record, run 73)
   * - Far-pad swing (mV) and 20-80% rise (ps)
     - 1187, 137
     - 1065, 158
     - 1300, 122
     - same
   * - TX energy of the data lane (pJ/bit)
     - 1.53
     - 1.30
     - 1.77
     - same
   * - Slicer offset, mean and 3 sigma, 20 samples (mV)
     - -12.4 to 20.8
     -
     -
     - ``signoff sim signoff/pitar.toml slicer --corner tt --samples 20`` (run record, run 91)
   * - Slicer: q right before its clock falls, slowest decision of 5 to 50 mV on the delay line's clocks at code 127, at -40 C and 125 C (ps)
     - 214, 240
     - 58, 108
     - 296, 304
     - ``signoff sim signoff/pitar.toml slicer_decision --corner C`` (run record, run 91), delay line extracted; own row: no decision later than 50 ps before the fall
   * - Slicer regeneration time constant at -40 C and 125 C (ps)
     - 39.3, 22.9
     - 75.2, 46.1
     - 24.8, 62.8
     - same
   * - Deserialiser on the delay line's own clocks (codes 0 and 127), worst capture margin (ps) and bits wrong of 48
     -
     - 224, 0
     - 140, 0
     - ``signoff run signoff/pitar.toml`` (run record, run 91), delay line extracted
   * - Delay range (ps)
     - 1595
     - 2241
     - 1174
     - ``signoff sim signoff/pitar.toml dcdl --corner C --samples 0`` (run record, run 73), extracted
   * - Delay step, smallest and largest (ps)
     - 10.6, 14.25
     - 13.5, 22.5
     - 7.40, 12.62
     - same
   * - Delay steps over 10 mismatch samples, smallest and largest (ps)
     - 1.17, 21.53
     -
     -
     - same, ``--samples 10``
   * - Delay steps over 10 mismatch samples at ss and ff, smallest and largest (ps), against the design review's targets
     -
     - 1.55, 32.94; on Magic's netlist 5.15, 32.40
     - 2.03, 16.53
     - ``make dcdl-mismatch`` and ``make dcdl-mismatch-magic`` (run record, runs 55 and 56), extracted
   * - outb - out at codes 0, 64 and 127 (ps)
     - -4.3, -2.6, -3.3
     - -8.9, -3.8, 2.9
     - -2.6, -0.3, 1.8
     - step bench (run record, run 73), extracted
   * - Fine span over the mean tap
     - 0.888
     - 0.877
     - 0.869
     - ``signoff sim signoff/pitar.toml dcdl_span --corner C`` (run record, run 73), extracted
   * - Delay sensitivity to vdd_clk at codes 0, 64 and 127, line alone (ps/mV)
     - 1.42, 2.50, 3.57
     - 2.15, 3.81, 5.46
     - 0.94, 1.59, 2.30
     - ``make dcdl-vdd`` (run record, run 60), extracted, Magic's netlist
   * - The same from the clock pad, with clk_rx and the spine on the moved supply (ps/mV)
     - 1.89, 2.97, 4.04
     - 2.78, 4.45, 6.10
     - 1.22, 1.87, 2.60
     - same
   * - The same at the trained code (42, 58 and 40), in the lane bench, worse of out and outb (ps/mV)
     - 2.63
     - 4.41
     - 1.70
     - ``signoff run signoff/pitar.toml`` (run record, run 91), delay line extracted; own row at most 2.7, the timing budget's design target (tt and ss on the pending list)
   * - Sampling clock wander, peak to peak at the clock pad, the spine and the line's output (ps), and rms at the output
     - 10.2, 23.9, 27.3; 6.2
     - 14.9, 32.4, 35.0; 8.1
     - 9.1, 18.1, 20.0; 4.5
     - same; own row at most 45 at the output, the wander that the model carries
   * - Delay line energy a clock cycle (pJ)
     - 5.46
     - 4.78
     - 6.25
     - step bench (run record, run 73), extracted
   * - Delay line supply grid: worst wire and via cut current over their limits, worst static drop (mV)
     -
     - 0.26, 0.07, 2.30
     - 0.27, 0.08, 0.71
     - supply bench (run record, run 73), extracted; own rows at most 1, 1 and 5
   * - PRBS7 errors of 136 compared bits in the whole lane
     - 0
     - 0
     - 0
     - ``signoff run signoff/pitar.toml`` (run record, run 91), delay line extracted
   * - Trained code, left and right edge, found by the RTL scan on the model
     - 42, 26, 59
     - 58, 47, 69
     - 40, 17, 63
     - same
   * - Eye width (UI) and height (mV) at the slicer input
     - 0.897, 1120
     - 0.828, 955
     - 0.940, 1185
     - same
   * - Each slicer's sampling instant less the centre of its eye, even and odd (UI, positive late)
     - -0.005, -0.018
     - -0.019, -0.028
     - -0.010, +0.027
     - same; own row ``sampling_centre`` at most 0.07 in magnitude
   * - Energy a bit, TX and RX, delay line and clock share (pJ)
     - 4.81
     - 4.17
     - 5.52
     - same
   * - Spine 20-80% rise and fall at the far lane (ps)
     - 74.6, 63.7
     - 101.1, 89.2
     - 55.3, 49.8
     - same
   * - clk_rx settling from a static pad (ns) and duty error (ps)
     - 15.4, 10.4
     - 31.5, 18.9
     - 10.3, 5.9
     - same, runs of 150 ns
   * - clk_rx release of en: det edges in a 20 ns hold, runts over 16 changes of en
     - 20, 0
     - 20, 0
     - 20, 0
     - same
   * - Channel loss at 1 GHz (dB)
     - 4.01
     -
     -
     - model of the channel, ``python3 -m pytest tests/test_channel.py``

The lane's figures come from the whole lane on schematic transistors with the delay line's extracted netlist, started from ramped supplies, at the code that the RTL phase scan found on the model of the same corner.

The delay line's step figures come from its step bench. It measures 50 codes on settled edges, both codes of every carry (8k-1 and 8k) and all eight codes of taps 0, 8 and 15, and takes the other 78 codes from the fine stage that every tap shares, fitted to both measured ends of each tap. Its clock comes through copies of clk_rx's output stages into the loaded spine, and the lane's loads on out and outb are copies of their clock inputs. The full sweep of all 128 codes (``make dcdl-sweep``), with the lane's real loads, agrees with it within 3.1 ps on measured codes and 3.0 ps on the others at tt, ss and ff, and within 0.7 ps on the smallest step and 1.2 ps on the largest (run record, run 37); that comparison ran on the schematic before the line was drawn. On the extraction at ss it agrees within 2.10 ps on measured codes, 2.31 ps on the others and 0.50 ps on the largest step, while the step bench's smallest step reads 1.70 ps above the sweep's, 13.60 against 11.90 ps (run record, run 62); it was not repeated on the extraction at tt and ff.

Sampling in the receiver
------------------------

The lane bench places each slicer's sampling instant in its own transistor eye. The instant is the rising mid-swing crossing of the slicer's clock at the slicer (clk for the even slicer, clkb for the odd one), which is how the model defines it, and the eye is that of the slicer's own bits alone at ref, with its centre in the middle of the open region. The figure is the mean instant less that centre, positive when the slicer samples late. The own row ``sampling_centre`` holds the larger magnitude to 0.07 UI (35 ps) at every corner: one 25 ps step of the timing budget's centring term and half of its 20 ps even/odd duty error.

.. list-table::
   :header-rows: 1

   * - Sampling instant less the eye centre (UI)
     - tt
     - ss
     - ff
   * - Even slicer (clk)
     - -0.005
     - -0.019
     - -0.010
   * - Odd slicer (clkb)
     - -0.018
     - -0.028
     - +0.027
   * - Larger magnitude, against 0.07
     - 0.018
     - 0.028
     - 0.027

Figures from the schematic with the delay line extracted, at the trained codes 42, 58 and 40 (run record, run 91). At the codes of run 73 (42, 31 and 40) the odd slicer sat 0.069 UI (35 ps) later in its eye than the even one at ss; at code 58 it sits 0.009 UI later than the even one, and at ff 0.037 UI later.

.. figure:: img/eye_ss.png
   :width: 100%

   Eye at the slicer input at ss; schematic with the delay line extracted, run record, run 73.

Lane model
----------

The lane model takes its parameters at each corner from the same CI run: the victim's and both neighbours' pulses from the calibration run on transistors, the delay table of the extracted line, and the slicer's offset from the slicer bench's deck. The RTL phase scan trains on the model, and the transistor lane then runs at the code that it found. The model carries 3 ps rms of random jitter on clock and on data and 45 ps peak to peak of clock wander, and its margins at 1e-12 are estimates with those terms alone, since ngspice's devices carry no noise.

Each neighbour's calibration pulse is one bit and then zero, and it is compared with the channel model's own crosstalk pulse (the FFT of the same RLGC values, a 50 ohm source of vdd with a 50 ps 20-80% edge, and the open receiver's 210 fF). The figure is the rms difference at the lag from 0 to 300 ps that fits best, over the channel model's peak to peak, the worse of the two neighbours. The slicer's offset is taken at the model's own corner, from one run on the corner's models and 20 runs on the kit's mismatch sections (seeds 1 to 20), and the model carries the nominal offset plus or minus 3 sigma, whichever leaves the smaller margin at 1e-12. The model's eye width is compared with the transistors' without that offset, because the transistor eye is measured at ref.

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - ss
     - ff
     - Limit
   * - Model eye width (UI) and its error against the transistors
     - 0.921, 2.7%
     - 0.903, 9.1%
     - 0.944, 0.4%
     - at most 20%
   * - Timing margin of one lane at 1e-12 (UI)
     - 0.711
     - 0.692
     - 0.730
     -
   * - Timing margin at 1e-12, worst of 18 lanes after the cold wake and the retrain (UI)
     - 0.651
     - 0.606
     - 0.680
     - at least 0.3 (stretch)
   * - Neighbour pulses against the channel model's crosstalk pulse (%)
     - 1.9
     - 1.9
     - 3.9
     - at most 10 (own row ``neighbour_pulses``)
   * - Slicer offset, nominal and sigma over 20 mismatch runs (mV)
     - 2.39, 5.54
     - 0.90, 5.62
     - 3.82, 5.66
     -
   * - Slicer offset carried by the model, nominal plus or minus 3 sigma, whichever leaves the smaller margin (mV)
     - -14.2
     - -16.0
     - -13.2
     -
   * - Largest step of the model's delay table, out and outb (ps), and its upper code
     - 13.63 at 23
     - 21.32 at 96
     - 12.12 at 80
     - at most 25 at ss (own row ``model_code_step``)
   * - Cold wake of 18 lanes on the RTL (us)
     - 30.5
     - 30.5
     - 30.5
     - at most 60
   * - Quick retrain after a drift of 3 codes, one lane drifted 5 codes toward code 0 (us)
     - 13.7
     - 13.7
     - 13.5
     - at most 10 (stretch)
   * - Left edge of that lane after the cold wake; lanes that moved one eye pitch over, and that fell back to a full scan
     - 4; 1, 0
     - 4; 1, 0
     - 3; 2, 0
     -
   * - Voltage margin with split supplies, TX 1.26 V and RX 1.14 V, then the reverse (mV)
     - 449, 404
     - 389, 342
     - 475, 459
     -

Figures from the model, with its parameters from the schematic and the extracted delay line (run record, run 91). Of equal passing runs the scan keeps the one whose centre lies nearest code 63.5, so the lanes sit away from the ends of the range, and it records the eye pitch, the distance between the starts of two successive runs. The retrain holds one lane whose skew puts its longest run near code 0, where the corner's eyes allow it, and drifts that lane onto code 0. Its clipped left window then finds no edge, so it scans the same eye's neighbour one pitch over, with both windows moved by the drift that its right edge has just shown, 26 codes more than the other lanes. That is why the retrain takes 13.7 us at tt and ss and 13.5 us at ff, where a second lane also moves one pitch over, and misses its stretch row (pending list, retrain_stretch). No lane falls back to a full scan at any corner.

.. figure:: img/bathtub.png
   :width: 100%

   Bathtub of the lane model at tt, ss and ff; model, run record, run 73.

.. figure:: img/training.png
   :width: 100%

   Phase scan at tt, errors at each code and the trained code; model driving the RTL scan, run record, run 73.

Logic blocks
------------

The logic is built as the four blocks that the kit's stock OpenROAD flow hardens, because a PHY places each lane's logic beside its analog lane. Every block registers its inputs and drives its outputs from flops, and no handshake between blocks counts cycles: the wake waits for a done toggle from every lane it started, and the aligner matches each lane's lock to the epoch of its start. The module tops are only wires between the blocks.

.. list-table::
   :header-rows: 1

   * - Block
     - In a module
     - Contents
   * - ``pitar_rx_slice``
     - 18
     - the lane's FIFO from its byte clock, the PRBS7 checker, the phase scan with its quick retrain, the code register and decoder to sel0..sel3 and fine0..fine6, and the lane's own marker search, word rotation and whole-word delay, and its stage of the register chain, which holds its forced code and answers reads of its status
   * - ``pitar_tx_slice``
     - 18
     - pattern select, PRBS7 and the 16:8 gearbox
   * - ``pitar_rx_common``
     - 1
     - wake sequencer, sideband, lane map and steering, the aligner's decision over the lanes' arrivals, registers, which reach the lanes' own fields through the register chain
   * - ``pitar_tx_common``
     - 1
     - wake sequencer, sideband, lane map and steering

``make flow`` runs each block through the flow at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) corners of the kit's Liberty with a 5% derate early and late, and reads each corner's worst slack on the routed database:

.. list-table::
   :header-rows: 1

   * - Block
     - Cells
     - Area (um2)
     - Setup slack, slow and fast (ns)
     - Hold slack, slow and fast (ns)
   * - RX slice
     - 4,196
     - 74,806
     - +0.245, +0.806
     - +0.259, +0.049
   * - TX slice
     - 389
     - 8,392
     - +0.778, +1.025
     - +0.267, +0.055
   * - RX common
     - 10,846
     - 191,334
     - +0.851, +1.896
     - +0.110, +0.038
   * - TX common
     - 3,887
     - 73,178
     - +1.274, +1.934
     - +0.105, +0.042

Every block routes with no detailed-routing and no antenna violation, and the derate measured on each block's worst path is 5.00% (flow after routing, run record, run 79). Clocks are 8 ns for the word clocks and div8 and 4 ns for the byte clocks; the RX slice's byte and word clocks and the RX common block's word clock and div8 are asynchronous, with their crossings bounded by the destination's period, and each block port keeps 30% of the period on its own side. The whole RX logic of a module (18 RX slices and the RX common block) as one block is about 62,000 instances after placement and was not routed in 100 minutes (run record, run 75), so CI flows the blocks alone.

The phase scan keeps the longest passing run with both edges inside the range, and of equal runs the one whose centre is nearest code 63.5, then the lower. A code passes only with no error, no FIFO flag and a full window of checked words. The scan time-out follows the SCAN register as the longest legal scan, and the register refuses settings that leave no checked word (PITAR registers, Scan timing). A forwarded clock lost after detection ends every state of the wake with the cause clock lost, and a code override takes effect only through the next retrain, which ends with the framing sequence.

Clock path on its supply
------------------------

The clock path (clk_rx, the spine and the delay line) runs on vdd_clk, and its delay moves with that supply almost one for one into the sampling phase, because the clock path is several nanoseconds longer than the data path. The lane bench measures the delay from the clock pad to the line's output with vdd_clk 10 mV up and down at its trained code, and the supply deck does the same at codes 0, 64 and 127. The timing budget gives 27 ps of sampling phase to supply ripple, so the largest ripple below the word rate is 27 ps over the sensitivity, peak to peak:

.. list-table::
   :header-rows: 1

   * - vdd_clk ripple allowed (mV peak to peak)
     - tt
     - ss
     - ff
   * - At code 0, 64 and 127 (run record, run 60)
     - 14.3, 9.1, 6.7
     - 9.7, 6.1, 4.4
     - 22.1, 14.4, 10.4
   * - At the lane bench's trained code, worse of out and outb (run record, run 91)
     - 10.3 (code 42)
     - 6.1 (code 58)
     - 15.9 (code 40)

The lane bench now times both out's and outb's rising edges, which launch the even and the odd slicer, at code 127 and at its trained code (run record, run 91, delay line extracted). From the clock pad at code 127 the path moves by 4.06 and 4.13 ps/mV on out and outb at tt, 6.14 and 6.32 at ss and 2.57 and 2.69 at ff, and at the trained codes 42, 58 and 40 by 2.63, 4.41 and 1.70 ps/mV on the worse edge, which allow 6.5, 4.3 and 10.0 mV and 10.3, 6.1 and 15.9 mV of ripple. A lane can train to any code, so the board and the package must hold vdd_clk within 4.3 mV peak to peak below 125 MHz. The figures hold for ripple slow against the clock path's delay; the lane was not simulated with ripple above the word rate. The row ``clock_supply_sensitivity`` holds the worse edge at code 127 to the 2.7 ps/mV of the timing budget's design target. It misses at tt and ss, so it stands on the pending list, and ff meets it at 2.69 ps/mV since the slicer's repair made the line's load slightly larger (run record, run 91).

The forwarded clock's edges wander with the data on its two neighbours, whose crosstalk moves the clock pad's edges and which clk_rx passes on to the spine with a gain of about 2.5. Over the lane bench's settled cycles the line's output wanders by 27.3, 35.0 and 20.0 ps peak to peak at tt, ss and ff (run record, run 91). The model carries 45 ps peak to peak of clock wander as deterministic jitter beside its 3 ps rms of random jitter on clock and data, and the own row ``clock_wander`` holds the transistors to that figure, so the model's timing margin (0.606 UI at ss, worst of 18 lanes, run 91) counts it.

The slicer's reset shorts its latch nodes and its pair drains while clk is low, so no decision starts from the last one. The slicer drives q itself, one gate after each of its buffers, and the sr_latch cell only holds q while the slicer resets. The slicer decision bench clocks both slicers, even on clk and odd on clkb, from the extracted delay line at code 127 through the clock pad, clk_rx and the loaded spine, with the deserialiser as their load and both on one pad and ref. A decision counts only if q stands at the right sign from 50 ps before the slicer's clock falls. Every decision of 5 to 50 mV meets that deadline at every corner and both ends of the temperature range: the slowest is right 214 ps before the fall at tt, 296 ps at ff, 108 ps at ss and 125 C and 58 ps at the cold slow crossing (ss at 1.14 V and -40 C), where the odd slicer's 5 mV decisions are the slowest (run record, run 88; the last CI run). The odd slicer has the least time, because clkb is high for 488 to 500 ps while clk is high for 534 to 580 ps at code 127. Inputs of 2 mV lie within the slicer's offset and are not held.

Timing budget
-------------

The timing budget sets the terms that a lane's eye must hold at ss, against the specification's 0.65 UI and against the design target of 0.75 UI. The sampling clock's wander, which the lane bench measures and the model carries, is its own term:

.. list-table::
   :header-rows: 1

   * - Term at ss (1 UI = 500 ps)
     - At the 0.65 UI limit (ps)
     - At the 0.75 UI design target (ps)
   * - Eye
     - 325
     - 375
   * - Slicer aperture
     - 20
     - 20
   * - Centring, one 25 ps step each side
     - 50
     - 50
   * - Even/odd duty error
     - 20
     - 20
   * - Random jitter at 1e-12, 14.1 x 4.24 ps (3 ps rms on clock and on data)
     - 60
     - 60
   * - Sampling clock wander, peak to peak (35.0 ps measured at the line's output, run record, run 91; 45 ps carried by the model, own row ``clock_wander``)
     -
     - 45
   * - vdd_clk ripple of 10 mV peak to peak, at the trained code and at code 127 (3.5 and 6.1 ps/mV)
     -
     - 35 and 61
   * - Left
     - 175 (0.35 UI)
     - 145 at the trained code, 119 at code 127

A centred code may drift by half of what is left before its next retrain: 72 ps (about 20 mV at the trained code) and 60 ps (about 10 mV at code 127) at ss.

Drift since the last retrain
----------------------------

A lane keeps its code while it carries data and retrains only from idle, so a slow move of vdd_clk or of the junction temperature after its wake shifts both sampling instants by the clock path's delay change. The ripple limit above is for ripple fast against a retrain. Drift since the last retrain is bounded apart from it: a lane at code 127 takes a drift of half the model's timing margin at 1e-12 over the clock path's sensitivity at that code, less half the ripple, before its margin is gone. The timing budget's allocation is smaller (about 10 mV at code 127 at ss, Timing budget, above), because it starts from the design target's eye and keeps the other terms whole, while this figure starts from the margin that the model finds on the lane's own eye::

   drift = (margin / 2) x 500 ps / sensitivity at code 127

The temperature bound is found the same way, with the clock path's shift per kelvin at code 127, measured from the pad with vdd_clk unmoved over the bound's own span (``make dcdl-temp``), the worse of out and outb, and rounded down to a whole kelvin::

   change = (margin / 2) x 500 ps / shift per kelvin at code 127

.. list-table::
   :header-rows: 1

   * - Drift since the last retrain
     - tt
     - ss
     - ff
   * - Timing margin at 1e-12, worst of 18 lanes (UI, model, run record, run 91)
     - 0.651
     - 0.606
     - 0.680
   * - Clock path from the pad at code 127, worse of out and outb (ps/mV, delay line extracted, run record, run 91)
     - 4.13
     - 6.32
     - 2.69
   * - Drift a lane at code 127 takes (mV)
     - 39.4
     - 24.0
     - 63.2
   * - Shift per kelvin of the worse slicer at the drift run's trained code (ps/K, delay line extracted; run record, run 81 at tt and run 93 at ss and ff)
     - 2.04 warming (code 82)
     - 1.61 cooling (code 58)
     - 1.26 warming (code 40)
   * - Clock path from the pad at code 127, worse of out and outb, shift per kelvin over the span beside it (ps/K, delay line extracted, run record, run 97)
     - 2.81 warming, 25 to 82 C (2.73 cooling, 25 to -32 C)
     - 2.79 cooling, 125 to 71 C
     - 2.45 warming, -40 to 29 C
   * - Temperature change a lane at code 127 takes (K)
     - 57
     - 54
     - 69

``make lane-drift`` trains the transistor lane at its corner as the lane bench does, then runs the same PRBS at the trained code with the RX die's clock path (clk_rx, the spine and the delay line) on a supply moved after training, and with the whole lane 60 C warmer than its training at tt and ff and 60 C cooler at ss, since ss trains at 125 C and ff at -40 C. Each slicer's mean sampling instant less the centre of its eye, and the bits wrong of 136:

.. list-table::
   :header-rows: 1

   * - Case
     - Code
     - Even slicer (UI)
     - Odd slicer (UI)
     - Bits wrong
   * - ss, as trained
     - 59
     - +0.009
     - -0.000
     - 0
   * - ss, clock path 30 mV up
     - 59
     - -0.246
     - -0.257
     - 0
   * - ss, clock path 30 mV down
     - 59
     - +0.291
     - +0.287
     - 2
   * - ss, clock path 60 mV up
     - 59
     - not placed
     - not placed
     - 0
   * - tt, as trained
     - 82
     - -0.044
     - +0.011
     - 0
   * - tt, clock path 60 mV up
     - 82
     - -0.414
     - -0.360
     - 0
   * - tt, clock path 60 mV down
     - 82
     - +0.404
     - +0.456
     - 10
   * - tt, whole lane 60 C warmer
     - 82
     - +0.200
     - +0.256
     - 0
   * - ss, as trained (run 93)
     - 58
     - -0.019
     - -0.028
     - 0
   * - ss, whole lane 60 C cooler (run 93)
     - 58
     - -0.211
     - -0.221
     - 0
   * - ff, as trained (run 93)
     - 40
     - -0.010
     - +0.027
     - 0
   * - ff, whole lane 60 C warmer (run 93)
     - 40
     - +0.136
     - +0.178
     - 0

Figures from the schematic with the delay line extracted (run record, run 81, and run 93 for the rows that name it). Run 81 was made on the slicer before its repair (Slicer deadline on the lane's clocks, design notes), and its cases were not run again after it; run 93 ran the four cases of ss and ff that name it on the repaired slicer. At ss with 60 mV up both slicers' clock edges fall across the edge of their bit slot, so the bench cannot place them in their eyes; an estimate against the trained run's slots puts both about 0.48 UI early, at the edge of the eye, with no bit wrong. The instants move by 4.3 and 4.8 ps/mV at ss for a rise and a sag at code 59, 3.1 and 3.7 ps/mV at tt at code 82, and per kelvin as the table of drift since the last retrain gives. Cooling a lane trained at 125 C at ss to -40 C would move its slicers about 0.53 UI early at code 58 at run 93's rate, past the edge of its 0.83 UI eye, so it makes errors at -40 C. The rates were measured over the 60 C next to each corner's training temperature and not over the whole range. The lane takes early drift better than late drift: at ss it made 2 errors 0.29 UI late and none 0.48 UI early. At code 127 a shift of 0.285 UI comes from about 22 mV of sag at ss, below the 24.9 mV that the model's margin gives, so at ss the model's figure is not conservative for a sag. The plan's remedy, retraining every lane in turn while the module carries data, is not built in this tree.

Delay line layout
-----------------

.. figure:: img/dcdl_layout.png
   :width: 100%

   The delay line as drawn by ``layout/dcdl.tcl`` at commit 335adfd, TopMetal1 hatched; drawn layout, from ``make plots``.

The delay line is drawn by one Magic script, ``layout/dcdl.tcl``, and ``make layout`` builds it (the plot comes from ``make plots``). Its rows, from the top: the chain in one cell (input inverter, lead stage, 16 taps of chain inverter, tap buffer, chain inverter and the buffer's copy, and the tail stage); the eight first-level muxes, each centred under its two taps; the four second-level and the two third-level muxes, each centred between its two sources; and the last mux, the first fine-node driver, the seven fine units at one pitch (every other one mirrored), the second driver and the phase splitter. The four select buffers sit at the left of the mux rows. Every cell is one row of fingers between its vss rail and its vdd rail, which is the clock path's own supply (vdd_clk in the lane), with a substrate tie and an n-well tie along its rails. The f1 bus runs just above the bottom row and the f2 bus just below it, so that neither runs beside the other or over another net.

The 16 tap-to-mux routes are one shape: the tap buffer's pin, a 2.5 um drop on Metal5 and a 0.09 um run on Metal4 into the mux, whose two inputs are mirror images. Each pair of routes into a mux of the next levels is a mirror pair in the same way. Over the 16 taps t, h and b each agree within 0.05 fF, and the first-level mux outputs within 0.03 fF.

The supplies come in on TopMetal1 straps, 3 um wide and one every half tap (4.68 um), vss and vdd alternating, which run down the whole block and are the block's supply pins; the level above lands on them. Each strap meets its own rail of every row through a stack of six cuts a level from Metal2 to Metal5 and two TopVia1 cuts, or, where a route between rows crosses the rail under the strap, two stacks of three cuts a level on either side of it. The rails are Metal1 with Metal2 over them, joined by a Via1 cut every micron, across the block's full width. The straps stop 1 um above the fine nodes' buses, and nothing of the grid comes within 1 um of their wiring, so f1 and f2 carry 14.47 and 13.61 fF.

.. list-table::
   :header-rows: 1

   * - Drawn line
     - Value
     - Run
   * - Area, bounding box (um2)
     - 7692 (187.7 x 41.0 um)
     - ``signoff run signoff/dcdl.toml`` (run record, run 73)
   * - Wiring capacitance, all nets, Magic's capacitance-only extraction (fF)
     - 1264
     - same
   * - Transistors: drawn fingers, and instances after the merge
     - 1230, 372
     - ``make layout``

Schematic beside extracted, the same sizes; the schematic carries no wiring at all, since its wire estimates were taken out when the line was drawn:

.. list-table::
   :header-rows: 1

   * - Step bench
     - tt
     - ss
     - ff
   * - Delay range (ps), schematic and extracted
     - 1815, 1595
     - 2524, 2241
     - 1355, 1174
   * - Smallest and largest step (ps), schematic
     - 11.2, 31.81
     - 16.10, 43.93
     - 7.30, 23.87
   * - Smallest and largest step (ps), extracted
     - 10.5, 14.11
     - 13.6, 22.4
     - 7.71, 12.77
   * - outb - out at codes 0, 64 and 127 (ps), schematic
     - -1.9, -1.8, 1.3
     - 1.5, 11.4, 19.9
     - -1.4, 0.0, 1.8
   * - outb - out at codes 0, 64 and 127 (ps), extracted
     - -3.8, -2.2, -2.8
     - -8.2, -3.1, 3.4
     - -2.3, 0.0, 2.1
   * - Energy a clock cycle (pJ), schematic and extracted
     - 6.08, 5.45
     - 5.29, 4.76
     - 6.99, 6.23

The extracted figures are runs 54 and 61 of the run record and the schematic ones its run 59 (``signoff sim signoff/pitar.toml dcdl --corner tt,ss,ff --schematic --samples 0``). Magic's own netlist, with each finger a device, gives 1175.3 ps of range at ff in the line's own configuration (run 61), against 1173.9 ps on the merged one in the step bench. The schematic with these sizes misses the largest step at every corner but ff: its single-finger devices carry the kit's default drain areas, which make its line 13 to 16% slower than the drawn one, and against them the fine span falls short, so every carry grows. The sizes are set for the drawn line, which is the one the rows judge. The slicer's repair later added to the lane's loads on out (run record, run 68), which moved the extracted steps by at most 0.31 ps and outb - out by at most 0.8 ps, and Magic's own netlist then gave 1176.3 ps at ff.

The steps that the model trains on come from the short table (``bench/dcdl_table.sp``) on the extracted line, summed from sixteen tap delays and seven fine settings. Its largest step on out or outb is 13.42 ps at code 15, 21.49 ps at code 96 and 11.65 ps at code 80 at tt, ss and ff (run record, run 73), and the model bench's own row ``model_code_step`` holds it to 25 ps at ss, where the steps are longest. The planted fault with the fine loads at L 0.13 um takes it to 36.29 ps at code 96 (run record, run 71).

.. figure:: img/dcdl_steps.png
   :width: 100%

   Delay steps of the model's table at tt, ss and ff, out solid and outb dotted; extracted layout, run record, run 73.

Delay line supply grid
~~~~~~~~~~~~~~~~~~~~~~

The supply bench (``dcdl_supply``) runs the extracted line with codes 0 and 127 held, its clock through the pad, clk_rx and the spine and its lane loads in place, and gives every cell group (each tap, mux, select buffer, fine unit, driver and the splitter) its own supply probe. Each group's current is its mean over four clock periods from 6 ns after the clock starts, the larger of the two codes. ``pitar/supply_grid.py`` then solves the drawn supply wiring, as ``layout/dcdl.tcl`` writes it while it draws (``build/layout/dcdl_supply.txt``), with each group's current spread over its width along its rails and the straps' ends held at the supply. The worst current of a wire and of a via cut in each row, and the worst drop from the straps to a cell group's rail, are:

.. list-table::
   :header-rows: 1

   * - Row
     - Worst wire (mA), ss / ff
     - Worst via cut (mA), ss / ff
     - Worst drop (mV), ss / ff
   * - 0, chain
     - 0.113 / 0.118
     - 0.027 / 0.032
     - 2.30 / 0.71
   * - 1, first-level muxes
     - 0.037 / 0.038
     - 0.006 / 0.008
     - 0.58 / 0.18
   * - 2, second-level muxes
     - 0.028 / 0.031
     - 0.004 / 0.005
     - 0.32 / 0.11
   * - 3, third-level muxes
     - 0.071 / 0.081
     - 0.008 / 0.010
     - 1.19 / 0.47
   * - 4, last mux, fine stage, splitter
     - 0.095 / 0.102
     - 0.017 / 0.022
     - 1.56 / 0.54
   * - TopMetal1 straps
     - 0.217 / 0.262
     - (none)
     - 0.012 / 0.006

Every worst wire is a 0.44 um Metal1 rail, whose limit is 0.44 mA, and every via cut's limit is 0.4 mA, so the worst wire carries 0.27 of its limit and the worst cut 0.08 (own rows ``dcdl_supply_wire`` and ``dcdl_supply_via``, at most 1); the worst drop, 2.30 mV at ss, holds the own row ``dcdl_supply_drop`` at most 5 mV. The line draws 4.70, 4.34 and 5.12 mA at tt, ss and ff. Figures from runs 54 and 61 of the run record (the same in both), on the extracted line.

The limits are average DC currents for 11 years at 105 C (SG13G2 Process Specification, section Maximum Current Densities): Metal1 1 mA/um of width over 0.36 um wide, Metal2 to Metal5 2 mA/um over 0.3 um, TopMetal1 15 mA/um, 0.4 mA a Via1 to Via4 cut and 1.4 mA a TopVia1 cut. ss runs at 125 C, above the temperature that the limits are given for, and is held to them all the same. Sheet resistances are the process specification's (section Sheet Resistances; typical, minimum and maximum Metal1 110, 85 and 135 mohm/sq, Metal2 to Metal5 88, 73 and 103, TopMetal1 18), and a cut's resistance is that of the kit's Magic extraction rules (9, 5 and 20 ohm for Via1 to Via4, 2.2, 1.0 and 4.0 ohm for TopVia1). tt takes the typical values, ss the highest and ff the lowest, and metal resistance grows by 0.3% a kelvin from 25 C. The drops are static: the bench sees the grid's resistance only through this solve, since the extraction is capacitance only and every other bench drives the supplies as ideal sources.

Channel
-------

The package channel is a bench model, not part of the IP. It is a coupled RLGC ladder of three 20 mm lines (a victim between two driven neighbours) with skin-effect and dielectric branches in each section, written to ``channel/pkg20mm.spice`` by ``python3 -m pitar.channel write``. Its 4 dB at 1 GHz is S21 between 50 ohm ends, and about 2 dB of that is flat, because the line's 25 ohm of series resistance already costs that much at 10 MHz.

The lane sees a different transfer. The driver (50 ohm output impedance at typical) drives the line, and the receiver is unterminated, so the far end is open apart from 210 fF: 200 fF of pad and ESD and 10 fF of slicer inputs and wire. No current flows into an open end at low frequencies, so the series resistance costs nothing there and the full swing arrives. The in-situ transfer below is the far-end voltage over the driver's open-circuit voltage, computed from the same RLGC values as S21.

.. list-table::
   :header-rows: 1

   * - Frequency
     - S21, 50 ohm ends (dB)
     - In situ (dB)
   * - 10 MHz
     - -2.01
     - 0.00
   * - 500 MHz
     - -3.53
     - -0.09
   * - 1 GHz
     - -4.01
     - -1.39

The in-situ pulse is the response at the victim's far end to one 500 ps UI with 50 ps edges (20 to 80%) and a 1.2 V swing at the driver, found by an inverse FFT of the transfer. Times count from the start of the driver's rising edge. The cursors are taken one UI apart at the sampling phase that leaves the widest worst-case eye (the main cursor less the magnitudes of all other cursors), because the delay line centres the sampling clock on the eye.

.. list-table::
   :header-rows: 1

   * - In-situ pulse, 1.2 V swing
     - Value
   * - Peak (mV)
     - 1224 at 619 ps
   * - Main cursor (mV)
     - 1219 at 589 ps
   * - First pre cursor (mV)
     - 0.0
   * - First post cursor (mV)
     - -0.1
   * - All other cursors, sum of magnitudes (mV)
     - 19.1
   * - Same pulse on one neighbour, largest excursion at the victim (mV)
     - 40.2

The transfer rises by 0.12 dB near 260 MHz before it falls, so the pulse peaks 2% above the swing. Sampled at its peak instead, the pulse has cursors of 1.1 mV one UI before and -6.9 mV one UI after. Crosstalk is larger in situ than between 50 ohm ends (15 mV on the S21 scale), because the neighbour's own open end reflects its pulse and the returning wave couples into the victim again.

All figures in this section are from the model of the channel, not from transistors, and come from ``python3 -m pitar.channel figures``. The figure below comes from ``make plots`` (``python3 -m pitar.channel plot doc/img/channel_loss.png``). It is also from the model: the solid curves are inverse FFTs of the transfer, and the dashed ones are ngspice transients of the same ladder with the same source and load. The pulses between 50 ohm ends are drawn at twice the far-end voltage, as S21 is, so that they compare directly with the in-situ ones. ``python3 -m pytest tests/test_channel.py`` checks that the two agree within 0.5% of the pulse's peak for the in-situ pulse and within 3% between 50 ohm ends.

.. figure:: img/channel_loss.png
   :width: 100%
   :alt: Victim transfer against frequency for S21 and in situ, the two 1 UI pulses and the crosstalk from one neighbour

   Channel loss, S21 and in situ, with the pulse responses; model of the channel, from ``make plots``.

IBIS view
---------

``ibis/pitar.ibs`` is the IBIS view (version 5.1) of the lane's pads for board and package work. It holds two models: ``pitar_tx`` (Output) is tx_driver with its pad_esd, and ``pitar_rx`` (Input) is the receive pad. The typ, min and max columns are the tt, ss and ff corners. The file is generated by ``pitar/ibis.py`` and committed, and ``make ibis`` writes it anew from the IBIS bench's sweeps at all three corners, so it is never edited by hand.

The IBIS bench (``python3 -m pitar.ibis bench``, bench ``ibis`` of ``signoff/pitar.toml``) sweeps these at its corner:

* tx_driver with its pad_esd, the input held high and held low, DC from -1.26 to 2.52 V in 60 mV steps, for the pull-up and pull-down tables;
* pad_esd alone, for the clamp tables, which are subtracted from the pull-up and pull-down tables;
* the receive pad (pad_esd, two slicer inputs with their clocks held low, vref_div and 8 fF of wire);
* C_comp at 1 GHz with the pad at VDD/2 (for the driver, the mean of its input held high and held low);
* the V-t tables, rising and falling into 50 ohm to ground and 50 ohm to VDD, from a 40 ps source edge that reaches the driver through 1 kohm and a kit buffer.

The fresh sweep is compared with the file's column for the corner, each table and C_comp against its own full scale. The file rounds its numbers to 4 or 5 digits, which costs about 0.02% of full scale, and the own row ``ibis_table`` holds the difference to 1%, so a file that no longer matches the schematics fails. The bench then drives the package channel (pkg20mm, with both neighbours held low by their own tx_driver and pad_esd) into the receive pad on transistors twice: once from tx_driver with its pad_esd, and once from the file's behavioural driver. The behavioural driver solves the pull-up and pull-down weights at each time point from the two waveforms of each edge and drives B-sources of weight times the I-V tables, with the clamps and C_comp. It holds no separate TX pad, since the tables already contain it. The specification holds the far pad's swing and 20-80% rise within 15% of the transistors at every corner (rows ``ibis_swing`` and ``ibis_rise``).

.. list-table::
   :header-rows: 1

   * - IBIS bench, transistors against the IBIS driver
     - tt
     - ss
     - ff
   * - Far-pad swing (mV)
     - 1201.7, 1201.7
     - 1141.6, 1141.6
     - 1261.8, 1261.8
   * - Far-pad 20-80% rise (ps) and its error
     - 136.00, 136.15; 0.11%
     - 172.99, 173.38; 0.23%
     - 111.68, 111.72; 0.03%
   * - Far-pad 80-20% fall (ps) and its error
     - 130.94, 131.17; 0.17%
     - 169.55, 170.41; 0.51%
     - 112.24, 112.31; 0.06%
   * - File against a fresh sweep, worst of full scale
     - 0.017%
     - 0.020%
     - 0.019%
   * - C_comp of the driver and of the receive pad (fF)
     - 260.9, 216.7
     - 287.8, 219.3
     - 246.9, 214.2

Figures from the schematics (run record, runs 72 and 73, which agree in every digit). The swings agree to better than 0.0001%.

Into the channel the line loads the driver during each edge as the 50 ohm fixtures do, and the open end settles at the rail, so those rows pass even a badly wrong file. The bench therefore also drives two loads unlike the fixtures from both drivers: a 35 ohm line with the channel's 130 ps flight time and 50 ohm to VDD/2 at its far end, and 1 pF behind 50 ohm. Each pad is judged over 1 ns from each source edge, as the rms difference against the step and as the difference of its 20-80% times. On the line the times are taken on the incident step, read before the far end's echo returns, because the full step's 80% point lies about 20 mV from the first plateau, where a millivolt moves the crossing by a round trip.

.. list-table::
   :header-rows: 1

   * - IBIS bench, loads unlike the fixtures
     - tt
     - ss
     - ff
     - Own rows
   * - 1 pF behind 50 ohm: rms difference over the swing, and worst 20-80% time error (%)
     - 0.10, 0.84
     - 0.21, 1.93
     - 0.07, 0.34
     - at most 0.5 and 5 (``ibis_unlike_capacitor_wave``, ``ibis_unlike_capacitor_edge``)
   * - The same, rise and fall times, transistors then IBIS driver (ps)
     - 106.7, 107.1; 103.6, 104.5
     - 129.5, 131.1; 127.7, 130.2
     - 88.4, 88.5; 88.6, 88.9
     -
   * - 35 ohm line into 50 ohm to VDD/2: rms difference, and worst incident-step time error (%)
     - 0.90, 19.1
     - 1.14, 18.9
     - 0.62, 15.2
     - at most 2 and 25 (``ibis_unlike_line_wave``, ``ibis_unlike_line_edge``)
   * - The same, incident rise and fall times, transistors then IBIS driver (ps)
     - 34.5, 38.5; 35.7, 42.6
     - 54.0, 60.4; 55.1, 65.5
     - 23.7, 26.2; 23.8, 27.4
     -

Figures from the schematics and the file's behavioural driver (run record, run 80). A file with C_comp three times too large and the pull-up and pull-down tables at 0.6 of their values, which the channel rows pass, gives 1.6 to 2.9% and 21 to 26% into the capacitor at every corner; it is a planted fault of the sign-off (``tests/faults/ibis_wrong_file.patch``), caught by the two capacitor rows. Into the terminated line the behavioural driver's incident edge is 10 to 19% slower than the transistors', because a driver part-way through its edge acts as a current source while the weighted tables act as a resistor, so the line's rows catch only gross errors, and the wrong file agrees better there (6.8% at tt). The weights are solved from the fixtures with the file's own tables, so a table scaled as a whole is undone by its weight in every load; only ``ibis_table`` sees that.

.. figure:: img/ibis_far_pad.png
   :width: 100%

   Far pad driven through the channel by the IBIS model and by the schematic driver; IBIS model and schematic, run record, run 73.

The view has these limits:

* The driver has no high-impedance state, so the clamp tables are those of pad_esd swept alone, and the pull-up and pull-down tables keep the driver's own junctions.
* The channel's far end is an open receiver, so both drivers settle to the rails and the swings agree by construction. The loads unlike the fixtures are the figures that test the view's C_comp and edges.
* The receive pad's C_comp is taken with the slicer clocks held low.

pyibis-ami 10.1.0 (``requirements.txt``) loads the file in ``tests/test_ibis.py`` and reads the driver at 50.2 ohm. It refuses or misreads some forms that the IBIS specification allows:

.. list-table::
   :header-rows: 1

   * - Form
     - pyibis-ami 10.1.0
   * - ``C_comp typ NA NA``
     - a list of one item
   * - NA in [Ramp]
     - kept as None
   * - A suffix after an exponent (``0.2609e-3n``)
     - the suffix is dropped (0.0002609)
   * - A trailing dot (``50.``), a missing [End]
     - both fail with the same message, which does not say what is wrong
   * - An I-V row of three columns
     - taken without a warning, max copied from typ
   * - [Rising Waveform] and [Falling Waveform]
     - skipped

The file therefore writes plain numbers with one suffix and no exponent, typ, min and max in every column, no NA, a [Package] and an [End]. Because pyibis-ami skips the waveforms, the project's own reader in ``pitar/ibis.py`` reads them back, and the test checks them against [Ramp] and the I-V tables. The same reader refuses the malformed cases of ``tests/cases/ibis``.

PITAR lane datasheet
====================

PITAR is a die-to-die PHY module on IHP SG13G2 at 1.2 V. This sheet covers one data lane and the forwarded clock path as they stand in this tree, on schematic transistors. Every figure names the run that made it, and all come from the schematic unless they say model.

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
     - ``signoff sim signoff/pitar.toml tx --corner C``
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
     - -15.9 to 23.4
     -
     -
     - ``signoff sim signoff/pitar.toml slicer --corner tt --samples 20``
   * - Deserialiser on the delay line's own clocks (codes 0 and 127), worst capture margin (ps) and bits wrong of 48
     -
     - 230, 1
     - 154, 0
     - ``signoff run signoff/pitar.toml`` (the README's run 40); the bit at ss is on the pending list
   * - Delay range (ps)
     - 1532
     - 2116
     - 1141
     - ``signoff sim signoff/pitar.toml dcdl --corner C --samples 0`` (the README's run 40)
   * - Delay step, smallest and largest (ps)
     - 10.48, 15.16
     - 13.60, 19.00
     - 6.30, 10.37
     - same
   * - Delay steps over 10 mismatch samples, smallest and largest (ps)
     - 2.79, 22.17
     -
     -
     - same, ``--samples 10``
   * - Delay steps over 10 mismatch samples at ss and ff, smallest and largest (ps), against the design review's targets
     -
     - 3.40, 34.91
     - 1.49, 16.20
     - ``make dcdl-mismatch`` (the README's run 38)
   * - outb - out at codes 0, 64 and 127 (ps)
     - -2.7, -1.6, 0.8
     - 0.2, 4.9, 11.0
     - -1.3, -0.8, -1.7
     - step bench (the README's run 40)
   * - Fine span over the mean tap
     - 0.878
     - 0.877
     - 0.881
     - ``signoff sim signoff/pitar.toml dcdl_span --corner C`` (the README's run 40)
   * - Delay sensitivity to vdd_clk at codes 0, 64 and 127, line alone (ps/mV)
     - 1.41, 2.56, 3.65
     - 2.07, 3.79, 5.39
     - 0.98, 1.76, 2.43
     - ``signoff sim signoff/dcdl.toml dcdl --corner C`` (the README's runs 40 and 41)
   * - The same from the clock pad, with clk_rx and the spine on the moved supply (ps/mV)
     - 1.86, 3.00, 4.09
     - 2.71, 4.42, 6.02
     - 1.32, 2.10, 2.75
     - same; the timing budget's design target is 2.7 ps/mV
   * - Delay line energy a clock cycle (pJ)
     - 5.99
     - 5.22
     - 6.85
     - step bench (the README's run 40)
   * - PRBS7 errors of 136 compared bits in the whole lane
     - 0
     - 0
     - 0
     - ``signoff run signoff/pitar.toml`` (the README's run 40)
   * - Eye width (UI) and height (mV) at the slicer input
     - 0.897, 1119
     - 0.828, 959
     - 0.941, 1180
     - same
   * - Energy a bit, TX and RX, delay line and clock share (pJ)
     - 5.07
     - 4.38
     - 5.85
     - same
   * - Cold wake of 18 lanes, model with the RTL (us)
     - 30.4
     - 30.4
     - 30.4
     - same
   * - Spine 20-80% rise and fall at the far lane (ps)
     - 74.9, 63.8
     - 101.4, 89.5
     - 55.6, 50.0
     - same
   * - clk_rx settling from a static pad (ns) and duty error (ps)
     - 15.4, 10.5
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

The lane's figures come from the whole lane on schematic transistors, started from ramped supplies, at the code that the RTL phase scan found on the model of the same corner. The delay line is not drawn yet, so no figure here comes from an extracted layout.

The delay line's step figures come from its step bench. It measures 50 codes on settled edges, both codes of every carry (8k-1 and 8k) and all eight codes of taps 0, 8 and 15, and takes the other 78 codes from the fine stage that every tap shares, fitted to both measured ends of each tap. Its clock comes through copies of clk_rx's output stages into the loaded spine, and the lane's loads on out and outb are copies of their clock inputs. The full sweep of all 128 codes (``make dcdl-sweep``), with the lane's real loads, agrees with it within 3.1 ps on measured codes and 3.0 ps on the others at tt, ss and ff, and within 0.7 ps on the smallest step and 1.2 ps on the largest (the README's run 37).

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

.. image:: img/channel_loss.png
   :alt: Victim transfer against frequency for S21 and in situ, the two 1 UI pulses and the crosstalk from one neighbour

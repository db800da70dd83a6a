Design notes
============

Each failure met while building PITAR, with its cause and its fix. Newest entries go at the end of their block's section.

Channel
-------

Slow ladder
   The first ladder (20 sections, 5 skin cells and 5 dielectric branches a section) took 70 to 85 s for a 150 ns run, because it had about 1100 unknowns. It now has 12 sections, 4 skin cells and 3 dielectric branches (about 500 unknowns). Against an 80-section ladder the error is 0.9% of the pulse peak.

Unread lines pass silently
   ngspice skips a line that it cannot read with only a warning and still exits 0. The channel's own transient check now fails on any error or warning line in its log, and a test covers this.

Incomplete coupling matrix
   ngspice warned of an incomplete set of K couplings in every section. The real coupling between the two neighbours (k = 0.04) completes the inductance matrix.

Overflow above cut-off
   Far above the ladder's cut-off the ABCD terms overflow. The FFT pulse response uses the transfer function up to four times the cut-off and zero above it, where the ladder passes nothing.

Ladder ringing
   A lossless 12-section ladder overshoots by 3.4%. The known-answer test therefore checks the median of the pulse plateau and not its maximum.

Impedance at 1 GHz
   To lose 4 dB in 20 mm at 50 ohm, the series resistance must be close to the line's reactance at 1 GHz, so the skin term raises the magnitude of Z0 to 74 ohm and the phase delay to 189 ps at 1 GHz. The 50 ohm and 130 ps figures hold as the lossless limits. The clock lane uses the same channel, so the skew between data and clock does not change.

Transmitter
-----------

Serialiser capture edge
   Each serialiser stage first took its inputs on the falling edge. The divider's clock-to-q (170 ps at tt, 245 ps at ss), its buffer and the mux put the data change 565 to 660 ps after the 1 GHz rising edge at ss, which left about 100 ps of setup. The stages now take their inputs on the rising edge, with d0 sent in the clock-high half, which leaves at least 340 ps of setup at ss and 290 ps of hold at ff.

Interpolated output
   With a step limit set, ``.option interp`` in ngspice 45 wrote waveforms of hundreds of volts. The benches call ``linearize`` after ``tran`` instead.

Step limit
   ``tran 2p`` also limits the step to 2 ps and made the run about ten times slower. The bench uses ``tran 5p 76n 0 50p``.

rppd substrate pin
   The rppd symbol's default body ``sub!`` became a floating node inside a subcircuit. Every rppd now has ``body=vss``.

Bit alignment
   A guessed latency gave 66 wrong bits. The bench takes the measured 8.9 ns at tt and searches two bits either way for the best alignment, and counts right bits, so a broken serialiser reports every bit wrong.

Receiver data path
------------------

Slicer offset of 9 mV
   The first slicer drove the NAND SR latch directly, and its input had only a 50 ohm source, so the offset without mismatch was 9 mV at tt. Two equal inverter buffers on each output and the pad capacitance on inp brought it to about 1.5 mV. Both changes went in together, so the share of each is not known.

Slow SR latch
   The SR latch and the slicer buffers took up to 330 ps at tt into the next latch's large input. The SR devices are now 1 um and 1.2 um wide and the buffers larger.

Deserialiser bit order
   After the /4 stage was cut to three latches, the outputs of the single latch were first put on q0 to q3, but the word flip-flops see them as the newest bits. They now drive q4 to q7.

Slow decisions at ss
   Two of 48 bits that sat 5 mV from ref were decided wrong at ss when the next full-swing bit arrived 180 ps after the clock edge. A StrongARM follows its input until it decides, and a 5 mV decision takes about 200 ps at ss. Delayed pull-downs on the input pair's drains (3 errors) and no drain precharge (8 errors) were both worse. The bench now puts the sampling edges mid-bit, as training does.

Odd setup margin
   The odd stream had only 146 ps of setup at ss. One kit buffer in c2 and c2b and one after the retiming latch give 216 ps.

Control-language traps
   In ngspice's control language ``$name[0]`` indexes a list variable, a failed edge search looped for ever, and ``>`` inside ``let`` is a redirect. The bench reads through a temporary vector, bounds its loops and compares with ``gt``.

Clock path
----------

Keeper as strong as its driver
   The keeper of the phase splitter was as strong as the driver of its input, so out never toggled. An isolating inverter and a keeper at L = 0.3 um fixed it.

Taps loaded unequally
   The pass-gate mux loaded only the selected tap, so the tap delays alternated between 109 and 142 ps at tt. Each tap now has its own buffer.

MOS load that stays half on
   A MOS capacitor with its gate on the fine node and its channel tied to a driven bit still added half its load when off, so the fine span fell from 0.85 to 0.89 of a tap at ff to 0.59 to 0.68 at ss. The fine loads are now n and p gate loads switched by pass gates.

Rising and falling fine spans
   The slowed fine-stage edge drove a small L = 0.13 um inverter, which delayed the rising and the falling edge differently, and the spans of out and outb differed by 14% at ss. The receiver of the second fine node now matches the first and the fine inverters have a p:n ratio of 3, which brought the difference to 4.5% in a static check. The code sweep at ss still shows a mean fine step of 17.8 ps on out against 14.8 ps on outb, so this stays open.

Coupling through unselected mux inputs
   Unselected inputs coupled into the mux's shared node and moved the tap delay by up to 4 ps with the code. The mux is now built of clocked inverters with the enable devices next to the output.

Skewed enable polarities
   One enable polarity came straight from the pin and the other through a minimum inverter, which gave carry steps of -8 and +16 ps at code 64. Both polarities now come from equal local inverters.

First edge after a select change
   The first edge through a newly selected path comes out about 35 ps early, and a select change can send a runt pulse. The bench gives a coarse change a longer slot and skips narrow pulses.

Operating point of the delay line
   The operating point converged only by source stepping, in about 7 s. The bench starts from ``uic`` and starts the clock at 3 ns.

Carry steps below zero (open)
   At ff the fine span is about 0.97 of a tap, so a spread of 2 ps between mux paths pushes one carry step just below 0 (-0.23 ps). At ss the carry steps on out are 25 to 35 ps, above the 25 ps limit, and the bench window of the last fine code of a tap ends after the next code has reached outb. The fine span does not yet track the tap from ss to ff closely enough.

Lane
----

Slow behavioural stand-ins
   Lossless transmission-line stand-ins forced sub-picosecond steps, and B-source logic spent 70% of each run evaluating devices. Lumped RC and switch stand-ins made the behavioural lane tests about five times faster. The stand-ins live in the tests only.

Stray bits at start-up
   The serialiser latches have no reset, so the victim pad sits high from the operating point until about 6.4 ns. The calibration's victim pulse now comes from word 0 after that, the neighbour pulses follow, and every zero window checks that the victim pad is quiet.

Colliding calibration windows
   Twice the pulse length plus the zero window was longer than the spacing between pulses. The flow now checks their order and spacing and raises, and the spacing is 5 ns.

clk_rx bias started from the wrong rail
   The clock lane's latches settled in different states in a plain operating point and in the transient's own, so the clock pad started at 1.2 V instead of 0 V. The self-biased input crept over 20 ns, the delay line's edges wandered by 79 ps against the data, and the calibration stopped. Holding the pad or the driver input with ``.ic`` made the operating point fail, and a ``.nodeset`` on the last latch did not steer it. The calibration now records the pad's start level and the coupling gain (0.88 over the first edge) and takes the clock offset from the last 5 ns of its run. The committed lane script still stops when the lane's clock pad starts at the other rail than in the calibration. A later revision, used for the development run in the README, instead waits 35 ns before comparing bits, which left 150 compared bits at tt.

Run time of the transistor lane
   Device evaluation is 75 to 80% of every run, and the 16 kit flip-flops are 40% of it in the TX-only deck. ngspice's reltol, gear and klu options gained at most 10%. The whole lane costs 12 to 15 CPU seconds a simulated nanosecond, about 7 s a bit against the 1 s a bit of the plan, so a lane corner takes about 55 CPU minutes with its delay-table and calibration runs.

Operating point of the whole lane (open)
   In the first full ``signoff run`` the calibration run of the committed lane script found no operating point for the whole lane at tt and ss. ngspice's transient operating point gave up with a time step too small at the TX pad's ESD diode, so the lane bench gave no figure at those corners. At ff the calibration and training went through, and the operating point of the lane run itself failed (time step too small at node sel0). The development run at tt had passed this point with another revision of the script, and the cause has not been traced yet.

Logic
-----

Reserved instance name
   Icarus rejected an instance named ``checker``, which is a SystemVerilog keyword. It is now ``prbs_check``.

Loop in always_comb
   Icarus warned that constant selects inside ``always_comb`` are not fully supported, for the register updated in a loop of the PRBS generator. The sixteen steps now sit in a function.

FIFO flag one code late
   The scan judges a code in the cycle that already shows the next code, so a per-code FIFO flag in the bench put every edge one code low. The bench now holds the flag until the clear, as the FIFO's sticky flag will.

Model and measurements
----------------------

Best phase on a flat top
   The eye's best phase landed on the first point of a flat top. It is now the middle of the top.

Eye across the slot boundary
   A phase scan limited to one bit slot cut short an eye that straddles the slot boundary. The scan now runs from -0.5 to 1.5 UI of each slot.

Latency of a flat pulse
   Taking the pulse's peak put the latency half a UI early for a flat pulse. The latency is now the centre of the run above half the peak.

Slow superposition
   Direct superposition took about 2 s a call. An FFT convolution, used when the UI is a whole number of samples, is about 20 times faster and agrees to 1e-15 V.

Reference edge of outb
   Measuring outb's delays from the input's rising edge would put every odd bit one UI late. The model's parameters now reject a table whose outb and out delays differ by more than half a UI at the median.

Weak tests
   The offset test was symmetric and no test covered data jitter, so planted changes of both went uncaught. Asymmetric offset tests and data-jitter tests were added.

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
   Two of 48 bits that sat 5 mV from ref were decided wrong at ss when the next full-swing bit arrived 180 ps after the clock edge. A StrongARM follows its input until it decides. The latch nodes of a 5 mV decision cross vdd/2 together after about 200 ps at ss, but the outputs stand vdd/2 apart only after 424 to 438 ps (slicer decision bench on the slicer of that time, Slicer memory of the last decision, below). Delayed pull-downs on the input pair's drains (3 errors) and no drain precharge (8 errors) were both worse. The bench now puts the sampling edges mid-bit, as training does.

Odd setup margin
   The odd stream had only 146 ps of setup at ss. One kit buffer in c2 and c2b and one after the retiming latch give 216 ps.

Small bits at the cold slow crossing
   The rx_deser bench was run once at four crossings that the locked corners do not cover (ss at 1.14 V and -40 C, ff at 1.14 V and 125 C, and each process with the other extreme of the passives). It decided 2 of its 48 bits wrong at ss and -40 C, and none elsewhere. Both are 5 mV bits that follow two full-swing bits of the other sign, while a 5 mV bit after a single opposite bit was right. The input had settled at mid-bit, ref sat within 0.9 mV of vdd/2, and every capture margin was at least 216 ps, so the suspected cause is the slicer's memory of the previous bit (incomplete reset of its inner nodes at cold ss) on top of its 3.7 mV nominal offset there. The crossings' figures are in the run record (Crossed corners). The slicer decision bench later confirmed the memory and found slow regeneration beside it (Slicer memory of the last decision, below).

Slicer deadline on the lane's clocks
   The slicer decision bench counted a case right when q held the right sign 900 ps after the edge, on an ideal 500 ps pulse through two inverters, with one slicer alone on pad and ref, and gave a 5 mV decision at the cold slow crossing in 472 ps, while the deserialiser bench on the delay line's clocks ended the slowest decision 52 ps after clk fell (design review, finding P5). The bench now clocks both slicers from the extracted delay line at code 127 on one pad and ref, and counts a case only if q is right 50 ps before the slicer's clock falls. On the old slicer it missed at ss at both temperature ends (29 and 17 of 64 cases at -40 and 125 C, the worst 146 and 48 ps after the fall), while tt and ff held every case (run record, run 82). The odd slicer has the least time, since clkb is high for only 486 to 504 ps at code 127. At the cold crossing a 5 mV decision spent about 250 ps before latn or latp crossed vdd/2, 180 ps more through the two buffers, and 148 ps in the NAND latch, whose q falls only after qb has risen.

   Attempt 1 (pair and tail at 12 um) decided 132 ps sooner at the crossing, but its kickback held ref 0.6 to 1.6 mV above vdd/2 at tt and turned 5 mV decisions wrong there, so it was not kept (run 82). Attempt 2 moved the latch's drivers into the slicer: a pmos on the second buffer's output sets q and an nmos on the first buffer's output resets it, each one gate on, and the sr_latch cell is left as a weak keeper. It brought the crossing from 146 ps late to 18 ps early and cleared ss at 125 C, with 6 odd 5 mV cases still short of the deadline (run 86). A pmos on latn itself, as in the usual sense-amplifier flip-flop latch, could not lift q's 20 fF, since latn falls only slowly to about 0.33 V at the crossing. Attempt 3 sped up the core alone: a 5 um pair at L 0.3 um, an 8 um tail, 0.5 um latch pmos and 0.75 um reset switches saved 82 ps at the crossing, and about 120 ps more is the latch regenerating from 50 to 300 mV with both nodes near 0.6 V, which no sizing tried moved (run 87). Attempts 2 and 3 together met the deadline with 66 ps to spare, but the 5 um pair's kickback raised the offset at ff from 2.8 to 4.6 mV, and the deserialiser bench then took one 5 mV bit wrong at ff. With the pair back at 4 um, once at L 0.25 um and once at L 0.3 um, 5 and 2 cases missed at the crossing (run 88).

   The kept slicer has attempt 2's output path and attempt 3's core with a 4.5 um pair at L 0.3 um. Every decision of 5 to 50 mV is right at least 58 ps before the clock falls at the cold crossing, 108 ps at ss and 125 C and 214 ps at tt, and the deserialiser decides every bit right at ss, ff and the crossing (run 88). Its nominal offset is 2.39, 0.90 and 3.82 mV at tt, ss and ff against 1.30, 1.12 and 2.83 before, and its 3 sigma offset at tt fell from 23.4 to 20.8 mV. Because q now moves sooner, the even stream reached the deserialiser's retiming latch only 98 ps after clk rose at ff, short of the 100 ps hold margin, so a kit buffer now sits ahead of that latch (hold 140 ps). The crossing keeps a thin margin of 8 ps over the deadline, and 2 mV inputs, which lie within the offset, are not held.

Capture window past the run's end
   With the kept slicer the deserialiser bench stopped at ss with an index two samples past the last one: a closing edge refined up to 100 ps forward could push its hold window beyond the run. The bench now ends the edge search there, as its loop bound meant to.

Control-language traps
   In ngspice's control language ``$name[0]`` indexes a list variable, a failed edge search looped for ever, and ``>`` inside ``let`` is a redirect. The bench reads through a temporary vector, bounds its loops and compares with ``gt``.

Small bits at ss on the line's own clocks
   Clocked by the delay line itself in place of exact complements, the rx_deser bench decides 4 of its 48 bits wrong at ss at code 127 and 2 at code 0, and none at ff (run record, run 20). Every wrong bit is a 5 mV bit, and four of them follow a full-swing decision of the other sign on the same slicer, which is the signature of the cold slow crossing above. Moving clk to the bit centre left the same four bits wrong, so the phase is not the cause. The line's clocks have slower edges than the old ideal complements and carry clk_rx's duty error, and the slicer's memory of the previous bit is again the suspect, not confirmed. Every capture margin still holds at least 210 ps. The row stayed on the pending list with the cold crossing until the slicer's repair below.

Slicer memory of the last decision
   The slicer's precharge did not finish its reset at ss. On the delay line's clk, whose low phase lasts only about 430 ps at ss, latn and latp started each decision up to 35 mV apart in favour of the last one. In the rx_deser bench both wrong bits at ss had this against them (-28.8 and -13.6 mV), while their input (-5.1 mV) and ref (within 0.2 mV of vdd/2) were clean (run record, run 66). The slicer decision bench (``bench/slicer_decision.sp``) shows the same on kit clocks: at ss a 5 mV decision took 438 ps after a decision of the other sign and 401 ps after one of the same sign, with latn - latp at -7.1 and +0.57 mV at the edge. Two PMOS switches on clk (M19 and M20) now short latn to latp and dn to dp during reset, which leaves less than 0.3 mV (attempt 1, run 66). That alone cleared ss but left a 5 mV decision filling most of the odd slicer's 480 ps of clock high, and 4 of 48 bits wrong at ss and -40 C, where regeneration is the main mechanism: the latch regenerates at a common mode near 0.6 V, where both its NMOS and PMOS are barely on. So the tail was doubled to 6 um, the latch went to 1 um NMOS and 0.75 um PMOS and the first buffers' NMOS to 0.3 um (attempt 2, kept, run 67). A 5 mV decision now takes 366 to 383 ps at ss and 470 ps at ss and -40 C, the regeneration time constant is 38.8, 53.8 and 31.5 ps at tt, ss and ff and 83.5 ps at the cold crossing, and the deserialiser decides every bit right at ss, ff and the cold crossing. The nominal offset at ff moved from 1.9 to 2.8 mV. Trial sizings outside the record were worse: a pair at twice the width decided faster at the cold crossing but carried 5.0 mV of nominal offset at ff from its kickback, which the 50 ohm pad and the 1.9 pF ref absorb unequally, a pair at L 0.13 um did not decide there, and a wider latch was slower. The cold crossing still has no timing margin: its slowest decision ends 52 ps after clkb falls.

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

Quiet row blind to an open squelch
   The clk_rx bench counted spine transitions of a squelched lane whose pad floated with nothing on it. With the squelch's series nmos tied to vdd the spine stayed at 0 V, and with the whole squelch open it sat flat at 1.2 V, so both read 0 transitions. The floating pad now couples to the running clock's source through 5 fF, as a neighbouring trace would, and a spine that is ever high counts once. The tied nmos now gives 3 at tt, and the design still gives 0 at tt, ss and ff (``signoff sim signoff/pitar.toml clk_rx --corner C``).

Carry steps below zero
   At ff the first cut's fine span was about 0.97 of a tap, so a spread of 2 ps between mux paths pushed one carry step just below 0 (-0.23 ps). At ss its carry steps on out were 25 to 35 ps, above the 25 ps limit, and the old bench's window for the last fine code of a tap ended after the next code had reached outb. Part of this was the bench: with settled edges the first cut gives 3.8 ps in place of the -2.2 ps at tt. The rest was tracking, which the second cut in the Delay line section below fixes for the nominal rows.

Spine load
   Each delay line's in pin was its first chain inverter, about 27 fF, while rx_clock counted the 17 other lanes as 1.5 fF each, so the spine carried 303 fF against about 710 fF in silicon and every clock-path figure ran on sharper edges than the spine gives. Each line now starts with a small input stage (``dcdl_input``, about 4 fF of gate), and the spine is a model of its own (``spice/spine.spice``): two branches of 0.75 mm of Metal4 from clk_rx in the middle of the module, three RC sections a branch, and 17 copies of the input stage with the lead inverter that it drives, so that the lane's own line sits at the far end. A test compares the copies' sizes with the schematic. The far lane's 20-80% rise and fall are 75 and 63 ps at tt, 102 and 90 ps at ss and 56 and 50 ps at ff (run record, run 19), so clk_rx's output buffer kept its sizes. The input stage inverts, so the phase splitter's outputs are crossed to keep out rising after in rises.

Squelch that cuts a pulse
   en gated the spine through a NAND with sharp, so en rising or falling while sharp was high cut the first or last spine pulse short, and the new bench case, run on the old gate, counted 5 such runts. en now reaches the NAND through two latches clocked by sharp's own phases (a clock-gating flop), so it changes the gate only while the spine is low and every pulse is whole, and det stays ungated. The first latch is clocked two inverters after detb, because with both latches on the same edge an en falling 82 ps before sharp rose still gave a 312 ps pulse. A clear from an rppd and cmim delay sets both latches off once en has been low for about 4 ns with no clock, so a squelched lane whose pad floats cannot power up with its spine held high. The bench case releases and drops en at eight phases of the clock each and counts no runt at any corner, with 20 edges of det in every 20 ns hold (run record, run 19). At ss the spine's duty error of 19.1 ps sits close to the 2% that the settling row's check allows; the heavier spine alone took most of that margin.

Benches on the spine's edge
   Every delay-line bench now drives in through the clock pad, clk_rx and the loaded spine (``bench/spine_drive.inc``); the step bench and the full sweep later took copies of clk_rx's output stages into the same spine instead (Delay line section, Step bench). With the pad resting at a rail before the clock starts, clk_rx's bias took 20 to 30 cycles to settle, the spine's high time fell from 600 to 511 ps at tt and from 600 to 521 ps at ss meanwhile, and the line's delay at code 0 moved with it, by about 20 ps on out at ss (a code-0 run of 35 launches with a deck that is not committed, run record, run 25). The line's delays follow the spine's duty because an edge meets a line whose nodes have not quite settled from the edge before. The bench's pad now rests at vdd/2, the running clock's mean, so the coupling capacitor starts at its running charge, and the delays settle within about 1 ps by the third launch. Every bench measures code 0 on the third launch or later.

Skew from the input stage
   With matched taps (Delay line section), outb - out still carried a constant part that changed with the corner. A code-0 run that reads every stage's rising and falling delay (run record, run 25) found it in three places: the fine driver into f1 (-8 ps at tt, -15 ps at ss), the splitter's pass-gate and inverter paths (+7 and +11 ps), and the input stage and lead, whose share follows the input stage's p to n ratio. With p 2.3 times n the line gave -31, -40 and -22 ps at tt, ss and ff, and with p 1.4 times n +8, +28 and +5 ps. The input stage is now n 1.2 um and p 1.9 um, which centres the skew between the corners (-3.5, -2.0 and +1.0 ps at codes 0, 64 and 127 at tt, +0.2, +4.7 and +9.5 ps at ss, run record, run 23). This trims one stage against the others and is not a balanced design: the fine driver and splitter are the places to balance if the skew must shrink further.

Sampling clock that wanders with its neighbours' data
   In the whole lane at ss the delay line's rising output edges wandered by 34.6 ps peak to peak (8.2 ps rms) about a straight line over 68 settled cycles, the spine's by 30.3 ps and the RX clock pad's mid-swing crossing by 12.7 ps, while the model assumed only 3 ps rms on the clock. Copies of the lane deck traced it (run record, run 63). With the clock lane's two neighbours quiet, the line's output wanders by 3.2 ps, and at a 4 ps time step in place of 20 ps it still wanders by 35.7 ps, so the cause is their crosstalk, not the simulation. The crosstalk moves the clock's edges by 12.9 ps at the TX pad already and by 12.7 ps at the RX pad, and clk_rx passes on more than it receives: its self-biased input stage and the stage after it switch slowly on the slow top of the pad's rising edge, where the crosstalk moves the crossing most (the pad's crossing at 0.85 V wanders by 71 ps). The wander grows from 12.5 ps at the bias node to 24.5 ps at swing and 29.0 ps at sharp. Input and second stages at twice their width cut the spine's wander only from 30.3 to 27.4 ps, so clk_rx was left as it is. The model now carries the wander as deterministic jitter, 45 ps peak to peak on the clock beside its 3 ps rms, and the lane bench measures it at the trained code of every corner against the same 45 ps (own row ``clock_wander``). With 40 ps carried, the model's worst margin of 18 lanes at ss fell from 0.755 to 0.671 UI, and because two of its passing runs at ss are nearly equal in length (25 and 24 codes), the trained code moved from 31 to 87 (run record, runs 61 and 65). With 45 ps and the slicer's repair (Receiver data path, Slicer memory of the last decision) the worst margins are 0.718, 0.667 and 0.727 UI at tt, ss and ff, and the line's output wanders by 27.1, 35.5 and 21.7 ps at the trained codes 43, 59 and 94 (run 68). Grounded traces on both sides of the clock lane in the bump map would take most of the wander away, at the cost of two bumps a module.

Drift of vdd_clk after training
   The ripple limit starts at DC, so it also bounds a slow move of vdd_clk after the lane was trained, and a lane retrains only from idle (design review, finding P1). ``make lane-drift`` runs the transistor lane again at its trained code with the RX clock path's supply moved. The lane deck's vdd_clk also feeds the TX die's divider and clock lane, and the delay line sits on vdd_dcdl, so moving vdd_clk alone would have moved the forwarded clock's launch as well and missed the line. The drift runs therefore use a copy of the lane's netlist with the TX clock cells on vdd_aux, and move vdd_clk and vdd_dcdl together. At ss, 30 mV up moved both slicers 0.25 UI early with no error and 30 mV down 0.29 UI late with 2 of 136 bits wrong; at ss with 60 mV up both clock edges fell across the edge of their bit slots, where the bench cannot place a slicer, so that case stands in the run as unplaced and the target exits with an error (run record, run 81). The first start of the drift driver outside signoff failed on the kit's OSDI resistors, because ngspice found no start-up file; the target now passes the model run's, and the driver refuses a start-up file that loads no OSDI model.

Clock path on its supply at the trained code
   The lane bench now runs the supply deck (``bench/dcdl_vdd.sp``) at its own trained code beside the lane run, with the pad's receiver, the spine and the line on the moved supply, and its own row holds the figure to the timing budget's design target of 2.7 ps/mV. At ss it reads 5.02 ps/mV at code 87 (run record, run 65) and 4.27 ps/mV at code 59 after the slicer's repair, against 2.56 at tt and 2.26 at ff (run 68), so the row stays on the pending list at ss; the budget's 27 ps for ripple then allows 6.3 mV peak to peak at ss, and 4.4 mV at code 127. The figure is the delay of the path's chain of inverters moving with their supply, which no sizing inside the path takes away. Decoupling in the line's footprint helps only against ripple above the word rate, and a regulated vdd_clk is the fix, which lies outside the lane. With the lanes trained to code 31 at ss the row reads 3.48 ps/mV there, against 2.56 at tt and 1.70 at ff, and stays on the pending list (run record, run 73; Model and measurements, Trained codes moved by equal runs).

Delay line
----------

The entries below follow the clock path's delay-line entries above. Figures come from the schematic (xschem netlists, kit models at the corner). "Table run" means ``bench/dcdl_table.sp`` run with ngspice at the named corner, "sweep" means the full 128-code sweep (``signoff sim signoff/pitar.toml dcdl --corner C --samples 0`` until the step bench replaced it, ``dcdl_sweep`` since), and a seed is a draw of the kit's mismatch models (``mos_C_mismatch``, ``.option seed``).

Schematic hierarchy
   The delay line was one flat sheet written by a script. It is now an xschem hierarchy under ``xschem/dcdl/``: one chain inverter (``dcdl_stage``), a tap of two of them with its buffer and wire load (``dcdl_tap``), a 2:1 mux cell whose sizes come from its instance (``dcdl_mux``), the fine-node driver (``dcdl_drive``), one fine unit (``dcdl_fine``) and the phase splitter with the output drivers (``dcdl_split``). Before any size changed, the netlist still held 338 transistors and 33 wire-load capacitors, and fixed-code runs of codes 0, 7, 8 and 127 at tt gave the same delays as the flat netlist to 0.001 ps.

Code changes that hit an edge in flight
   The old bench changed the code every 2.5 ns. At ss the edge of a seventh fine code was still in the line when the next code released the loads, codes after a select change were measured on the first edge through the new path, and every pulse source wrapped to code 0 at 350 ns, which gave the 284 ps step of mismatch sample 8. The bench now measures each code on its first rising and falling launches at least a period after the change, and sets the next code only after both edges have left the line. Two short runs with codes 0 and 127 held size the slots, allowing 5% and 50 ps over the line through those two delays, so the slots follow the corner and the sample. A code whose edge is still in the line at the next change stops the run. On the first-cut delay line at tt the smallest step went from -2.2 to 3.8 ps and the largest from 22.0 to 15.6 ps (an earlier version of the sweep whose slots came from fixed bounds, run with ngspice, 15.5 CPU minutes), so the carry step below zero at tt was the bench's.

Short table for the lane
   ``bench/dcdl_table.sp`` measures codes 0 to 7 and the sixteen codes 8c under the same rules and writes all 128 delays as delay(8c) + delay(f) - delay(0). Its slots come from fixed bounds (code 0 within 1.25 ns, a tap within 140 ps, a fine unit within 20 ps, all at ss with room for mismatch), because two extra held runs would cost about as much as they save at ss. A code must wait a period, half a period for its second edge and its own delay, so 23 codes need about 90 ns of simulated time whatever the corner.

Select lines kicked by the mux
   With the wider mux levels of the second cut, the taps at tt spread from 83 to 104 ps, and fixed-code runs of codes 40, 48, 88 and 96 agreed, so the bench was not the cause. Each select inverter (0.6/1.2 um) drives the enable gates of a whole level, and the level's outputs kick those gates at times that depend on the code. Inverters eight times wider brought the taps to 87 to 91 ps (table run, tt), and the final sizes use sixteen times.

Taps on out and outb
   With p 2.5 times n, a tap on out was about 2 ps longer than on outb (table run, ff, attempt 2), because the tap node carries the buffer's gate and rises through the p device on out's edges. A ratio of 3 evens them to within 1 ps.

Stacked fine driver
   A driver with two devices in series on each side was tried on the fine nodes, so that the span would grow toward ss faster than the taps. The span fell from 0.88 of a tap at ss to 0.59 (table runs, ss and ff), and the idea was dropped.

Where the carry spread comes from
   Mismatch applied to one group of devices at a time (attempt 3 sizes, seed 1, table run at ss) gave a carry sigma of 3.2 ps from the mux, 1.7 ps from the chain inverters, 1.5 ps from the tap buffers and 1.5 ps from the fine stage, against 4.3 ps with all of them. Most of the mux's share sits in a few carries that change the upper levels (one sample moved the tap at code 64 on outb by 14 ps), and the nominal taps dip at the same carries (codes 32, 80 and 96 at ss, by 3 to 5 ps). The unselected half of an upper level carries a tap eight or four taps away, which at ss toggles within about 100 ps of the selected edge, so its coupling shifts that edge by an amount that is sensitive to timing. A larger first level and buffer on attempt 3 (6.4/12.8 um at L 0.26, buffer 4.8/9.6 um at L 0.2) did not lower the sigma (4.2 ps, one seed) and made the taps at ss longer than 141 ps.

Second cut, sizing attempts
   The second-cut note is "Delay line, second cut: what fixed-code runs showed". Targets from the design review's finding L3: a tap near 65 ps at ff, carry plus three sigma at most 23 ps at ss, carry at least four sigma at ff, carry sigma at most 2.5 ps at ss, and every step above 0 and at most 25 ps at every corner. Taps and carries are from table runs, sigma is pooled over the 30 carries of each seed against the nominal run.

   =========  ============================================  =============  =============  =======  ==============  =============  =======  =============
   Attempt    Sizes (um, n/p, L 0.13 unless given)          Tap ff (ps)    Carry ff (ps)  Span ff  Tap ss (ps)     Carry ss (ps)  Span ss  Sigma ss (ps)
   =========  ============================================  =============  =============  =======  ==============  =============  =======  =============
   1          last row of the second-cut note, fine driver  64.5 to 68.6   6.3 to 10.6    0.876    122.5 to 125.9  16.5 to 21.5   0.849    6.3 (3 seeds)
              0.52/1.56 at L 0.18, select inverters
              4.8/9.6
   2          chain 2.6/6.5 at L 0.165, buffer 2.4/4.8 at   61.4 to 68.3   11.9 to 20.0   0.741    120.5 to 126.3  28.8 to 38.8   0.729    4.4 (1 seed)
              L 0.16, mux 2.4/4.8 at L 0.16, 3.2/6.4,
              4.8/9.6, 6.0/12.0, fine driver 1.56/4.68 at
              L 0.18, switch 0.6/0.6, units 0.3 at L 0.2
   3          chain 2.4/7.2 at L 0.165, buffer 3.2/6.4 at   70.8 to 76.4   5.9 to 11.4    0.886    132.2 to 139.2  10.5 to 18.8   0.887    4.3 (1 seed)
              L 0.2, mux 4.8/9.6 at L 0.2, 3.2/6.4 at L
              0.16, 3.2/6.4, 4.0/8.0, switch 0.8/0.8,
              units 0.4 at L 0.2, select inverters
              9.6/19.2
   3, final   as 3 with chain 3.0/9.0 at L 0.165 and units  65.8 to 73.2   4.5 to 12.0    0.887    125.9 to 131.3  10.8 to 20.7   0.875    4.4 (2 seeds)
              0.34 at L 0.2
   =========  ============================================  =============  =============  =======  ==============  =============  =======  =============

   The nominal rows hold at every corner with the final sizes (sweeps: range 1463, 2046 and 1088 ps, steps 8.1 to 13.4, 11.5 to 17.7 and 5.0 to 11.1 ps at tt, ss and ff), and the tap at ff is 66 to 73 ps against the 65 aimed at. Over ten mismatch samples at tt the steps stay between 0.79 and 19.75 ps and the carry sigma is 3.0 ps (``signoff sim signoff/pitar.toml dcdl --corner tt --samples 10``). Three samples each give steps from -1.1 to 26.5 ps and a carry sigma of 4.3 ps at ss, and from -1.47 to 13.38 ps at ff (``--corner ss --samples 3`` and ``--corner ff --samples 3``), so the mismatch rows would fail at both. Ten samples each (``make dcdl-mismatch``) give steps from -1.10 to 26.50 ps at ss, where one sample has a step below 0 and three have one above 25 ps, and from -1.47 to 13.38 ps at ff, where two samples have a step below 0. The targets of finding L3 are not met: the carry sigma is 4.4 ps at ss and 2.5 ps at ff (table runs, two seeds each), so carry plus three sigma reaches 34 ps at ss and the smallest carry at ff (4.5 ps) is under two sigma. The delay line now takes 5.55 pJ a clock cycle at tt (sweep), against 0.73 pJ for the first cut, mostly in the wider chain, mux and select drivers.

Cost of settled edges
   A code must wait a period after its change, half a period for its second edge and then its own delay, so the sweep simulates about 400 ns at ff to 550 ns at ss, and the table about 90 ns. On this machine the sweep took 12.0, 11.2 and 13.5 CPU minutes at tt, ss and ff, and the table 2.4, 2.0 and 3.0 CPU minutes. The fast corner costs most, because its sharper edges need more time steps for each simulated nanosecond. The summed table differs from the sweep by at most 2.4, 4.0 and 2.3 ps at tt, ss and ff.

Matched taps, last cut
   Node t of a tap carried the tap buffer and a 1.5 fF wire estimate while node h carried only the next chain inverter, so a tap delayed rising and falling edges differently and outb - out drifted by about 2 ps a tap (-12, -29 and -42 ps at codes 0, 64 and 127 at tt). The tap buffer is now half as wide (3.2/1.6 um at L 0.2), and an equal copy of it with its own 1.5 fF estimate loads h, so both nodes carry the same gate and wire load and the tap keeps its delay. outb - out now stays flat within about 2 ps from code 8 to code 120 at tt (table run). The copies add 16 more wire estimates that go when the line is drawn.

Matching at every carry, last cut
   Mux levels 3 and 4, which all change at the carry from code 63 to 64, were at the minimum L. Three sizings were tried against finding L3's targets (table runs and ``--samples 3`` step-bench runs, run record, run 24; sigma pooled over the 30 carries of each sample against the nominal run).

   =========  ==============================================  ================  ================  ===============  ===============  ==================
   Attempt    Sizes (um, n/p)                                 Tap ff, ss (ps)   Carry ff, ss      Span tt, ff, ss  Sigma ss, ff     Skew tt 0/64/127
   =========  ==============================================  ================  ================  ===============  ===============  ==================
   1          tap buffer 3.2/1.6 and its copy on h at L 0.2;  68.9-73.9, none   4.3-9.8, none     0.90, 0.90, -    none             -21.8/-34.1/-44.8
              mux level 2 3.2/6.4, level 3 4.8/9.6, level 4
              6/12, all at L 0.2; input 1.0/1.9
   2, kept    as 1 with level 2 3.2/6.4, level 3 6.4/12.8,    70.1-73.2,        7.3-11.9,         0.87, 0.87,      5.05, 2.31       13.2/8.8/5.2
              level 4 8/16, all at L 0.16; input 1.3/1.8      129-135           15.5-21.1         0.85
   3          as 2 with chain 4.5/13.5, tap buffer and copy   68.6-75.4, none   5.0-15.1, none    0.81, 0.85, -    2.70 at tt only  12.5/22.2/31.5
              4.8/2.4 at L 0.24, level 1 at L 0.24
   =========  ==============================================  ================  ================  ===============  ===============  ==================

   L 0.2 on levels 2 to 4 (attempt 1) added about 150 ps to code 0, so levels 3 and 4 of the kept sizes use L 0.16 at twice the width. The carry from 63 to 64 is no longer the worst; the spread now comes from the scatter of the taps themselves (2 to 6 ps), and the worst carries sit at taps 4 to 13, which points at the chain, the tap buffers and the first two mux levels. Attempt 3 cut the sigma at tt to 2.7 ps with a wider chain and longer buffers, but its taps were no longer matched on out and outb and its span fell to 0.81. None of the three meets the targets at ss (carry plus three sigma about 36 ps against 23, sigma 5.05 ps against 2.5) or at ff (the smallest carry 3.2 sigma against 4), so they stay on the pending list with the kept sizes' figures; the ten-sample sweeps of those sizes are in the run record (run 28). Halving the sigma again would take the longer-L chain and buffers of attempt 3 with its tap balance restored, or fewer devices that change at a carry.

Carries centred under mismatch
   With the kept sizes and fine units of 0.34 um, ten mismatch samples at tt gave steps from 4.65 to 26.19 ps (run record, run 27, first of three), so the row on the largest step failed in sample 8 at the carry into code 16 on outb. The nominal carries at tt were 13 to 16 ps against fine steps of 11 to 13 ps, a span of 0.857 of a tap where 7/8 was aimed at, so the carries' mismatch spread sat high in the 0 to 25 ps window. Every carry is a tap less the span, so a larger fine unit lowers them all alike: 0.35 um moved them by about 0.85 ps and 0.375 um by about 3 ps, which gives steps from 1.56 to 23.03 ps over the same ten samples (run record, run 27, third), nominal steps from 7.5 to 13.7 ps at tt, and leaves about 1.5 ps to either limit. The same samples show outb - out up to 23.6 ps (sample 5), above the 20 ps that the nominal skew row holds, which is left for the matching work that the pending list holds.

   A seed draws the mismatch of the deck's devices in their order, so the step bench's new driver (Step bench, below) drew new values for every device of the line at each of the ten seeds. In the new draws sample 3 at tt gave a carry of -0.52 ps at code 48 (run record, run 34), and 0.28 ps with a period of settling, so the draw and not the bench put it there. Over the twenty draws seen at tt, the smallest step of a sample was 3.7 ps on average (standard deviation 1.9) and the largest 18.4 ps (1.9): the carries sat low in the window, 10.8 ps on average against fine steps of 12.3 ps, because 0.375 um made the span 0.893 of a tap. Fine units of 0.36 um bring the span to 0.879 of a tap at tt (0.877 at ss and 0.881 at ff, run record, run 39) and the carries to 12.4 ps on average against fine steps of 12.0 ps, and the new draws then give steps from 2.79 to 22.17 ps (run record, run 36), with the smallest step of a sample at 5.8 ps on average and the largest at 19.2. Each limit keeps about 2.8 ps, about one and a half standard deviations of a sample's extreme, so another draw can still cross one; wider margins need the matching that the pending list holds for ss and ff.

Short table at ss
   With the clock now coming through clk_rx and the spine, the short table's slots stopped with "still in the line" at ss: its 0.2 ns guard for the clock's way from its source to in was shorter than that way (about 0.45 ns at ss), and the code-0 bound of 1.25 ns was under the new line's 1.33 ns. The bounds are now 1.5 ns for code 0, 155 ps a tap and a guard of 0.6 ns, and code 0 is read on the third launch.

Step bench
   The 128-code sweep took 170 of CI's 300 CPU minutes in its 13 runs (three corners and ten mismatch samples at tt). The step bench (``bench/dcdl.sp``) keeps the sweep's rules (settled edges, 20 ps largest step) and measures 50 codes: both codes of every carry and the fine codes of taps 0, 8 and 15. Every other code comes from the fine stage that all taps share, D(8c+j) = D(8c) + (D(8c+7) - D(8c)) P(j), with the fine profile P taken linearly between the three measured taps, so both ends of every tap's fine run are measured. In its first version, driven through the pad, clk_rx and the spine, it agreed with the full sweep within 1.0 to 1.6 ps on measured codes and 2.0 to 2.3 ps on estimated ones at tt, ss and ff (run record, run 26), and its 13 runs took 87 and 102 CPU minutes in two whole CI runs (run record, runs 31 and 32) against the 60 budgeted.

   Six changes brought a run at tt from 478 to 204 CPU seconds on this machine (run record, run 33). Each was run against the deck before it at tt, and the first three also at ss and ff:

   * The driver. The pad, clk_rx with its bias and squelch, and the clock-present divider gave way to copies of clk_rx's last four stages (the gate that holds the clock, pre, clkb and the spine driver) into the same loaded spine (``bench/spine_buffer.inc``); a test compares the copies with clk_rx's netlist. The edges at in were 74.2/62.7 ps (20-80% rise/fall) at tt, 101.8/89.4 at ss and 53.6/49.7 at ff, against the clock receiver bench's 74.9/63.8, 101.4/89.5 and 55.6/50.0 at the far lane (run record, run 31). The steps moved by 0.7 to 1.0 ps rms at tt, which is the bench's numerical noise, and a run took 13% less CPU time.
   * Changes timed at the tap. A code is set so that its measured launch reaches the code's tap a settling time after the change, where it used to leave in a period after it: the chain ahead of the tap runs whatever the code. The chain's delay to the tap counts at most 85% of the mean tap through codes 0 and 127, and the run checks that bound against the measured delays. 17% fewer time points, with the delays within 0.6 ps rms and the steps within 0.75 ps rms.
   * Half a period of settling. The newly selected path carries one edge of the other sense ahead of the measured one, where it carried a rising and a falling edge before. Against one period the delays moved by 0.4 to 0.8 ps rms and the steps by 0.5 to 1.4 ps rms at tt, ss and ff, with no mean shift above 0.35 ps. 15% fewer time points.
   * A shorter start. The clock starts at 1 ns and the first code is read after 1 ns more, where both were 3 ns while clk_rx's bias settled. Every delay stayed within 0.2 ps; 4% fewer time points.
   * A sine into the gate. The pulse source's four corners a period each cut ngspice's time step to a tenth and let it grow back, about 13 time points a nanosecond over the 50 that the 20 ps largest step sets. A sine sets no breakpoints, and the gate and three inverters square it; the main run now takes 53 points a nanosecond. The edges at in were 74.6/63.5 ps at tt; the delays moved by +0.8 ps on out and +1.5 ps on outb on average and the steps by 0.5 ps rms. 19% fewer time points.
   * The lane loads as their clock inputs. The slicers, the divider and the latch gave way to the devices whose gates sit on out and outb or on the cells' inverted clocks, at the schematics' sizes, with drains and sources on the rails (``bench/lane_loads.inc``, 26 devices in place of 78); a test compares them with the cells' netlists. The delays moved by +1.4 ps on out and +0.9 ps on outb, outb - out by at most 1.1 ps, the steps by 0.6 ps rms, and a run took 14% less CPU time.

   Device evaluation is 92% of a run, at 4.4 Newton iterations a time point. KLU (no gain), gear (slower), reltol 2e-3 (5% fewer iterations, smallest step moved by 0.3 ps), abstol 1e-10 and vntol 1e-5 (no gain) were tried and dropped, and so was leaving the lane loads out (15%, but every delay 14 to 17 ps shorter and outb - out 3 ps off).

   The full sweep (``bench/dcdl_sweep.sp``) keeps the real lane loads and a period of settling, and takes the same driver, so ``make dcdl-sweep`` checks the step bench's estimate, its timing and its load copies together. At tt, ss and ff (run record, run 37) the step bench's delays agree with it within 2.5, 3.1 and 2.2 ps on measured codes and 2.2, 3.0 and 2.0 ps on estimated ones, its steps within 0.74, 1.01 and 0.80 ps rms (1.9, 3.2 and 2.5 ps at most), and its smallest and largest steps within 0.7 and 1.2 ps. The figure we hold it to is 3.5 ps on any code and 1.5 ps on the smallest and the largest step. Its 13 runs took 44.3 CPU minutes on this machine with the runs side by side (run record, run 36), and 44.5 in a whole CI run (run record, run 40).

Vector lost between runs
   The first deck with the code changes timed at the tap stopped with "no launch for code 0" after its whole main run: the per-code bound on the chain's delay was a vector made after the two short runs, and ngspice keeps such a vector in the plot of the run before it, so the main run's analysis no longer saw it. It is now made at the top of the control section with the other vectors that outlive the runs.

Old instances in a redrawn layout
   The second build of the drawn line overlapped its cells and failed DRC and Magic's extraction (which ran for ten minutes and was stopped): Magic loaded the previous build's ``dcdl.mag`` from the build folder, and erasing its paint left its instances, so the new ones came on top of them at the new pitch. The Makefile now empties ``build/layout`` before each build.

Cells wider than their outline
   The input inverter's output track ran 0.11 um past the cell's width, so it reached under the next cell. Every cell now checks that nothing lies outside its outline before it is saved, and a Metal2 track that is lengthened to its minimum area grows on both sides.

Outputs swapped at the top
   LVS of the whole line matched every device but reported the splitter's na and nb wired differently: the splitter's outb is the line's out in the schematic (``xsplit f2 outb out``), and the first drawing labelled them the other way round. The ports now follow the schematic's instance.

Fingers extracted one by one
   Magic extracts each finger as a device, so the drawn line came out with 1,218 transistors against the schematic's 372, and a step-bench run took more than three times as long. ``pitar.merge_fingers`` writes the fingers of each transistor as one instance with m set to their number and their mean junction areas; it agrees with Magic's netlist within 0.1% on the fine span and the mean tap (run record, run 44). Written with ng instead, the kit's model gives a multi-finger device less fringe capacitance than the same number of single fingers, and the taps came out 12% faster (72.1 against 82.4 ps at tt), so ng is not used. The line's own configuration still simulates Magic's netlist itself, for its drawn row.

Drawn taps faster than the schematic's
   On the first drawing the mean tap was 82.4 ps at tt against about 96 ps on the schematic, and the fine span 1.10 of a tap, so every carry was negative. The schematic's single-finger devices carry the kit's default junction areas (0.34 um a side), larger than those of the four-finger chain inverters that share their diffusion, and that difference outweighs the drawn wiring on t and h (4.6 to 4.8 fF each in the final drawing, against the schematic's 1.5 fF estimates). Narrower fine loads alone moved the span little (0.99 at 0.24 um), because most of a unit's switched charge sits in its switches and wiring. The chain inverters went from L 0.165 to L 0.2, which put the tap at 101.5 ps at tt and the span at 0.88 (run record, run 45); the spine's copies of the lead stage follow.

Fine span at ss on the drawn line
   With the taps at L 0.2 the fine span was 0.90 of a tap at tt and ff but 0.77 at ss. Runs of the same netlist with capacitors taken out (run record, run 46) found the cause in the fine nodes' wiring: f2 is f1 inverted, and the 9.6 fF between their buses, laid 0.3 um apart, took the span at ss from 0.89 to 0.77, and the rest of their fixed wiring (about 25 and 15 fF, most of it inside the units and their pins) slows the fine nodes at ss more than it slows the taps. The buses now run apart, outside the row (f1 above it, f2 below it); the tap nodes run as one cell, where t and h each go on Metal2 to the next two gates and carry the same wiring (4.8 and 4.6 fF, where h carried 0.5 fF more through the hop between tap cells); a stronger fine driver makes the fixed wiring count for less; and the fine loads, whose MOS charge shrinks at ss, are sized for 7/8 of a tap at tt. Over the variants of run 47 the span at ss stayed at about 0.96 of the span at tt, so the loads trade the smallest step under mismatch at tt against the largest step at ss: at 0.5 um the largest step at ss was 24.89 ps, at 0.55 um one of ten samples at tt had a step of -0.50 ps (run record, run 50), and the kept 0.52 um (with the driver at 5.46/1.82 um) gives a span of 0.891, 0.865 and 0.864 of a tap at tt, ss and ff, a largest step of 23.58 ps at ss and a smallest of 2.26 ps over the ten samples at tt (run 51). The margin at ss is 1.4 ps, and the carry into code 64 takes it (next note).

A half of the tree that drives the other's neighbour
   Held codes 48, 56, 64 and 72 (run record, run 49) showed the tap from code 56 to 64 at 147.5 ps at ss against 140.7 ps for its neighbours, and at 70.9 against 75.1 ps at ff: every tap of the upper half comes through x3[1] and the last mux's a1 half, every tap of the lower half through x3[0] and its a0 half. Three changes were tried. Taking x4 out of the last mux below its row, so that it passes over neither half, did not move the step (29.34 ps at ss in the step bench, against 29.32 before; run record, run 50). Giving each diffusion net the free Metal2 track farthest from the tracks beside it took the last mux's inner nodes from 3.7 to 2.5 fF on its output and the tap to 146.1 ps. Taking the runs into the last mux across the middle of row 3, where x3[1]'s had lain 1.25 um from the f1 bus for 26 um (1.4 fF, where x3[0]'s lay over nothing), took it to 143.6 ps, and to 72.9 against 73.5 ps at ff. The tap into code 64 is still 3.5 to 4 ps longer than its neighbours at ss; taking out the last mux's output-to-inner-node coupling and the level-3 ones in the netlist did not move it, and its cause was not found.

Skew of the splitter on the drawn line
   outb trailed out by 7 ps at tt and 5 ps at ss from code 0 on the drawn line, where the schematic was within 3 ps: its wiring slows the inverting arm more than the pass arm. The inverting arm went from 1.2/0.6 to 1.4/0.7 um (1.6/0.8 overshot to -24 ps at ss, run record, run 50). With the kept fine loads outb - out runs from -6.1 to -1.9 ps at tt, from -14.5 to +2.0 ps at ss and from -3.3 to +0.7 ps at ff over codes 0, 64 and 127 (run 51); the drift along the chain at ss (16.5 ps over 127 codes) is the taps' own, and the schematic drifted 10.8 ps there.

Supply rails over their current density
   The first drawing fed each row's Metal1 rails, 0.44 um wide, from Metal2 straps at the left end only, through two Via1 cuts a rail. The chain row draws about 2.7 mA on average, where such a rail carries 0.44 mA and a cut 0.4 mA (SG13G2 Process Specification, section Maximum Current Densities), and its 157 um of rail would have left the far taps tens of mV low. No bench could show it, because the extraction is capacitance only and every bench drives the supplies as ideal sources. The line now carries a grid: TopMetal1 straps 3 um wide every half tap (4.68 um), vss and vdd alternating, run down the whole block, and each meets its own rail of every row through a stack of six cuts a level from Metal2 to Metal5 and two TopVia1 cuts. Metal2 runs over every rail, joined to it by a Via1 cut every micron, and the level above feeds the straps. The supply bench (``dcdl_supply``) measures each cell group's current with codes 0 and 127 held and solves the drawn wiring for it (``pitar/supply_grid.py``, from the wiring that ``layout/dcdl.tcl`` writes as it draws). At ss and ff the worst wire carries 0.27 of its limit (row 0's Metal1 rail, 0.118 mA at ff), the worst cut 0.08 of its limit, and the worst static drop from the straps is 2.30 mV at ss, at a tap of row 0 (run record, run 54); most of the drop lies in the via stacks at the high variant's 20 ohm a cut. The grid added about 0.3 fF to each tap node and 1.3 to 1.7 fF to each mux output, and took the block from 7160 to 7692 um2.

Straps off the taps' pitch
   With the straps on an even 5 um pitch, the tap nodes' wiring spread by up to 0.1 fF over the 16 taps and the first-level mux outputs' by 0.5 fF, where the drawing had held them within 0.1 fF, and the largest step at ss rose from 23.6 to 26.1 ps (at code 96). The straps now sit on a lattice of half a tap from the first tap's output, so every tap sees the same straps and stacks over it and every mux has a vdd strap on its axis of symmetry. The routes between rows leave the taps and the muxes on those axes, so they cross the rails right under a strap; there the stack is split into two of three cuts a level on either side of the route, which keeps it symmetric about the strap. The rails run the block's full width, because the last mux of each level lost 0.4 fF where its route crossed the end of a shorter row. t, h and b now agree within 0.05 fF over the 16 taps and the first-level outputs within 0.03 fF.

f1 loaded by the enable gates
   In the first drawing f1 carried 25.4 fF of wiring and f2 14.8 fF, and 11.6 fF of f1's went into the fine units' own enable gates, because f1's pin ran 0.3 um from the enable joins. A unit is now switch, load, enable inverters, load and switch, with f1 and f2 at its two ends, and every other unit is mirrored, so that f1 faces f1 and f2 faces f2 across the 1 um gaps. The fine driver's output joins at its second drain, 2 um from its input, since beside the input's pin it put 0.88 fF between x4 and f1. The supply grid keeps 1 um from the fine nodes' buses and risers on every layer, leaves Metal2 off the rails beside the buses, and stops its straps 1 um above them: with straps and stacks over the buses f1 had 3.5 fF more than f2. f1 now carries 14.47 fF and f2 13.61 fF, and a test holds them within 1 fF; most of the rest is f1's 0.82 fF to the third mux row's select line.

Fine span of the rearranged unit
   With lighter fine nodes the span fell from 0.891, 0.865 and 0.864 of a tap at tt, ss and ff to 0.862, 0.857 and 0.837, and the largest step at ss reached 25.4 ps at code 96. Fine loads of 0.56 um (from 0.52) give 0.886, 0.878 and 0.861, and steps of 10.5 to 14.11 ps at tt, 13.6 to 22.4 ps at ss and 7.71 to 12.77 ps at ff (run record, run 54).

Time step lost in the step bench at ss
   The step bench at ss stopped at 146.8 ns with "timestep too small", as the first ss mismatch sample of run 52 had at 147 ns. The codes of one tap change whole half periods apart, and with the largest step at 20 ps the time points fell on a grid that put one within 3e-21 s of a code pin's corner, a gap that ngspice neither merged with the corner nor could step across. The main run's largest step is now 19 ps, which half a period is not a multiple of. The short table (``bench/dcdl_table.sp``) and the full sweep (``bench/dcdl_sweep.sp``) also change their code pins by PWL corners under a 20 ps largest step; neither has stopped this way, and they were left as they are, since a new step would move the table that the model and the lane take.

Mismatch on Magic's own netlist, and a shorter range
   The finger merge writes each transistor as one instance with m fingers, and the kit draws one width and length error an instance, so the merged netlist could overstate the carries' spread. Ten ss samples of Magic's own netlist, where each finger draws its own, give steps from 5.15 to 32.40 ps, against 1.55 to 32.94 ps on the merged netlist (run record, runs 56 and 55); every sample of both stays above 25 ps, so the merge overstates the worst step by about half a picosecond and the spread is the circuit's. At ff the merged samples run from 2.03 to 16.53 ps. A cut with the chain inverters at L 0.18 and fine loads of 0.38 um took the ff range from 1174 to 1041 ps, the nominal steps at ss from 13.6 to 22.4 ps down to 11.4 to 19.59 ps and the worst ss sample to 30.73 ps, with 7 of 10 samples above 25 ps, but the smallest step fell to 1.00 ps and outb - out at ss reached 12.4 ps nominal (run record, run 58). It moves the worst step by 2.2 ps, not the 8 ps that the target needs, so it was not kept.

Wiring corners
   Magic's high-capacitance wiring adds 10.4% to the line's extracted capacitance and its low-capacitance wiring takes 10.6% off (1395 and 1130 fF against 1264). On the high-capacitance extraction at ss the range is 2267 ps, the steps 13.8 to 21.9 ps and the span 0.885; on the low-capacitance one at ff the range is 1163 ps, the steps 7.64 to 13.71 ps and the span 0.852 (run record, run 57). Every row holds on both, and the ff range keeps 213 ps over its 950.

Step bench against the sweep on the drawn line
   ``make dcdl-sweep`` had compared the step bench with the full sweep on the schematic only. On the extraction at ss (run record, run 62) the two agree within 2.10 ps on measured codes and 2.31 ps on estimated ones, and the largest steps within 0.50 ps, but the step bench's smallest step (13.60 ps) is 1.70 ps above the sweep's (11.90 ps), over the 1.5 ps we hold it to. Both place it at code 96, far from the row's bound of 0 ps, so no row changes. The comparison stays on the pending list until it is understood and run at tt and ff.

A fault that LVS stops before the model
   The circuit fault that must move a row of the model (design review, finding M12) was first a slip of connectivity: the loop of ``layout/dcdl.tcl`` that gathers the fine units' f1 and f2 pins stopped one unit short, so the last unit hung unconnected. signoff's extraction refuses a layout that fails LVS ("201 nets in the layout, 199 in the schematic"), so no slip in the drawn line's connectivity can ever reach a simulation, and that try was dropped (run record, run 71). A fault here must keep both views alike. The one kept draws and netlists the fine units' four load devices at L 0.13 um in place of 0.2 um, in the layout script and in the schematic (``tests/faults/dcdl_fine_load_length.patch``, built by ``make layout``). Each load then holds less charge, the fine span falls to 0.772 of a tap, the carries grow to 28.7 to 36.3 ps, and the delay table that the model trains on at ss has its largest step of 36.29 ps at code 96, against 21.49 ps without the fault (runs 71 and 70). The model bench's own row ``model_code_step`` holds that step to 25 ps at ss and catches it.

Lane
----

Slow behavioural stand-ins
   Lossless transmission-line stand-ins forced sub-picosecond steps, and B-source logic spent 70% of each run evaluating devices. Lumped RC and switch stand-ins made the behavioural lane tests about five times faster. The stand-ins live in the tests only.

Stray bits at start-up
   The serialiser latches have no reset, so the victim pad sits high from the operating point until about 6.4 ns. The calibration's victim pulse now comes from word 0 after that, the neighbour pulses follow, and every zero window checks that the victim pad is quiet.

Colliding calibration windows
   Twice the pulse length plus the zero window was longer than the spacing between pulses. The flow now checks their order and spacing and raises, and the spacing is 5 ns.

clk_rx bias started from the wrong rail
   The clock lane's latches settled in different states in a plain operating point and in the transient's own, so the clock pad started at 1.2 V instead of 0 V. The self-biased input crept over 20 ns, the delay line's edges wandered by 79 ps against the data, and the calibration stopped. Holding the pad or the driver input with ``.ic`` made the operating point fail, and a ``.nodeset`` on the last latch did not steer it. Fixed by the ramped start below, which needs no operating point at all.

Run time of the transistor lane
   Device evaluation is 75 to 80% of every run, and the 16 kit flip-flops were 40% of it in the TX-only deck. ngspice's reltol, gear and klu options gained at most 10%. The first lane cost 12 to 15 CPU seconds a simulated nanosecond, so a lane corner took about 55 CPU minutes with its delay-table and calibration runs. The lane deck now holds no kit flip-flops. The TX word enters the serialiser from bench sources through 1 kohm, timed as the word flip-flops on clk250's falling edge would send it, and the RX word is read by the script at clkw's rising edge, with each flip-flop's D-pin gates left on q0 to q7. A bit that moves inside the kit flip-flop's capture window (200 ps before to 100 ps after the edge) counts as an error. The TX bench keeps its kit flip-flops, so the word's timing into the serialiser stays checked at every corner.

Operating point of the whole lane
   A plain ``op`` of the whole lane fails Newton and both gmin methods and converges only by source stepping. An ``.ic`` on clk_rx's bias then defeated source stepping too, and ngspice's transient operating point ended in NaN, reported at the TX pad's ESD diode at tt and ss and at node sel0 at ff. Those devices are only where ngspice gave up. Every lane run now ramps its supplies from 0 over 1 ns and runs ``tran ... uic``, so no operating point is solved, and the PLL clock starts at the end of the ramp.

clk_rx from its running state
   The settled bias of clk_rx sits 20 to 30 mV below its DC trip, and the rppd moves it at about 0.13 V/ns before the first edge, so a start from the DC trip still left 15 to 19 ns of settling. A switch that held the inverter at its trip point would have starved det, which must count while the spine is held (the design review's finding L1), so the circuit is unchanged. The calibration run starts cold and runs 25.5 ns. Its last 4 ns give the bias node's and the clock pad's running means, and the pad's first edge gives the coupling gain (0.88 to 0.91). We track the bias node's charge as its voltage less the pad's coupled share. A first try started the lane's bias at the running charge, but the feedback resistor raises the charge by 0.14 to 0.15 V before the clock reaches the pad, so the spine's duty started at 0.60 at ss and took 77 ns to settle within 1%. The lane run now starts the bias lower by the rise that the calibration run shows over the same interval, and the duty at ss starts within 2% of its final 0.52 and settles in 8 ns. The lane bench prints the spine's settling from the pad's first edge (averaged over four cycles, because the clock lane's PRBS neighbours move single cycles by up to 1.5%) and the calibration's bias drift over its last 8 ns.

Bench time-outs under a full load
   In the first whole CI run of the three-corner lane, the delay line's 128-code sweep at ff passed its 25-minute limit while about 13 simulations shared the 8 cores, and the lane bench at ff took 39 of its 40 minutes. Run alone, the same sweep takes about 14 minutes and the lane about 24. The dcdl and lane benches now allow 60 minutes each. That is not a run-time target: the run-time budgets (PITAR architecture, Budgets; CI aims at 30 minutes) still stand, and CI's time is recorded with every whole CI run (CI over its time, below).

CI over its time
   The landed CI run took 47 minutes against the 40 allowed. About 300 CPU minutes of simulation go into it, and half of them are the delay line's 128-code sweep, 13 runs (three corners and ten mismatch samples at tt) of 11 to 14 CPU minutes each. Each code must wait a period after its change, half a period for its second edge and then its own delay, and we found no shorter sweep that still measures every code on settled edges. These changes went in:

   * pytest runs beside the sign-off instead of before it, which takes its 3.4 minutes off the wall time.
   * The delay line's own configuration swept all 128 codes for its one range row. Its bench now holds codes 0 and 127, and then code 64 for the supply sensitivity, which moved there from the sweep. It takes about 1 CPU minute at three corners, and its range agrees with the sweep's within 1.2 ps (run record, run 7).
   * The whole-lane decks run at ``chgtol=1e-13``. At tt that cut the lane run's time points by 16% and the calibration's by 25%. The trained code stayed at 58, the eye width moved by 0.002 UI, the eye height by 0.1 mV, the energy by 0.002 pJ a bit and the clock offset by 2.3 ps (run record, run 8).

   With these three, a whole CI run on a clean clone took 46.3 minutes on this machine (run record, run 9). Its timeline showed two more costs. The model benches start only after the ten mismatch sweeps, so their 8 to 9 minutes and the own rows' benches, which start last, made the tail. The faults then took 5.6 minutes, because signoff gives each of the three faults 2 of the 8 cores, and the fine-span fault ran the 95 ns table deck at three corners in two rounds. These changes followed:

   * The fine-span row reads codes 0, 7 and 120, each held in a short run (``bench/dcdl_span.sp``, about 40 CPU seconds a corner), and gives the same ratio as the table within 0.005. The table deck no longer runs for a row of its own, only inside the lane and model benches and for ``make dcdl-table-check``.
   * The logic bench runs its cases as five module simulations and the FIFO's side by side. The three retrain cases share one, since they continue the cold wake's link. Run alone it took 1.7 minutes of wall time, against about 2.7 with the cases one after another.
   * The lane and model benches run the delay table and the calibration's lane run side by side, since only the calibration's analysis needs the table. On a lightly loaded machine the model bench at tt then took 4.1 minutes of wall time for 6.1 of CPU time.
   * The own rows are listed longest bench first, because signoff starts the runs in row order after the locked rows'.

   That run took 40.2 minutes (run record, run 10), with the faults down to 1.7 minutes. The last two changes made the clk_rx bench's two runs 200 ns instead of 260 ns (settling is read up to 127 ns after the restart, against 35.5 ns at ss, and the quiet lane is watched for 180 ns), and ran the tests at a lower priority so that they fill the cores that the sign-off's last runs leave idle. The next run took 39.9 minutes (run record, run 11). A last run after a clean-up of the Makefile and two decks took 41.2 minutes (run record, run 12), so the 40 minutes were not reliably met, and the item stayed on the pending list. The sweep itself is the next thing to shorten. Its two short runs of codes 0 and 127 could be one run of about half their 25 ns.

   Tighter sweep slots were tried and dropped: 2% and 40 ps over the line through codes 0 and 127, with the clock's measured lead from its source in place of the 200 ps guard. The time points at ss and ff fell by less than 3%, because the measured lead is close to the old guard. Every delay moved by 0.4 to 0.6 ps rms with no mean shift, which is the sweep's own numerical noise, so a step figure is good to about 1 ps. On the delay line's range deck at tt, ngspice's klu, gear, trtol and chgtol options gained at most 10%, a 40 ps largest time step gained 6%, and a 10 ps one moved the range by 8 ps against 20 ps.

   The next round looked at the sweep itself (run record, run 13), each variant against the committed deck at the same corner, two to four runs side by side:

   * One clock period a code, the clock resting low between codes, so the line is quiet while the code changes and the measured launch is the first one through the new path. It cost 26% less CPU time at tt and 12% less at ss, but every delay on out moved by 5.6 ps at tt and 10.6 ps at ss, and the smallest step at ss went from 11.5 to 9.2 ps: the first edge through a newly selected path is not a settled edge. Dropped.
   * Two clock periods a code, the first one settling the new path as the running clock does. The delays stayed within 1.5 to 1.9 ps of the committed sweep, but the CPU time fell by 4% at tt and not at all at ss, because a code's time is spent while its edges are in the line, and they are in it for the same time either way. Dropped.
   * The largest time step. At 10 ps the delays at tt came out 7.2 ps (out) and 7.7 ps (outb) shorter on average than at 20 ps, 2.5 and 2.8 ps rms over the codes, and the steps moved by 0.6 ps rms (2.7 ps at most), for 1.5 times the CPU time; so at 20 ps a step figure is good to about 1 ps and an absolute delay to about 10 ps. At 40 ps (ss) and 80 ps (tt) the runs took longer, not shorter, and at 40 ps the largest step at ss moved from 17.7 to 20.9 ps. The sweep keeps 20 ps.
   * The lane loads. The slicers, divider and latch on out and outb are a fifth of each time point, and every code's edge leaves the line through the same output stage. Without them every delay moved by 15.7 ps at tt and 12.0 ps at ff, the range by 0.6 and 1.4 ps, and the steps by 0.7 and 0.8 ps rms (2.5 ps at most), the sweep's own numerical noise, and a single sweep took 15% less CPU time at tt and 21% less at ff. It went into a whole CI run (run record, run 14) and came out again. That run took 40.0 minutes, no less than before: under the full load the 13 sweeps took 10.9 to 16.3 minutes each, against 12.8 to 17.7 in run 12, but the lane runs took 15.8 to 22.4 minutes, against 14.1 to 20.4, so the machine's own spread ate the gain. And mismatch sample 2 at tt gave a smallest step of -0.41 ps, where the loaded sweep's smallest step of the same sample is 0.79 ps, the smallest of its ten (run record, run 12): the carries under mismatch at tt clear zero by less than the sweep's numerical noise, so a change of bench that moves the steps by that noise can flip the row. The sweep keeps the lane loads.

   Run 14's timeline showed the tail once more: the clk_rx bench started 28.5 to 30.3 minutes in and the tx bench, the longer of the two, only at 32.8 to 33.2, and it ended 38.2 minutes in while most cores stood idle. The tx rows now come before the clk_rx rows, and the clk_rx bench's two runs are 150 ns instead of 200 ns. Settling is then read up to 77 ns after the restart, against 35.5 ns at ss, and the quiet lane is watched for 130 ns. Run alone at tt, ss and ff the shorter bench gave the same settling times to the picosecond and duty errors within 0.18 ps of the 200 ns runs (10.96, 19.49 and 5.84 ps against 10.85, 19.48 and 5.67), in 134 to 144 CPU seconds a corner (run record, run 15). The next whole CI run took 39.1 minutes (run record, run 16); its simulations ended 37.6 minutes in, with the last tx run ending 4.5 minutes after it started at 33.1. A last run, which added only the printing of the open items, took 37.6 minutes (run record, run 17). The 40 allowed is met in both, by 0.9 and 2.4 minutes, where this machine spreads by 1.3 to 1.5 minutes between runs of the same work. The 30 aimed at was not reached, so the item stayed on the pending list.


   The step bench that replaced the sweep (Delay line section, Step bench) brought the 13 delay-line runs from 184 to 87 CPU minutes, but the clock path's benches grew with this cut: the clock receiver's bench runs two receivers with their spines and the release case (14.6 CPU minutes at three corners against 7), the deserialiser's runs the delay line at two codes (17.6 against 3) and the delay line's own configuration, which CI runs at ff only, takes 4.2 CPU minutes with the pad, clk_rx and the spine, against about 1 for three corners before. The whole CI run took 40.4 minutes (run record, run 31). Its deserialiser run at ff took 607 s and started last of the own rows, so the own rows now start with the deserialiser's and then the clock receiver's, the two longest. The next run took 42.9 minutes (run record, run 32): every bench took 8 to 18% more CPU time for the same work, and the own rows still start only after the locked rows' runs, so the deserialiser at ff stayed at the tail. Running it at code 127 alone, where the skew is largest, and a cheaper spine driver for the step bench are the next candidates; neither was tried.

   The cheaper step bench (Delay line section, Step bench) was the one taken. With it the whole CI run took 28.2 minutes and 203 CPU minutes (run record, run 40), the 13 step-bench runs 44.5 CPU minutes, and the delay-line runs ended 9.4 minutes into the sign-off where they had ended near 29. The own rows' benches then start early enough that the lane at ff (25.0 minutes) and the deserialiser at ff (25.7) end the simulations together, and the deserialiser keeps both codes, since code 0 gave the smaller hold margin at ss in runs 31 and 40 (284 ps against 294 and 290).

   CI's time left the pending list with run 40. Every whole CI run now records both its wall time and its CPU time, and the aim is judged on both, because the wall time of the same work swings by about a quarter between runs. Run 61 meets it on both counts, and no row of the pending list holds it (run record, CI time).

Mismatch target on a shared folder
   ``make dcdl-mismatch`` wrote to the same run folder as ``signoff sim signoff/pitar.toml dcdl``, which signoff empties before it starts, so starting it beside a tt sweep of the delay line would have deleted that sweep's runs. It was stopped before its simulations began, and the target now has a folder of its own.

IBIS view
---------

Duplicate instance name in the sweep deck
   ngspice stopped the IBIS sweep deck with "device already exists", because the clamp sweep's pad and the pad of the V-t run into the fixture to ground were both named ``xesd_gnd``. The V-t pads are now ``xesd_wave_gnd`` and ``xesd_wave_vdd``.

Sweep wiped by the next run
   A ``signoff sim --out`` call into a folder that already held a tt run of the IBIS bench wiped that run's sweep, which the file's writer needs beside the ss and ff sweeps. ``make ibis`` now empties its folder itself and runs tt, ss and ff in one call, and the write step, which reads all three sweeps, decides whether the target fails.

A channel comparison that could not fail
   The bench compared the behavioural driver with the transistors only through the 50 ohm channel into an open receiver. The line loads the driver during each edge as the 50 ohm fixtures do, and the open end settles at the rail, so a file with C_comp three times too large and the pull-up and pull-down tables at 0.6 of their values still gave a swing error of 3e-7% and rise and fall errors of 5.2%, within the specification's 15% (design review, finding P2; run record, run 80). The bench now also drives a 35 ohm line terminated in 50 ohm to VDD/2 and 1 pF behind 50 ohm from both drivers, and four own rows judge the pad's rms difference and 20-80% times in each. Into the capacitor the committed file stays within 0.21% and 1.9%, and the wrong file, now a planted fault, gives 1.6 to 2.9% and 21 to 26%. The weights are solved from the fixtures with the file's own tables, so a table scaled as a whole is undone by its weight in every load, and only ``ibis_table`` sees that part of the wrong file. Into the line the behavioural incident edge is 10 to 19% slower than the transistors', the known limit of weighted tables against a driver that is part-way on, so the line's rows are set at 2% and 25% and catch only gross errors.

Logic
-----

Reserved instance name
   Icarus rejected an instance named ``checker``, which is a SystemVerilog keyword. It is now ``prbs_check``.

Loop in always_comb
   Icarus warned that constant selects inside ``always_comb`` are not fully supported, for the register updated in a loop of the PRBS generator. The sixteen steps now sit in a function.

FIFO flag one code late
   The scan judges a code in the cycle that already shows the next code, so a per-code FIFO flag in the bench put every edge one code low. The bench now holds the flag until the clear, as the FIFO's sticky flag will.

Busy read too early across registered ports
   Once every block port was registered, the wake saw busy still low two cycles after it sent the start and would have gone on to the mask with every lane still sweeping (design review, finding M17). The wake now records each lane's done toggle when the start goes out and waits until every started lane's toggle has flipped. Busy is used only before a start: the wake waits until no lane has been busy for 8 words, so a scan left running by an aborted wake cannot toggle into the new wait. The slice flips its toggle on the same edge as the new code leaves its flops, because one cycle earlier the common block read the old code.

A pass with no checked word
   The checker counted errors only on valid words, so a settle too short for the FIFO's start let a code pass on words that were never checked (finding M9). A code now passes only with no error, no FIFO flag and exactly the window's count of fully checked words, which the checker counts. Across 32 phase steps of the two clocks the FIFO's first valid word after a clear comes at word 5, or at word 6 where the byte clock's edge meets the word clock's, and the checker needs that word to fill its history, so a settle of 7 words is the least that checks every window word. At a settle of 6 the first passing code after a failing one also failed at some phases, because the first word after a clear still carries bytes of the old code. The SCAN register refuses a settle below 8, which keeps one word for the deserialiser's own latency that the bench's instant code change leaves out.

Time-out without the pitch windows
   The plan derives the scan time-out from (128 + 2 x (2 x track + 1)) x (settle + window) words, a retrain that falls back. With the one-pitch move the longest legal scan tracks four windows before the full scan, so the time-out is (128 + 4 x (2 x track + 1)) x (settle + window) words plus 20 words of overhead, on a 17-bit timer sized for settle 255, window 255 and track 15 (128,540 words). The slice's longest scan measured 8 words beyond its codes from the start at its port to its toggle. The TX die's fixed wait for the mask (7,500 words) would have ended a legal wake at large registers, so it is now 259,216 words (2.07 ms), an old scan left by an aborted wake and then the longest legal one.

The edge eye kept on a linear delay line
   The logic bench's case of a lane trained on a run near code 0 could not set itself up on the synthetic lane, whose delay line is linear: its eyes are equal in codes within a code of edge jitter, the model's own scan found runs 2 to 37 and 42 to 76, and the RTL's scan, on other bits, kept another eye: first the run nearer code 63.5 of two it saw as equal (42 to 77), which is what the tie rule is for (finding M8), and, once the module's feed counted from the first rising word-clock edge, the run 81 to 117, one code longer in its own windows (run record, runs 76 and 77). The case stays in the bench as a listed miss. A second case on lanes whose passing runs are given outright (runs 3 to 36, 43 to 75, 83 to 115 and 123 to 127, so the scan keeps 3 to 36 with a pitch of 40) drifts that lane 4 codes onto code 0, and the retrain finds no left edge in its clipped window, moves one pitch over to windows 33 to 45 and 66 to 78, which carry the right edge's drift of 4 codes, and recentres at code 55 on edges 39 and 71 with no full scan. The model bench prints the left edge of its near-zero lane after the cold wake (near_zero_left_edge), so each corner's record says whether its retrain held a clipped lane.

Moved windows without the drift
   After the model took even and odd victim pulses, the quick retrain fell back to a full scan at every corner (38.3 us, run 85). The lane trained near code 0 had drifted 5 to 6 codes, its left window was clipped at code 0, and the retrain moved both windows one pitch over, centred on the kept edges plus the pitch. The eye one pitch over had drifted with it, so its left edge fell on the moved window's first code, which has no scanned neighbour and never counts as an edge. With the one-pulse model the pitch or the edge had been one code off, which hid this. Since a clip needs a drift of at least the kept left edge, a lane kept with its left edge at 6 could never have been rescued. The moved windows now add the drift that the window still holding its edge has just measured. The retrain takes 13.7 us at every corner with no fallback (run 89), and the RTL bench gained a case that drifts a lane the whole track width.

Derate on a register wired straight to a reset pin
   After that change the RX slice's flow finished, but its slack script stopped with a division by zero: the worst hold path at the fast corner ran from a reset stage's Q straight to a FIFO flop's RESET_B, with no cell whose delay the derate could scale. The script now takes the worst register path with at least 1 ps of data delay (run 90).

Module runs on Icarus too slow for the largest registers
   At settle 255, window 255 and track 15 a full scan is 65,280 words, and the largest-register case simulates 1.31 ms. On Icarus it took 451 CPU s, of which about 2.6 s in 3 were the simulator itself, not the Python lanes. The module cases now run on Verilator (``--timing``, built once for the bench in 34 CPU s), where the same case takes 54 s and the whole bench 188 CPU s with its build. The two simulators first ran one word clock apart because each treats the clock at time 0 differently; the lane feed now counts from the first rising edge of the RX word clock, after which every verdict, every log line and the module wake's codes, edges and pitches agreed between them. The reset test and the FIFO case stay on Icarus, because Verilator has no unknown values to count and the FIFO case builds in a second.

Logic flow
----------

RX common block too large to route
   The first cut of the RX common block kept the 16 logical lanes' marker search, rotation and word delay after the steering: 18,794 cells and 0.37 mm2 after synthesis. After global routing its setup slack at the slow corner was -0.31 ns, on about 28 cells from the wake's mask through the lane map's chain into the aligner's candidate offsets and arrivals, and its detailed routing ran about 20 minutes an iteration on one thread. Each RX slice now finds its own marker, rotates its words and delays them by the whole words that the common block sends, as the plan's hardened blocks have it, and the common block only compares the arrivals in a registered tree and picks each lane's delay. The lane map's outputs leave flops. The common block came to 9,927 cells and 0.20 mm2 after synthesis, with +1.1 ns of setup slack at the slow corner, and each slice grew from 3,188 to 3,921 cells.

Alignment handshakes across the block ports
   With the search in the slices, a start pulse and a lock flag across two port registers could have matched a lock from the previous alignment (design review, finding M18). The common block toggles an epoch at every start and counts a lane as locked only when the lane echoes the current epoch. It decides exactly the tree's own latency after the last lock, sends the delays, and reports done only on the first cycle in which every used lane shows the marker with the delay that it echoes back, so no trip through the port registers is counted in cycles.

Flow traps
   This OpenSTA's ``report_worst_slack`` takes no ``-corner``, so the slack script reads ``worst_slack -corner`` on the final database. It has no ``-datapath_only`` either, so the clock crossings are bounded by ``set_max_delay -ignore_clock_latency`` with ``set_false_path -hold``. The router's DRC report and its antenna log are empty when there is nothing to report, so the DRC figure is the router's last violation count, checked against the report's entries, and the antenna figure comes from ``check_antennas`` on the final database. signoff reads only figure names without dots, so each block's own figures are printed as, for example, ``rx_slice_setup_slack_slow_ns``. The derate is measured rather than echoed, from the worst register path's data arrival with the derate and after ``unset_timing_derate``.

Routing threads cost CPU time
   The RX common block's detailed routing is the longest step of the four blocks. Before the register chain below, the whole block took 44 CPU minutes in 14.2 minutes of wall time on four threads and 30.2 in 16.4 on two, so it was moved to one thread, and then took 38 minutes of CI's 51.6 (run record, run 77).

Lane status on the common block's ports
   The RX common block took every lane's code, edges, pitch and scan flags through port registers and sent each lane its forced code, 702 of its 1,757 port bits, only so that the register block could show them. Its flow on one thread was CI's longest path. Neither a lower utilisation and placement density nor global routes pushed up to Metal4 and Metal5 shortened its detailed routing, whose passes took the same time on any die size (run record, run 78). The lanes' fields now stay in their slices, and a register chain runs from the common block through the 18 slices and back: an access to a lane page travels as a token that the addressed slice answers or writes, so a lane read takes 40 cycles and one read is in flight at a time (PITAR registers, Bus). The block came to 1,117 port bits and 8,663 cells after synthesis, and on two routing threads its flow took 13.4 minutes and 24.8 CPU minutes beside the other three blocks, against 25.3 in 25.3 on one thread alone.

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

Crossings that took any input
   ``crossings`` checked none of its inputs, so NaN, infinite values or a time vector of another length went through it to a wrong answer, and 8 of the new measurement tests (design review, finding M15) failed against it. It now raises on a value that is not finite, on unequal lengths and on a decreasing time, and still takes a repeated time point, which ngspice's wrdata output can hold.

Neighbour pulses that were steps
   The calibration run's neighbour sources sent the single bit 1, and a source holds its last level, so each recorded neighbour pulse was the victim's response to a neighbour step. The model superposed it as a one-UI pulse, which gave its crosstalk a false low-frequency part (design review, finding M22). Each neighbour now sends 1 and then 0. The model bench compares each calibrated neighbour pulse (3.5 ns at 5 ps, left and right) with the channel model's own crosstalk pulse (``pitar.channel.in_situ_pulse``: the FFT of the same RLGC values, a 50 ohm source of vdd with a 50 ps 20-80% edge, and the open receiver with its 210 fF). The rms difference is taken at the lag from 0 to 300 ps that fits best, over the channel model's peak to peak, and the worse side is the figure, held to 10% at every corner by the own row ``neighbour_pulses``. Put through the same comparison, run 68's step pulses read 15, 17 and 14% at tt, ss and ff: at tt their peak was right (40.6 against 40.2 mV), but their lowest point was -13.8 mV against -37.2 mV and they held an area of 0.026 V*UI where the channel model's pulse holds none. With one bit and back the error at tt is 2% (1.4 mV rms, peak 40.6 against 40.2 mV, lowest -38.6 against -37.2 mV). The model's eye at tt went from 0.969 to 0.962 UI and its worst margin from 0.718 to 0.700 UI, and the trained code stayed at 43 (run record, runs 68 and 69; run 69 came before the slicer's offset below).

Slicer offset in the model
   The model's slicer had no offset (finding M11). The model bench now runs the slicer bench's deck (``bench/slicer.sp``) at its own corner, once on the corner's models and 20 times on the kit's mismatch sections of the same corner (the mos, res, cap and hbt ``_mismatch`` sections, seeds 1 to 20), and the model carries the nominal offset plus or minus 3 sigma, whichever leaves the smaller bathtub margin at 1e-12. The offset is drawn at the model's own corner, because its nominal part moves with the corner and the kit's mismatch sections belong to one, while CI's slicer row draws its 20 samples at tt only. The nominal offset is 1.30, 1.12 and 2.83 mV at tt, ss and ff, the sigma 6.45, 6.40 and 6.54 mV, and the model carries +20.6, +20.3 and +22.4 mV (run record, run 70). The bench prints the three as slicer_nominal_mv, slicer_sigma_mv and slicer_offset_mv. The model's eye width is compared with the transistors' without the offset, because the transistor eye is measured at ref and carries no offset either.

Sampling instant against the eye centre
   The model and the transistors were compared on eye width alone, which says nothing of where the trained code samples inside the eye (finding M11). The lane bench now saves clkb beside clk and prints each slicer's mean sampling instant less the centre of the eye of the bits that it takes, in UI, positive when late (even_centre_ui and odd_centre_ui). The sampling instant is the rising mid-swing crossing of the slicer's own clock at the slicer (clk for the even slicer, clkb for the odd one), which is how the model defines it. The eye is that of the slicer's bits alone at ref, and its centre is the middle of the open region. The larger magnitude, sample_centre_ui, is held to 0.07 UI at every corner by the own row ``sampling_centre``: the 25 ps step that the timing budget's centring term allows on each side and half of its 20 ps even/odd duty error, 35 ps in all (PITAR architecture, Budgets). Run 70 gives -0.011, -0.019 and -0.015 UI for the even slicer and -0.025, +0.050 and +0.021 UI for the odd one at tt, ss and ff, so at ss the odd slicer samples 0.069 UI (35 ps) later in its eye than the even one.

Even and odd bits in the model
   The model took one victim pulse, launched on an even bit, and sampled odd bits as if the line's input fell exactly a UI after it rose (design review, finding P4). Two effects were missing: the TX's last 2:1 mux gives even and odd bits different widths, and the spine's high time is longer than a UI (by 12.5, 21.9 and 7.7 ps at tt, ss and ff), while the delay table times outb from the line input's falling edge. The calibration now sends a second isolated victim bit on an odd bit, 5.5 ns after the even one, in a run of 31 ns. Both pulses are taken from their places on the even bits' grid, so the odd bit's launch shift (1.9 to 3.1 ps) stays in its pulse. The model superposes each bit's own parity pulse, its odd clock offset adds the spine's duty error, each slicer's margin is judged in the bathtub of the bits that its samples land on, and the width compared with the transistors is the model's own at ref, with no slicer offset on either side. An old one-pulse parameter file is refused. The eye-width error fell from 7.1, 12.2 and 4.0% to 2.6, 9.0 and 0.4% at tt, ss and ff, and outb's offset from out agrees with the transistors (0.040 against 0.033 UI at ss) (run record, run 84). The slicers' centres do not agree yet, up to 0.033 UI apart at ss, where the old model happened to sit within 0.007: in PRBS data the TX's falls after odd bits come about 0.09 UI late, while isolated pulses put the falls after even bits early, because the TX's rising and falling edges differ in shape, which one-bit pulses cannot carry. A least-squares fit of the ss waveform, run outside the project, left 37.5 mV rms with one pulse, 29.9 with the parity pulses and 20.3 with rising and falling edge responses for each parity, so edge responses per parity are the next step (pending list, model_centres).

Trained codes moved by equal runs
   In run 70 the lanes trained to codes 42, 31 and 40 at tt, ss and ff, against 43, 59 and 94 in run 68. At ss the scan found three passing runs of 23 codes (20 to 42, 48 to 70 and 76 to 98), and at ff two of 47 (17 to 63 and 71 to 117). The scan keeps the first of equal runs, while in run 68 the middle run at ss and the second at ff had been one or two codes longer. The plan's tie rule (nearest code 63.5, then the lower; design review, finding M8) was not built then; it came with the hardened logic blocks (Logic, The edge eye kept on a linear delay line). At the lower code the clock path at ss moves by 3.48 ps/mV of vdd_clk, against 4.27 at code 59, which is still above the 2.7 ps/mV that the row ``clock_supply_sensitivity`` allows. With the same codes in run 73 the quick retrain fell back to a full scan on 2 of 18 lanes at ss and 1 at ff, where run 68 had none; those lanes were not traced.

An edge check tighter than the edge's jitter
   After a retrain at ff lane 15 held edges 80 and 125, and the model bench stopped, because the check allowed one code between the RTL's edge and the edge of the model's own scan from bit 0, which put that run at 78 to 125 (a lone passing code at 72 aside). Scans from bits 1000 and 3000 put its left edge at 79. At ff a code is about 9 ps, so the lane's 3 ps rms of random jitter on clock and data and its 45 ps of clock wander move an edge by more than a code between scans on other bits, and the RTL's windows fall on other bits again. The check now scans the lane's model from five start bits (0, 1000, 2000, 3000 and 4000): the trained code must pass in every scan, and each edge must lie within one code of that edge's span over the five. A lane without jitter gives the old rule (run record, run 74).

Source tree
-----------

.. list-table::
   :header-rows: 1
   :widths: 12 88

   * - Folder
     - Contents
   * - ``xschem/``
     - leaf cells as xschem schematics (clk_div2, latch, tx_mux2, tx_driver, pad_esd, clk_rx, dcdl, slicer, sr_latch, vref_div); the delay line's own children are in ``xschem/dcdl/``
   * - ``layout/``
     - the delay line drawn for Magic: ``dcdl.tcl`` draws its cells from rows of fingers, places them, wires them and lays its supply grid, writing the grid's wiring and loads in ``build/layout/dcdl_supply.txt``, and ``make layout`` writes ``build/layout/dcdl.gds``, extracts it (``signoff extract``) and merges each transistor's parallel fingers into one instance (``pitar/merge_fingers.py``) in ``build/extracted/dcdl_merged.spice``, the netlist that every bench holding the delay line simulates; ``extract_variant.tcl`` extracts the same GDS with Magic's high- or low-capacitance wiring (``make dcdl-wiring``)
   * - ``spice/``
     - hand-written levels above the leaves (tx_ser2, tx_ser8, tx_div, tx_lane, tx_clock_lane, rx_deser, rx_lane, spine, rx_clock, lane); ``spine`` is the clock spine's wire and the 17 delay-line inputs that a bench does not hold
   * - ``channel/``
     - the coupled RLGC model of the 20 mm package trace, written by ``pitar/channel.py``
   * - ``ibis/``
     - the IBIS view ``pitar.ibs`` of the TX driver and the receive pad, generated by ``make ibis`` and committed
   * - ``bench/``
     - ngspice decks of the blocks; for the delay line the step bench (``dcdl.sp``: both codes of every carry and the fine codes of taps 0, 8 and 15), the full sweep of all 128 codes (``dcdl_sweep.sp``), the short table run that the lane and model take (``dcdl_table.sp``), and held-code runs for the fine span (``dcdl_span.sp``), for the range of its own configuration (``dcdl_range.sp``) and for its supply sensitivity (``dcdl_vdd.sp``, ``make dcdl-vdd``) or, with the supply unmoved, its delay from the pad at chosen temperatures (``make dcdl-temp``), all on the circuit in ``dcdl_held.inc``, which the supply bench (``pitar/dcdl_supply.py``) also takes with every cell group on its own supply probe; the step bench and the sweep take their clock through copies of clk_rx's output stages into the loaded spine (``spine_buffer.inc``) and carry the lane's clock loads as copies of their clock inputs (``lane_loads.inc``), and every other delay-line deck and the deserialiser's take it through the pad, clk_rx and the spine (``spine_drive.inc``); ``ibis_pads.inc`` holds the receive pad and the data channel as the lane holds them, for the IBIS bench
   * - ``rtl/``
     - the logic as four hardened blocks: the RX slice (``pitar_rx_slice``: FIFO, checker, phase scan with quick retrain, code register and decoder), the TX slice (``pitar_tx_slice``: pattern select, PRBS7, gearbox), and each die's common block (``pitar_rx_common``, ``pitar_tx_common``: wake sequencer, sideband, lane map and steering, word alignment, registers), with the tops ``pitar_tx``, ``pitar_rx`` and ``pitar_top`` as wires between them (register map in ``doc/registers.rst``)
   * - ``flow/``
     - the stock OpenROAD flow of the four blocks (``flow.sh``, run by ``make flow``): a config.mk and an SDC a block, the settings they share, and the script that reads each block's slack at both corners on its final database; ``rx_top`` is the whole RX logic as one block (``make flow-top``)
   * - ``tb/``
     - cocotb benches on Icarus and, for the module cases of the logic bench, Verilator, and the reset test
   * - ``pitar/``
     - the lane model, the measurements, the lane script, the 18-lane wake harness, the logic bench, and the delay line's supply grid solver (``supply_grid.py``) and wiring sums (``wiring.py``), the IBIS sweeps, writer, reader and bench (``ibis.py``), and the datasheet's plots (``plots.py``)
   * - ``signoff/``
     - the sign-off configurations (``pitar.toml``, ``dcdl.toml``), the locked limits and the list of open items
   * - ``tests/``
     - pytest, behavioural stand-ins in ``tests/cases/``, planted faults in ``tests/faults/``
   * - ``doc/``
     - datasheet, design review, design notes and plots

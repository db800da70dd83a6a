PITAR rx_deser capture margins, clocked by the delay line at codes 127 and 0
.include ../spice/rx_deser.spice
.include ../spice/spine.spice
.include spine_drive.inc
.param lo=0 hi={vdd} slo={vdd/2-0.005} shi={vdd/2+0.005}
.param tper=1n tclk=1n
.csparam supply={vdd} tper={tper}

* supplies, with the clock pad, clk_rx and the spine on vdd as well
vdd vdd 0 {vdd}
vspine vdd_spine vdd 0

* The forwarded clock starts at 1 ns from a pad resting at vdd/2, so clk_rx settles within a few
* cycles.

* delay line on the spine's far pin, its code pins fed through 1 kohm. Codes 0 and 127 set all
* eleven pins alike, so one source serves them.
vcode code_source 0 0
rsel0 code_source sel0 1k
rsel1 code_source sel1 1k
rsel2 code_source sel2 1k
rsel3 code_source sel3 1k
rfine0 code_source fine0 1k
rfine1 code_source fine1 1k
rfine2 code_source fine2 1k
rfine3 code_source fine3 1k
rfine4 code_source fine4 1k
rfine5 code_source fine5 1k
rfine6 code_source fine6 1k
xdcdl in sel0 sel1 sel2 sel3 fine0 fine1 fine2 fine3 fine4 fine5 fine6 clk clkb vdd 0 dcdl
* wire-load estimates, about 40 um to each slicer and the deserialiser
c_clk_route clk 0 6f
c_clkb_route clkb 0 6f

* Reset and data are written from an origin at which a rising edge of clk sits 40 ps ahead of the
* centre of the first bit, as after training: a 5 mV decision at ss takes about 200 ps, and the
* StrongARM follows its input until it has decided. The control section moves them onto the
* measured phase of clk.
vrst rst0 0 pwl(0 0 3.3n 0 3.34n {vdd})
xrst rstb rst0 vdd 0 sg13g2_buf_1

* PRBS7 data, each bit either full swing or 5 mV from ref
vpattern source 0 pwl(
+ 0.00n {shi} 1.30n {shi} 1.34n {slo} 1.80n {slo} 1.84n {lo} 2.80n {lo} 2.84n {slo}
+ 3.30n {slo} 3.34n {hi} 3.80n {hi} 3.84n {lo} 4.30n {lo} 4.34n {shi} 4.80n {shi} 4.84n {lo}
+ 5.30n {lo} 5.34n {slo} 5.80n {slo} 5.84n {lo} 6.30n {lo} 6.34n {hi} 6.80n {hi} 6.84n {shi}
+ 7.30n {shi} 7.34n {hi} 8.30n {hi} 8.34n {lo} 9.30n {lo} 9.34n {shi} 9.80n {shi} 9.84n {lo}
+ 10.80n {lo} 10.84n {slo} 11.30n {slo} 11.34n {shi} 11.80n {shi} 11.84n {slo} 12.30n {slo}
+ 12.34n {hi} 13.30n {hi} 13.34n {slo} 13.80n {slo} 13.84n {lo} 14.30n {lo} 14.34n {shi}
+ 15.30n {shi} 15.34n {hi} 15.80n {hi} 15.84n {slo} 16.30n {slo} 16.34n {hi} 16.80n {hi}
+ 16.84n {lo} 17.30n {lo} 17.34n {hi} 17.80n {hi} 17.84n {slo} 18.30n {slo} 18.34n {lo}
+ 18.80n {lo} 18.84n {hi} 19.80n {hi} 19.84n {shi} 20.80n {shi} 20.84n {hi} 21.30n {hi}
+ 21.34n {lo} 21.80n {lo} 21.84n {shi} 22.30n {shi} 22.34n {slo} 22.80n {slo} 22.84n {lo}
+ 23.30n {lo} 23.34n {slo} 23.80n {slo} 23.84n {lo} 24.30n {lo} 24.34n {shi} 24.80n {shi}
+ 24.84n {hi} 25.30n {hi} 25.34n {shi} 25.80n {shi} 25.84n {lo} 27.30n {lo} 27.34n {hi}
+ 27.80n {hi} 27.84n {lo} 28.80n {lo} 28.84n {hi} 29.30n {hi} 29.34n {slo} 30.30n {slo}
+ 30.34n {shi} 31.30n {shi} 31.34n {slo} 31.80n {slo} 31.84n {shi} 32.30n {shi} 32.34n {hi}
+ 32.80n {hi} 32.84n {slo} 33.30n {slo} 33.34n {shi} 33.80n {shi} 33.84n {slo} 34.30n {slo}
+ 34.34n {shi} 35.30n {shi} 35.34n {lo} 35.80n {lo} 35.84n {hi} 36.30n {hi} 36.34n {shi}
+ 37.80n {shi} 37.84n {slo} 38.30n {slo} 38.34n {hi}
+ )
rsource source pad_rx 50

* receiver
xesd_rx pad_rx vdd 0 pad_esd
xref ref vdd 0 vref_div
xslicer_even pad_rx ref clk even even_b vdd 0 slicer
xslicer_odd pad_rx ref clkb odd odd_b vdd 0 slicer
xlatch_even even even_b vdd 0 sr_latch
xlatch_odd odd odd_b vdd 0 sr_latch
xdeser even odd clk clkb rstb q0 q1 q2 q3 q4 q5 q6 q7 clkw vdd 0 rx_deser

* word flops, RTL registers in silicon; clkw also reaches the FIFO write side, about
* eight flop clock pins and 40 fF of wire as in the lane
c_clkw_fifo clkw 0 60f
xcap0 r0 clkw q0 rstb vdd 0 sg13g2_dfrbpq_1
xcap1 r1 clkw q1 rstb vdd 0 sg13g2_dfrbpq_1
xcap2 r2 clkw q2 rstb vdd 0 sg13g2_dfrbpq_1
xcap3 r3 clkw q3 rstb vdd 0 sg13g2_dfrbpq_1
xcap4 r4 clkw q4 rstb vdd 0 sg13g2_dfrbpq_1
xcap5 r5 clkw q5 rstb vdd 0 sg13g2_dfrbpq_1
xcap6 r6 clkw q6 rstb vdd 0 sg13g2_dfrbpq_1
xcap7 r7 clkw q7 rstb vdd 0 sg13g2_dfrbpq_1

.control
set num_threads=1

* worst margins and counts over both codes, kept in variables because every run has its own plot
set even_setup = 1
set even_hold = 1
set odd_setup = 1
set odd_hold = 1
set wrong_most = 0
set compared_fewest = 1000
let align = 8n
let stop = align + 36.5n

* Code 127 gives the largest skew between clk and clkb, code 0 the smallest.
foreach code 127 0
  reset
  if $code > 0
    alter vcode dc = $&supply
  end

  * reset and data wait 100 ns out while the clock settles
  let coefficients = @vpattern[pwl]
  let index = vector(length(coefficients))
  let times = floor(index/2)*2 eq index
  alter @vpattern[pwl] = coefficients + 100n*times
  let coefficients = @vrst[pwl]
  let index = vector(length(coefficients))
  let times = floor(index/2)*2 eq index
  alter @vrst[pwl] = coefficients + 100n*times

  * Training in place: the run pauses at 8 ns, the last rising edge of clk sets the phase, and
  * reset and data are moved to it with at least 0.8 ns to spare before the first bit. clkb
  * keeps whatever skew the line gives it.
  stop when time > $&align
  tran 2p $&stop 0 50p uic
  let vh = supply/2
  let t_aligned = -1
  meas tran t_aligned when v(clk)=$&vh rise=last > /dev/null
  if t_aligned < align - 1.2n
    echo "Error: clk does not run by 8 ns with code $code"
    quit 1
  end
  let origin = t_aligned - 1.03n
  while origin < align - 0.8n
    let origin = origin + tper
  end
  let coefficients = @vpattern[pwl]
  let index = vector(length(coefficients))
  let times = floor(index/2)*2 eq index
  alter @vpattern[pwl] = coefficients + (origin - 100n)*times
  let coefficients = @vrst[pwl]
  let index = vector(length(coefficients))
  let times = floor(index/2)*2 eq index
  alter @vrst[pwl] = coefficients + (origin - 100n)*times
  delete all
  resume

  * how far clk has moved against the data by the end of the run
  let t_final = -1
  meas tran t_final when v(clk)=$&vh rise=last > /dev/null
  if t_final < stop - 1.2n
    echo "Error: clk stops before the end of the run with code $code"
    quit 1
  end
  let moved = t_final - t_aligned
  let moved_ps = (moved - tper*floor(moved/tper + 0.5))/1p
  echo code $code: clk phase moved by $&moved_ps ps from the alignment to the end
  let t_odd = -1
  meas tran t_odd when v(clkb)=$&vh rise=last > /dev/null
  let apart = t_odd - t_final
  let skew_ps = (apart - tper*floor(apart/tper) - tper/2)/1p
  echo code $code: clkb rises $&skew_ps ps away from half a period after clk
  set origin = "$&origin"

  linearize v(vdd) v(source) v(clk) v(pad_rx) v(ref) v(xslicer_even.outp) v(xslicer_even.outn) v(xslicer_odd.outp) v(xslicer_odd.outn) v(xslicer_even.latn) v(xslicer_even.latp) v(xslicer_even.dn) v(xslicer_even.dp) v(xslicer_odd.latn) v(xslicer_odd.latp) v(xslicer_odd.dn) v(xslicer_odd.dp) v(clkb) v(even) v(xdeser.even_late) v(odd) v(clkw) v(xdeser.c2) v(xdeser.c2b) v(xdeser.c4) v(xdeser.c4b) v(xdeser.er) v(xdeser.ea) v(xdeser.eb) v(xdeser.oa) v(xdeser.ob) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(r0) v(r1) v(r2) v(r3) v(r4) v(r5) v(r6) v(r7)

  * logic levels on the 2 ps grid
  let h = time[1] - time[0]
  let n = length(time)
  let vth = v(vdd)[0]/2
  let k_clkb = v(clkb) gt vth
  let k_c2 = v(xdeser.c2) gt vth
  let k_c2b = v(xdeser.c2b) gt vth
  let k_c4 = v(xdeser.c4) gt vth
  let k_c4b = v(xdeser.c4b) gt vth
  let k_clkw = v(clkw) gt vth

  * every capturing stage: its data, its clock pin, and (edge, period, stream), where
  * edge 0 is a latch closing on a falling clock, 1 a flop taking a rising one, and stream 0 is even
  let d_retime = v(xdeser.even_late) gt vth
  let c_retime = k_clkb
  compose a_retime values 0 1n 0
  let d_ea1 = v(xdeser.er) gt vth
  let c_ea1 = k_c2b
  compose a_ea1 values 0 2n 0
  let d_eb1 = d_ea1
  let c_eb1 = k_c2
  compose a_eb1 values 0 2n 0
  let d_oa1 = v(odd) gt vth
  let c_oa1 = k_c2b
  compose a_oa1 values 0 2n 1
  let d_ob1 = d_oa1
  let c_ob1 = k_c2
  compose a_ob1 values 0 2n 1
  let d_eaa = v(xdeser.ea) gt vth
  let c_eaa = k_c4b
  compose a_eaa values 0 4n 0
  let d_eab1 = d_eaa
  let c_eab1 = k_c4
  compose a_eab1 values 0 4n 0
  let d_eba = v(xdeser.eb) gt vth
  let c_eba = k_c4b
  compose a_eba values 0 4n 0
  let d_ebb1 = d_eba
  let c_ebb1 = k_c4
  compose a_ebb1 values 0 4n 0
  let d_oaa = v(xdeser.oa) gt vth
  let c_oaa = k_c4b
  compose a_oaa values 0 4n 1
  let d_oab1 = d_oaa
  let c_oab1 = k_c4
  compose a_oab1 values 0 4n 1
  let d_oba = v(xdeser.ob) gt vth
  let c_oba = k_c4b
  compose a_oba values 0 4n 1
  let d_obb1 = d_oba
  let c_obb1 = k_c4
  compose a_obb1 values 0 4n 1
  let d_q0 = v(q0) gt vth
  let d_q1 = v(q1) gt vth
  let d_q2 = v(q2) gt vth
  let d_q3 = v(q3) gt vth
  let d_q4 = v(q4) gt vth
  let d_q5 = v(q5) gt vth
  let d_q6 = v(q6) gt vth
  let d_q7 = v(q7) gt vth
  compose a_q0 values 1 4n 0
  compose a_q1 values 1 4n 1
  compose a_q2 values 1 4n 0
  compose a_q3 values 1 4n 1
  compose a_q4 values 1 4n 0
  compose a_q5 values 1 4n 1
  compose a_q6 values 1 4n 0
  compose a_q7 values 1 4n 1

  * Each closing edge is searched for once, then predicted a clock period on and refined
  * within 100 ps. Setup runs back from the edge to the last change of the data, hold forward
  * to its next change, each over one clock period; an edge with no change there is no constraint.
  let setup = vector(2) * 0 + 1
  let hold = vector(2) * 0 + 1
  let begin = floor((6n + $origin)/h)
  let guard = floor(100p/h)
  let broken = 0
  foreach name retime ea1 eb1 oa1 ob1 eaa eab1 eba ebb1 oaa oab1 oba obb1 q0 q1 q2 q3 q4 q5 q6 q7
    let dd = d_$name
    let attributes = a_$name
    let rising = attributes[0]
    let cc = k_clkw
    if rising = 0
      let cc = c_$name
    end
    let span = floor(attributes[1]/h + 0.5)
    let stream = attributes[2]
    let index = vector(span + 1)
    let worst_setup = 1
    let worst_hold = 1
    let edges = 0

    let i = begin
    let found = 0
    while found = 0
      if i > begin + span
        let found = -1
      else
        if cc[i] = 1 - rising
          if cc[i + 1] = rising
            let found = 1
          end
        end
        let i = i + 1
      end
    end
    if found < 0
      echo no closing edge found for $name with code $code
      let broken = 1
    end

    let edge = i
    while edge + span < n
      if edges > 40
        echo too many edges for $name with code $code
        let broken = 1
        break
      end
      let low = edge - guard
      let high = edge + guard
      let ones = floor(mean(cc[low, high]) * (high - low + 1) + 0.5)
      if rising = 1
        let edge = high + 1 - ones
      else
        let edge = low + ones
      end
      * the refined edge may move up to 100 ps on, past the last full period of the run
      if edge + span > n - 1
        break
      end
      let final = dd[edge]
      let changed = abs(dd[edge - span, edge] - final)
      let last = vecmax(changed * (index + 1))
      if last > 0
        let slack = (span - last) * h
        if slack < worst_setup
          let worst_setup = slack
        end
      end
      let changed = abs(dd[edge, edge + span] - final)
      let first = vecmin(changed * index + (1 - changed) * 1e9)
      if first < 1e9
        let slack = first * h
        if slack < worst_hold
          let worst_hold = slack
        end
      end
      let edges = edges + 1
      let edge = edge + span
    end
    let setup_ps = worst_setup/1p
    let hold_ps = worst_hold/1p
    echo code $code, $name: $&edges edges, setup $&setup_ps ps, hold $&hold_ps ps
    if worst_setup < setup[stream]
      let setup[stream] = worst_setup
    end
    if worst_hold < hold[stream]
      let hold[stream] = worst_hold
    end
  end

  * bits sent, read mid-bit at the source
  let nsent = 70
  let sent = vector(nsent)
  let b = 0
  while b < nsent
    let sent[b] = v(source)[floor((0.8n + $origin + (b + 0.5) * 0.5n)/h + 0.5)] gt vth
    let b = b + 1
  end

  * words taken by the flops, read 1 ns after each rising edge of clkw; the first one left
  * the deserialiser before it was full and is dropped
  let captured = vector(80) * 0
  let ncap = 0
  let words = 0
  let later = floor(1n/h)
  let i = begin
  while i < n - later - 1
    if k_clkw[i] = 0
      if k_clkw[i + 1] = 1
        if words > 0
          let captured[ncap] = v(r0)[i + later] gt vth
          let captured[ncap + 1] = v(r1)[i + later] gt vth
          let captured[ncap + 2] = v(r2)[i + later] gt vth
          let captured[ncap + 3] = v(r3)[i + later] gt vth
          let captured[ncap + 4] = v(r4)[i + later] gt vth
          let captured[ncap + 5] = v(r5)[i + later] gt vth
          let captured[ncap + 6] = v(r6)[i + later] gt vth
          let captured[ncap + 7] = v(r7)[i + later] gt vth
          let ncap = ncap + 8
        end
        let words = words + 1
      end
    end
    let i = i + 1
  end
  if ncap < 32
    echo only $&ncap bits captured
    let broken = 1
  end

  * errors at the best whole-bit latency
  let captured = captured[0, ncap - 1]
  let wrong = ncap
  let latency = -1
  let shift = 0
  while shift + ncap <= nsent
    let count = floor(mean(abs(captured - sent[shift, shift + ncap - 1])) * ncap + 0.5)
    if count < wrong
      let wrong = count
      let latency = shift
    end
    let shift = shift + 1
  end
  echo code $code: first captured bit is bit $&latency of the pattern

  * which bits were wrong, and whether they were 5 mV bits
  if latency >= 0
    let b = 0
    while b < ncap
      if captured[b] ne sent[latency + b]
        let bit = latency + b
        let level = v(source)[floor((0.8n + $origin + (bit + 0.5) * 0.5n)/h + 0.5)]
        let small = abs(level - vth) lt 0.01
        echo code $code: pattern bit $&bit taken wrong, 5 mV bit $&small
      end
      let b = b + 1
    end
  end

  * Each 5 mV bit: its slicer's decision time (second buffers apart by vdd/2, -1 when they never
  * part within 700 ps), that slicer's clock high time, and the input, ref and inner nodes at the
  * rising edge that takes it.
  if latency >= 0
    let apart_even = abs(v(xslicer_even.outp) - v(xslicer_even.outn))
    let apart_odd = abs(v(xslicer_odd.outp) - v(xslicer_odd.outn))
    let around = floor(150p/h)
    let late = floor(700p/h)
    let probe_index = vector(late + 1)
    let b = 0
    while b < ncap
      let bit = latency + b
      let centre = 0.8n + $origin + (bit + 0.5) * 0.5n
      let level = v(source)[floor(centre/h + 0.5)]
      if abs(level - vth) lt 0.01
        let low = floor((centre - 40p)/h + 0.5) - around
        let high = low + 2*around
        let even_slicer = 0
        if v(clk)[low] lt vth
          if v(clk)[high] gt vth
            let even_slicer = 1
          end
        end
        if even_slicer = 1
          let clock = v(clk)
          let apart = apart_even
          let latch_nodes = v(xslicer_even.latn) - v(xslicer_even.latp)
          let drains = v(xslicer_even.dn) - v(xslicer_even.dp)
        else
          let clock = v(clkb)
          let apart = apart_odd
          let latch_nodes = v(xslicer_odd.latn) - v(xslicer_odd.latp)
          let drains = v(xslicer_odd.dn) - v(xslicer_odd.dp)
        end
        let rise = low + floor(mean(clock[low, high] lt vth)*(high - low + 1) + 0.5)
        let lead_ps = (centre - time[rise])/1p
        let falling = clock[rise, rise + late] lt vth
        let fall = vecmin(falling*probe_index + (1 - falling)*1e9)
        let high_ps = fall*h/1p
        let separated = apart[rise, rise + late] gt vth
        let decided = vecmin(separated*probe_index + (1 - separated)*1e9)
        let decision_ps = -1
        if decided < 1e9
          let decision_ps = decided*h/1p
        end
        let input_mv = (v(pad_rx)[rise] - v(ref)[rise])/1m
        let ref_mv = (v(ref)[rise] - vth)/1m
        let latch_mv = latch_nodes[rise]/1m
        let drains_mv = drains[rise]/1m
        let right = captured[b] eq sent[bit]
        echo code $code: 5 mV bit $&bit, even slicer $&even_slicer, right $&right: edge $&lead_ps ps before the bit centre, clock high $&high_ps ps, decided after $&decision_ps ps, input $&input_mv mV, ref $&ref_mv mV, latn - latp $&latch_mv mV, dn - dp $&drains_mv mV
      end
      let b = b + 1
    end
  end

  if broken > 0
    echo "Error: the capture analysis failed with code $code"
    quit 1
  end
  let even_setup_ps = setup[0]/1p
  let even_hold_ps = hold[0]/1p
  let odd_setup_ps = setup[1]/1p
  let odd_hold_ps = hold[1]/1p
  echo code $code: even setup $&even_setup_ps ps, hold $&even_hold_ps ps, odd setup $&odd_setup_ps ps, hold $&odd_hold_ps ps, $&wrong of $&ncap bits wrong

  * keep the worst of both codes
  let value = setup[0]
  if value < $even_setup
    set even_setup = "$&value"
  end
  let value = hold[0]
  if value < $even_hold
    set even_hold = "$&value"
  end
  let value = setup[1]
  if value < $odd_setup
    set odd_setup = "$&value"
  end
  let value = hold[1]
  if value < $odd_hold
    set odd_hold = "$&value"
  end
  if wrong > $wrong_most
    set wrong_most = "$&wrong"
  end
  if ncap < $compared_fewest
    set compared_fewest = "$&ncap"
  end
end

let even_setup_ps = $even_setup/1p
let even_hold_ps = $even_hold/1p
let odd_setup_ps = $odd_setup/1p
let odd_hold_ps = $odd_hold/1p
let bits_wrong = $wrong_most
let bits_compared = $compared_fewest
echo even_setup_ps = $&even_setup_ps
echo even_hold_ps = $&even_hold_ps
echo odd_setup_ps = $&odd_setup_ps
echo odd_hold_ps = $&odd_hold_ps
echo bits_wrong = $&bits_wrong
echo bits_compared = $&bits_compared
.endc
.end

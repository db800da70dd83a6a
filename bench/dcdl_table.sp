PITAR delay line: short table of 16 coarse and 7 fine delays, summed to 128 codes

.param vdd=1.2
.param tper=1n tclk=3n edge=50p

* Worst-corner bounds on the delay through the line (code 0, one tap, one fine unit), with mismatch.
* They size each code's slot, so that a code changes only after its measured edges have left the line.
* The guard covers the clock's way from its source through the pad, clk_rx and the spine to in,
* about 0.45 ns at ss.
.param dline0=1.5n dtap=0.155n dfine=0.02n guard=0.6n

* A code is set one period before the source edge that measures it, so that edge is launched at least
* one period after the change. Its rising and falling launches come half a period apart, and the next
* code waits until both have left the line. Slots count half periods from tclk.
.func slots(bound) {ceil((1.5*tper + bound + guard)/(tper/2))}
.func change(half) {tclk + half*tper/2 - tper}

* Codes 0 to 7, then 8, 16 .. 120. Code 0 is measured on the third launch, because the first one
* comes through clk_rx's start and the line's own.
.param h0=4
.param hf1={h0 + slots(dline0)}
.param hf2={hf1 + slots(dline0 + 1*dfine)}
.param hf3={hf2 + slots(dline0 + 2*dfine)}
.param hf4={hf3 + slots(dline0 + 3*dfine)}
.param hf5={hf4 + slots(dline0 + 4*dfine)}
.param hf6={hf5 + slots(dline0 + 5*dfine)}
.param hf7={hf6 + slots(dline0 + 6*dfine)}
.param hc1={hf7 + slots(dline0 + 7*dfine)}
.param hc2={hc1 + slots(dline0 + 1*dtap)}
.param hc3={hc2 + slots(dline0 + 2*dtap)}
.param hc4={hc3 + slots(dline0 + 3*dtap)}
.param hc5={hc4 + slots(dline0 + 4*dtap)}
.param hc6={hc5 + slots(dline0 + 5*dtap)}
.param hc7={hc6 + slots(dline0 + 6*dtap)}
.param hc8={hc7 + slots(dline0 + 7*dtap)}
.param hc9={hc8 + slots(dline0 + 8*dtap)}
.param hc10={hc9 + slots(dline0 + 9*dtap)}
.param hc11={hc10 + slots(dline0 + 10*dtap)}
.param hc12={hc11 + slots(dline0 + 11*dtap)}
.param hc13={hc12 + slots(dline0 + 12*dtap)}
.param hc14={hc13 + slots(dline0 + 13*dtap)}
.param hc15={hc14 + slots(dline0 + 14*dtap)}
.param hend={hc15 + slots(dline0 + 15*dtap)}

.param tf1={change(hf1)} tf2={change(hf2)} tf3={change(hf3)} tf4={change(hf4)} tf5={change(hf5)}
.param tf6={change(hf6)} tf7={change(hf7)}
.param tc1={change(hc1)} tc2={change(hc2)} tc3={change(hc3)} tc4={change(hc4)} tc5={change(hc5)}
.param tc6={change(hc6)} tc7={change(hc7)} tc8={change(hc8)} tc9={change(hc9)} tc10={change(hc10)}
.param tc11={change(hc11)} tc12={change(hc12)} tc13={change(hc13)} tc14={change(hc14)} tc15={change(hc15)}
.param tlast={change(hend)}
.csparam tper={tper} tclk={tclk} tlast={tlast} h0={h0}

* supplies
vdd vdd 0 {vdd}
vspine vdd_spine 0 {vdd}

* 1 GHz clock through the pad, clk_rx and the spine
.include ../spice/spine.spice
.include spine_drive.inc

* coarse select, binary, one step at each tc
vsel0 sel0_source 0 pwl(0 0 {tc1} 0 {tc1+edge} {vdd} {tc2} {vdd} {tc2+edge} 0 {tc3} 0 {tc3+edge} {vdd}
+ {tc4} {vdd} {tc4+edge} 0 {tc5} 0 {tc5+edge} {vdd} {tc6} {vdd} {tc6+edge} 0 {tc7} 0 {tc7+edge} {vdd}
+ {tc8} {vdd} {tc8+edge} 0 {tc9} 0 {tc9+edge} {vdd} {tc10} {vdd} {tc10+edge} 0 {tc11} 0 {tc11+edge} {vdd}
+ {tc12} {vdd} {tc12+edge} 0 {tc13} 0 {tc13+edge} {vdd} {tc14} {vdd} {tc14+edge} 0 {tc15} 0 {tc15+edge} {vdd})
vsel1 sel1_source 0 pwl(0 0 {tc2} 0 {tc2+edge} {vdd} {tc4} {vdd} {tc4+edge} 0 {tc6} 0 {tc6+edge} {vdd}
+ {tc8} {vdd} {tc8+edge} 0 {tc10} 0 {tc10+edge} {vdd} {tc12} {vdd} {tc12+edge} 0 {tc14} 0 {tc14+edge} {vdd})
vsel2 sel2_source 0 pwl(0 0 {tc4} 0 {tc4+edge} {vdd} {tc8} {vdd} {tc8+edge} 0 {tc12} 0 {tc12+edge} {vdd})
vsel3 sel3_source 0 pwl(0 0 {tc8} 0 {tc8+edge} {vdd})

* fine thermometer, one more unit at each tf, all off again at tc1
vfine0 fine0_source 0 pwl(0 0 {tf1} 0 {tf1+edge} {vdd} {tc1} {vdd} {tc1+edge} 0)
vfine1 fine1_source 0 pwl(0 0 {tf2} 0 {tf2+edge} {vdd} {tc1} {vdd} {tc1+edge} 0)
vfine2 fine2_source 0 pwl(0 0 {tf3} 0 {tf3+edge} {vdd} {tc1} {vdd} {tc1+edge} 0)
vfine3 fine3_source 0 pwl(0 0 {tf4} 0 {tf4+edge} {vdd} {tc1} {vdd} {tc1+edge} 0)
vfine4 fine4_source 0 pwl(0 0 {tf5} 0 {tf5+edge} {vdd} {tc1} {vdd} {tc1+edge} 0)
vfine5 fine5_source 0 pwl(0 0 {tf6} 0 {tf6+edge} {vdd} {tc1} {vdd} {tc1+edge} 0)
vfine6 fine6_source 0 pwl(0 0 {tf7} 0 {tf7+edge} {vdd} {tc1} {vdd} {tc1+edge} 0)

* code pins through a 1 kohm source
rsel0 sel0_source sel0 1k
rsel1 sel1_source sel1 1k
rsel2 sel2_source sel2 1k
rsel3 sel3_source sel3 1k
rfine0 fine0_source fine0 1k
rfine1 fine1_source fine1 1k
rfine2 fine2_source fine2 1k
rfine3 fine3_source fine3 1k
rfine4 fine4_source fine4 1k
rfine5 fine5_source fine5 1k
rfine6 fine6_source fine6 1k

xdut in sel0 sel1 sel2 sel3 fine0 fine1 fine2 fine3 fine4 fine5 fine6 out outb vdd 0 dcdl

* lane loads: even slicer and the /2 divider on out, odd slicer and the even retiming latch on outb,
* and about 40 um of route to each
xslicer_even data ref out even_q even_qb vdd 0 slicer
xslicer_odd data ref outb odd_q odd_qb vdd 0 slicer
xdiv out vdd half halfb vdd 0 clk_div2
xretime half outb even evenb vdd 0 latch
c_out_route out 0 6f
c_outb_route outb 0 6f

* slicer inputs: a steady level above ref from a 50 ohm source, and the lane's own reference
vdata data_source 0 {vdd/2+0.1}
rdata data_source data 50
xref ref vdd 0 vref_div

.control
set num_threads=1
* a period past the last code, so that its pulses end inside the run
let tstop = tlast + tper
tran 20p $&tstop uic
let vh = mean(v(vdd))/2

* the first edges after start-up give a first guess of the code-0 delay
let t_in = -1
let t_out = -1
let t_inb = -1
let t_outb = -1
meas tran t_in when v(in)=$&vh rise=1 td=$&tclk > /dev/null
meas tran t_out when v(out)=$&vh rise=1 td=$&tclk > /dev/null
meas tran t_inb when v(in)=$&vh fall=1 td=$&tclk > /dev/null
meas tran t_outb when v(outb)=$&vh rise=1 td=$&t_inb > /dev/null
if t_in < 0 or t_out < 0 or t_inb < 0 or t_outb < 0
  echo "Error: no first edge on in, out or outb"
  quit 1
end
let guess = t_out - t_in
let guessb = t_outb - t_inb

* Codes 0 to 7 and then 8 to 120 in eights. Each code is measured on the first rising and falling
* launches at least a period after its own change, and its edges must have left the line before the
* next change. Both changes are read off the code pins: fine unit j switches on for code j+1, and
* sel0 rises at every odd coarse change and falls at every even one.
let delay = vector(23)
let delayb = vector(23)
let opened = tclk + h0*tper/2
let q = 0
while q < 23
  let c = q - 7
  let this = q
  if q > 7
    let this = 8*c
  end

  let closed = tlast
  if q < 7
    let closed = -1
    meas tran closed when v(fine$&q)=$&vh rise=1 td=$&opened > /dev/null
  end
  if q > 6 and q < 22
    let closed = -1
    if floor((q - 6)/2) = (q - 6)/2
      meas tran closed when v(sel0)=$&vh fall=1 td=$&opened > /dev/null
    else
      meas tran closed when v(sel0)=$&vh rise=1 td=$&opened > /dev/null
    end
  end
  if closed < 0
    echo "Error: no code change found after code $&this"
    quit 1
  end

  let t_in = -1
  let t_inb = -1
  meas tran t_in when v(in)=$&vh rise=1 td=$&opened > /dev/null
  meas tran t_inb when v(in)=$&vh fall=1 td=$&opened > /dev/null
  if t_in < 0 or t_inb < 0
    echo "Error: no launch for code $&this"
    quit 1
  end
  let from = t_in + guess - tper/2
  let fromb = t_inb + guessb - tper/2
  let t_out = -1
  let t_end = -1
  let t_outb = -1
  let t_endb = -1
  meas tran t_out when v(out)=$&vh rise=1 td=$&from > /dev/null
  meas tran t_end when v(out)=$&vh fall=1 td=$&t_out > /dev/null
  if t_out > 0 and t_end > 0 and t_end - t_out < tper/4
    let t_after = t_end
    let t_out = -1
    meas tran t_out when v(out)=$&vh rise=1 td=$&t_after > /dev/null
  end
  meas tran t_outb when v(outb)=$&vh rise=1 td=$&fromb > /dev/null
  meas tran t_endb when v(outb)=$&vh fall=1 td=$&t_outb > /dev/null
  if t_outb > 0 and t_endb > 0 and t_endb - t_outb < tper/4
    let t_after = t_endb
    let t_outb = -1
    meas tran t_outb when v(outb)=$&vh rise=1 td=$&t_after > /dev/null
  end
  if t_out < 0 or t_outb < 0
    echo "Error: no edge on out or outb at code $&this"
    quit 1
  end
  if t_out gt closed or t_outb gt closed
    echo "Error: code $&this was still in the line when the next code was set"
    quit 1
  end
  let guess = t_out - t_in
  let guessb = t_outb - t_inb
  let opened = closed + tper
  let delay[q] = guess*1e12
  let delayb[q] = guessb*1e12
  let q = q + 1
end

* delay(8c+f) = delay(8c) + delay(f) - delay(0)
let k = 0
while k < 128
  let c = floor(k/8)
  let f = k - 8*c
  let where = c + 7
  if c = 0
    let where = 0
  end
  let now = delay[where] + delay[f] - delay[0]
  let nowb = delayb[where] + delayb[f] - delayb[0]
  if k = 0
    echo "$&k $&now $&nowb" > dcdl_table.txt
  else
    echo "$&k $&now $&nowb" >> dcdl_table.txt
  end
  let k = k + 1
end

* taps from the coarse codes, the fine span from codes 0 and 7
let coarse = vector(16)
let coarseb = vector(16)
let coarse[0] = delay[0]
let coarseb[0] = delayb[0]
let c = 1
while c < 16
  let coarse[c] = delay[c + 7]
  let coarseb[c] = delayb[c + 7]
  let c = c + 1
end
let tap = coarse[1,15] - coarse[0,14]
let tapb = coarseb[1,15] - coarseb[0,14]
let tap_min_ps = vecmin(tap)
let tap_max_ps = vecmax(tap)
if vecmin(tapb) < tap_min_ps
  let tap_min_ps = vecmin(tapb)
end
if vecmax(tapb) > tap_max_ps
  let tap_max_ps = vecmax(tapb)
end
let span = delay[7] - delay[0]
let spanb = delayb[7] - delayb[0]
let fine_span_ratio = (span + spanb)/(mean(tap) + mean(tapb))
let carry = tap - span
let carryb = tapb - spanb
let carry_min_ps = vecmin(carry)
let carry_max_ps = vecmax(carry)
if vecmin(carryb) < carry_min_ps
  let carry_min_ps = vecmin(carryb)
end
if vecmax(carryb) > carry_max_ps
  let carry_max_ps = vecmax(carryb)
end
let range_ps = coarse[15] + span - coarse[0]
let range_b = coarseb[15] + spanb - coarseb[0]
if range_b < range_ps
  let range_ps = range_b
end
print tap_min_ps tap_max_ps fine_span_ratio carry_min_ps carry_max_ps range_ps
.endc
.end

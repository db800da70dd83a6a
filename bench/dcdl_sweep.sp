PITAR delay line: delay of every code on out and outb at 1 GHz

.param tper=1n tclk=3n edge=50p

* Every node starts at 0 V (uic), so the first code is measured only after the clock has run for
* settle.
.param settle=3n

* Upper bounds on the delay through the line (code 0, one tap, one fine unit) over every corner and
* mismatch, only to size the two short runs that measure codes 0 and 127 first. The slots add the
* clock's measured lead from its source to in, and the guard on top.
.param dline0=1.6n dtap=0.17n dfine=0.025n lead0=0.8n guard=0.2n
.csparam tper={tper} tclk={tclk} edge={edge} settle={settle} dline0={dline0} dtap={dtap} dfine={dfine} guard={guard}
.csparam lead0={lead0}
.csparam supply={vdd}

* supplies, the line's own for its energy
vdd vdd 0 {vdd}
vclk vdd_clk 0 {vdd}

* 1 GHz clock through copies of clk_rx's output stages and the spine, as in the step bench
vspine vdd_spine 0 {vdd}
.include ../spice/spine.spice
.include spine_buffer.inc

* code pins through a 1 kohm source, with waveforms that the control section writes
vsel0 sel0_source 0 pwl(0 0 1n 0)
vsel1 sel1_source 0 pwl(0 0 1n 0)
vsel2 sel2_source 0 pwl(0 0 1n 0)
vsel3 sel3_source 0 pwl(0 0 1n 0)
vfine0 fine0_source 0 pwl(0 0 1n 0)
vfine1 fine1_source 0 pwl(0 0 1n 0)
vfine2 fine2_source 0 pwl(0 0 1n 0)
vfine3 fine3_source 0 pwl(0 0 1n 0)
vfine4 fine4_source 0 pwl(0 0 1n 0)
vfine5 fine5_source 0 pwl(0 0 1n 0)
vfine6 fine6_source 0 pwl(0 0 1n 0)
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

xdut in sel0 sel1 sel2 sel3 fine0 fine1 fine2 fine3 fine4 fine5 fine6 out outb vdd_clk 0 dcdl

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
save v(in) v(out) v(outb) v(vdd) v(vdd_clk) vclk#branch

* vectors that outlive the runs below, set element by element
let change = vector(129)
let ends = vector(2)
let lead = vector(1)

* flat waveforms that hold a code
let low = vector(4)*0
let low[2] = 1e-9
let high = low
let high[1] = supply
let high[3] = supply

* Codes 0 and 127, each held from the start in a short run. The line starts from 0 V, so the delays
* and the lead are read on the second cycle, and the first rising launch only tells which output edge
* belongs to which launch. The lead counts from the source's lowest point, so it holds the quarter
* period to its middle.
let t_src = tclk + tper
let t_srcb = tclk + 1.5*tper
foreach code 0 127
  foreach name vsel0 vsel1 vsel2 vsel3 vfine0 vfine1 vfine2 vfine3 vfine4 vfine5 vfine6
    if $code > 0
      alter $name pwl = high
    else
      alter $name pwl = low
    end
  end
  let probe = t_srcb + lead0 + dline0
  if $code > 0
    let probe = probe + 15*dtap + 7*dfine
  end
  tran 20p $&probe uic
  let vh = mean(v(vdd))/2
  let t_first = -1
  let t_firstout = -1
  let t_in = -1
  let t_inb = -1
  meas tran t_first when v(in)=$&vh rise=1 td=$&tclk > /dev/null
  meas tran t_firstout when v(out)=$&vh rise=1 td=$&t_first > /dev/null
  meas tran t_in when v(in)=$&vh rise=1 td=$&t_src > /dev/null
  meas tran t_inb when v(in)=$&vh fall=1 td=$&t_srcb > /dev/null
  if t_first < 0 or t_firstout < 0 or t_in < 0 or t_inb < 0
    echo "Error: no first edges with code $code held"
    quit 1
  end
  let from = t_in + t_firstout - t_first - tper/2
  let fromb = t_inb + t_firstout - t_first - tper/2
  let t_out = -1
  let t_outb = -1
  meas tran t_out when v(out)=$&vh rise=1 td=$&from > /dev/null
  meas tran t_outb when v(outb)=$&vh rise=1 td=$&fromb > /dev/null
  if t_out < 0 or t_outb < 0
    echo "Error: no edge on out or outb with code $code held"
    quit 1
  end
  if t_in - t_src gt lead
    let lead[0] = t_in - t_src
  end
  if t_inb - t_srcb gt lead
    let lead[0] = t_inb - t_srcb
  end
  let longest = t_out - t_in
  if t_outb - t_inb gt longest
    let longest = t_outb - t_inb
  end
  if $code > 0
    let ends[1] = longest
  else
    let ends[0] = longest
  end
end
if lead gt lead0
  echo "Error: the clock's lead of $&lead s is above its bound"
  quit 1
end

* Code k is set at change[k], one period before the source edge that first measures it. Its rising
* and falling launches come half a period apart, and code k+1 waits until both have left the line,
* allowing 5% and 50 ps over the straight line through codes 0 and 127. The run goes on a period
* past change[128], so the last pulses end inside it.
let half = 2 + 2*settle/tper
let k = 0
while k < 128
  let change[k] = tclk + half*tper/2 - tper
  let bound = 1.05*(ends[0] + (ends[1] - ends[0])*k/127) + 50e-12
  let half = half + ceil((1.5*tper + lead + bound + guard)/(tper/2))
  let k = k + 1
end
let change[128] = tclk + half*tper/2 - tper
let stop = change[128] + tper

* waveforms of the code pins: binary coarse select, thermometer fine
let points = vector(300)
let bit = 0
foreach name vsel0 vsel1 vsel2 vsel3 vfine0 vfine1 vfine2 vfine3 vfine4 vfine5 vfine6
  let last = 0
  let points[0] = 0
  let points[1] = 0
  let n = 2
  let k = 1
  while k < 128
    let coarse = floor(k/8)
    let level = floor(coarse/2^bit) - 2*floor(coarse/2^(bit + 1))
    if bit > 3
      let level = 0
      if k - 8*coarse > bit - 4
        let level = 1
      end
    end
    if level ne last
      let points[n] = change[k]
      let points[n + 1] = last*supply
      let points[n + 2] = change[k] + edge
      let points[n + 3] = level*supply
      let n = n + 4
      let last = level
    end
    let k = k + 1
  end
  let top = n - 1
  let wave = points[0,$&top]
  alter $name pwl = wave
  let bit = bit + 1
end

tran 20p $&stop uic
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

* One rising and one falling launch a code, the first ones a period after its change. An output pulse
* shorter than a quarter period is skipped.
let delay = vector(128)
let delayb = vector(128)
let k = 0
while k < 128
  let opened = change[k] + edge + tper
  let closed = change[k + 1]
  let t_in = -1
  let t_inb = -1
  meas tran t_in when v(in)=$&vh rise=1 td=$&opened > /dev/null
  meas tran t_inb when v(in)=$&vh fall=1 td=$&opened > /dev/null
  if t_in < 0 or t_inb < 0
    echo "Error: no launch for code $&k"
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
    echo "Error: no edge on out or outb at code $&k"
    quit 1
  end
  if t_out gt closed or t_outb gt closed
    echo "Error: code $&k was still in the line when the next code was set"
    quit 1
  end
  let guess = t_out - t_in
  let guessb = t_outb - t_inb
  let now = guess*1e12
  let nowb = guessb*1e12
  let delay[k] = now
  let delayb[k] = nowb
  if k = 0
    echo "$&k $&now $&nowb" > dcdl_delays.txt
  else
    echo "$&k $&now $&nowb" >> dcdl_delays.txt
  end
  let k = k + 1
end

* energy a cycle from vdd_clk over two cycles of code 64, from its first measured launch
let from = change[64] + tper
let to = from + 2*tper
if to gt change[65]
  echo "Error: code 64 is shorter than its energy window"
  quit 1
end
meas tran charge integ i(vclk) from=$&from to=$&to > /dev/null
let energy_pj_per_cycle = -charge*mean(v(vdd_clk))/2*1e12

let step = delay[1,127] - delay[0,126]
let stepb = delayb[1,127] - delayb[0,126]
let range_ps = delay[127] - delay[0]
let range_b = delayb[127] - delayb[0]
if range_b < range_ps
  let range_ps = range_b
end
let step_min_ps = vecmin(step)
let step_max_ps = vecmax(step)
if vecmin(stepb) < step_min_ps
  let step_min_ps = vecmin(stepb)
end
if vecmax(stepb) > step_max_ps
  let step_max_ps = vecmax(stepb)
end
print range_ps step_min_ps step_max_ps energy_pj_per_cycle

.endc

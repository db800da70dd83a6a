PITAR delay line: both codes of every carry and the fine codes of taps 0, 8 and 15, the rest from the fine profile

.param tper=1n tclk=1n edge=50p

* Every node starts at 0 V (uic), so the main run's first code is measured only after the clock has
* run for settle.
.param settle=1n

* Time for which a newly selected path carries the running clock before the launch that measures its
* code reaches the code's tap: one edge of the other sense has then gone through every stage of the
* new path, as in the running lane. Half a period gives the same delays as a whole one within the
* bench's numerical noise (design notes, Step bench).
.param path_settle=0.5n

* Worst-corner bounds on the delay through the line (code 0, one tap, one fine unit) and on the clock's
* lead from the source's lowest point to in, with mismatch. They only size the two short runs that
* hold codes 0 and 127. The main run's slots take the two delays measured there, and its code changes
* follow the lead measured there.
.param dline0=1.5n dtap=0.155n dfine=0.02n lead0=0.8n guard=50p
.csparam tper={tper} tclk={tclk} edge={edge} settle={settle} dline0={dline0} dtap={dtap} dfine={dfine}
.csparam lead0={lead0} guard={guard} supply={vdd} path_settle={path_settle}

* supplies, the line's own for its energy
vdd vdd 0 {vdd}
vclk vdd_clk 0 {vdd}

* 1 GHz clock through copies of clk_rx's output stages and the loaded spine; the bench prints the
* edges at in beside the clock receiver bench's spine rows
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

* lane loads, as the clock inputs of the even slicer and the /2 divider on out and of the odd slicer
* and the even retiming latch on outb, and about 40 um of route to each
.include lane_loads.inc
xslicer_even out vdd 0 slicer_clock
xslicer_odd outb vdd 0 slicer_clock
xdiv out vdd 0 div2_clock
xretime outb vdd 0 latch_clock
c_out_route out 0 6f
c_outb_route outb 0 6f

.control
set num_threads=1
save v(in) v(out) v(outb) v(vdd) v(vdd_clk) vclk#branch

* vectors that outlive the runs below, set element by element
let ends = vector(2)
let lead = vector(1)
let codes = vector(50)
let change = vector(51)
let middle = vector(1)
let early = vector(50)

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

* the codes measured: both codes of every carry, and all of taps 0, 8 and 15
let middle[0] = -1
let n = 0
let k = 0
while k < 128
  let fine = k - 8*floor(k/8)
  if fine = 0 or fine = 7 or k lt 8 or (k ge 64 and k lt 72) or k ge 120
    if n ge 50
      echo "Error: more than 50 codes to measure"
      quit 1
    end
    let codes[n] = k
    if k = 64
      let middle[0] = n
    end
    let n = n + 1
  end
  let k = k + 1
end
if n ne 50 or middle lt 0
  echo "Error: $&n codes to measure instead of 50"
  quit 1
end

* Code codes[i] is set at change[i], early enough that the launch which first measures it reaches
* the code's tap path_settle and the pin edge after the change. The chain runs whatever the code, so
* that launch may leave in before the change. The chain's delay from tap 0 to the code's tap counts
* at most 85% of the mean tap delay through codes 0 and 127, and the main run checks that bound
* against the measured delays, taking the chain's delay as the code's delay less that of the same
* fine code at tap 0. The rising and falling launches of a code come half a period apart, and the
* next code waits until both have left the line, allowing 2% and 40 ps over the straight line through
* codes 0 and 127, and the guard for the lead's drift. The slot of code 64 is at least three periods,
* for its energy window. The run goes on a period past change[50], so the last pulses end inside it.
let shift = lead - edge - guard
let tap_lb = 0.85*(ends[1] - ends[0])/16
let i = 0
while i < 50
  let early[i] = floor(codes[i]/8)*tap_lb
  let i = i + 1
end
let half = 2 + 2*settle/tper
let i = 0
while i < 50
  let change[i] = tclk + half*tper/2 - path_settle + shift + early[i]
  let bound = 1.02*(ends[0] + (ends[1] - ends[0])*codes[i]/127) + 40e-12
  let slot = path_settle + tper/2 + edge + guard + bound + guard
  if i lt 49
    let slot = slot - early[i + 1]
  end
  if i = middle and slot lt 3*tper + early[i]
    let slot = 3*tper + early[i]
  end
  let half = half + ceil(slot/(tper/2))
  let i = i + 1
end
let change[50] = tclk + half*tper/2 - path_settle + shift
let stop = change[50] + tper

* waveforms of the code pins: binary coarse select, thermometer fine
let points = vector(210)
let bit = 0
foreach name vsel0 vsel1 vsel2 vsel3 vfine0 vfine1 vfine2 vfine3 vfine4 vfine5 vfine6
  let last = 0
  let points[0] = 0
  let points[1] = 0
  let n = 2
  let i = 1
  while i < 50
    let coarse = floor(codes[i]/8)
    let level = floor(coarse/2^bit) - 2*floor(coarse/2^(bit + 1))
    if bit > 3
      let level = 0
      if codes[i] - 8*coarse > bit - 4
        let level = 1
      end
    end
    if level ne last
      let points[n] = change[i]
      let points[n + 1] = last*supply
      let points[n + 2] = change[i] + edge
      let points[n + 3] = level*supply
      let n = n + 4
      let last = level
    end
    let i = i + 1
  end
  let top = n - 1
  let wave = points[0,$&top]
  alter $name pwl = wave
  let bit = bit + 1
end

* The largest step is 19 ps, not 20: the codes of one tap change whole half periods apart, and on a
* 20 ps grid a time point fell within 3e-21 s of a code pin's corner at ss, where ngspice stopped with
* "timestep too small" (at 146.8 ns, and in run 52's first mismatch sample at 147 ns).
tran 20p $&stop 0 19p uic
let vh = mean(v(vdd))/2

* 20-80% edges at in over 20 cycles after the settling time, to be read beside the clock receiver
* bench's spine rows
let v20 = 0.4*vh
let v80 = 1.6*vh
let rise_sum = 0
let fall_sum = 0
let edges = 0
let t = tclk + settle
while edges < 20
  let r20 = -1
  let r80 = -1
  let f80 = -1
  let f20 = -1
  meas tran r20 when v(in)=$&v20 rise=1 td=$&t > /dev/null
  meas tran r80 when v(in)=$&v80 rise=1 td=$&r20 > /dev/null
  meas tran f80 when v(in)=$&v80 fall=1 td=$&r80 > /dev/null
  meas tran f20 when v(in)=$&v20 fall=1 td=$&f80 > /dev/null
  if r20 < 0 or r80 < 0 or f80 < 0 or f20 < 0
    echo "Error: the 20-80% edges at in were not found"
    quit 1
  end
  let rise_sum = rise_sum + r80 - r20
  let fall_sum = fall_sum + f20 - f80
  let edges = edges + 1
  let t = f20
end
let in_rise_ps = rise_sum/20*1e12
let in_fall_ps = fall_sum/20*1e12
print in_rise_ps in_fall_ps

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
let slack = tper
let ahead_least = tper
let i = 0
while i < 50
  let code = codes[i]
  let opened = change[i] + path_settle - early[i]
  let closed = change[i + 1]
  let t_in = -1
  let t_inb = -1
  meas tran t_in when v(in)=$&vh rise=1 td=$&opened > /dev/null
  meas tran t_inb when v(in)=$&vh fall=1 td=$&opened > /dev/null
  if t_in < 0 or t_inb < 0
    echo "Error: no launch for code $&code"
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
    echo "Error: no edge on out or outb at code $&code"
    quit 1
  end
  if t_out gt closed or t_outb gt closed
    echo "Error: code $&code was still in the line when the next code was set"
    quit 1
  end
  if closed - t_out lt slack
    let slack = closed - t_out
  end
  if closed - t_outb lt slack
    let slack = closed - t_outb
  end
  let guess = t_out - t_in
  let guessb = t_outb - t_inb
  * the chain's delay from tap 0 to the code's tap, from the same fine code at tap 0
  let reach = 0
  if code ge 8
    let fine = code - 8*floor(code/8)
    let reach = guess - delay[fine]*1e-12
    if guessb - delayb[fine]*1e-12 lt reach
      let reach = guessb - delayb[fine]*1e-12
    end
  end
  let first = t_in
  if t_inb lt t_in
    let first = t_inb
  end
  let ahead = first + reach - change[i] - path_settle
  if ahead lt 0
    echo "Error: code $&code reached its tap sooner than path_settle after its change"
    quit 1
  end
  if ahead lt ahead_least
    let ahead_least = ahead
  end
  let delay[code] = guess*1e12
  let delayb[code] = guessb*1e12
  let i = i + 1
end
let slack_ns = slack*1e9
let lead_ns = lead*1e9
let ahead_ns = ahead_least*1e9
echo "clock lead $&lead_ns ns held, launches reach their taps at least $&ahead_ns ns later than path_settle after their change, least slack to a code change $&slack_ns ns"

* energy a cycle from vdd_clk over two cycles of code 64, from a period after its change
let from = change[middle] + tper
let to = from + 2*tper
if to gt change[middle + 1]
  echo "Error: code 64 is shorter than its energy window"
  quit 1
end
meas tran charge integ i(vclk) from=$&from to=$&to > /dev/null
let energy_pj_per_cycle = -charge*mean(v(vdd_clk))/2*1e12

* Every other code from the fine stage that all taps share: D(8c+j) = D(8c) + (D(8c+7) - D(8c))*P(j),
* with the fine profile P measured at taps 0, 8 and 15 and taken linearly in c between them.
let profile = vector(24)
let profileb = vector(24)
let row = 0
foreach base 0 64 120
  let span = delay[$base + 7] - delay[$base]
  let spanb = delayb[$base + 7] - delayb[$base]
  if span le 0 or spanb le 0
    echo "Error: the fine span at code $base is not above 0"
    quit 1
  end
  let j = 0
  while j < 8
    let profile[8*row + j] = (delay[$base + j] - delay[$base])/span
    let profileb[8*row + j] = (delayb[$base + j] - delayb[$base])/spanb
    let j = j + 1
  end
  let row = row + 1
end
let c = 1
while c < 15
  if c ne 8
    let lower = 0
    let share = c/8
    if c gt 8
      let lower = 8
      let share = (c - 8)/7
    end
    let upper = lower + 8
    let span = delay[8*c + 7] - delay[8*c]
    let spanb = delayb[8*c + 7] - delayb[8*c]
    let j = 1
    while j < 7
      let p = profile[lower + j] + (profile[upper + j] - profile[lower + j])*share
      let pb = profileb[lower + j] + (profileb[upper + j] - profileb[lower + j])*share
      let delay[8*c + j] = delay[8*c] + span*p
      let delayb[8*c + j] = delayb[8*c] + spanb*pb
      let j = j + 1
    end
  end
  let c = c + 1
end

* all 128 codes, and the codes that were measured
let k = 0
while k < 128
  let now = delay[k]
  let nowb = delayb[k]
  if k = 0
    echo "$&k $&now $&nowb" > dcdl_delays.txt
  else
    echo "$&k $&now $&nowb" >> dcdl_delays.txt
  end
  let k = k + 1
end
let i = 0
while i < 50
  let code = codes[i]
  if i = 0
    echo "$&code" > dcdl_measured.txt
  else
    echo "$&code" >> dcdl_measured.txt
  end
  let i = i + 1
end

* range, and the smallest and largest of the 127 steps of out and outb with their upper codes
let range_ps = delay[127] - delay[0]
if delayb[127] - delayb[0] lt range_ps
  let range_ps = delayb[127] - delayb[0]
end
let step_min_ps = delay[1] - delay[0]
let step_max_ps = step_min_ps
let step_min_code = 1
let step_max_code = 1
let k = 1
while k < 128
  let step = delay[k] - delay[k - 1]
  let stepb = delayb[k] - delayb[k - 1]
  if step lt step_min_ps
    let step_min_ps = step
    let step_min_code = k
  end
  if stepb lt step_min_ps
    let step_min_ps = stepb
    let step_min_code = k
  end
  if step gt step_max_ps
    let step_max_ps = step
    let step_max_code = k
  end
  if stepb gt step_max_ps
    let step_max_ps = stepb
    let step_max_code = k
  end
  let k = k + 1
end

* outb against out, each from its own launch
let skew0_ps = delayb[0] - delay[0]
let skew64_ps = delayb[64] - delay[64]
let skew127_ps = delayb[127] - delay[127]
let skew_max_ps = abs(skew0_ps)
if abs(skew64_ps) gt skew_max_ps
  let skew_max_ps = abs(skew64_ps)
end
if abs(skew127_ps) gt skew_max_ps
  let skew_max_ps = abs(skew127_ps)
end

print range_ps step_min_ps step_max_ps step_min_code step_max_code energy_pj_per_cycle
print skew0_ps skew64_ps skew127_ps skew_max_ps

.endc
.end

PITAR delay line: delay of every code on out and outb at 1 GHz

.param tper=1n slot=2.5n extra=1.5n tclk=3n tcode=6n group={8*slot+extra}
.param dvclk=0 hold=0
.csparam tper={tper} slot={slot} extra={extra} tclk={tclk} tcode={tcode}

* supplies, dvclk in mV
vdd vdd 0 {vdd}
vclk vdd_clk 0 {vdd+dvclk/1000}

* 1 GHz clock through kit inverters, loaded like the spine
vsrc src 0 pulse(0 {vdd} {tclk} 60p 60p {tper/2-60p} {tper})
xdrv1 srcb src vdd 0 sg13g2_inv_1
xdrv2 in srcb vdd 0 sg13g2_inv_4
cspine in 0 100f

* Code 8c+f, binary coarse c and thermometer fine f, holds from tcode+c*group+f*slot, plus extra for
* f above 0. A change of c gets the extra time, because the first edge through a newly selected mux
* path comes out early.
* hold=1 parks the line at code 64.
vsel0 sel0 0 pulse(0 {vdd*(1-hold)} {tcode+group} 50p 50p {group-50p} {2*group})
vsel1 sel1 0 pulse(0 {vdd*(1-hold)} {tcode+2*group} 50p 50p {2*group-50p} {4*group})
vsel2 sel2 0 pulse(0 {vdd*(1-hold)} {tcode+4*group} 50p 50p {4*group-50p} {8*group})
vsel3 sel3 0 pulse({vdd*hold} {vdd} {tcode+8*group} 50p 50p {8*group-50p} {16*group})
vfine0 fine0 0 pulse(0 {vdd*(1-hold)} {tcode+1*slot+extra} 50p 50p {7*slot-50p} {group})
vfine1 fine1 0 pulse(0 {vdd*(1-hold)} {tcode+2*slot+extra} 50p 50p {6*slot-50p} {group})
vfine2 fine2 0 pulse(0 {vdd*(1-hold)} {tcode+3*slot+extra} 50p 50p {5*slot-50p} {group})
vfine3 fine3 0 pulse(0 {vdd*(1-hold)} {tcode+4*slot+extra} 50p 50p {4*slot-50p} {group})
vfine4 fine4 0 pulse(0 {vdd*(1-hold)} {tcode+5*slot+extra} 50p 50p {3*slot-50p} {group})
vfine5 fine5 0 pulse(0 {vdd*(1-hold)} {tcode+6*slot+extra} 50p 50p {2*slot-50p} {group})
vfine6 fine6 0 pulse(0 {vdd*(1-hold)} {tcode+7*slot+extra} 50p 50p {1*slot-50p} {group})

xdut in sel0 sel1 sel2 sel3 fine0 fine1 fine2 fine3 fine4 fine5 fine6 out outb vdd_clk 0 dcdl

* lane loads: even slicer and the /2 divider on out, odd slicer and the even retiming latch on outb,
* and about 40 um of route to each
xslicer_even data ref out even_p even_n vdd 0 slicer
xslicer_odd data ref outb odd_p odd_n vdd 0 slicer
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
tran 20p 352n uic
let vh = mean(v(vdd))/2

* the first edges after start-up give the absolute delay of code 0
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

* One edge of each output a code, from a window that opens a cycle after the change and 0.45 of the
* code-0 delay later for fine bits, 0.8 for the selects. The first edge after a change that reaches
* the fine stage or a newly selected mux input comes out a few ps off, and a select change can also
* send a runt. A pulse narrower than 0.4 tper is skipped all the same.
let first = guess
let delay = vector(128)
let delayb = vector(128)
let k = 0
while k < 128
  let coarse = floor(k/8)
  let fine = k - 8*coarse
  let from = tcode + coarse*(8*slot + extra) + fine*slot + extra + tper + 0.45*first
  if fine = 0
    let from = tcode + coarse*(8*slot + extra) + tper + 0.8*first
  end
  let t_out = -1
  let t_outb = -1
  let t_end = -1
  let t_endb = -1
  meas tran t_out when v(out)=$&vh rise=1 td=$&from > /dev/null
  meas tran t_end when v(out)=$&vh fall=1 td=$&t_out > /dev/null
  if t_end - t_out < 0.4*tper
    meas tran t_out when v(out)=$&vh rise=1 td=$&t_end > /dev/null
  end
  meas tran t_outb when v(outb)=$&vh rise=1 td=$&from > /dev/null
  meas tran t_endb when v(outb)=$&vh fall=1 td=$&t_outb > /dev/null
  if t_endb - t_outb < 0.4*tper
    meas tran t_outb when v(outb)=$&vh rise=1 td=$&t_endb > /dev/null
  end
  let from = t_out - guess - tper/2
  let fromb = t_outb - guessb - tper/2
  let t_in = -1
  let t_inb = -1
  meas tran t_in when v(in)=$&vh rise=1 td=$&from > /dev/null
  meas tran t_inb when v(in)=$&vh fall=1 td=$&fromb > /dev/null
  if t_in < 0 or t_out < 0 or t_inb < 0 or t_outb < 0
    echo "Error: no edge at code $&k"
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

* energy a cycle from vdd_clk over the two cycles of code 64
let from = tcode + 8*(8*slot + extra) + 1.5n
let to = from + 2*tper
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

* supply sensitivity at code 64, from two short runs with vdd_clk 10 mV up and down
let middle = delay[64]
set guess = "$&middle"
alterparam hold=1
foreach millivolts 10 -10
  alterparam dvclk=$millivolts
  reset
  tran 20p 14n uic
  let vh = mean(v(vdd))/2
  let t_out = -1
  let t_in = -1
  meas tran t_out when v(out)=$&vh rise=1 td=10n > /dev/null
  let from = t_out - $guess*1e-12 - tper/2
  meas tran t_in when v(in)=$&vh rise=1 td=$&from > /dev/null
  if t_out < 0 or t_in < 0
    echo "Error: no edge with vdd_clk moved by $millivolts mV"
    quit 1
  end
  let shifted = (t_out - t_in)*1e12
  if $millivolts > 0
    set shifted_up = "$&shifted"
  else
    set shifted_down = "$&shifted"
  end
end
let supply_ps_per_mv = ($shifted_down - $shifted_up)/20
print supply_ps_per_mv
.endc

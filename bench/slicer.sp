PITAR slicer offset against ref
.param vdd=1.2
.param period=1n cycles=32 center={vdd/2} span=0.2

* supply and clock, with the edge of a kit inverter
vdd vdd 0 {vdd}
vck ck0 0 pulse(0 {vdd} 0.5n 40p 40p {period/2-40p} {period})
xck1 ck1 ck0 vdd 0 sg13g2_inv_1
xck2 clk ck1 vdd 0 sg13g2_inv_2

* ramp from the far end of the channel, 50 ohm, onto the receive pad
vin source 0 pwl(0 {center-span/2} 0.5n {center-span/2} {0.5n+cycles*period} {center+span/2})
rsource source pad 50
xesd pad vdd 0 pad_esd

* slicer, its own reference and its sr_latch
xref ref vdd 0 vref_div
xslicer pad ref clk q qb vdd 0 slicer
xlatch q qb vdd 0 sr_latch

.control
set num_threads=1
* one decision a cycle on a 32-cycle ramp: +-100 mV first, then 0.5 mV steps
* around the first flip of the sr_latch
let pass = 0
let valid = 1
let offset = 0
while pass < 2
  tran 10p 33n
  linearize v(q) v(pad) v(ref) v(vdd)
  let h = time[1] - time[0]
  let vth = v(vdd)[0]/2
  let flip = -1
  let k = 0
  let before = 0
  let level_before = 0
  let threshold = 0
  while k < 32
    * input just before the clock edge, decision 0.8 ns after it
    let edge = floor((0.5n + k*1n)/h + 0.5)
    let read = floor((1.3n + k*1n)/h + 0.5)
    let difference = v(pad)[edge] - v(ref)[edge]
    let level = v(pad)[edge]
    if flip < 0
      if v(q)[read] gt vth
        let flip = k
        let offset = (difference + before)/2
        let threshold = (level + level_before)/2
      end
    end
    let before = difference
    let level_before = level
    let k = k + 1
  end
  if flip < 1
    echo slicer decision did not flip inside the ramp of pass $&pass
    let valid = 0
  end
  alterparam center = $&threshold
  alterparam span = 0.016
  reset
  let pass = pass + 1
end
if valid = 1
  let offset_mv = offset/1m
  echo offset_mv = $&offset_mv
end
.endc
.end

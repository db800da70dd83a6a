PITAR delay line: range from code 0 to code 127, and supply sensitivity at code 64, each code held

.param tper=1n tclk=6n dvclk=0
.csparam tper={tper} tclk={tclk}
.csparam supply={vdd}

* supplies, the line's own moved by dvclk in mV
vdd vdd 0 {vdd}
vclk vdd_line 0 {vdd+dvclk/1000}

.include dcdl_held.inc

.control
set num_threads=1
save v(in) v(out) v(outb) v(vdd)

* The clock starts at 6 ns, when the line's own start-up has died out. Each code is measured on
* the third rising and falling launches, with the line running at 1 GHz. Edges on out and outb are
* counted from the clock's start, since more than one launch is in the line at once, and the run ends
* 3 ns after the third launch, which is longer than the line at code 127 at any corner.
let delay = vector(2)
let delayb = vector(2)
let stop = tclk + 3*tper + 3e-9
let counted = tclk - 0.1e-9
foreach code 0 127
  foreach name vsel0 vsel1 vsel2 vsel3 vfine0 vfine1 vfine2 vfine3 vfine4 vfine5 vfine6
    if $code > 0
      alter $name dc = $&supply
    else
      alter $name dc = 0
    end
  end
  tran 20p $&stop uic
  let vh = mean(v(vdd))/2
  let t_in = -1
  let t_out = -1
  let t_inb = -1
  let t_outb = -1
  meas tran t_in when v(in)=$&vh rise=3 td=$&counted > /dev/null
  meas tran t_out when v(out)=$&vh rise=3 td=$&counted > /dev/null
  meas tran t_inb when v(in)=$&vh fall=3 td=$&counted > /dev/null
  meas tran t_outb when v(outb)=$&vh rise=3 td=$&counted > /dev/null
  if t_in < 0 or t_out < 0 or t_inb < 0 or t_outb < 0
    echo "Error: no third launch or edge with code $code held"
    quit 1
  end
  if $code > 0
    let delay[1] = (t_out - t_in)*1e12
    let delayb[1] = (t_outb - t_inb)*1e12
  else
    let delay[0] = (t_out - t_in)*1e12
    let delayb[0] = (t_outb - t_inb)*1e12
  end
end

let range_ps = delay[1] - delay[0]
if delayb[1] - delayb[0] < range_ps
  let range_ps = delayb[1] - delayb[0]
end
print range_ps

* Supply sensitivity at code 64, from two runs with vdd_clk 10 mV up and down, each measured on the
* third rising launch
foreach millivolts 10 -10
  alterparam dvclk=$millivolts
  reset
  foreach name vsel0 vsel1 vsel2 vfine0 vfine1 vfine2 vfine3 vfine4 vfine5 vfine6
    alter $name dc = 0
  end
  alter vsel3 dc = $&supply
  tran 20p $&stop uic
  let vh = mean(v(vdd))/2
  let t_in = -1
  let t_out = -1
  meas tran t_in when v(in)=$&vh rise=3 td=$&counted > /dev/null
  meas tran t_out when v(out)=$&vh rise=3 td=$&counted > /dev/null
  if t_in < 0 or t_out < 0
    echo "Error: no third edge with vdd_clk moved by $millivolts mV"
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
.end

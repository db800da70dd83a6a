PITAR delay line: fine span against the mean tap, from codes 0, 7 and 120 each held

.param tper=1n tclk=1n
.csparam tper={tper} tclk={tclk}
.csparam supply={vdd}

* supply
vdd vdd 0 {vdd}

* the delay line on the same supply
vline vdd_line 0 {vdd}

.include dcdl_held.inc

.control
set num_threads=1
save v(in) v(out) v(outb) v(vdd)

* The clock starts at 1 ns from a pad resting at vdd/2, so clk_rx's coupling starts near its running
* charge, and each code is measured on the third rising and falling launches. Edges on out and outb
* are counted from the first launch on in, since more than one launch is in the line at once; the
* line's own start-up edges end before it, and a run stops if out or outb moves between 0.2 ns
* before that launch and 0.3 ns after it. The run ends 5 ns after the third launch, which is longer
* than the line at code 120 at any corner.
let delay = vector(3)
let delayb = vector(3)
let stop = tclk + 3*tper + 5e-9
let counted = tclk - 0.1e-9
let slot = 0
foreach code 0 7 120
  * code 7 is coarse 0 with all seven fine units on, code 120 is coarse 15 with none
  let pin = 0
  foreach name vsel0 vsel1 vsel2 vsel3 vfine0 vfine1 vfine2 vfine3 vfine4 vfine5 vfine6
    let held = 0
    if $code = 7 and pin > 3
      let held = supply
    end
    if $code = 120 and pin < 4
      let held = supply
    end
    alter $name dc = $&held
    let pin = pin + 1
  end
  tran 20p $&stop uic
  let vh = mean(v(vdd))/2

  let t_first = -1
  let t_firstb = -1
  meas tran t_first when v(in)=$&vh rise=1 td=$&counted > /dev/null
  meas tran t_firstb when v(in)=$&vh fall=1 td=$&counted > /dev/null
  if t_first < 0 or t_firstb < 0
    echo "Error: no launch on in with code $code held"
    quit 1
  end
  let quiet = t_first - 0.2e-9
  let t_moved = 1
  let t_movedb = 1
  meas tran t_moved when v(out)=$&vh cross=1 td=$&quiet > /dev/null
  meas tran t_movedb when v(outb)=$&vh cross=1 td=$&quiet > /dev/null
  if t_moved < t_first + 0.3e-9 or t_movedb < t_first + 0.3e-9
    echo "Error: the line's start-up reaches the first launch with code $code held"
    quit 1
  end

  let t_in = -1
  let t_out = -1
  let t_inb = -1
  let t_outb = -1
  meas tran t_in when v(in)=$&vh rise=3 td=$&counted > /dev/null
  meas tran t_out when v(out)=$&vh rise=3 td=$&t_first > /dev/null
  meas tran t_inb when v(in)=$&vh fall=3 td=$&counted > /dev/null
  meas tran t_outb when v(outb)=$&vh rise=3 td=$&t_firstb > /dev/null
  if t_in < 0 or t_out < 0 or t_inb < 0 or t_outb < 0
    echo "Error: no third launch or edge with code $code held"
    quit 1
  end
  let delay[slot] = (t_out - t_in)*1e12
  let delayb[slot] = (t_outb - t_inb)*1e12
  let slot = slot + 1
end

* seven fine units over the mean of the fifteen taps from code 0 to code 120, out and outb together
let span = delay[1] - delay[0]
let spanb = delayb[1] - delayb[0]
let fine_span_ratio = 15*(span + spanb)/(delay[2] - delay[0] + delayb[2] - delayb[0])
let tap_mean_ps = (delay[2] - delay[0] + delayb[2] - delayb[0])/30
print fine_span_ratio tap_mean_ps
.endc
.end

PITAR delay line: range from code 0 to code 127, each code held

.param tper=1n tclk=1n
.csparam tper={tper} tclk={tclk}
.csparam supply={vdd}

* supplies, the line's own giving the pad, clk_rx and the spine too (dcdl_held.inc)
vdd vdd 0 {vdd}
vclk vdd_line 0 {vdd}

.include dcdl_held.inc

.control
set num_threads=1
save v(pad) v(in) v(out) v(outb) v(vdd)

* The clock starts at 1 ns from a pad resting at vdd/2, so clk_rx's coupling starts near its running
* charge. Edges on out and outb are counted from the first launch on in. The line's own start-up
* edges end before it (the last leaves outb at 1.1 ns at ss), and a run stops if out or outb moves
* between 0.2 ns before that launch and 0.3 ns after it, which is less than the line's shortest delay.
let counted = tclk - 0.1e-9
let vh = supply/2
let range_stop = tclk + 3*tper + 5e-9

* range, from the third rising and falling launches with codes 0 and 127 held
let delay = vector(2)
let delayb = vector(2)
foreach code 0 127
  foreach name vsel0 vsel1 vsel2 vsel3 vfine0 vfine1 vfine2 vfine3 vfine4 vfine5 vfine6
    if $code > 0
      alter $name dc = $&supply
    else
      alter $name dc = 0
    end
  end
  tran 20p $&range_stop uic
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
.endc
.end

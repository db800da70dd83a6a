PITAR clock receiver: squelch with a floating pad, and restart after idle at either rail
.include ../spice/rx_clock.spice

* The runs end at 150 ns: settling is read up to 77 ns after the restart (50 settled cycles must
* follow it), against 35.5 ns at ss; a slower one stops the bench with an error, never a pass.
.param tper=1n tstart=20n tstop=150n idle=0 swing=0.6 tedge=150p
.csparam tper={tper} tstart={tstart} tstop={tstop}

vdd vdd 0 {vdd}
ven en 0 {vdd}
vrstb rstb 0 {vdd}

* squelched lane with nothing on its pad but pad_esd and the coupling. The running clock's source
* couples into the floating pad through 5 fF, as a neighbouring trace would, so an open squelch
* shows up as transitions
xquiet pad_quiet 0 0 clk_quiet div8_quiet vdd 0 rx_clock
c_neighbour source pad_quiet 5f

* forwarded clock after the channel: the pad sits at a rail, then swings around vdd/2 at 1 GHz
vlevel level 0 pwl(0 {idle*vdd+swing/2} {tstart} {idle*vdd+swing/2} {tstart+tedge} {vdd/2})
vclock source level pulse({-swing/2} {swing/2} {tstart} {tedge} {tedge} {tper/2-tedge} {tper})
rsource source pad 50
xlane pad en rstb clk div8 vdd 0 rx_clock
* dcdl in pin of the lane in this bench, one tap inverter and its wire
c_dcdl_in clk 0 1.5f

.control
set num_threads=1
foreach level 0 1
  alterparam idle=$level
  reset
  tran 20p $&tstop
  let vh = mean(v(vdd))/2

  * clk of the squelched lane must not move, and must not sit high; a spine held high counts once
  if $level = 0
    let above = v(clk_quiet) gt vh
    let n = length(above)
    let quiet_toggles = mean(abs(above[1,n-1] - above[0,n-2]))*(n-1) + vecmax(above)
    print quiet_toggles
  end

  * duty of every cycle after the restart, settled once it stays within 2% of 50%
  let settle_ns = 0
  let cycles = 0
  let high_sum = 0
  let t = tstart
  while t < tstop - 3*tper
    let t_rise = -1
    let t_fall = -1
    let t_next = -1
    meas tran t_rise when v(clk)=$&vh rise=1 td=$&t > /dev/null
    meas tran t_fall when v(clk)=$&vh fall=1 td=$&t_rise > /dev/null
    meas tran t_next when v(clk)=$&vh rise=1 td=$&t_fall > /dev/null
    if t_rise < 0 or t_fall < 0 or t_next < 0
      break
    end
    let duty = (t_fall - t_rise)/(t_next - t_rise)
    if abs(duty - 0.5) > 0.02
      let settle_ns = (t_next - tstart)*1e9
      let cycles = 0
      let high_sum = 0
    else
      let cycles = cycles + 1
      let high_sum = high_sum + (t_fall - t_rise)
    end
    let t = t_next - tper/4
  end
  if cycles < 50
    echo "Error: clk did not settle within 2% duty with the pad idle at $level*vdd"
    quit 1
  end
  let duty_error = abs(high_sum/cycles - tper/2)*1e12
  set settle_$level = "$&settle_ns"
  set error_$level = "$&duty_error"
end

* worst of the two idle levels
let settle_ns = $settle_0
let duty_error_ps = $error_0
if $settle_1 > settle_ns
  let settle_ns = $settle_1
end
if $error_1 > duty_error_ps
  let duty_error_ps = $error_1
end
print settle_ns duty_error_ps
.endc

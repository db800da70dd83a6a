PITAR clock receiver: squelch, restart after idle, spine edge and the release of en
.include ../spice/spine.spice
.include ../spice/rx_clock.spice

* The restart runs end at 150 ns: settling is read up to 77 ns after the restart (50 settled cycles
* must follow it), against 35.5 ns at ss; a slower one stops the bench with an error, never a pass.
.param tper=1n tstart=20n tstop=150n idle=0 swing=0.6 tedge=150p
.csparam tper={tper} tstart={tstart} tstop={tstop}

* The second lane is squelched with a floating pad in the run from idle low, and in the run from
* idle high it takes the clock with en low while its bias settles and det is counted, then 16
* changes of en, each one period and 1/16 later than the last, so that rises and falls land at 16
* phases of the clock. The pad's 1 Tohm stands for the open bump.
.param release=0 rsecond=1T tfirst=55.5n tstep=3.0625n twindow=20n tedge_en=80p enlow=0
.param enhigh={vdd*release}
.csparam tfirst={tfirst} tstep={tstep} twindow={twindow}

vdd vdd 0 {vdd}
vrstb rstb_source 0 {vdd}
rrstb rstb_source rstb 1k
ven en_source 0 {vdd}
ren en_source en 1k

* en of the second lane as the RX logic's flip-flop would drive it
ven_second en_second_source 0 pwl(0 {enlow} {tfirst} {enlow} {tfirst+tedge_en} {enhigh}
+ {tfirst+1*tstep} {enhigh} {tfirst+1*tstep+tedge_en} {enlow} {tfirst+2*tstep} {enlow} {tfirst+2*tstep+tedge_en} {enhigh}
+ {tfirst+3*tstep} {enhigh} {tfirst+3*tstep+tedge_en} {enlow} {tfirst+4*tstep} {enlow} {tfirst+4*tstep+tedge_en} {enhigh}
+ {tfirst+5*tstep} {enhigh} {tfirst+5*tstep+tedge_en} {enlow} {tfirst+6*tstep} {enlow} {tfirst+6*tstep+tedge_en} {enhigh}
+ {tfirst+7*tstep} {enhigh} {tfirst+7*tstep+tedge_en} {enlow} {tfirst+8*tstep} {enlow} {tfirst+8*tstep+tedge_en} {enhigh}
+ {tfirst+9*tstep} {enhigh} {tfirst+9*tstep+tedge_en} {enlow} {tfirst+10*tstep} {enlow} {tfirst+10*tstep+tedge_en} {enhigh}
+ {tfirst+11*tstep} {enhigh} {tfirst+11*tstep+tedge_en} {enlow} {tfirst+12*tstep} {enlow} {tfirst+12*tstep+tedge_en} {enhigh}
+ {tfirst+13*tstep} {enhigh} {tfirst+13*tstep+tedge_en} {enlow} {tfirst+14*tstep} {enlow} {tfirst+14*tstep+tedge_en} {enhigh}
+ {tfirst+15*tstep} {enhigh} {tfirst+15*tstep+tedge_en} {enlow})
ren_second en_second_source en_second 1k

* the running clock's source couples into the floating pad through 5 fF, as a neighbouring trace
* would, so an open squelch shows up as transitions
xsecond pad_second en_second rstb clk_second div8_second vdd 0 rx_clock
xfar_second clk_second vdd 0 spine_load lanes=1
c_neighbour source pad_second 5f
rsecond source pad_second {rsecond}

* forwarded clock after the channel: the pad sits at a rail, then swings around vdd/2 at 1 GHz
vlevel level 0 pwl(0 {idle*vdd+swing/2} {tstart} {idle*vdd+swing/2} {tstart+tedge} {vdd/2})
vclock source level pulse({-swing/2} {swing/2} {tstart} {tedge} {tedge} {tper/2-tedge} {tper})
rsource source pad 50
xlane pad en rstb clk div8 vdd 0 rx_clock

* delay-line input of the far lane, the last load on the spine
xfar_lane clk vdd 0 spine_load lanes=1

.control
set num_threads=1
foreach level 0 1
  alterparam idle=$level
  alterparam release=$level
  if $level = 1
    alterparam rsecond=50
  end
  reset
  tran 20p $&tstop
  let vh = mean(v(vdd))/2
  let v20 = 0.4*vh
  let v80 = 1.6*vh

  * clk of the squelched lane must not move, and must not sit high; a spine held high counts once
  if $level = 0
    let above = v(clk_second) gt vh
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

  * 20-80% edges at the far lane over the last 20 cycles
  let rise_sum = 0
  let fall_sum = 0
  let edges = 0
  let t = tstop - 23*tper
  while edges < 20
    let r20 = -1
    let r80 = -1
    let f80 = -1
    let f20 = -1
    meas tran r20 when v(clk)=$&v20 rise=1 td=$&t > /dev/null
    meas tran r80 when v(clk)=$&v80 rise=1 td=$&r20 > /dev/null
    meas tran f80 when v(clk)=$&v80 fall=1 td=$&r80 > /dev/null
    meas tran f20 when v(clk)=$&v20 fall=1 td=$&f80 > /dev/null
    if r20 < 0 or r80 < 0 or f80 < 0 or f20 < 0
      echo "Error: the spine's 20-80% edges at the far lane were not found"
      quit 1
    end
    let rise_sum = rise_sum + r80 - r20
    let fall_sum = fall_sum + f20 - f80
    let edges = edges + 1
    let t = f20
  end
  let rise_mean = rise_sum/20*1e12
  let fall_mean = fall_sum/20*1e12
  set rise_$level = "$&rise_mean"
  set fall_$level = "$&fall_mean"
end

* worst of the two idle levels
let settle_ns = $settle_0
let duty_error_ps = $error_0
let spine_rise_ps = $rise_0
let spine_fall_ps = $fall_0
if $settle_1 > settle_ns
  let settle_ns = $settle_1
end
if $error_1 > duty_error_ps
  let duty_error_ps = $error_1
end
if $rise_1 > spine_rise_ps
  let spine_rise_ps = $rise_1
end
if $fall_1 > spine_fall_ps
  let spine_fall_ps = $fall_1
end
print settle_ns duty_error_ps spine_rise_ps spine_fall_ps

* release of the second lane, from the run with idle high
let tlast = tfirst + 15*tstep
let tend = tlast + twindow
if tend > tstop - tper
  echo "Error: the release of en does not fit in the run"
  quit 1
end

* det's rising edges in the 20 ns with en low before the first rise and after the last fall
let above = v(xsecond.det) gt vh
let n = length(above)
let rising = (above[1,n-1] - above[0,n-2]) gt 0
let later = time[1,n-1]
let first_window = (later ge tfirst - twindow) * (later lt tfirst)
let last_window = (later ge tend - twindow) * (later lt tend)
let held_det_edges = mean(rising*first_window)*(n-1)
let last_edges = mean(rising*last_window)*(n-1)
if last_edges < held_det_edges
  let held_det_edges = last_edges
end
print held_det_edges

* The spine must stay below 20% through the first window, start within two periods of each rise
* of en, and stay below 20% from two periods after each fall until the next rise
let release_runts = 0
let peak = -1
let t_from = tfirst - twindow
meas tran peak max v(clk_second) from=$&t_from to=$&tfirst > /dev/null
if peak < -0.5 or peak > v20
  let release_runts = release_runts + 1
end
let k = 0
let en_rises = 1
while k < 16
  let t_en = -1
  let peak = -1
  let t_change = tfirst + k*tstep - tper
  if en_rises = 1
    meas tran t_en when v(en_second)=$&vh rise=1 td=$&t_change > /dev/null
    if t_en < 0
      echo "Error: en did not rise after $&t_change s"
      quit 1
    end
    let t_late = t_en + 2*tper
    meas tran peak max v(clk_second) from=$&t_en to=$&t_late > /dev/null
    if peak < vh
      let release_runts = release_runts + 1
    end
  else
    meas tran t_en when v(en_second)=$&vh fall=1 td=$&t_change > /dev/null
    if t_en < 0
      echo "Error: en did not fall after $&t_change s"
      quit 1
    end
    let t_quiet = t_en + 2*tper
    let t_back = tfirst + (k + 1)*tstep
    if k = 15
      let t_back = tend
    end
    meas tran peak max v(clk_second) from=$&t_quiet to=$&t_back > /dev/null
    if peak < -0.5 or peak > v20
      let release_runts = release_runts + 1
    end
  end
  let en_rises = 1 - en_rises
  let k = k + 1
end

* Every spine pulse from the first rise of en on: high pulses 400 to 600 ps, low pulses at least
* 400 ps and longer only where en was low within them. A crossing is measured only where the
* level shows that it exists, so that no measure fails.
let t = tfirst - tper
while t < tend
  let peak = -1
  let least = -1
  let t_rise = -1
  let t_fall = -1
  meas tran peak max v(clk_second) from=$&t to=$&tend > /dev/null
  if peak < vh
    break
  end
  meas tran t_rise when v(clk_second)=$&vh rise=1 td=$&t > /dev/null
  meas tran least min v(clk_second) from=$&t_rise to=$&tend > /dev/null
  if least > vh
    let release_runts = release_runts + 1
    break
  end
  meas tran t_fall when v(clk_second)=$&vh fall=1 td=$&t_rise > /dev/null
  if t_rise < 0 or t_fall < 0
    echo "Error: a spine pulse after $&t s was not measured"
    quit 1
  end
  let high = t_fall - t_rise
  if high < 0.4*tper or high > 0.6*tper
    let release_runts = release_runts + 1
  end
  let t = t_fall
  let peak = -1
  meas tran peak max v(clk_second) from=$&t to=$&tend > /dev/null
  if peak > vh
    let t_next = -1
    meas tran t_next when v(clk_second)=$&vh rise=1 td=$&t_fall > /dev/null
    let low = t_next - t_fall
    if t_next < 0 or low < 0.4*tper
      let release_runts = release_runts + 1
    end
    if low > 0.6*tper
      let en_least = -1
      meas tran en_least min v(en_second) from=$&t_fall to=$&t_next > /dev/null
      if en_least < -0.5 or en_least > vh
        let release_runts = release_runts + 1
      end
    end
  end
end
print release_runts
.endc

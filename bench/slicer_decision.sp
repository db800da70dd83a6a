PITAR slicer decision time for small inputs after a full-swing decision of the other sign
.param vdd=1.2 period=1n
.param edge=0.55n
.csparam supply={vdd}

* supply and clock, with the edge of a kit inverter
vdd vdd 0 {vdd}
vck ck0 0 pulse(0 {vdd} 0.5n 40p 40p {period/2-40p} {period})
xck1 ck1 ck0 vdd 0 sg13g2_inv_1
xck2 clk ck1 vdd 0 sg13g2_inv_2

* Forty cases of two clock cycles, a full-swing bit and then a bit 2, 5, 10, 20 or 50 mV above or
* below vdd/2. Bits change 230 ps before a rising edge of clk and 270 ps after it, with 40 ps edges,
* as in the deserialiser bench, and the control section moves edge onto the first rising edge of
* clk. The variants of the small bit, in this order:
*   step     after 1 ns of the other rail, arriving 230 ps before the edge and held 1 ns
*   settled  as step, but arriving 730 ps before the edge
*   next     as step, with the other rail back 270 ps after the edge
*   repeat   as step, but the slicer decided the same sign before (rail of the same sign first)
vin source 0 pwl(
+ 0 {vdd} {edge+0.77n} {vdd} {edge+0.81n} 0 {edge+1.77n} 0 {edge+1.81n} {vdd/2+0.002}
+ {edge+2.77n} {vdd/2+0.002} {edge+2.81n} 0 {edge+3.77n} 0 {edge+3.81n} {vdd/2+0.005}
+ {edge+4.77n} {vdd/2+0.005} {edge+4.81n} 0 {edge+5.77n} 0 {edge+5.81n} {vdd/2+0.010}
+ {edge+6.77n} {vdd/2+0.010} {edge+6.81n} 0 {edge+7.77n} 0 {edge+7.81n} {vdd/2+0.020}
+ {edge+8.77n} {vdd/2+0.020} {edge+8.81n} 0 {edge+9.77n} 0 {edge+9.81n} {vdd/2+0.050}
+ {edge+10.77n} {vdd/2+0.050} {edge+10.81n} {vdd} {edge+11.77n} {vdd} {edge+11.81n} {vdd/2-0.002}
+ {edge+12.77n} {vdd/2-0.002} {edge+12.81n} {vdd} {edge+13.77n} {vdd} {edge+13.81n} {vdd/2-0.005}
+ {edge+14.77n} {vdd/2-0.005} {edge+14.81n} {vdd} {edge+15.77n} {vdd} {edge+15.81n} {vdd/2-0.010}
+ {edge+16.77n} {vdd/2-0.010} {edge+16.81n} {vdd} {edge+17.77n} {vdd} {edge+17.81n} {vdd/2-0.020}
+ {edge+18.77n} {vdd/2-0.020} {edge+18.81n} {vdd} {edge+19.77n} {vdd} {edge+19.81n} {vdd/2-0.050}
+ {edge+20.77n} {vdd/2-0.050} {edge+20.81n} 0 {edge+21.27n} 0 {edge+21.31n} {vdd/2+0.002}
+ {edge+22.77n} {vdd/2+0.002} {edge+22.81n} 0 {edge+23.27n} 0 {edge+23.31n} {vdd/2+0.005}
+ {edge+24.77n} {vdd/2+0.005} {edge+24.81n} 0 {edge+25.27n} 0 {edge+25.31n} {vdd/2+0.010}
+ {edge+26.77n} {vdd/2+0.010} {edge+26.81n} 0 {edge+27.27n} 0 {edge+27.31n} {vdd/2+0.020}
+ {edge+28.77n} {vdd/2+0.020} {edge+28.81n} 0 {edge+29.27n} 0 {edge+29.31n} {vdd/2+0.050}
+ {edge+30.77n} {vdd/2+0.050} {edge+30.81n} {vdd} {edge+31.27n} {vdd} {edge+31.31n} {vdd/2-0.002}
+ {edge+32.77n} {vdd/2-0.002} {edge+32.81n} {vdd} {edge+33.27n} {vdd} {edge+33.31n} {vdd/2-0.005}
+ {edge+34.77n} {vdd/2-0.005} {edge+34.81n} {vdd} {edge+35.27n} {vdd} {edge+35.31n} {vdd/2-0.010}
+ {edge+36.77n} {vdd/2-0.010} {edge+36.81n} {vdd} {edge+37.27n} {vdd} {edge+37.31n} {vdd/2-0.020}
+ {edge+38.77n} {vdd/2-0.020} {edge+38.81n} {vdd} {edge+39.27n} {vdd} {edge+39.31n} {vdd/2-0.050}
+ {edge+40.77n} {vdd/2-0.050} {edge+40.81n} 0 {edge+41.77n} 0 {edge+41.81n} {vdd/2+0.002}
+ {edge+42.27n} {vdd/2+0.002} {edge+42.31n} 0 {edge+42.77n} 0 {edge+42.81n} 0 {edge+43.77n} 0
+ {edge+43.81n} {vdd/2+0.005} {edge+44.27n} {vdd/2+0.005} {edge+44.31n} 0 {edge+44.77n} 0
+ {edge+44.81n} 0 {edge+45.77n} 0 {edge+45.81n} {vdd/2+0.010} {edge+46.27n} {vdd/2+0.010}
+ {edge+46.31n} 0 {edge+46.77n} 0 {edge+46.81n} 0 {edge+47.77n} 0 {edge+47.81n} {vdd/2+0.020}
+ {edge+48.27n} {vdd/2+0.020} {edge+48.31n} 0 {edge+48.77n} 0 {edge+48.81n} 0 {edge+49.77n} 0
+ {edge+49.81n} {vdd/2+0.050} {edge+50.27n} {vdd/2+0.050} {edge+50.31n} 0 {edge+50.77n} 0
+ {edge+50.81n} {vdd} {edge+51.77n} {vdd} {edge+51.81n} {vdd/2-0.002} {edge+52.27n} {vdd/2-0.002}
+ {edge+52.31n} {vdd} {edge+52.77n} {vdd} {edge+52.81n} {vdd} {edge+53.77n} {vdd}
+ {edge+53.81n} {vdd/2-0.005} {edge+54.27n} {vdd/2-0.005} {edge+54.31n} {vdd} {edge+54.77n} {vdd}
+ {edge+54.81n} {vdd} {edge+55.77n} {vdd} {edge+55.81n} {vdd/2-0.010} {edge+56.27n} {vdd/2-0.010}
+ {edge+56.31n} {vdd} {edge+56.77n} {vdd} {edge+56.81n} {vdd} {edge+57.77n} {vdd}
+ {edge+57.81n} {vdd/2-0.020} {edge+58.27n} {vdd/2-0.020} {edge+58.31n} {vdd} {edge+58.77n} {vdd}
+ {edge+58.81n} {vdd} {edge+59.77n} {vdd} {edge+59.81n} {vdd/2-0.050} {edge+60.27n} {vdd/2-0.050}
+ {edge+60.31n} {vdd} {edge+60.77n} {vdd} {edge+60.81n} {vdd} {edge+61.27n} {vdd} {edge+61.31n} 0
+ {edge+61.77n} 0 {edge+61.81n} {vdd/2+0.002} {edge+62.77n} {vdd/2+0.002} {edge+62.81n} {vdd}
+ {edge+63.27n} {vdd} {edge+63.31n} 0 {edge+63.77n} 0 {edge+63.81n} {vdd/2+0.005}
+ {edge+64.77n} {vdd/2+0.005} {edge+64.81n} {vdd} {edge+65.27n} {vdd} {edge+65.31n} 0
+ {edge+65.77n} 0 {edge+65.81n} {vdd/2+0.010} {edge+66.77n} {vdd/2+0.010} {edge+66.81n} {vdd}
+ {edge+67.27n} {vdd} {edge+67.31n} 0 {edge+67.77n} 0 {edge+67.81n} {vdd/2+0.020}
+ {edge+68.77n} {vdd/2+0.020} {edge+68.81n} {vdd} {edge+69.27n} {vdd} {edge+69.31n} 0
+ {edge+69.77n} 0 {edge+69.81n} {vdd/2+0.050} {edge+70.77n} {vdd/2+0.050} {edge+70.81n} 0
+ {edge+71.27n} 0 {edge+71.31n} {vdd} {edge+71.77n} {vdd} {edge+71.81n} {vdd/2-0.002}
+ {edge+72.77n} {vdd/2-0.002} {edge+72.81n} 0 {edge+73.27n} 0 {edge+73.31n} {vdd}
+ {edge+73.77n} {vdd} {edge+73.81n} {vdd/2-0.005} {edge+74.77n} {vdd/2-0.005} {edge+74.81n} 0
+ {edge+75.27n} 0 {edge+75.31n} {vdd} {edge+75.77n} {vdd} {edge+75.81n} {vdd/2-0.010}
+ {edge+76.77n} {vdd/2-0.010} {edge+76.81n} 0 {edge+77.27n} 0 {edge+77.31n} {vdd}
+ {edge+77.77n} {vdd} {edge+77.81n} {vdd/2-0.020} {edge+78.77n} {vdd/2-0.020} {edge+78.81n} 0
+ {edge+79.27n} 0 {edge+79.31n} {vdd} {edge+79.77n} {vdd} {edge+79.81n} {vdd/2-0.050}
+ )
rsource source pad 50
xesd pad vdd 0 pad_esd

* slicer, its own reference and its sr_latch
xref ref vdd 0 vref_div
xslicer pad ref clk outp outn vdd 0 slicer
xlatch outn outp q qb vdd 0 sr_latch

.control
set num_threads=1
let vh = supply/2

* first rising edge of clk
tran 1p 2n
let first = -1
meas tran first when v(clk)=$&vh rise=1 > /dev/null
if first < 0.3n
  echo "Error: clk does not rise within 2 ns"
  quit 1
end
alterparam edge = $&first
set first_edge = "$&first"
reset
let stop = first + 81n
tran 1p $&stop 0 10p
linearize v(vdd) v(clk) v(pad) v(ref) v(outp) v(outn) v(q) v(xslicer.dn) v(xslicer.dp) v(xslicer.latn) v(xslicer.latp) v(xslicer.tail)
let h = time[1] - time[0]
let vh = v(vdd)[0]/2
let separation = abs(v(outp) - v(outn))
let span = floor(900p/h)
let index = vector(span + 1)
let edge_first = $first_edge

* step results for the fit, by amplitude slot
let times_above = vector(5)
let times_below = vector(5)
let inputs_above = vector(5)
let inputs_below = vector(5)
let decided = 1
let wrong_2mv = 0
let wrong_small = 0
let wrong_next = 0

let c = 0
foreach variant step settled next repeat
  foreach sign above below
    strcmp other_sign $sign above
    let slot = 0
    foreach amplitude 2 5 10 20 50
      * rising edge of clk at vdd/2 that takes the small bit
      let k = 2*c + 2
      let low = floor((edge_first + k*1n - time[0])/h + 0.5) - 30
      let i = low + floor(mean(v(clk)[low, low + 60] lt vh)*61 + 0.5)
      let fraction = (vh - v(clk)[i - 1])/(v(clk)[i] - v(clk)[i - 1])
      let t_edge = time[i - 1] + fraction*h

      * inputs and inner nodes at the edge
      let input_mv = (v(pad)[i] - v(ref)[i])/1m
      let ref_mv = (v(ref)[i] - vh)/1m
      let drains_mv = (v(xslicer.dn)[i] - v(xslicer.dp)[i])/1m
      let latch_mv = (v(xslicer.latn)[i] - v(xslicer.latp)[i])/1m
      let tail = v(xslicer.tail)[i]

      * The decision time runs from clk at vdd/2 to outp and outn standing vdd/2 apart. The case
      * is right when q holds the sign of the small bit 900 ps after the edge.
      let flags = separation[i, i + span] gt vh
      let found = floor(mean(flags)*(span + 1) + 0.5)
      let right = 0
      if $other_sign = 0
        let right = v(q)[i + span] gt vh
      else
        let right = v(q)[i + span] lt vh
      end
      let decision_ps = -1
      if found > 0
        let j = i + vecmin(flags*index + (1 - flags)*1e9)
        let fraction = (vh - separation[j - 1])/(separation[j] - separation[j - 1])
        let decision_ps = (time[j - 1] + fraction*h - t_edge)/1p
        let kick_ref_mv = vecmax(abs(v(ref)[i, j] - v(ref)[i]))/1m
        let kick_pad_mv = vecmax(abs(v(pad)[i, j] - v(pad)[i]))/1m
        echo $variant $sign $amplitude mV: decided after $&decision_ps ps, right $&right, input $&input_mv mV, ref $&ref_mv mV, dn - dp $&drains_mv mV, latn - latp $&latch_mv mV, tail $&tail V, kickback on ref $&kick_ref_mv mV and on the pad $&kick_pad_mv mV before the decision
      else
        echo $variant $sign $amplitude mV: no decision within 900 ps, right $&right, input $&input_mv mV, dn - dp $&drains_mv mV, latn - latp $&latch_mv mV
      end

      strcmp other_variant $variant step
      if $other_variant = 0
        if found > 0
          echo decision_{$sign}_{$amplitude}mv_ps = $&decision_ps
        else
          if slot gt 0
            if slot lt 4
              let decided = 0
            end
          end
        end
        echo input_{$sign}_{$amplitude}mv_mv = $&input_mv
        echo ref_{$sign}_{$amplitude}mv_mv = $&ref_mv
        echo drains_{$sign}_{$amplitude}mv_mv = $&drains_mv
        echo latch_{$sign}_{$amplitude}mv_mv = $&latch_mv
        if $other_sign = 0
          let times_above[slot] = decision_ps
          let inputs_above[slot] = abs(input_mv)
        else
          let times_below[slot] = decision_ps
          let inputs_below[slot] = abs(input_mv)
        end
      end
      strcmp other_variant $variant settled
      if $other_variant = 0
        if found > 0
          echo settled_{$sign}_{$amplitude}mv_ps = $&decision_ps
        end
      end
      strcmp other_variant $variant repeat
      if $other_variant = 0
        if found > 0
          echo repeat_{$sign}_{$amplitude}mv_ps = $&decision_ps
        end
      end

      if right = 0
        if slot = 0
          let wrong_2mv = wrong_2mv + 1
        else
          let wrong_small = wrong_small + 1
        end
        strcmp other_variant $variant next
        if $other_variant = 0
          let wrong_next = wrong_next + 1
        end
      end
      let slot = slot + 1
      let c = c + 1
    end
  end
end

echo wrong_2mv = $&wrong_2mv
echo wrong_small = $&wrong_small
echo wrong_next = $&wrong_next

* Regeneration time constant: least-squares slope of the step decision time against ln(1/vin),
* with vin measured at the edge. Only 5, 10 and 20 mV enter, because the offset and the memory
* bend the curve at 2 mV, and at 50 mV the integration phase takes a large share.
if decided = 1
  let x = vector(6)
  let y = vector(6)
  let m = 0
  while m < 3
    let x[m] = ln(1/inputs_above[m + 1])
    let x[m + 3] = ln(1/inputs_below[m + 1])
    let y[m] = times_above[m + 1]
    let y[m + 3] = times_below[m + 1]
    let m = m + 1
  end
  let x_mean = mean(x)
  let y_mean = mean(y)
  let regen_tau_ps = mean((x - x_mean)*(y - y_mean))/mean((x - x_mean)^2)
  echo regen_tau_ps = $&regen_tau_ps
else
  echo no regeneration time constant, a step case of 5 to 20 mV did not decide
end
.endc
.end

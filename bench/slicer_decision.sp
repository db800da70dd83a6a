PITAR slicer decision deadline on the delay line's clocks, both slicers on one pad
.include ../spice/rx_deser.spice
.include ../spice/spine.spice
.include spine_drive.inc
.param tper=1n tclk=1n
.csparam supply={vdd} tper={tper}

* supplies, with the clock pad, clk_rx and the spine on vdd as well
vdd vdd 0 {vdd}
vspine vdd_spine vdd 0

* Delay line on the spine's far pin at code 127, which gives the largest skew between clk and clkb
* in the deserialiser bench. Its code pins are fed through 1 kohm, all from one source.
vcode code_source 0 {vdd}
rsel0 code_source sel0 1k
rsel1 code_source sel1 1k
rsel2 code_source sel2 1k
rsel3 code_source sel3 1k
rfine0 code_source fine0 1k
rfine1 code_source fine1 1k
rfine2 code_source fine2 1k
rfine3 code_source fine3 1k
rfine4 code_source fine4 1k
rfine5 code_source fine5 1k
rfine6 code_source fine6 1k
xdcdl in sel0 sel1 sel2 sel3 fine0 fine1 fine2 fine3 fine4 fine5 fine6 clk clkb vdd 0 dcdl
* wire-load estimates, about 40 um to each slicer and the deserialiser
c_clk_route clk 0 6f
c_clkb_route clkb 0 6f

* The data source is written in the control section, one level a 500 ps bit.
vin source 0 pwl(0 {vdd/2} 1n {vdd/2})
rsource source pad_rx 50

* receiver as in the lane, with its wire-load estimates on pad and ref
xesd_rx pad_rx vdd 0 pad_esd
c_pad_route pad_rx 0 8f
xref ref vdd 0 vref_div
c_ref_route ref 0 9f
xslicer_even pad_rx ref clk even even_b vdd 0 slicer
xslicer_odd pad_rx ref clkb odd odd_b vdd 0 slicer
xlatch_even even even_b vdd 0 sr_latch
xlatch_odd odd odd_b vdd 0 sr_latch

* deserialiser, which loads clk, clkb and both sr_latch outputs as in the lane
vrst rst0 0 pwl(0 0 3.3n 0 3.34n {vdd})
xrst rstb rst0 vdd 0 sg13g2_buf_1
xdeser even odd clk clkb rstb q0 q1 q2 q3 q4 q5 q6 q7 clkw vdd 0 rx_deser

.control
set num_threads=1
let vh = supply/2
let tslot = tper/2

* Bit levels. Alternating full-swing bits lead in for 12 ns, over which ref settles from the
* slicers' first kickback (about 2 mV at 8 ns). Every case is then four bits (2 ns), with its small
* bit, 2 to 50 mV above or below vdd/2, on the third. The even slicer's cases start on bits that clk
* samples, and one spare bit moves the odd slicer's cases onto bits that clkb samples. The
* variants, in this order:
*   step     two bits of the other rail, then the small bit for two bits
*   settled  one bit of the other rail, then the small bit for three bits
*   next     as step, with the other rail back on the fourth bit, 270 ps after the edge
*   repeat   as step, but after two bits of the same sign's rail
let lead = 24
let nslots = lead + 160 + 1 + 160 + 3
let levels = vector(nslots)*0 + vh
let s = 0
while s < lead
  let levels[s] = supply*(s - 2*floor(s/2))
  let s = s + 1
end
foreach parity even odd
  strcmp not_odd $parity odd
  if $not_odd = 0
    let levels[s] = supply
    let s = s + 1
  end
  foreach variant step settled next repeat
    foreach sign above below
      strcmp not_above $sign above
      let polarity = 1
      if $not_above <> 0
        let polarity = -1
      end
      let other = supply*(1 - polarity)/2
      let same = supply - other
      foreach amplitude 2 5 10 20 50
        let small = vh + polarity*$amplitude*1m
        let levels[s] = other
        let levels[s + 1] = other
        let levels[s + 2] = small
        let levels[s + 3] = small
        strcmp not_variant $variant settled
        if $not_variant = 0
          let levels[s + 1] = small
        end
        strcmp not_variant $variant next
        if $not_variant = 0
          let levels[s + 3] = other
        end
        strcmp not_variant $variant repeat
        if $not_variant = 0
          let levels[s] = same
          let levels[s + 1] = same
        end
        let s = s + 4
      end
    end
  end
end
let levels[s] = 0
let levels[s + 1] = supply
let levels[s + 2] = 0

* Bit i changes in 40 ps from 230 ps before origin + i*tslot, where clk (even i) or clkb (odd i)
* rises. Data waits 100 ns out while the clock settles.
let coefficients = vector(4*nslots - 2)
let coefficients[1] = levels[0]
let origin = 100n
let i = 1
while i < nslots
  let coefficients[4*i - 2] = origin + i*tslot - 230p
  let coefficients[4*i - 1] = levels[i - 1]
  let coefficients[4*i] = origin + i*tslot - 190p
  let coefficients[4*i + 1] = levels[i]
  let i = i + 1
end
alter @vin[pwl] = coefficients

* Training in place, as in the deserialiser bench: the run pauses at 8 ns, and the last rising
* edge of clk sets the origin a whole number of periods later, with the first change after 8 ns.
let align = 8n
stop when time > $&align
tran 2p 185n 0 20p uic
let t_aligned = -1
meas tran t_aligned when v(clk)=$&vh rise=last > /dev/null
if t_aligned < align - 1.2n
  echo "Error: clk does not run by 8 ns"
  quit 1
end
let origin = t_aligned
while origin < align + 0.2n
  let origin = origin + tper
end
let i = 1
while i < nslots
  let coefficients[4*i - 2] = origin + i*tslot - 230p
  let coefficients[4*i] = origin + i*tslot - 190p
  let i = i + 1
end
alter @vin[pwl] = coefficients
if origin + nslots*tslot > 185n
  echo "Error: the last bit ends after the run"
  quit 1
end
set origin = "$&origin"
delete all
resume

linearize v(vdd) v(clk) v(clkb) v(pad_rx) v(ref) v(xslicer_even.outp) v(xslicer_even.outn) v(xslicer_odd.outp) v(xslicer_odd.outn) v(even) v(odd) v(xslicer_even.latn) v(xslicer_even.latp) v(xslicer_odd.latn) v(xslicer_odd.latp)
let h = time[1] - time[0]
let n = length(time)
let vth = v(vdd)[0]/2
let origin = $origin
let window = floor(200p/h)
let late = floor(1.2n/h)
let guard = floor(50p/h)
let index = vector(late + 1)
let up_even = v(clk) gt vth
let up_odd = v(clkb) gt vth
let apart_even = abs(v(xslicer_even.outp) - v(xslicer_even.outn)) gt vth
let apart_odd = abs(v(xslicer_odd.outp) - v(xslicer_odd.outn)) gt vth
let q_even = v(even) gt vth
let q_odd = v(odd) gt vth
let latch_even = v(xslicer_even.latn) - v(xslicer_even.latp)
let latch_odd = v(xslicer_odd.latn) - v(xslicer_odd.latp)

* step decision times of 5 to 20 mV for the regeneration fit, both slicers
let fit_x = vector(12)
let fit_y = vector(12)
let fitted = 0
let decided = 1

let lead_worst = 1e9
let high_even = 1e9
let high_odd = 1e9
let skew_sum = 0
let wrong_2mv = 0
let wrong_small = 0
let s = lead
foreach parity even odd
  strcmp not_odd $parity odd
  if $not_odd = 0
    let s = s + 1
    let up = up_odd
    let apart = apart_odd
    let q = q_odd
    let latch_nodes = latch_odd
  else
    let up = up_even
    let apart = apart_even
    let q = q_even
    let latch_nodes = latch_even
  end
  foreach variant step settled next repeat
    foreach sign above below
      strcmp not_above $sign above
      foreach amplitude 2 5 10 20 50
        * the rising edge that takes the small bit, the falling edge after it and the next rising edge
        let bit = s + 2
        let nominal = floor((origin + bit*tslot)/h + 0.5)
        let low = nominal - window
        let rises = up[low + 1, nominal + window] gt up[low, nominal + window - 1]
        let first = vecmin(rises*index[0, 2*window - 1] + (1 - rises)*1e9)
        if first > 1e8
          echo "Error: no rising edge of the $parity slicer's clock near bit $&bit"
          quit 1
        end
        let rise = low + first + 1
        let ahead = up[rise, rise + late]
        let falls = 1 - ahead
        let fall = vecmin(falls*index + ahead*1e9)
        let rises = ahead[1, late] gt ahead[0, late - 1]
        let again = vecmin(rises*index[0, late - 1] + (1 - rises)*1e9) + 1
        if again > 1e8
          echo "Error: the $parity slicer's clock does not rise again after bit $&bit"
          quit 1
        end
        let skew_ps = (time[rise] - origin - bit*tslot)/1p
        let high_ps = fall*h/1p
        if $not_odd = 0
          let skew_sum = skew_sum + skew_ps
          if high_ps < high_odd
            let high_odd = high_ps
          end
        else
          if high_ps < high_even
            let high_even = high_ps
          end
        end

        * q must stand at the small bit's sign from 50 ps before the fall up to the next rising edge
        let want = q[rise, rise + again]
        if $not_above <> 0
          let want = 1 - want
        end
        let against = 1 - want
        let last_against = vecmax(against*(index[0, again] + 1)) - 1
        let flip = last_against + 1
        let lead_ps = (fall - flip)*h/1p
        let right = lead_ps ge 50
        let flip_ps = flip*h/1p

        * the slicer's own decision, second buffers vdd/2 apart, for the regeneration fit
        let separated = apart[rise, rise + fall + guard]
        let count = length(separated)
        let decision = vecmin(separated*index[0, count - 1] + (1 - separated)*1e9)
        let decision_ps = -1
        if decision < 1e8
          let decision_ps = decision*h/1p
        end
        let input_mv = (v(pad_rx)[rise] - v(ref)[rise])/1m
        let ref_mv = (v(ref)[rise] - vth)/1m
        let latch_mv = latch_nodes[rise]/1m
        echo $parity $variant $sign $amplitude mV: clock high $&high_ps ps, q right from $&flip_ps ps, $&lead_ps ps before the fall, right $&right, outputs apart after $&decision_ps ps, input $&input_mv mV, ref $&ref_mv mV, latn - latp $&latch_mv mV

        if $amplitude = 2
          if right = 0
            let wrong_2mv = wrong_2mv + 1
          end
        else
          if right = 0
            let wrong_small = wrong_small + 1
          end
          if lead_ps < lead_worst
            let lead_worst = lead_ps
          end
        end
        strcmp not_variant $variant step
        if $not_variant = 0
          if $amplitude > 2
            if $amplitude < 50
              if decision_ps > 0
                let fit_x[fitted] = ln(1/abs(input_mv))
                let fit_y[fitted] = decision_ps
              else
                let decided = 0
              end
              let fitted = fitted + 1
            end
          end
        end
        let s = s + 4
      end
    end
  end
end

let odd_skew_ps = skew_sum/40
let even_high_ps = high_even
let odd_high_ps = high_odd
let flip_before_fall_ps = lead_worst
echo even_high_ps = $&even_high_ps
echo odd_high_ps = $&odd_high_ps
echo odd_skew_ps = $&odd_skew_ps
echo flip_before_fall_ps = $&flip_before_fall_ps
echo wrong_2mv = $&wrong_2mv
echo wrong_small = $&wrong_small

* Regeneration time constant: least-squares slope of the step decision time against ln(1/vin),
* with vin measured at the edge. Only 5 to 20 mV enter, because the offset bends the curve at
* 2 mV, and at 50 mV the integration phase takes a large share.
if decided = 1
  let x_mean = mean(fit_x)
  let y_mean = mean(fit_y)
  let regen_tau_ps = mean((fit_x - x_mean)*(fit_y - y_mean))/mean((fit_x - x_mean)^2)
  echo regen_tau_ps = $&regen_tau_ps
else
  echo no regeneration time constant, a step case of 5 to 20 mV did not decide before the fall
end
.endc
.end

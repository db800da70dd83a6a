* tx_lane: PRBS7 through the serialiser, driver and 20 mm package, 2 Gb/s

.include ../spice/tx_ser2.spice
.include ../spice/tx_ser8.spice
.include ../spice/tx_div.spice
.include ../spice/tx_lane.spice
.include ../channel/pkg20mm.spice

* supplies: TX lane, clocks and word registers, far end
vtx vdd_tx 0 {vdd}
vcore vdd 0 {vdd}
vfar vdd_far 0 {vdd}

* 1 GHz clock with 40 ps edges through kit inverters
vclk clk_src 0 pulse(0 {vdd} 0.2n 40p 40p 0.46n 1n)
xclk1 clk_n clk_src vdd 0 sg13g2_inv_1
xclk2 clk1g clk_n vdd 0 sg13g2_inv_4
c_clk1g clk1g 0 20f

* reset released at 1 ns
vrst rst_src 0 pwl(0 0 1n 0 1.05n {vdd})
rrst rst_src rstb 1k

xdiv clk1g rstb clk500 clk250 clk125 vdd 0 tx_div
c_clk125 clk125 0 25f

* word registers on the falling edge of clk250, half a word away from the rising
* edge on which the first serialiser stage takes them
xwordclk clk250b clk250 vdd 0 sg13g2_inv_1
xreg0 dq0 clk250b word0r rstb vdd 0 sg13g2_dfrbpq_1
xreg1 dq1 clk250b word1r rstb vdd 0 sg13g2_dfrbpq_1
xreg2 dq2 clk250b word2r rstb vdd 0 sg13g2_dfrbpq_1
xreg3 dq3 clk250b word3r rstb vdd 0 sg13g2_dfrbpq_1
xreg4 dq4 clk250b word4r rstb vdd 0 sg13g2_dfrbpq_1
xreg5 dq5 clk250b word5r rstb vdd 0 sg13g2_dfrbpq_1
xreg6 dq6 clk250b word6r rstb vdd 0 sg13g2_dfrbpq_1
xreg7 dq7 clk250b word7r rstb vdd 0 sg13g2_dfrbpq_1

* PRBS7 words, x^7 + x^6 + 1 from all ones, d0 the earliest bit; a new word every
* 4 ns from 5.8 ns, 16 words in all
vword0 word0 0 pwl(0 0
+ 13.8n 0 13.85n {vdd}
+ 17.8n {vdd} 17.85n 0
+ 21.8n 0 21.85n {vdd}
+ 25.8n {vdd} 25.85n 0
+ 37.8n 0 37.85n {vdd}
+ 53.8n {vdd} 53.85n 0
+ 61.8n 0 61.85n {vdd})
vword1 word1 0 pwl(0 0
+ 13.8n 0 13.85n {vdd}
+ 17.8n {vdd} 17.85n 0
+ 21.8n 0 21.85n {vdd}
+ 29.8n {vdd} 29.85n 0
+ 37.8n 0 37.85n {vdd}
+ 49.8n {vdd} 49.85n 0
+ 53.8n 0 53.85n {vdd}
+ 57.8n {vdd} 57.85n 0
+ 61.8n 0 61.85n {vdd})
vword2 word2 0 pwl(0 0
+ 9.8n 0 9.85n {vdd}
+ 29.8n {vdd} 29.85n 0
+ 33.8n 0 33.85n {vdd}
+ 37.8n {vdd} 37.85n 0
+ 53.8n 0 53.85n {vdd})
vword3 word3 0 pwl(0 0
+ 13.8n 0 13.85n {vdd}
+ 17.8n {vdd} 17.85n 0
+ 25.8n 0 25.85n {vdd}
+ 29.8n {vdd} 29.85n 0
+ 37.8n 0 37.85n {vdd}
+ 45.8n {vdd} 45.85n 0
+ 49.8n 0 49.85n {vdd}
+ 57.8n {vdd} 57.85n 0
+ 61.8n 0 61.85n {vdd})
vword4 word4 0 pwl(0 0
+ 5.8n 0 5.85n {vdd}
+ 13.8n {vdd} 13.85n 0
+ 17.8n 0 17.85n {vdd}
+ 33.8n {vdd} 33.85n 0
+ 37.8n 0 37.85n {vdd}
+ 45.8n {vdd} 45.85n 0
+ 57.8n 0 57.85n {vdd})
vword5 word5 0 pwl(0 0
+ 5.8n 0 5.85n {vdd}
+ 9.8n {vdd} 9.85n 0
+ 17.8n 0 17.85n {vdd}
+ 21.8n {vdd} 21.85n 0
+ 25.8n 0 25.85n {vdd}
+ 37.8n {vdd} 37.85n 0
+ 41.8n 0 41.85n {vdd}
+ 53.8n {vdd} 53.85n 0
+ 61.8n 0 61.85n {vdd})
vword6 word6 0 pwl(0 {vdd}
+ 5.8n {vdd} 5.85n 0
+ 13.8n 0 13.85n {vdd}
+ 17.8n {vdd} 17.85n 0
+ 21.8n 0 21.85n {vdd}
+ 25.8n {vdd} 25.85n 0
+ 29.8n 0 29.85n {vdd}
+ 33.8n {vdd} 33.85n 0
+ 37.8n 0 37.85n {vdd})
vword7 word7 0 pwl(0 0
+ 25.8n 0 25.85n {vdd}
+ 29.8n {vdd} 29.85n 0
+ 49.8n 0 49.85n {vdd}
+ 57.8n {vdd} 57.85n 0)

* 1k source resistance into each D pin
rword0 word0 word0r 1k
rword1 word1 word1r 1k
rword2 word2 word2r 1k
rword3 word3 word3r 1k
rword4 word4 word4r 1k
rword5 word5 word5r 1k
rword6 word6 word6r 1k
rword7 word7 word7r 1k

* lane under test
xtx dq0 dq1 dq2 dq3 dq4 dq5 dq6 dq7 clk1g clk500 clk250 pad vdd_tx 0 tx_lane

* package; the neighbours are held low by 50 ohm at the near end
xch left pad right far_left far far_right 0 pkg20mm
rleft left 0 50
rright right 0 50

* far end: pads and 10 fF for two slicer inputs and their wire
xesd_far far vdd_far 0 pad_esd
c_far far 0 10f
xesd_far_left far_left vdd_far 0 pad_esd
xesd_far_right far_right vdd_far 0 pad_esd

* output impedance: two static drivers with their pads held 25 mV either side of
* vdd/2, stepped at 40 ns
vzsupply vdd_z 0 {vdd}
vzin_hi zin_hi 0 {vdd}
vzin_lo zin_lo 0 0
xzup zin_hi zpad_up vdd_z 0 tx_driver
xzdown zin_lo zpad_down vdd_z 0 tx_driver
vzup zpad_up 0 pwl(0 {vdd/2-0.025} 40n {vdd/2-0.025} 40.1n {vdd/2+0.025})
vzdown zpad_down 0 pwl(0 {vdd/2-0.025} 40n {vdd/2-0.025} 40.1n {vdd/2+0.025})

.control
set num_threads=1
save v(far) v(vdd_tx) i(vtx) i(vzup) i(vzdown)
tran 5p 76n 0 50p

* uniform 5 ps grid, so that a bit is sampled by index
linearize

let supply = v(vdd_tx)[0]
let half = supply / 2
let dt = time[1] - time[0]
let ui = 500p
let n = length(time)
let index = vector(n)

* PRBS7 as sent
let bits = 128
let sent = vector(bits)
let state = vector(7) * 0 + 1
let k = 0
while k < bits
  let newbit = state[6] + state[5] - 2 * state[6] * state[5]
  let sent[k] = newbit
  let j = 6
  while j > 0
    let state[j] = state[j - 1]
    let j = j - 1
  end
  let state[0] = newbit
  let k = k + 1
end

* bit grid from the first rising far-pad crossing after 40 ns; bit 0 starts near 8.9 ns
let rising = (v(far)[1,n-1] gt half) * (v(far)[0,n-2] le half) * (time[1,n-1] gt 40n)
let first = vecmin(index[1,n-1] * rising + 1e9 * (1 - rising))
let before = v(far)[first - 1]
let after = v(far)[first]
let edge = time[first - 1] + dt * (half - before) / (after - before)
let start = edge - ui * floor((edge - 8.9n) / ui + 0.5)

* sample at the bit centres; keep the alignment within two bits of the nominal one
* that gets the most bits right. Right bits are counted, so a loop that breaks
* leaves every bit wrong.
let best = 0
let best_start = start
let shift = -2
while shift <= 2
  let trial = start + shift * ui
  let right = 0
  let k = 0
  while k < bits
    let at = floor((trial + (k + 0.5) * ui) / dt + 0.5)
    let right = right + ((v(far)[at] gt half) eq sent[k])
    let k = k + 1
  end
  if right gt best
    let best = right
    let best_start = trial
  end
  let shift = shift + 1
end
let wrong = bits - best

* levels at the bit centres
let high_sum = 0
let low_sum = 0
let k = 0
while k < bits
  let level = v(far)[floor((best_start + (k + 0.5) * ui) / dt + 0.5)]
  let high_sum = high_sum + sent[k] * level
  let low_sum = low_sum + (1 - sent[k]) * level
  let k = k + 1
end
let ones = mean(sent) * bits
let low_level = low_sum / (bits - ones)
let swing = high_sum / ones - low_level

* 20-80% edges at the far pad, mean of the first 8 each way after 40 ns
let lower = low_level + 0.2 * swing
let upper = low_level + 0.8 * swing
let rise_total = 0
let fall_total = 0
let k = 1
while k <= 8
  unlet rise_one fall_one
  meas tran rise_one trig v(far) val=$&lower rise=$&k from=40n targ v(far) val=$&upper rise=$&k from=40n > /dev/null
  meas tran fall_one trig v(far) val=$&upper fall=$&k from=40n targ v(far) val=$&lower fall=$&k from=40n > /dev/null
  let rise_total = rise_total + rise_one
  let fall_total = fall_total + fall_one
  let k = k + 1
end

* TX lane energy over the 128 bits
let stop = best_start + 64n
meas tran charge integ i(vtx) from=$&best_start to=$&stop > /dev/null
let energy_pj = -charge * supply / bits * 1e12

* output impedance at vdd/2, from the 50 mV step at 40 ns
let zup = 0.05 / abs(i(vzup)[floor(70n / dt)] - i(vzup)[floor(30n / dt)])
let zdown = 0.05 / abs(i(vzdown)[floor(70n / dt)] - i(vzdown)[floor(30n / dt)])
let zout = (zup + zdown) / 2

let swing_mv = swing * 1000
let rise_ps = rise_total / 8 * 1e12
let fall_ps = fall_total / 8 * 1e12
echo "bits_compared = $&bits"
echo "bits_wrong = $&wrong"
echo "swing_mv = $&swing_mv"
echo "rise_ps = $&rise_ps"
echo "fall_ps = $&fall_ps"
echo "zout_ohm = $&zout"
echo "zout_up_ohm = $&zup"
echo "zout_down_ohm = $&zdown"
echo "energy_pj_per_bit = $&energy_pj"
.endc
.end

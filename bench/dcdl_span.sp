PITAR delay line: fine span against the mean tap, from codes 0, 7 and 120 each held

.param tper=1n tclk=6n
.csparam tper={tper} tclk={tclk}
.csparam supply={vdd}

* supply
vdd vdd 0 {vdd}

* 1 GHz clock through kit inverters, loaded like the spine
vsrc src 0 pulse(0 {vdd} {tclk} 60p 60p {tper/2-60p} {tper})
xdrv1 srcb src vdd 0 sg13g2_inv_1
xdrv2 in srcb vdd 0 sg13g2_inv_4
cspine in 0 100f

* code pins through a 1 kohm source, set by the control section
vsel0 sel0_source 0 0
vsel1 sel1_source 0 0
vsel2 sel2_source 0 0
vsel3 sel3_source 0 0
vfine0 fine0_source 0 0
vfine1 fine1_source 0 0
vfine2 fine2_source 0 0
vfine3 fine3_source 0 0
vfine4 fine4_source 0 0
vfine5 fine5_source 0 0
vfine6 fine6_source 0 0
rsel0 sel0_source sel0 1k
rsel1 sel1_source sel1 1k
rsel2 sel2_source sel2 1k
rsel3 sel3_source sel3 1k
rfine0 fine0_source fine0 1k
rfine1 fine1_source fine1 1k
rfine2 fine2_source fine2 1k
rfine3 fine3_source fine3 1k
rfine4 fine4_source fine4 1k
rfine5 fine5_source fine5 1k
rfine6 fine6_source fine6 1k

xdut in sel0 sel1 sel2 sel3 fine0 fine1 fine2 fine3 fine4 fine5 fine6 out outb vdd 0 dcdl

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
save v(in) v(out) v(outb) v(vdd)

* The clock starts at 6 ns, when the line's own start-up has died out. Each code is measured on
* the third rising and falling launches, with the line running at 1 GHz. Edges on out and outb are
* counted from the clock's start, since more than one launch is in the line at once, and the run ends
* 3 ns after the third launch, which is longer than the line at code 120 at any corner.
let delay = vector(3)
let delayb = vector(3)
let stop = tclk + 3*tper + 3e-9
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

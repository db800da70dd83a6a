* RX data lane: pad, reference, delay line, even and odd slicers, deserialiser
.subckt rx_lane pad clkin sel0 sel1 sel2 sel3 fine0 fine1 fine2 fine3 fine4 fine5 fine6 rstb
+ q0 q1 q2 q3 q4 q5 q6 q7 clkw vdd vdd_clk vss

* pad and reference
xesd pad vdd vss pad_esd
xref ref vdd vss vref_div
* wire-load estimates: 50 um from the pad to both slicer inputs, 60 um of ref route
c_pad_route pad vss 8f
c_ref_route ref vss 9f

* sampling clocks from the lane delay line, on the clock supply
xdcdl clkin sel0 sel1 sel2 sel3 fine0 fine1 fine2 fine3 fine4 fine5 fine6 clk clkb vdd_clk vss dcdl
* wire-load estimates, about 40 um to each slicer and the deserialiser
c_clk_route clk vss 6f
c_clkb_route clkb vss 6f

* even slicer fires on the rising edge of clk, odd on the rising edge of clkb.
* q rises for inp above ref, and the sr_latch holds it while the slicer resets.
xslicer_even pad ref clk even even_b vdd vss slicer
xslicer_odd pad ref clkb odd odd_b vdd vss slicer
xlatch_even even even_b vdd vss sr_latch
xlatch_odd odd odd_b vdd vss sr_latch

xdeser even odd clk clkb rstb q0 q1 q2 q3 q4 q5 q6 q7 clkw vdd vss rx_deser
.ends rx_lane

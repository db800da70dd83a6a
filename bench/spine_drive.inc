* Forwarded clock into a delay-line bench's in pin as the lane delivers it: the RX clock pad, clk_rx
* and the loaded spine, all on vdd_spine. The including deck sets tper, tclk and vdd_spine, and
* includes ../spice/spine.spice.

* Clock at the far pad: full swing from 50 ohm, 200 ps edges like the channel's. The pad rests at
* vdd/2 before tclk, the mean of the running clock, so that clk_rx's coupling capacitor starts at its
* running charge. From a rail it takes 20 to 30 cycles to settle, and the line's delays move with
* the spine's duty meanwhile (about 20 ps at ss).
vlevel level 0 {vdd/2}
vhigh high level pulse(0 {vdd/2} {tclk} 200p 200p {tper/2-200p} {tper})
vsrc src high pulse(0 {-vdd/2} {tclk+tper/2} 200p 200p {tper/2-200p} {tper})
rsrc src pad 50
xesd pad vdd_spine 0 pad_esd

* clk_rx always enabled; det drives the first stage of rx_div, running as in data
xclk_rx pad vdd_spine drive spine_clkb det vdd_spine 0 clk_rx
xdet_div det vdd_spine det_div det_divb vdd_spine 0 clk_div2

* in is the far lane's pin
xspine drive in vdd_spine 0 spine

* lane: clocks, resets and en; victim word d0-d7; neighbour bits; delay code; captured word r0-r7 on clkw; split supplies
.subckt lane clk1g rstb_tx rstb_rx en d0 d1 d2 d3 d4 d5 d6 d7 left right clock_left clock_right
+ sel0 sel1 sel2 sel3 fine0 fine1 fine2 fine3 fine4 fine5 fine6 r0 r1 r2 r3 r4 r5 r6 r7 clkw
+ vdd_tx vdd_rx vdd_dcdl vdd_clk vdd_aux vss

* TX clock dividers, shared by the module
xdiv clk1g rstb_tx clk500 clk250 clk125 vdd_clk vss tx_div
* the clocks also reach 17 more data lanes: about 4 fF of local clock buffer each plus 60 fF of wire
c_clk1g_lanes clk1g vss 130f
c_clk500_lanes clk500 vss 130f
c_clk250_lanes clk250 vss 130f
* clk125 feeds the TX word logic: one flip-flop clock pin and 20 fF of wire
c_clk125_logic clk125 vss 25f

* TX word registers, RTL flip-flops in silicon; they take a word on the falling edge of
* clk250, half a word clock away from the rising edge on which the serialiser takes it
xwordclk clk250b clk250 vdd_aux vss sg13g2_inv_1
xreg0 dq0 clk250b d0 rstb_tx vdd_aux vss sg13g2_dfrbpq_1
xreg1 dq1 clk250b d1 rstb_tx vdd_aux vss sg13g2_dfrbpq_1
xreg2 dq2 clk250b d2 rstb_tx vdd_aux vss sg13g2_dfrbpq_1
xreg3 dq3 clk250b d3 rstb_tx vdd_aux vss sg13g2_dfrbpq_1
xreg4 dq4 clk250b d4 rstb_tx vdd_aux vss sg13g2_dfrbpq_1
xreg5 dq5 clk250b d5 rstb_tx vdd_aux vss sg13g2_dfrbpq_1
xreg6 dq6 clk250b d6 rstb_tx vdd_aux vss sg13g2_dfrbpq_1
xreg7 dq7 clk250b d7 rstb_tx vdd_aux vss sg13g2_dfrbpq_1

* victim data lane
xtx dq0 dq1 dq2 dq3 dq4 dq5 dq6 dq7 clk1g clk500 clk250 pad_tx vdd_tx vss tx_lane

* neighbour data lanes, driver and pad only
xdrv_left left pad_left vdd_aux vss tx_driver
xesd_left pad_left vdd_aux vss pad_esd
xdrv_right right pad_right vdd_aux vss tx_driver
xesd_right pad_right vdd_aux vss pad_esd

* data channel, victim in the middle
xch_data pad_left pad_tx pad_right far_left pad_rx far_right vss pkg20mm

* neighbour receive pads; 10 fF stands for two slicer inputs and their wire
xesd_far_left far_left vdd_aux vss pad_esd
c_far_left far_left vss 10f
xesd_far_right far_right vdd_aux vss pad_esd
c_far_right far_right vss 10f

* forwarded clock lane and its own neighbours
xtx_clock clk1g clk500 clk250 pad_clock_tx vdd_clk vss tx_clock_lane
xdrv_clock_left clock_left pad_clock_left vdd_aux vss tx_driver
xesd_clock_left pad_clock_left vdd_aux vss pad_esd
xdrv_clock_right clock_right pad_clock_right vdd_aux vss tx_driver
xesd_clock_right pad_clock_right vdd_aux vss pad_esd
xch_clock pad_clock_left pad_clock_tx pad_clock_right far_clock_left pad_clock_rx far_clock_right vss pkg20mm
xesd_far_clock_left far_clock_left vdd_aux vss pad_esd
c_far_clock_left far_clock_left vss 10f
xesd_far_clock_right far_clock_right vdd_aux vss pad_esd
c_far_clock_right far_clock_right vss 10f

* RX clock receiver, spine and clock-present divider
xrx_clock pad_clock_rx en rstb_rx spine div8 vdd_clk vss rx_clock
* div8 clocks the RTL clock-present counter: one flip-flop clock pin and 20 fF of wire
c_div8_logic div8 vss 25f

* victim receiver; the slicer input is pad_rx
xrx pad_rx spine sel0 sel1 sel2 sel3 fine0 fine1 fine2 fine3 fine4 fine5 fine6 rstb_rx
+ q0 q1 q2 q3 q4 q5 q6 q7 clkw vdd_rx vdd_dcdl vss rx_lane

* RX word capture, RTL flip-flops in silicon
xcap0 r0 clkw q0 rstb_rx vdd_aux vss sg13g2_dfrbpq_1
xcap1 r1 clkw q1 rstb_rx vdd_aux vss sg13g2_dfrbpq_1
xcap2 r2 clkw q2 rstb_rx vdd_aux vss sg13g2_dfrbpq_1
xcap3 r3 clkw q3 rstb_rx vdd_aux vss sg13g2_dfrbpq_1
xcap4 r4 clkw q4 rstb_rx vdd_aux vss sg13g2_dfrbpq_1
xcap5 r5 clkw q5 rstb_rx vdd_aux vss sg13g2_dfrbpq_1
xcap6 r6 clkw q6 rstb_rx vdd_aux vss sg13g2_dfrbpq_1
xcap7 r7 clkw q7 rstb_rx vdd_aux vss sg13g2_dfrbpq_1
* clkw also clocks the lane's FIFO write side: eight more flip-flop clock pins and 40 fF of wire
c_clkw_fifo clkw vss 60f
.ends lane

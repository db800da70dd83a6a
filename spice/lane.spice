* lane: clocks, resets and en; victim word d0-d7 at the serialiser; neighbour bits; delay code;
* deserialised word q0-q7 with its clock clkw; split supplies
.subckt lane clk1g rstb_tx rstb_rx en d0 d1 d2 d3 d4 d5 d6 d7 left right clock_left clock_right
+ sel0 sel1 sel2 sel3 fine0 fine1 fine2 fine3 fine4 fine5 fine6 q0 q1 q2 q3 q4 q5 q6 q7 clkw
+ vdd_tx vdd_rx vdd_dcdl vdd_clk vdd_aux vss

* TX clock dividers, shared by the module
xdiv clk1g rstb_tx clk500 clk250 clk125 vdd_clk vss tx_div
* the clocks also reach 17 more data lanes: about 4 fF of local clock buffer each plus 60 fF of wire
c_clk1g_lanes clk1g vss 130f
c_clk500_lanes clk500 vss 130f
c_clk250_lanes clk250 vss 130f
* clk125 feeds the TX word logic: one flip-flop clock pin and 20 fF of wire
c_clk125_logic clk125 vss 25f

* The TX word comes from RTL flip-flops on the falling edge of clk250 in silicon. Here the
* bench drives d0-d7 straight into the serialiser, so clk250 keeps the load of their clock
* pins: eight of about 1.5 fF, and the local inverter
c_clk250_words clk250 vss 15f

* victim data lane
xtx d0 d1 d2 d3 d4 d5 d6 d7 clk1g clk500 clk250 pad_tx vdd_tx vss tx_lane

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

* The RX word is read at clkw's edge by RTL flip-flops in silicon. The bench reads q0-q7
* itself, so only the D pin of each flip-flop stays: the n and p gates of the kit flip-flop's
* input stage (0.42/0.13 each), with the clock pins' 12 fF added to clkw
xdn0 vss q0 vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
xdp0 vdd_aux q0 vdd_aux vdd_aux sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
xdn1 vss q1 vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
xdp1 vdd_aux q1 vdd_aux vdd_aux sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
xdn2 vss q2 vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
xdp2 vdd_aux q2 vdd_aux vdd_aux sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
xdn3 vss q3 vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
xdp3 vdd_aux q3 vdd_aux vdd_aux sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
xdn4 vss q4 vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
xdp4 vdd_aux q4 vdd_aux vdd_aux sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
xdn5 vss q5 vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
xdp5 vdd_aux q5 vdd_aux vdd_aux sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
xdn6 vss q6 vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
xdp6 vdd_aux q6 vdd_aux vdd_aux sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
xdn7 vss q7 vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
xdp7 vdd_aux q7 vdd_aux vdd_aux sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
* clkw also clocks the lane's FIFO write side: eight more flip-flop clock pins and 40 fF of wire
c_clkw_fifo clkw vss 72f
.ends lane

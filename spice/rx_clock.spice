* RX clock lane: pad, clock receiver, spine and the clock-present divider
.subckt rx_clock pad en rstb clk div8 vdd vss

xesd pad vdd vss pad_esd
xclk_rx pad en clk clkb det vdd vss clk_rx

* spine: about 1.5 mm of route past 18 lanes at 0.15 fF/um, plus the in pins of the
* 17 dcdl that are not in this bench, 1.5 fF each (one tap inverter and its wire)
c_spine clk vss 250f
c_other_lanes clk vss 26f

* rx_div, /8 from the unsquelched det so that the clock-present count runs while clk is held
xdiv2 det rstb div2 div2b vdd vss clk_div2
xdiv4 div2 rstb div4 div4b vdd vss clk_div2
xdiv8 div4 rstb div8 div8b vdd vss clk_div2
.ends rx_clock

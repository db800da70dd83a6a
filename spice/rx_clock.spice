* RX clock lane: pad, clock receiver, spine and the clock-present divider (needs spine.spice)
.subckt rx_clock pad en rstb clk div8 vdd vss

xesd pad vdd vss pad_esd
xclk_rx pad en drive clkb det vdd vss clk_rx

* spine with the other 17 lanes' delay-line inputs; clk is the far lane's, which the bench holds
xspine drive clk vdd vss spine

* rx_div, /8 from the unsquelched det so that the clock-present count runs while clk is held
xdiv2 det rstb div2 div2b vdd vss clk_div2
xdiv4 div2 rstb div4 div4b vdd vss clk_div2
xdiv8 div4 rstb div8 div8b vdd vss clk_div2
.ends rx_clock

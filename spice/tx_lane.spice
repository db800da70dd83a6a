* tx_lane: one data lane, serialiser, driver and pad
.subckt tx_lane d0 d1 d2 d3 d4 d5 d6 d7 clk1g clk500 clk250 pad vdd vss

xser d0 d1 d2 d3 d4 d5 d6 d7 clk1g clk500 clk250 serial vdd vss tx_ser8
xdrv serial pad vdd vss tx_driver
xesd pad vdd vss pad_esd

* wire-load estimate, mux to predriver about 50 um
c_serial serial vss 8f

.ends tx_lane

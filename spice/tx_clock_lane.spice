* tx_clock_lane: forwarded clock, pad high while clk1g is high
.subckt tx_clock_lane clk1g clk500 clk250 pad vdd vss

* A data lane's last stage with d0 tied high and d1 tied low, so pad rises when a
* d0 bit of the data lanes starts, with the same delay. clk500 and clk250 load
* nothing here and are kept for the common lane ports.
xone one vdd vss sg13g2_tiehi
xzero zero vdd vss sg13g2_tielo
xlast one zero clk1g serial vdd vss tx_ser2

xdrv serial pad vdd vss tx_driver
xesd pad vdd vss pad_esd

* wire-load estimate, mux to predriver about 50 um
c_serial serial vss 8f

.ends tx_clock_lane

* Behavioural TX lane whose driver input is stuck low, for the dead-lane test
.subckt tx_lane d0 d1 d2 d3 d4 d5 d6 d7 clk1g clk500 clk250 pad vdd vss
xdrv vss pad vdd vss tx_driver
xesd pad vdd vss pad_esd
.ends tx_lane

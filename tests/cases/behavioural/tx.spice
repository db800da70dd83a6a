* Behavioural stand-ins of the TX levels and pad cells
.subckt pad_esd pad vdd vss
c1 pad vss 200f
.ends pad_esd

* non-inverting, 50 ohm
.subckt tx_driver in pad vdd vss
x1 in pre vdd vss bh_buf
e1 drive vss pre vss 1
r1 drive pad 50
.ends tx_driver

.subckt tx_div clk1g rstb clk500 clk250 clk125 vdd vss
x1 clk1g rstb clk500 clk500b vdd vss bh_div2
x2 clk500 rstb clk250 clk250b vdd vss bh_div2
x3 clk250 rstb clk125 clk125b vdd vss bh_div2
.ends tx_div

* the same last mux with its inputs tied high and low
.subckt tx_clock_lane clk1g clk500 clk250 pad vdd vss
xlast vdd vss clk1g ser vdd vss bh_mux
xdrv ser pad vdd vss tx_driver
xesd pad vdd vss pad_esd
.ends tx_clock_lane

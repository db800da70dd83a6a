* tx_div: 500, 250 and 125 MHz from the 1 GHz clock, held while rstb is low
.subckt tx_div clk1g rstb clk500 clk250 clk125 vdd vss

* ripple chain, each stage on the rising edge of the one before
xhalf clk1g rstb half halfb vdd vss clk_div2
xquarter half rstb quarter quarterb vdd vss clk_div2
xeighth quarter rstb eighth eighthb vdd vss clk_div2

* output buffers; buf_4 drives the clock inputs of a few lanes and their wire
xbuf500 clk500 half vdd vss sg13g2_buf_4
xbuf250 clk250 quarter vdd vss sg13g2_buf_4

* clk125 only reaches the word logic
xbuf125 clk125 eighth vdd vss sg13g2_buf_2

.ends tx_div

* tx_ser2: latch-mux 2:1 stage, d0 goes on the wire before d1
.subckt tx_ser2 d0 d1 clk out vdd vss

* local inverse clock; inv_1 drives two latch clock inputs (about 10 fF)
xclkb clkb clk vdd vss sg13g2_inv_1

* Both inputs are taken on the rising edge of clk, because the previous stage moves
* its data a divider and a mux delay after that same edge.
* d0: one latch, open while clk is low
xhold0 d0 clkb held0 held0b vdd vss latch

* d1: master open while clk is low, then slave open while clk is high
xhold1 d1 clkb held1 held1b vdd vss latch
xdelay1 held1 clk late1 late1b vdd vss latch

* d0 out while clk is high, d1 while clk is low
xmux held0 late1 clk out vdd vss tx_mux2

* wire-load estimates, latch outputs to the mux about 20 um each
c_held0 held0 vss 3f
c_late1 late1 vss 3f
c_clkb clkb vss 3f

.ends tx_ser2

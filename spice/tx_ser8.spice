* tx_ser8: 8:1 serialiser tree, d0 is the earliest bit on the wire and d7 the last
.subckt tx_ser8 d0 d1 d2 d3 d4 d5 d6 d7 clk1g clk500 clk250 out vdd vss

* 8:4 at 250 MHz
xquad04 d0 d4 clk250 s04 vdd vss tx_ser2
xquad26 d2 d6 clk250 s26 vdd vss tx_ser2
xquad15 d1 d5 clk250 s15 vdd vss tx_ser2
xquad37 d3 d7 clk250 s37 vdd vss tx_ser2

* 4:2 at 500 MHz
xeven s04 s26 clk500 even vdd vss tx_ser2
xodd s15 s37 clk500 odd vdd vss tx_ser2

* 2:1 at 1 GHz, even bits in the clk high half
xlast even odd clk1g out vdd vss tx_ser2

* wire-load estimates between stages, about 30 um each
c_s04 s04 vss 5f
c_s26 s26 vss 5f
c_s15 s15 vss 5f
c_s37 s37 vss 5f
c_even even vss 5f
c_odd odd vss 5f

.ends tx_ser8

* Behavioural stand-in of the TX data lane: 8:4, 4:2 and 2:1 stages
.subckt tx_lane d0 d1 d2 d3 d4 d5 d6 d7 clk1g clk500 clk250 pad vdd vss
xs0 d0 d4 clk250 s0 vdd vss bh_ser2
xs1 d2 d6 clk250 s1 vdd vss bh_ser2
xs2 d1 d5 clk250 s2 vdd vss bh_ser2
xs3 d3 d7 clk250 s3 vdd vss bh_ser2
xeven s0 s1 clk500 even vdd vss bh_ser2
xodd s2 s3 clk500 odd vdd vss bh_ser2
xlast even odd clk1g ser vdd vss bh_ser2
xdrv ser pad vdd vss tx_driver
xesd pad vdd vss pad_esd
.ends tx_lane

* RX deserialiser: even and odd slicer streams to eight bits at 250 MHz
.subckt rx_deser even odd clk clkb rstb q0 q1 q2 q3 q4 q5 q6 q7 clkw vdd vss

* even stream retimed while clk is low, so that both streams change after the falling edge.
* The retimed bit leaves as soon as clk falls, ahead of the odd bit, so a kit buffer delays it
* by about one gate to centre both streams on the c2 edges.
* A kit buffer ahead of the latch keeps the old bit past the closing edge: at ff the slicer's
* fastest decision moves the even stream about 100 ps after clk rises, short of the hold margin.
xhold_even even_late even vdd vss sg13g2_buf_1
xretime even_late clkb er_latch er_b vdd vss latch
xdelay_er er er_latch vdd vss sg13g2_buf_1

* lane /2 and /4 clocks, both toggling on a rising edge
xdiv2 clk rstb c2_div c2b_div vdd vss clk_div2
xdiv4 c2_div rstb c4_div c4b_div vdd vss clk_div2

* clock buffers: four latches on c2 and c4, six on c2b, eight on c4b. The c2 pair gets one
* more kit buffer so that its edges land in the middle of the odd stream at ss.
xdelay_c2 c2_late c2_div vdd vss sg13g2_buf_1
xdelay_c2b c2b_late c2b_div vdd vss sg13g2_buf_1
xbuf_c2 c2 c2_late vdd vss sg13g2_buf_2
xbuf_c2b c2b c2b_late vdd vss sg13g2_buf_2
xbuf_c4 c4 c4_div vdd vss sg13g2_buf_2
xbuf_c4b c4b c4b_div vdd vss sg13g2_buf_2
xbuf_clkw clkw c4_div vdd vss sg13g2_buf_4
* wire-load estimates, about 60 um of clock route per net
c_c2 c2 vss 8f
c_c2b c2b vss 10f
c_c4 c4 vss 8f
c_c4b c4b vss 12f

* even 1:2 on c2: ea takes the bit seen at the rising edge of c2, eb the next one,
* and both change after the falling edge
xea1 er c2b ea1 ea1_b vdd vss latch
xea2 ea1 c2 ea2 ea2_b vdd vss latch
xea3 ea2 c2b ea ea_b vdd vss latch
xeb1 er c2 eb1 eb1_b vdd vss latch
xeb2 eb1 c2b eb eb_b vdd vss latch

* odd 1:2 on c2
xoa1 odd c2b oa1 oa1_b vdd vss latch
xoa2 oa1 c2 oa2 oa2_b vdd vss latch
xoa3 oa2 c2b oa oa_b vdd vss latch
xob1 odd c2 ob1 ob1_b vdd vss latch
xob2 ob1 c2b ob ob_b vdd vss latch

* 1:2 on c4. The word flops on clkw realign the halves, so a single latch open while
* c4 is low holds the newest bits (q4 to q7) and a latch pair holds the older ones (q0 to q3)
xeaa ea c4b q4 q4_b vdd vss latch
xeab1 ea c4 eab1 eab1_b vdd vss latch
xeab2 eab1 c4b q0 q0_b vdd vss latch
xeba eb c4b q6 q6_b vdd vss latch
xebb1 eb c4 ebb1 ebb1_b vdd vss latch
xebb2 ebb1 c4b q2 q2_b vdd vss latch
xoaa oa c4b q5 q5_b vdd vss latch
xoab1 oa c4 oab1 oab1_b vdd vss latch
xoab2 oab1 c4b q1 q1_b vdd vss latch
xoba ob c4b q7 q7_b vdd vss latch
xobb1 ob c4 obb1 obb1_b vdd vss latch
xobb2 obb1 c4b q3 q3_b vdd vss latch
.ends rx_deser

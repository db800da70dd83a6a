* Behavioural stand-ins of the RX levels
.model bh_compare sw vt=0 vh=1m ron=100 roff=1e12


.subckt rx_clock pad en rstb clk div8 vdd vss
xesd pad vdd vss pad_esd
* bias stands for the self-biased input, which follows the pad
r_bias pad bias 1
x1 bias det vdd vss bh_buf
x2 det en clk vdd vss bh_gate
xdiv2 det rstb div2 div2b vdd vss bh_div2
xdiv4 div2 rstb div4 div4b vdd vss bh_div2
xdiv8 div4 rstb div8 div8b vdd vss bh_div2
.ends rx_clock

* The delay line is three RC stages of fixed delay, so the code pins are ignored.
.subckt rx_lane pad clkin sel0 sel1 sel2 sel3 fine0 fine1 fine2 fine3 fine4 fine5 fine6 rstb
+ q0 q1 q2 q3 q4 q5 q6 q7 clkw vdd vdd_clk vss
xesd pad vdd vss pad_esd
r_top vdd ref 7k
r_bottom ref vss 7k
* split like vref_div, so ref follows the supply ramp
c_ref ref vss 1p
c_ref_top vdd ref 1p

e_line line_source vss clkin vss 1
r_line line_source line_middle 1k
c_line line_middle vss 250f
x_line line_middle line_buffered vdd_clk vss bh_buf
r_line2 line_buffered line_late 1k
c_line2 line_late vss 350f
x_line2 line_late line_rebuffered vdd_clk vss bh_buf
r_line3 line_rebuffered line_out 1k
c_line3 line_out vss 350f
x_out line_out ck vdd_clk vss bh_buf
x_outb ck ckb vdd_clk vss bh_inv

s_one vdd decision pad ref bh_compare
s_zero decision vss ref pad bh_compare
x_even decision ck vdd e0 vdd vss bh_dff
x_odd decision ckb vdd o0 vdd vss bh_dff

x_e1 e0 ck vdd e1 vdd vss bh_dff
x_e2 e1 ck vdd e2 vdd vss bh_dff
x_e3 e2 ck vdd e3 vdd vss bh_dff
x_o1 o0 ckb vdd o1 vdd vss bh_dff
x_o2 o1 ckb vdd o2 vdd vss bh_dff
x_o3 o2 ckb vdd o3 vdd vss bh_dff

* word load on the falling edge of clkw, well after the even shift
x_div2 ck rstb half halfb vdd vss bh_div2
x_div4 half rstb quarter quarterb vdd vss bh_div2
x_clkw quarter clkw vdd vss bh_buf
x_load clkw load vdd vss bh_inv
x_q0 o3 load vdd q0 vdd vss bh_dff
x_q1 e3 load vdd q1 vdd vss bh_dff
x_q2 o2 load vdd q2 vdd vss bh_dff
x_q3 e2 load vdd q3 vdd vss bh_dff
x_q4 o1 load vdd q4 vdd vss bh_dff
x_q5 e1 load vdd q5 vdd vss bh_dff
x_q6 o0 load vdd q6 vdd vss bh_dff
x_q7 e0 load vdd q7 vdd vss bh_dff
.ends rx_lane

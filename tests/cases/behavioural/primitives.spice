* Behavioural logic for the lane stand-ins, built from ideal switches; runs without the PDK
.model bh_on_high sw vt=0.6 vh=0.05 ron=100 roff=1e12
.model bh_on_low sw vt=-0.6 vh=0.05 ron=100 roff=1e12

* restoring buffer and inverter, 20 ps time constant
.subckt bh_buf in out vdd vss
s_up vdd drive in vss bh_on_high
s_down drive vss vss in bh_on_low
r1 drive out 1k
c1 out vss 20f
.ends bh_buf

.subckt bh_inv in out vdd vss
s_up vdd drive vss in bh_on_low
s_down drive vss in vss bh_on_high
r1 drive out 1k
c1 out vss 20f
.ends bh_inv

* latch, transparent while clk is high
.subckt bh_latch d clk q vdd vss
s1 d store clk vss bh_on_high
c1 store vss 2f
x1 store q vdd vss bh_buf
.ends bh_latch

* restoring buffer whose output is held low while rstb is low
.subckt bh_gate in rstb out vdd vss
s_up vdd pull in vss bh_on_high
s_enable pull drive rstb vss bh_on_high
s_down drive vss vss in bh_on_low
s_reset drive vss vss rstb bh_on_low
r1 drive out 100
c1 out vss 2f
.ends bh_gate

* flip-flop on the rising edge, q low while rstb is low
.subckt bh_dff d clk rstb q vdd vss
s1 d master vss clk bh_on_low
c1 master vss 2f
x1 master rstb held vdd vss bh_gate
s2 held slave clk vss bh_on_high
c2 slave vss 2f
x2 slave rstb restored vdd vss bh_gate
r2 restored q 1k
c3 q vss 15f
.ends bh_dff

.subckt bh_div2 clk rstb q qb vdd vss
x1 qb clk rstb q vdd vss bh_dff
x2 q qb vdd vss bh_inv
.ends bh_div2

* out follows d0 while clk is high and d1 while it is low
.subckt bh_mux d0 d1 clk out vdd vss
s0 d0 mix clk vss bh_on_high
s1 d1 mix vss clk bh_on_low
c1 mix vss 2f
x1 mix out vdd vss bh_buf
.ends bh_mux

* 2:1 serialiser stage, a on the wire before b
.subckt bh_ser2 a b clk out vdd vss
xa a clk vdd qa vdd vss bh_dff
xb b clk vdd qb vdd vss bh_dff
xclkb clk clkb vdd vss bh_inv
xl qb clkb qbl vdd vss bh_latch
xm qa qbl clk out vdd vss bh_mux
.ends bh_ser2

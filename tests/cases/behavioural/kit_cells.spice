* Behavioural stand-ins of the kit standard cells that the lane decks use
.subckt sg13g2_dfrbpq_1 Q CLK D RESET_B VDD VSS
x1 D CLK RESET_B Q VDD VSS bh_dff
.ends sg13g2_dfrbpq_1

.subckt sg13g2_inv_1 Y A VDD VSS
x1 A Y VDD VSS bh_inv
.ends sg13g2_inv_1

.subckt sg13g2_inv_2 Y A VDD VSS
x1 A Y VDD VSS bh_inv
.ends sg13g2_inv_2

.subckt sg13g2_inv_4 Y A VDD VSS
x1 A Y VDD VSS bh_inv
.ends sg13g2_inv_4

.subckt sg13g2_inv_8 Y A VDD VSS
x1 A Y VDD VSS bh_inv
.ends sg13g2_inv_8

.subckt sg13g2_buf_1 X A VDD VSS
x1 A X VDD VSS bh_buf
.ends sg13g2_buf_1

.subckt sg13g2_buf_2 X A VDD VSS
x1 A X VDD VSS bh_buf
.ends sg13g2_buf_2

.subckt sg13g2_buf_4 X A VDD VSS
x1 A X VDD VSS bh_buf
.ends sg13g2_buf_4

.subckt sg13g2_buf_8 X A VDD VSS
x1 A X VDD VSS bh_buf
.ends sg13g2_buf_8

* kit MOSFETs used as gate loads: their gate capacitance only
.subckt sg13_lv_nmos d g s b w=1u l=0.13u ng=1 m=1
c1 g s 1f
.ends sg13_lv_nmos

.subckt sg13_lv_pmos d g s b w=1u l=0.13u ng=1 m=1
c1 g s 1f
.ends sg13_lv_pmos

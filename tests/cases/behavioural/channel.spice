* Lumped stand-in of the 20 mm package channel: series loss and the line's capacitance
.subckt pkg20mm in_l in_v in_r out_l out_v out_r gnd
r_left in_l out_l 20
c_left out_l gnd 1p
r_victim in_v out_v 20
c_victim out_v gnd 1p
r_right in_r out_r 20
c_right out_r gnd 1p
.ends pkg20mm

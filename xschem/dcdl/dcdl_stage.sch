v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Delay line: one inverter of the coarse chain} -600 -420 0 0 0.3 0.3 {}
C {ipin.sym} -600 -300 0 0 {name=p1 lab=a}
C {opin.sym} -600 -260 0 0 {name=p2 lab=y}
C {iopin.sym} -600 -220 0 0 {name=p3 lab=vdd}
C {iopin.sym} -600 -180 0 0 {name=p4 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.2u w=9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=a}
C {lab_pin.sym} 20 -30 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=y}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {W sets a tap near 72 ps at ff against the buffer and its copy; L 0.2 keeps the drawn tap, whose shared diffusion carries less drain charge than the schematic had, at 7/8 of the fine span} 70 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 140 0 0 {name=M2 l=0.2u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 140 0 0 {name=l5 lab=a}
C {lab_pin.sym} 20 110 0 1 {name=l6 lab=y}
C {lab_pin.sym} 20 170 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 140 0 1 {name=l8 lab=vss}
T {n of the pair above} 70 120 0 0 0.15 0.15 {}

v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Delay line: 2:1 mux cell of two clocked inverters, a0 with s low, a1 with s high} -600 -420 0 0 0.3 0.3 {}
C {ipin.sym} -600 -300 0 0 {name=p1 lab=a0}
C {ipin.sym} -600 -260 0 0 {name=p2 lab=a1}
C {ipin.sym} -600 -220 0 0 {name=p3 lab=s}
C {ipin.sym} -600 -180 0 0 {name=p4 lab=sb}
C {opin.sym} -600 -140 0 0 {name=p5 lab=y}
C {iopin.sym} -600 -100 0 0 {name=p6 lab=vdd}
C {iopin.sym} -600 -60 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -140 0 0 {name=M1 l='l' w='wp' ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -140 0 0 {name=l1 lab=a0}
C {lab_pin.sym} 20 -170 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 20 -110 0 1 {name=l3 lab=p0}
C {lab_pin.sym} 20 -140 0 1 {name=l4 lab=vdd}
T {input, sizes from the level} 70 -160 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M2 l='l' w='wp' ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l5 lab=s}
C {lab_pin.sym} 20 -30 0 1 {name=l6 lab=p0}
C {lab_pin.sym} 20 30 0 1 {name=l7 lab=y}
C {lab_pin.sym} 20 0 0 1 {name=l8 lab=vdd}
T {enable next to y, so a disabled input barely couples into y} 70 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 140 0 0 {name=M3 l='l' w='wn' ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 140 0 0 {name=l9 lab=sb}
C {lab_pin.sym} 20 110 0 1 {name=l10 lab=y}
C {lab_pin.sym} 20 170 0 1 {name=l11 lab=n0}
C {lab_pin.sym} 20 140 0 1 {name=l12 lab=vss}
T {enable, as the input device} 70 120 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 280 0 0 {name=M4 l='l' w='wn' ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 280 0 0 {name=l13 lab=a0}
C {lab_pin.sym} 20 250 0 1 {name=l14 lab=n0}
C {lab_pin.sym} 20 310 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 20 280 0 1 {name=l16 lab=vss}
T {input, as the p above} 70 260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -140 0 0 {name=M5 l='l' w='wp' ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -140 0 0 {name=l17 lab=a1}
C {lab_pin.sym} 420 -170 0 1 {name=l18 lab=vdd}
C {lab_pin.sym} 420 -110 0 1 {name=l19 lab=p1}
C {lab_pin.sym} 420 -140 0 1 {name=l20 lab=vdd}
T {as a0's} 470 -160 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=M6 l='l' w='wp' ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 0 0 0 {name=l21 lab=sb}
C {lab_pin.sym} 420 -30 0 1 {name=l22 lab=p1}
C {lab_pin.sym} 420 30 0 1 {name=l23 lab=y}
C {lab_pin.sym} 420 0 0 1 {name=l24 lab=vdd}
T {as a0's} 470 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 140 0 0 {name=M7 l='l' w='wn' ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 140 0 0 {name=l25 lab=s}
C {lab_pin.sym} 420 110 0 1 {name=l26 lab=y}
C {lab_pin.sym} 420 170 0 1 {name=l27 lab=n1}
C {lab_pin.sym} 420 140 0 1 {name=l28 lab=vss}
T {enable, as the input device} 470 120 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 280 0 0 {name=M8 l='l' w='wn' ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 280 0 0 {name=l29 lab=a1}
C {lab_pin.sym} 420 250 0 1 {name=l30 lab=n1}
C {lab_pin.sym} 420 310 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 420 280 0 1 {name=l32 lab=vss}
T {input, as the p above} 470 260 0 0 0.15 0.15 {}

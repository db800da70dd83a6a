v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 0 0 0 {name=p1 lab=sb}
C {ipin.sym} -600 40 0 0 {name=p2 lab=rb}
C {opin.sym} -400 80 0 0 {name=p3 lab=q}
C {opin.sym} -400 120 0 0 {name=p4 lab=qb}
C {iopin.sym} -600 160 0 0 {name=p5 lab=vdd}
C {iopin.sym} -600 200 0 0 {name=p6 lab=vss}
T {NAND set-reset latch, q high after sb low} -600 -160 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -300 0 0 {name=l1 lab=sb}
C {lab_pin.sym} 20 -330 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 20 -270 0 1 {name=l3 lab=q}
C {lab_pin.sym} 20 -300 0 1 {name=l4 lab=vdd}
T {q rises one gate after sb falls} 70 -320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -300 0 0 {name=M2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -300 0 0 {name=l5 lab=qb}
C {lab_pin.sym} 320 -330 0 1 {name=l6 lab=vdd}
C {lab_pin.sym} 320 -270 0 1 {name=l7 lab=q}
C {lab_pin.sym} 320 -300 0 1 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 0 {name=M3 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -100 0 0 {name=l9 lab=sb}
C {lab_pin.sym} 20 -130 0 1 {name=l10 lab=q}
C {lab_pin.sym} 20 -70 0 1 {name=l11 lab=mid_q}
C {lab_pin.sym} 20 -100 0 1 {name=l12 lab=vss}
T {series pair, close to the pmos strength} 70 -120 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=M4 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 100 0 0 {name=l13 lab=qb}
C {lab_pin.sym} 20 70 0 1 {name=l14 lab=mid_q}
C {lab_pin.sym} 20 130 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 20 100 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -300 0 0 {name=M5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 -300 0 0 {name=l17 lab=rb}
C {lab_pin.sym} 720 -330 0 1 {name=l18 lab=vdd}
C {lab_pin.sym} 720 -270 0 1 {name=l19 lab=qb}
C {lab_pin.sym} 720 -300 0 1 {name=l20 lab=vdd}
T {as M1} 770 -320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -300 0 0 {name=M6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -300 0 0 {name=l21 lab=q}
C {lab_pin.sym} 1020 -330 0 1 {name=l22 lab=vdd}
C {lab_pin.sym} 1020 -270 0 1 {name=l23 lab=qb}
C {lab_pin.sym} 1020 -300 0 1 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -100 0 0 {name=M7 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 -100 0 0 {name=l25 lab=rb}
C {lab_pin.sym} 720 -130 0 1 {name=l26 lab=qb}
C {lab_pin.sym} 720 -70 0 1 {name=l27 lab=mid_qb}
C {lab_pin.sym} 720 -100 0 1 {name=l28 lab=vss}
T {as M3} 770 -120 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 100 0 0 {name=M8 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 100 0 0 {name=l29 lab=q}
C {lab_pin.sym} 720 70 0 1 {name=l30 lab=mid_qb}
C {lab_pin.sym} 720 130 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 720 100 0 1 {name=l32 lab=vss}
C {capa.sym} 1300 -200 0 0 {name=C1 m=1 value=4f}
C {lab_pin.sym} 1300 -230 0 1 {name=l33 lab=q}
C {lab_pin.sym} 1300 -170 0 1 {name=l34 lab=vss}
T {wire-load estimate, 30 um to rx_deser} 1340 -220 0 0 0.15 0.15 {}

v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Delay line: one fine unit, a switched gate load on each fine node} -600 -420 0 0 0.3 0.3 {}
C {ipin.sym} -600 -300 0 0 {name=p1 lab=en}
C {iopin.sym} -600 -260 0 0 {name=p2 lab=f1}
C {iopin.sym} -600 -220 0 0 {name=p3 lab=f2}
C {iopin.sym} -600 -180 0 0 {name=p4 lab=vdd}
C {iopin.sym} -600 -140 0 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=en}
C {lab_pin.sym} 20 -30 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=enb}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {local, as for the selects} 70 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 140 0 0 {name=M2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 140 0 0 {name=l5 lab=en}
C {lab_pin.sym} 20 110 0 1 {name=l6 lab=enb}
C {lab_pin.sym} 20 170 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 140 0 1 {name=l8 lab=vss}
T {n of the pair above} 70 120 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=M3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 0 0 0 {name=l9 lab=enb}
C {lab_pin.sym} 320 -30 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} 320 30 0 1 {name=l11 lab=enp}
C {lab_pin.sym} 320 0 0 1 {name=l12 lab=vdd}
T {as the first} 370 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 140 0 0 {name=M4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 140 0 0 {name=l13 lab=enb}
C {lab_pin.sym} 320 110 0 1 {name=l14 lab=enp}
C {lab_pin.sym} 320 170 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 320 140 0 1 {name=l16 lab=vss}
T {n of the pair above} 370 120 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 0 0 0 {name=M5 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 0 0 0 {name=l17 lab=enp}
C {lab_pin.sym} 720 -30 0 1 {name=l18 lab=load1}
C {lab_pin.sym} 720 30 0 1 {name=l19 lab=f1}
C {lab_pin.sym} 720 0 0 1 {name=l20 lab=vss}
T {wide, so the load is seen whole at ss} 770 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 140 0 0 {name=M6 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 140 0 0 {name=l21 lab=enb}
C {lab_pin.sym} 720 110 0 1 {name=l22 lab=f1}
C {lab_pin.sym} 720 170 0 1 {name=l23 lab=load1}
C {lab_pin.sym} 720 140 0 1 {name=l24 lab=vdd}
T {p half of the switch} 770 120 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=M7 l=0.2u w=0.56u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 0 0 0 {name=l25 lab=load1}
C {lab_pin.sym} 1020 -30 0 1 {name=l26 lab=vss}
C {lab_pin.sym} 1020 30 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 1020 0 0 1 {name=l28 lab=vss}
T {seven on give about 7/8 of a tap over f1 and f2 on the drawn line, so a carry sits near a fine step and centred in its limits under mismatch; L 0.2 for matching} 1070 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 140 0 0 {name=M8 l=0.2u w=0.56u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 140 0 0 {name=l29 lab=load1}
C {lab_pin.sym} 1020 110 0 1 {name=l30 lab=vdd}
C {lab_pin.sym} 1020 170 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 1020 140 0 1 {name=l32 lab=vdd}
T {p half of the load} 1070 120 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 0 0 {name=M9 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 0 0 0 {name=l33 lab=enp}
C {lab_pin.sym} 1420 -30 0 1 {name=l34 lab=load2}
C {lab_pin.sym} 1420 30 0 1 {name=l35 lab=f2}
C {lab_pin.sym} 1420 0 0 1 {name=l36 lab=vss}
T {as on f1} 1470 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 140 0 0 {name=M10 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 140 0 0 {name=l37 lab=enb}
C {lab_pin.sym} 1420 110 0 1 {name=l38 lab=f2}
C {lab_pin.sym} 1420 170 0 1 {name=l39 lab=load2}
C {lab_pin.sym} 1420 140 0 1 {name=l40 lab=vdd}
T {p half of the switch} 1470 120 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 0 0 0 {name=M11 l=0.2u w=0.56u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 0 0 0 {name=l41 lab=load2}
C {lab_pin.sym} 1720 -30 0 1 {name=l42 lab=vss}
C {lab_pin.sym} 1720 30 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 1720 0 0 1 {name=l44 lab=vss}
T {as on f1} 1770 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 140 0 0 {name=M12 l=0.2u w=0.56u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1680 140 0 0 {name=l45 lab=load2}
C {lab_pin.sym} 1720 110 0 1 {name=l46 lab=vdd}
C {lab_pin.sym} 1720 170 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 1720 140 0 1 {name=l48 lab=vdd}
T {as on f1} 1770 120 0 0 0.15 0.15 {}

v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Delay line: phase splitter and output drivers} -600 -420 0 0 0.3 0.3 {}
C {ipin.sym} -600 -300 0 0 {name=p1 lab=a}
C {opin.sym} -600 -260 0 0 {name=p2 lab=out}
C {opin.sym} -600 -220 0 0 {name=p3 lab=outb}
C {iopin.sym} -600 -180 0 0 {name=p4 lab=vdd}
C {iopin.sym} -600 -140 0 0 {name=p5 lab=vss}
C {dcdl/dcdl_drive.sym} 0 0 0 0 {name=x1}
C {lab_pin.sym} -80 0 0 0 {name=l1 lab=a}
C {lab_pin.sym} 80 0 0 1 {name=l2 lab=g}
C {lab_pin.sym} 0 -50 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 0 50 0 1 {name=l4 lab=vss}
T {as the fine drivers, so a slow edge on f1 or f2 delays alike} 100 -70 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=M1 l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 0 0 0 {name=l5 lab=g}
C {lab_pin.sym} 320 -30 0 1 {name=l6 lab=vdd}
C {lab_pin.sym} 320 30 0 1 {name=l7 lab=na}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=vdd}
T {inverting arm; 1.4/0.7 on the drawn line, whose wiring slows this arm more than the pass arm (at 1.2/0.6 outb trailed out by 7 ps at tt)} 370 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 140 0 0 {name=M2 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 140 0 0 {name=l9 lab=g}
C {lab_pin.sym} 320 110 0 1 {name=l10 lab=na}
C {lab_pin.sym} 320 170 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 320 140 0 1 {name=l12 lab=vss}
T {n of the pair above} 370 120 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=M3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 0 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 620 -30 0 1 {name=l14 lab=nb}
C {lab_pin.sym} 620 30 0 1 {name=l15 lab=g}
C {lab_pin.sym} 620 0 0 1 {name=l16 lab=vss}
T {always on, matches the inverting arm} 670 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 140 0 0 {name=M4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 140 0 0 {name=l17 lab=vss}
C {lab_pin.sym} 620 110 0 1 {name=l18 lab=g}
C {lab_pin.sym} 620 170 0 1 {name=l19 lab=nb}
C {lab_pin.sym} 620 140 0 1 {name=l20 lab=vdd}
T {p half of the switch} 670 120 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=M5 l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 0 0 0 {name=l21 lab=na}
C {lab_pin.sym} 920 -30 0 1 {name=l22 lab=vdd}
C {lab_pin.sym} 920 30 0 1 {name=l23 lab=nb}
C {lab_pin.sym} 920 0 0 1 {name=l24 lab=vdd}
T {weak, pulls the arms together} 970 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 140 0 0 {name=M6 l=0.3u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 140 0 0 {name=l25 lab=na}
C {lab_pin.sym} 920 110 0 1 {name=l26 lab=nb}
C {lab_pin.sym} 920 170 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 920 140 0 1 {name=l28 lab=vss}
T {n of the pair above} 970 120 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=M7 l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 0 0 0 {name=l29 lab=nb}
C {lab_pin.sym} 1220 -30 0 1 {name=l30 lab=vdd}
C {lab_pin.sym} 1220 30 0 1 {name=l31 lab=na}
C {lab_pin.sym} 1220 0 0 1 {name=l32 lab=vdd}
T {as the other keeper} 1270 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 140 0 0 {name=M8 l=0.3u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 140 0 0 {name=l33 lab=nb}
C {lab_pin.sym} 1220 110 0 1 {name=l34 lab=na}
C {lab_pin.sym} 1220 170 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 1220 140 0 1 {name=l36 lab=vss}
T {n of the pair above} 1270 120 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=M9 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 0 0 0 {name=l37 lab=na}
C {lab_pin.sym} 1520 -30 0 1 {name=l38 lab=vdd}
C {lab_pin.sym} 1520 30 0 1 {name=l39 lab=out}
C {lab_pin.sym} 1520 0 0 1 {name=l40 lab=vdd}
T {slicer and deserialiser clocks} 1570 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 140 0 0 {name=M10 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 140 0 0 {name=l41 lab=na}
C {lab_pin.sym} 1520 110 0 1 {name=l42 lab=out}
C {lab_pin.sym} 1520 170 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 1520 140 0 1 {name=l44 lab=vss}
T {n of the pair above} 1570 120 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=M11 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 0 0 0 {name=l45 lab=nb}
C {lab_pin.sym} 1820 -30 0 1 {name=l46 lab=vdd}
C {lab_pin.sym} 1820 30 0 1 {name=l47 lab=outb}
C {lab_pin.sym} 1820 0 0 1 {name=l48 lab=vdd}
T {as out} 1870 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 140 0 0 {name=M12 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 140 0 0 {name=l49 lab=nb}
C {lab_pin.sym} 1820 110 0 1 {name=l50 lab=outb}
C {lab_pin.sym} 1820 170 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 1820 140 0 1 {name=l52 lab=vss}
T {n of the pair above} 1870 120 0 0 0.15 0.15 {}

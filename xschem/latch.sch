v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 0 0 0 {name=p1 lab=d}
C {ipin.sym} -600 40 0 0 {name=p2 lab=clk}
C {opin.sym} -400 80 0 0 {name=p3 lab=q}
C {opin.sym} -400 120 0 0 {name=p4 lab=qb}
C {iopin.sym} -600 160 0 0 {name=p5 lab=vdd}
C {iopin.sym} -600 200 0 0 {name=p6 lab=vss}
T {CMOS D-latch, transparent while clk is high} -600 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=clk}
C {lab_pin.sym} 20 -30 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=clkb}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {2x nmos for equal edges} 70 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 200 0 0 {name=l5 lab=clk}
C {lab_pin.sym} 20 170 0 1 {name=l6 lab=clkb}
C {lab_pin.sym} 20 230 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 200 0 1 {name=l8 lab=vss}
T {drives 2 gates a side} 70 180 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=M3 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 0 0 0 {name=l9 lab=d}
C {lab_pin.sym} 320 -30 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} 320 30 0 1 {name=l11 lab=up}
C {lab_pin.sym} 320 0 0 1 {name=l12 lab=vdd}
T {stacked, so twice the output pmos} 370 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 200 0 0 {name=M4 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 200 0 0 {name=l13 lab=clkb}
C {lab_pin.sym} 320 170 0 1 {name=l14 lab=up}
C {lab_pin.sym} 320 230 0 1 {name=l15 lab=store}
C {lab_pin.sym} 320 200 0 1 {name=l16 lab=vdd}
T {clock device next to the output} 370 180 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 400 0 0 {name=M5 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 400 0 0 {name=l17 lab=clk}
C {lab_pin.sym} 320 370 0 1 {name=l18 lab=store}
C {lab_pin.sym} 320 430 0 1 {name=l19 lab=down}
C {lab_pin.sym} 320 400 0 1 {name=l20 lab=vss}
T {stacked, so twice a single nmos} 370 380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 600 0 0 {name=M6 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 600 0 0 {name=l21 lab=d}
C {lab_pin.sym} 320 570 0 1 {name=l22 lab=down}
C {lab_pin.sym} 320 630 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 320 600 0 1 {name=l24 lab=vss}
T {data device at the rail} 370 580 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=M7 l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 0 0 0 {name=l25 lab=q}
C {lab_pin.sym} 620 -30 0 1 {name=l26 lab=vdd}
C {lab_pin.sym} 620 30 0 1 {name=l27 lab=keepup}
C {lab_pin.sym} 620 0 0 1 {name=l28 lab=vdd}
T {keeper, off while transparent, min size} 670 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 200 0 0 {name=M8 l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 200 0 0 {name=l29 lab=clk}
C {lab_pin.sym} 620 170 0 1 {name=l30 lab=keepup}
C {lab_pin.sym} 620 230 0 1 {name=l31 lab=store}
C {lab_pin.sym} 620 200 0 1 {name=l32 lab=vdd}
T {min size} 670 180 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 400 0 0 {name=M9 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 400 0 0 {name=l33 lab=clkb}
C {lab_pin.sym} 620 370 0 1 {name=l34 lab=store}
C {lab_pin.sym} 620 430 0 1 {name=l35 lab=keepdown}
C {lab_pin.sym} 620 400 0 1 {name=l36 lab=vss}
T {min size} 670 380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 600 0 0 {name=M10 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 600 0 0 {name=l37 lab=q}
C {lab_pin.sym} 620 570 0 1 {name=l38 lab=keepdown}
C {lab_pin.sym} 620 630 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 620 600 0 1 {name=l40 lab=vss}
T {min size} 670 580 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=M11 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 0 0 0 {name=l41 lab=store}
C {lab_pin.sym} 920 -30 0 1 {name=l42 lab=vdd}
C {lab_pin.sym} 920 30 0 1 {name=l43 lab=q}
C {lab_pin.sym} 920 0 0 1 {name=l44 lab=vdd}
T {drives the next latch or mux input} 970 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 200 0 0 {name=M12 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 200 0 0 {name=l45 lab=store}
C {lab_pin.sym} 920 170 0 1 {name=l46 lab=q}
C {lab_pin.sym} 920 230 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 920 200 0 1 {name=l48 lab=vss}
T {equal edges with M11} 970 180 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 400 0 0 {name=M13 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 400 0 0 {name=l49 lab=q}
C {lab_pin.sym} 920 370 0 1 {name=l50 lab=vdd}
C {lab_pin.sym} 920 430 0 1 {name=l51 lab=qb}
C {lab_pin.sym} 920 400 0 1 {name=l52 lab=vdd}
T {qb is one light gate later than q} 970 380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 600 0 0 {name=M14 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 600 0 0 {name=l53 lab=q}
C {lab_pin.sym} 920 570 0 1 {name=l54 lab=qb}
C {lab_pin.sym} 920 630 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 920 600 0 1 {name=l56 lab=vss}
T {half of the q inverter} 970 580 0 0 0.15 0.15 {}
C {capa.sym} 1200 100 0 0 {name=C1 m=1 value=2f}
C {lab_pin.sym} 1200 70 0 1 {name=l57 lab=q}
C {lab_pin.sym} 1200 130 0 1 {name=l58 lab=vss}
T {wire-load estimate, q to the next stage} 1230 90 0 0 0.15 0.15 {}
C {capa.sym} 1200 400 0 0 {name=C2 m=1 value=1f}
C {lab_pin.sym} 1200 370 0 1 {name=l59 lab=qb}
C {lab_pin.sym} 1200 430 0 1 {name=l60 lab=vss}
T {wire-load estimate, qb} 1230 390 0 0 0.15 0.15 {}

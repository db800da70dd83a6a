v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 0 0 0 {name=p1 lab=in}
C {iopin.sym} -600 40 0 0 {name=p2 lab=pad}
C {iopin.sym} -600 80 0 0 {name=p3 lab=vdd}
C {iopin.sym} -600 120 0 0 {name=p4 lab=vss}
T {Pad driver, 8 legs of 400 ohm in parallel, non-inverting from in to pad} -600 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=in}
C {lab_pin.sym} 20 -30 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=pre1}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {fanout 4 into stage 2} 70 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 200 0 0 {name=l5 lab=in}
C {lab_pin.sym} 20 170 0 1 {name=l6 lab=pre1}
C {lab_pin.sym} 20 230 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 200 0 1 {name=l8 lab=vss}
T {input load about 3 um} 70 180 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=M3 l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 400 0 0 {name=l9 lab=pre1}
C {lab_pin.sym} 20 370 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} 20 430 0 1 {name=l11 lab=pre2}
C {lab_pin.sym} 20 400 0 1 {name=l12 lab=vdd}
T {fanout 4 into stage 3} 70 380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=M4 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 600 0 0 {name=l13 lab=pre1}
C {lab_pin.sym} 20 570 0 1 {name=l14 lab=pre2}
C {lab_pin.sym} 20 630 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 20 600 0 1 {name=l16 lab=vss}
T {2 um fingers} 70 580 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=M5 l=0.13u w=32u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 800 0 0 {name=l17 lab=pre2}
C {lab_pin.sym} 20 770 0 1 {name=l18 lab=vdd}
C {lab_pin.sym} 20 830 0 1 {name=l19 lab=gate}
C {lab_pin.sym} 20 800 0 1 {name=l20 lab=vdd}
T {drives 224 um of leg gates, fanout 4.7} 70 780 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=M6 l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 1000 0 0 {name=l21 lab=pre2}
C {lab_pin.sym} 20 970 0 1 {name=l22 lab=gate}
C {lab_pin.sym} 20 1030 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 20 1000 0 1 {name=l24 lab=vss}
T {2 um fingers} 70 980 0 0 0.15 0.15 {}
C {capa.sym} 0 1250 0 0 {name=C1 m=1 value=20f}
C {lab_pin.sym} 0 1220 0 1 {name=l25 lab=gate}
C {lab_pin.sym} 0 1280 0 1 {name=l26 lab=vss}
T {wire-load estimate, gate bus along 8 legs} 30 1240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=M7 l=0.13u w=20u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 0 0 0 {name=l27 lab=gate}
C {lab_pin.sym} 420 -30 0 1 {name=l28 lab=vdd}
C {lab_pin.sym} 420 30 0 1 {name=l29 lab=leg0}
C {lab_pin.sym} 420 0 0 1 {name=l30 lab=vdd}
T {about 130 ohm at pad = vdd/2} 470 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=M8 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 200 0 0 {name=l31 lab=gate}
C {lab_pin.sym} 420 170 0 1 {name=l32 lab=leg0}
C {lab_pin.sym} 420 230 0 1 {name=l33 lab=vss}
C {lab_pin.sym} 420 200 0 1 {name=l34 lab=vss}
T {about 130 ohm at pad = vdd/2} 470 180 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 420 400 0 0 {name=R1 w=2u l=1.8u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 370 0 1 {name=l35 lab=leg0}
C {lab_pin.sym} 420 430 0 1 {name=l36 lab=pad}
T {268 ohm, 2/3 of the leg so that Zout tracks rppd} 480 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 0 0 0 {name=M9 l=0.13u w=20u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 0 0 0 {name=l37 lab=gate}
C {lab_pin.sym} 720 -30 0 1 {name=l38 lab=vdd}
C {lab_pin.sym} 720 30 0 1 {name=l39 lab=leg1}
C {lab_pin.sym} 720 0 0 1 {name=l40 lab=vdd}
T {as M7} 770 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 200 0 0 {name=M10 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 200 0 0 {name=l41 lab=gate}
C {lab_pin.sym} 720 170 0 1 {name=l42 lab=leg1}
C {lab_pin.sym} 720 230 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 720 200 0 1 {name=l44 lab=vss}
T {as M8} 770 180 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 720 400 0 0 {name=R2 w=2u l=1.8u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 370 0 1 {name=l45 lab=leg1}
C {lab_pin.sym} 720 430 0 1 {name=l46 lab=pad}
T {as R1} 780 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=M11 l=0.13u w=20u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 0 0 0 {name=l47 lab=gate}
C {lab_pin.sym} 1020 -30 0 1 {name=l48 lab=vdd}
C {lab_pin.sym} 1020 30 0 1 {name=l49 lab=leg2}
C {lab_pin.sym} 1020 0 0 1 {name=l50 lab=vdd}
T {as M7} 1070 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 200 0 0 {name=M12 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 200 0 0 {name=l51 lab=gate}
C {lab_pin.sym} 1020 170 0 1 {name=l52 lab=leg2}
C {lab_pin.sym} 1020 230 0 1 {name=l53 lab=vss}
C {lab_pin.sym} 1020 200 0 1 {name=l54 lab=vss}
T {as M8} 1070 180 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1020 400 0 0 {name=R3 w=2u l=1.8u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1020 370 0 1 {name=l55 lab=leg2}
C {lab_pin.sym} 1020 430 0 1 {name=l56 lab=pad}
T {as R1} 1080 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 0 0 0 {name=M13 l=0.13u w=20u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 0 0 0 {name=l57 lab=gate}
C {lab_pin.sym} 1320 -30 0 1 {name=l58 lab=vdd}
C {lab_pin.sym} 1320 30 0 1 {name=l59 lab=leg3}
C {lab_pin.sym} 1320 0 0 1 {name=l60 lab=vdd}
T {as M7} 1370 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 200 0 0 {name=M14 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 200 0 0 {name=l61 lab=gate}
C {lab_pin.sym} 1320 170 0 1 {name=l62 lab=leg3}
C {lab_pin.sym} 1320 230 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 1320 200 0 1 {name=l64 lab=vss}
T {as M8} 1370 180 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1320 400 0 0 {name=R4 w=2u l=1.8u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1320 370 0 1 {name=l65 lab=leg3}
C {lab_pin.sym} 1320 430 0 1 {name=l66 lab=pad}
T {as R1} 1380 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=M15 l=0.13u w=20u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 0 0 0 {name=l67 lab=gate}
C {lab_pin.sym} 1620 -30 0 1 {name=l68 lab=vdd}
C {lab_pin.sym} 1620 30 0 1 {name=l69 lab=leg4}
C {lab_pin.sym} 1620 0 0 1 {name=l70 lab=vdd}
T {as M7} 1670 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 200 0 0 {name=M16 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 200 0 0 {name=l71 lab=gate}
C {lab_pin.sym} 1620 170 0 1 {name=l72 lab=leg4}
C {lab_pin.sym} 1620 230 0 1 {name=l73 lab=vss}
C {lab_pin.sym} 1620 200 0 1 {name=l74 lab=vss}
T {as M8} 1670 180 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1620 400 0 0 {name=R5 w=2u l=1.8u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1620 370 0 1 {name=l75 lab=leg4}
C {lab_pin.sym} 1620 430 0 1 {name=l76 lab=pad}
T {as R1} 1680 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 0 0 0 {name=M17 l=0.13u w=20u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1880 0 0 0 {name=l77 lab=gate}
C {lab_pin.sym} 1920 -30 0 1 {name=l78 lab=vdd}
C {lab_pin.sym} 1920 30 0 1 {name=l79 lab=leg5}
C {lab_pin.sym} 1920 0 0 1 {name=l80 lab=vdd}
T {as M7} 1970 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 200 0 0 {name=M18 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1880 200 0 0 {name=l81 lab=gate}
C {lab_pin.sym} 1920 170 0 1 {name=l82 lab=leg5}
C {lab_pin.sym} 1920 230 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 1920 200 0 1 {name=l84 lab=vss}
T {as M8} 1970 180 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1920 400 0 0 {name=R6 w=2u l=1.8u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1920 370 0 1 {name=l85 lab=leg5}
C {lab_pin.sym} 1920 430 0 1 {name=l86 lab=pad}
T {as R1} 1980 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 0 0 0 {name=M19 l=0.13u w=20u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2180 0 0 0 {name=l87 lab=gate}
C {lab_pin.sym} 2220 -30 0 1 {name=l88 lab=vdd}
C {lab_pin.sym} 2220 30 0 1 {name=l89 lab=leg6}
C {lab_pin.sym} 2220 0 0 1 {name=l90 lab=vdd}
T {as M7} 2270 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 200 0 0 {name=M20 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2180 200 0 0 {name=l91 lab=gate}
C {lab_pin.sym} 2220 170 0 1 {name=l92 lab=leg6}
C {lab_pin.sym} 2220 230 0 1 {name=l93 lab=vss}
C {lab_pin.sym} 2220 200 0 1 {name=l94 lab=vss}
T {as M8} 2270 180 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2220 400 0 0 {name=R7 w=2u l=1.8u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2220 370 0 1 {name=l95 lab=leg6}
C {lab_pin.sym} 2220 430 0 1 {name=l96 lab=pad}
T {as R1} 2280 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 0 0 0 {name=M21 l=0.13u w=20u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2480 0 0 0 {name=l97 lab=gate}
C {lab_pin.sym} 2520 -30 0 1 {name=l98 lab=vdd}
C {lab_pin.sym} 2520 30 0 1 {name=l99 lab=leg7}
C {lab_pin.sym} 2520 0 0 1 {name=l100 lab=vdd}
T {as M7} 2570 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 200 0 0 {name=M22 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2480 200 0 0 {name=l101 lab=gate}
C {lab_pin.sym} 2520 170 0 1 {name=l102 lab=leg7}
C {lab_pin.sym} 2520 230 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 2520 200 0 1 {name=l104 lab=vss}
T {as M8} 2570 180 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2520 400 0 0 {name=R8 w=2u l=1.8u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2520 370 0 1 {name=l105 lab=leg7}
C {lab_pin.sym} 2520 430 0 1 {name=l106 lab=pad}
T {as R1} 2580 440 0 0 0.15 0.15 {}
C {capa.sym} 2900 400 0 0 {name=C2 m=1 value=30f}
C {lab_pin.sym} 2900 370 0 1 {name=l107 lab=pad}
C {lab_pin.sym} 2900 430 0 1 {name=l108 lab=vss}
T {wire-load estimate, legs to pad} 2930 390 0 0 0.15 0.15 {}

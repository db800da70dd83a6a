v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 0 0 0 {name=p1 lab=clk}
C {ipin.sym} -600 40 0 0 {name=p2 lab=rstb}
C {opin.sym} -400 80 0 0 {name=p3 lab=q}
C {opin.sym} -400 120 0 0 {name=p4 lab=qb}
C {iopin.sym} -600 160 0 0 {name=p5 lab=vdd}
C {iopin.sym} -600 200 0 0 {name=p6 lab=vss}
T {Divide-by-two, toggles on the rising edge of clk, q low while rstb is low} -600 -120 0 0 0.3 0.3 {}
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
T {drives the TG and keeper gates} 70 180 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=M3 l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 400 0 0 {name=l9 lab=rstb}
C {lab_pin.sym} 20 370 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} 20 430 0 1 {name=l11 lab=rst}
C {lab_pin.sym} 20 400 0 1 {name=l12 lab=vdd}
T {static, min size} 70 380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=M4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 600 0 0 {name=l13 lab=rstb}
C {lab_pin.sym} 20 570 0 1 {name=l14 lab=rst}
C {lab_pin.sym} 20 630 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 20 600 0 1 {name=l16 lab=vss}
T {static, min size} 70 580 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=M5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 0 0 0 {name=l17 lab=clkb}
C {lab_pin.sym} 320 -30 0 1 {name=l18 lab=a}
C {lab_pin.sym} 320 30 0 1 {name=l19 lab=q}
C {lab_pin.sym} 320 0 0 1 {name=l20 lab=vss}
T {transmission gate} 370 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 200 0 0 {name=M6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 200 0 0 {name=l21 lab=clk}
C {lab_pin.sym} 320 170 0 1 {name=l22 lab=q}
C {lab_pin.sym} 320 230 0 1 {name=l23 lab=a}
C {lab_pin.sym} 320 200 0 1 {name=l24 lab=vdd}
T {2x the TG nmos} 370 180 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 400 0 0 {name=M7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 400 0 0 {name=l25 lab=rst}
C {lab_pin.sym} 320 370 0 1 {name=l26 lab=vdd}
C {lab_pin.sym} 320 430 0 1 {name=l27 lab=norup}
C {lab_pin.sym} 320 400 0 1 {name=l28 lab=vdd}
T {NOR pmos stack, 4x the nmos} 370 380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 600 0 0 {name=M8 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 600 0 0 {name=l29 lab=a}
C {lab_pin.sym} 320 570 0 1 {name=l30 lab=norup}
C {lab_pin.sym} 320 630 0 1 {name=l31 lab=ab}
C {lab_pin.sym} 320 600 0 1 {name=l32 lab=vdd}
T {NOR pmos stack} 370 580 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 800 0 0 {name=M9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 800 0 0 {name=l33 lab=a}
C {lab_pin.sym} 320 770 0 1 {name=l34 lab=ab}
C {lab_pin.sym} 320 830 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 320 800 0 1 {name=l36 lab=vss}
T {NOR nmos} 370 780 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1000 0 0 {name=M10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1000 0 0 {name=l37 lab=rst}
C {lab_pin.sym} 320 970 0 1 {name=l38 lab=ab}
C {lab_pin.sym} 320 1030 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 320 1000 0 1 {name=l40 lab=vss}
T {reset forces ab low} 370 980 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=M11 l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 0 0 0 {name=l41 lab=ab}
C {lab_pin.sym} 620 -30 0 1 {name=l42 lab=vdd}
C {lab_pin.sym} 620 30 0 1 {name=l43 lab=mkeepup}
C {lab_pin.sym} 620 0 0 1 {name=l44 lab=vdd}
T {keeper, min size} 670 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 200 0 0 {name=M12 l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 200 0 0 {name=l45 lab=clkb}
C {lab_pin.sym} 620 170 0 1 {name=l46 lab=mkeepup}
C {lab_pin.sym} 620 230 0 1 {name=l47 lab=a}
C {lab_pin.sym} 620 200 0 1 {name=l48 lab=vdd}
T {min size} 670 180 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 400 0 0 {name=M13 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 400 0 0 {name=l49 lab=clk}
C {lab_pin.sym} 620 370 0 1 {name=l50 lab=a}
C {lab_pin.sym} 620 430 0 1 {name=l51 lab=mkeepdown}
C {lab_pin.sym} 620 400 0 1 {name=l52 lab=vss}
T {min size} 670 380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 600 0 0 {name=M14 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 600 0 0 {name=l53 lab=ab}
C {lab_pin.sym} 620 570 0 1 {name=l54 lab=mkeepdown}
C {lab_pin.sym} 620 630 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 620 600 0 1 {name=l56 lab=vss}
T {min size} 670 580 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=M15 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 0 0 0 {name=l57 lab=clk}
C {lab_pin.sym} 920 -30 0 1 {name=l58 lab=c}
C {lab_pin.sym} 920 30 0 1 {name=l59 lab=ab}
C {lab_pin.sym} 920 0 0 1 {name=l60 lab=vss}
T {transmission gate} 970 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 200 0 0 {name=M16 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 200 0 0 {name=l61 lab=clkb}
C {lab_pin.sym} 920 170 0 1 {name=l62 lab=ab}
C {lab_pin.sym} 920 230 0 1 {name=l63 lab=c}
C {lab_pin.sym} 920 200 0 1 {name=l64 lab=vdd}
T {2x the TG nmos} 970 180 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 400 0 0 {name=M17 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 400 0 0 {name=l65 lab=c}
C {lab_pin.sym} 920 370 0 1 {name=l66 lab=vdd}
C {lab_pin.sym} 920 430 0 1 {name=l67 lab=qb}
C {lab_pin.sym} 920 400 0 1 {name=l68 lab=vdd}
T {NAND pmos, parallel} 970 380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 600 0 0 {name=M18 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 600 0 0 {name=l69 lab=rstb}
C {lab_pin.sym} 920 570 0 1 {name=l70 lab=vdd}
C {lab_pin.sym} 920 630 0 1 {name=l71 lab=qb}
C {lab_pin.sym} 920 600 0 1 {name=l72 lab=vdd}
T {reset forces qb high} 970 580 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 800 0 0 {name=M19 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 800 0 0 {name=l73 lab=c}
C {lab_pin.sym} 920 770 0 1 {name=l74 lab=qb}
C {lab_pin.sym} 920 830 0 1 {name=l75 lab=nanddown}
C {lab_pin.sym} 920 800 0 1 {name=l76 lab=vss}
T {NAND nmos stack, 2x} 970 780 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1000 0 0 {name=M20 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 1000 0 0 {name=l77 lab=rstb}
C {lab_pin.sym} 920 970 0 1 {name=l78 lab=nanddown}
C {lab_pin.sym} 920 1030 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 920 1000 0 1 {name=l80 lab=vss}
T {NAND nmos stack, 2x} 970 980 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=M21 l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 0 0 0 {name=l81 lab=qb}
C {lab_pin.sym} 1220 -30 0 1 {name=l82 lab=vdd}
C {lab_pin.sym} 1220 30 0 1 {name=l83 lab=skeepup}
C {lab_pin.sym} 1220 0 0 1 {name=l84 lab=vdd}
T {keeper, min size} 1270 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 200 0 0 {name=M22 l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 200 0 0 {name=l85 lab=clk}
C {lab_pin.sym} 1220 170 0 1 {name=l86 lab=skeepup}
C {lab_pin.sym} 1220 230 0 1 {name=l87 lab=c}
C {lab_pin.sym} 1220 200 0 1 {name=l88 lab=vdd}
T {min size} 1270 180 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 400 0 0 {name=M23 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 400 0 0 {name=l89 lab=clkb}
C {lab_pin.sym} 1220 370 0 1 {name=l90 lab=c}
C {lab_pin.sym} 1220 430 0 1 {name=l91 lab=skeepdown}
C {lab_pin.sym} 1220 400 0 1 {name=l92 lab=vss}
T {min size} 1270 380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=M24 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 600 0 0 {name=l93 lab=qb}
C {lab_pin.sym} 1220 570 0 1 {name=l94 lab=skeepdown}
C {lab_pin.sym} 1220 630 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 1220 600 0 1 {name=l96 lab=vss}
T {min size} 1270 580 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=M25 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 0 0 0 {name=l97 lab=qb}
C {lab_pin.sym} 1520 -30 0 1 {name=l98 lab=vdd}
C {lab_pin.sym} 1520 30 0 1 {name=l99 lab=q}
C {lab_pin.sym} 1520 0 0 1 {name=l100 lab=vdd}
T {drives a clock buffer and the master input} 1570 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 200 0 0 {name=M26 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 200 0 0 {name=l101 lab=qb}
C {lab_pin.sym} 1520 170 0 1 {name=l102 lab=q}
C {lab_pin.sym} 1520 230 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 1520 200 0 1 {name=l104 lab=vss}
T {equal edges with M25} 1570 180 0 0 0.15 0.15 {}
C {capa.sym} 1800 100 0 0 {name=C1 m=1 value=2f}
C {lab_pin.sym} 1800 70 0 1 {name=l105 lab=q}
C {lab_pin.sym} 1800 130 0 1 {name=l106 lab=vss}
T {wire-load estimate, q} 1830 90 0 0 0.15 0.15 {}
C {capa.sym} 1800 400 0 0 {name=C2 m=1 value=1f}
C {lab_pin.sym} 1800 370 0 1 {name=l107 lab=qb}
C {lab_pin.sym} 1800 430 0 1 {name=l108 lab=vss}
T {wire-load estimate, qb} 1830 390 0 0 0.15 0.15 {}

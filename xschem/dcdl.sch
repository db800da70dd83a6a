v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PITAR delay line: 16 coarse taps, 16:1 mux, 7 thermometer fine units, phase splitter} -600 -420 0 0 0.3 0.3 {}
C {ipin.sym} -1000 -400 0 0 {name=p1 lab=in}
C {ipin.sym} -1000 -360 0 0 {name=p2 lab=sel0}
C {ipin.sym} -1000 -320 0 0 {name=p3 lab=sel1}
C {ipin.sym} -1000 -280 0 0 {name=p4 lab=sel2}
C {ipin.sym} -1000 -240 0 0 {name=p5 lab=sel3}
C {ipin.sym} -1000 -200 0 0 {name=p6 lab=fine0}
C {ipin.sym} -1000 -160 0 0 {name=p7 lab=fine1}
C {ipin.sym} -1000 -120 0 0 {name=p8 lab=fine2}
C {ipin.sym} -1000 -80 0 0 {name=p9 lab=fine3}
C {ipin.sym} -1000 -40 0 0 {name=p10 lab=fine4}
C {ipin.sym} -1000 0 0 0 {name=p11 lab=fine5}
C {ipin.sym} -1000 40 0 0 {name=p12 lab=fine6}
C {opin.sym} -1000 80 0 0 {name=p13 lab=out}
C {opin.sym} -1000 120 0 0 {name=p14 lab=outb}
C {iopin.sym} -1000 160 0 0 {name=p15 lab=vdd}
C {iopin.sym} -1000 200 0 0 {name=p16 lab=vss}
T {coarse chain} -400 -300 0 0 0.25 0.25 {}
C {dcdl/dcdl_input.sym} -700 -150 0 0 {name=xin}
C {lab_pin.sym} -780 -150 0 0 {name=l83 lab=in}
C {lab_pin.sym} -620 -150 0 1 {name=l84 lab=ina}
C {lab_pin.sym} -700 -200 0 1 {name=l85 lab=vdd}
C {lab_pin.sym} -700 -100 0 1 {name=l86 lab=vss}
T {input stage on the spine} -760 -220 0 0 0.15 0.15 {}
C {dcdl/dcdl_stage.sym} -300 -150 0 0 {name=xlead}
C {lab_pin.sym} -380 -150 0 0 {name=l1 lab=ina}
C {lab_pin.sym} -220 -150 0 1 {name=l2 lab=lead}
C {lab_pin.sym} -300 -200 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} -300 -100 0 1 {name=l4 lab=vss}
T {lead-in, drives t0 like the other taps} -200 -220 0 0 0.15 0.15 {}
C {dcdl/dcdl_tap.sym} 100 -150 0 0 {name=xtap[15:0]}
C {lab_pin.sym} 20 -190 0 0 {name=l5 lab=h[14:0],lead}
C {lab_pin.sym} 180 -190 0 1 {name=l6 lab=h[15:0]}
C {lab_pin.sym} 180 -150 0 1 {name=l7 lab=t[15:0]}
C {lab_pin.sym} 180 -110 0 1 {name=l8 lab=b[15:0]}
C {lab_pin.sym} 100 -240 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 100 -60 0 1 {name=l10 lab=vss}
T {sixteen taps, b to the mux} 200 -220 0 0 0.15 0.15 {}
C {dcdl/dcdl_stage.sym} 500 -150 0 0 {name=xtail}
C {lab_pin.sym} 420 -150 0 0 {name=l11 lab=h[15]}
C {lab_pin.sym} 580 -150 0 1 {name=l12 lab=tail}
C {lab_pin.sym} 500 -200 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 500 -100 0 1 {name=l14 lab=vss}
T {loads h15 like the rest} 600 -220 0 0 0.15 0.15 {}
T {select polarities} -400 100 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 250 0 0 {name=M1[3:0] l=0.13u w=19.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -320 250 0 0 {name=l15 lab=sel3,sel2,sel1,sel0}
C {lab_pin.sym} -280 220 0 1 {name=l16 lab=vdd}
C {lab_pin.sym} -280 280 0 1 {name=l17 lab=selb[3:0]}
C {lab_pin.sym} -280 250 0 1 {name=l18 lab=vdd}
T {wide: holds the enable gates still against the kicks of the mux outputs} -230 230 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 390 0 0 {name=M2[3:0] l=0.13u w=9.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -320 390 0 0 {name=l19 lab=sel3,sel2,sel1,sel0}
C {lab_pin.sym} -280 360 0 1 {name=l20 lab=selb[3:0]}
C {lab_pin.sym} -280 420 0 1 {name=l21 lab=vss}
C {lab_pin.sym} -280 390 0 1 {name=l22 lab=vss}
T {n of the pair above} -230 370 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 250 0 0 {name=M3[3:0] l=0.13u w=19.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 80 250 0 0 {name=l23 lab=selb[3:0]}
C {lab_pin.sym} 120 220 0 1 {name=l24 lab=vdd}
C {lab_pin.sym} 120 280 0 1 {name=l25 lab=selp[3:0]}
C {lab_pin.sym} 120 250 0 1 {name=l26 lab=vdd}
T {as selb} 170 230 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 390 0 0 {name=M4[3:0] l=0.13u w=9.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 390 0 0 {name=l27 lab=selb[3:0]}
C {lab_pin.sym} 120 360 0 1 {name=l28 lab=selp[3:0]}
C {lab_pin.sym} 120 420 0 1 {name=l29 lab=vss}
C {lab_pin.sym} 120 390 0 1 {name=l30 lab=vss}
T {n of the pair above} 170 370 0 0 0.15 0.15 {}
T {mux tree, one level a select bit} -400 550 0 0 0.25 0.25 {}
C {dcdl/dcdl_mux.sym} -200 750 0 0 {name=xmux1[7:0] wn=4.8u wp=9.6u l=0.2u}
C {lab_pin.sym} -280 690 0 0 {name=l31 lab=b[14],b[12],b[10],b[8],b[6],b[4],b[2],b[0]}
C {lab_pin.sym} -280 730 0 0 {name=l32 lab=b[15],b[13],b[11],b[9],b[7],b[5],b[3],b[1]}
C {lab_pin.sym} -280 770 0 0 {name=l33 lab=selp[0]}
C {lab_pin.sym} -280 810 0 0 {name=l34 lab=selb[0]}
C {lab_pin.sym} -120 690 0 1 {name=l35 lab=x1[7:0]}
C {lab_pin.sym} -200 640 0 1 {name=l36 lab=vdd}
C {lab_pin.sym} -200 860 0 1 {name=l37 lab=vss}
T {level 1, L 0.2 for matching, since every carry changes its path} -100 680 0 0 0.15 0.15 {}
C {dcdl/dcdl_mux.sym} -200 1050 0 0 {name=xmux2[3:0] wn=3.2u wp=6.4u l=0.16u}
C {lab_pin.sym} -280 990 0 0 {name=l40 lab=x1[6],x1[4],x1[2],x1[0]}
C {lab_pin.sym} -280 1030 0 0 {name=l41 lab=x1[7],x1[5],x1[3],x1[1]}
C {lab_pin.sym} -280 1070 0 0 {name=l42 lab=selp[1]}
C {lab_pin.sym} -280 1110 0 0 {name=l43 lab=selb[1]}
C {lab_pin.sym} -120 990 0 1 {name=l44 lab=x2[3:0]}
C {lab_pin.sym} -200 940 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} -200 1160 0 1 {name=l46 lab=vss}
T {level 2, L 0.16 for matching} -100 980 0 0 0.15 0.15 {}
C {dcdl/dcdl_mux.sym} -200 1350 0 0 {name=xmux3[1:0] wn=6.4u wp=12.8u l=0.16u}
C {lab_pin.sym} -280 1290 0 0 {name=l49 lab=x2[2],x2[0]}
C {lab_pin.sym} -280 1330 0 0 {name=l50 lab=x2[3],x2[1]}
C {lab_pin.sym} -280 1370 0 0 {name=l51 lab=selp[2]}
C {lab_pin.sym} -280 1410 0 0 {name=l52 lab=selb[2]}
C {lab_pin.sym} -120 1290 0 1 {name=l53 lab=x3[1:0]}
C {lab_pin.sym} -200 1240 0 1 {name=l54 lab=vdd}
C {lab_pin.sym} -200 1460 0 1 {name=l55 lab=vss}
T {level 3, twice the width and L 0.16 for matching at the carries into codes 32, 64 and 96; L 0.2 here and below added about 100 ps to code 0} -100 1280 0 0 0.15 0.15 {}
C {dcdl/dcdl_mux.sym} -200 1650 0 0 {name=xmux4 wn=8u wp=16u l=0.16u}
C {lab_pin.sym} -280 1590 0 0 {name=l58 lab=x3[0]}
C {lab_pin.sym} -280 1630 0 0 {name=l59 lab=x3[1]}
C {lab_pin.sym} -280 1670 0 0 {name=l60 lab=selp[3]}
C {lab_pin.sym} -280 1710 0 0 {name=l61 lab=selb[3]}
C {lab_pin.sym} -120 1590 0 1 {name=l62 lab=x4}
C {lab_pin.sym} -200 1540 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} -200 1760 0 1 {name=l64 lab=vss}
T {level 4, drives the fine stage; twice the width and L 0.16 for the carry into code 64} -100 1580 0 0 0.15 0.15 {}
T {fine stage} -400 1950 0 0 0.25 0.25 {}
C {dcdl/dcdl_drive.sym} -200 2100 0 0 {name=xdrive[1:0]}
C {lab_pin.sym} -280 2100 0 0 {name=l67 lab=f1,x4}
C {lab_pin.sym} -120 2100 0 1 {name=l68 lab=f2,f1}
C {lab_pin.sym} -200 2050 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} -200 2150 0 1 {name=l70 lab=vss}
T {fine nodes f1 and f2} -100 2030 0 0 0.15 0.15 {}
C {dcdl/dcdl_fine.sym} 500 2100 0 0 {name=xfine[6:0]}
C {lab_pin.sym} 420 2080 0 0 {name=l73 lab=fine6,fine5,fine4,fine3,fine2,fine1,fine0}
C {lab_pin.sym} 580 2080 0 1 {name=l74 lab=f1}
C {lab_pin.sym} 580 2120 0 1 {name=l75 lab=f2}
C {lab_pin.sym} 500 2030 0 1 {name=l76 lab=vdd}
C {lab_pin.sym} 500 2170 0 1 {name=l77 lab=vss}
T {thermometer, each unit loads f1 and f2 alike} 600 2030 0 0 0.15 0.15 {}
T {phase splitter and outputs} -400 2350 0 0 0.25 0.25 {}
C {dcdl/dcdl_split.sym} -200 2500 0 0 {name=xsplit}
C {lab_pin.sym} -280 2480 0 0 {name=l78 lab=f2}
C {lab_pin.sym} -120 2480 0 1 {name=l79 lab=outb}
C {lab_pin.sym} -120 2520 0 1 {name=l80 lab=out}
T {outputs crossed, since the input stage inverts} -100 2440 0 0 0.15 0.15 {}
C {lab_pin.sym} -200 2430 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} -200 2570 0 1 {name=l82 lab=vss}

v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -700 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -700 40 0 0 {name=p2 lab=ref}
C {ipin.sym} -700 80 0 0 {name=p3 lab=clk}
C {opin.sym} -500 120 0 0 {name=p4 lab=q}
C {opin.sym} -500 160 0 0 {name=p5 lab=qb}
C {iopin.sym} -700 200 0 0 {name=p6 lab=vdd}
C {iopin.sym} -700 240 0 0 {name=p7 lab=vss}
T {StrongARM slicer with the drivers of its sr_latch, q rises when inp is above ref} -700 -160 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -500 0 0 {name=M7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -500 0 0 {name=l1 lab=clk}
C {lab_pin.sym} 20 -530 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 20 -470 0 1 {name=l3 lab=latn}
C {lab_pin.sym} 20 -500 0 1 {name=l4 lab=vdd}
T {precharge of latn; M19 takes out what is left between the two sides} 70 -520 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -500 0 0 {name=M5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -500 0 0 {name=l5 lab=latp}
C {lab_pin.sym} 320 -530 0 1 {name=l6 lab=vdd}
C {lab_pin.sym} 320 -470 0 1 {name=l7 lab=latn}
C {lab_pin.sym} 320 -500 0 1 {name=l8 lab=vdd}
T {pulls the high side back to vdd, 0.5 um regenerates sooner at ss and -40 C than 0.75 um} 370 -520 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -500 0 0 {name=M6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -500 0 0 {name=l9 lab=latn}
C {lab_pin.sym} 620 -530 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} 620 -470 0 1 {name=l11 lab=latp}
C {lab_pin.sym} 620 -500 0 1 {name=l12 lab=vdd}
T {as M5} 670 -520 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -500 0 0 {name=M8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 -500 0 0 {name=l13 lab=clk}
C {lab_pin.sym} 920 -530 0 1 {name=l14 lab=vdd}
C {lab_pin.sym} 920 -470 0 1 {name=l15 lab=latp}
C {lab_pin.sym} 920 -500 0 1 {name=l16 lab=vdd}
T {as M7} 970 -520 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=M9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -300 0 0 {name=l17 lab=clk}
C {lab_pin.sym} 20 -330 0 1 {name=l18 lab=vdd}
C {lab_pin.sym} 20 -270 0 1 {name=l19 lab=dn}
C {lab_pin.sym} 20 -300 0 1 {name=l20 lab=vdd}
T {precharges the pair drains so that no decision is remembered} 70 -320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -300 0 0 {name=M10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 -300 0 0 {name=l21 lab=clk}
C {lab_pin.sym} 920 -330 0 1 {name=l22 lab=vdd}
C {lab_pin.sym} 920 -270 0 1 {name=l23 lab=dp}
C {lab_pin.sym} 920 -300 0 1 {name=l24 lab=vdd}
T {as M9} 970 -320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -300 0 0 {name=M3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -300 0 0 {name=l25 lab=latp}
C {lab_pin.sym} 320 -330 0 1 {name=l26 lab=latn}
C {lab_pin.sym} 320 -270 0 1 {name=l27 lab=dn}
C {lab_pin.sym} 320 -300 0 1 {name=l28 lab=vss}
T {regeneration; its mismatch is divided by the gain of the pair} 370 -320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -300 0 0 {name=M4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 -300 0 0 {name=l29 lab=latn}
C {lab_pin.sym} 620 -330 0 1 {name=l30 lab=latp}
C {lab_pin.sym} 620 -270 0 1 {name=l31 lab=dp}
C {lab_pin.sym} 620 -300 0 1 {name=l32 lab=vss}
T {as M3} 670 -320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -100 0 0 {name=M1 l=0.3u w=4.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -100 0 0 {name=l33 lab=inp}
C {lab_pin.sym} 320 -130 0 1 {name=l34 lab=dn}
C {lab_pin.sym} 320 -70 0 1 {name=l35 lab=tail}
C {lab_pin.sym} 320 -100 0 1 {name=l36 lab=vss}
T {long for offset and for gain at ss and -40 C; a wider pair kicks ref harder, which moves the offset at ff} 370 -120 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -100 0 0 {name=M2 l=0.3u w=4.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 -100 0 0 {name=l37 lab=ref}
C {lab_pin.sym} 620 -130 0 1 {name=l38 lab=dp}
C {lab_pin.sym} 620 -70 0 1 {name=l39 lab=tail}
C {lab_pin.sym} 620 -100 0 1 {name=l40 lab=vss}
T {as M1} 670 -120 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 100 0 0 {name=M0 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 430 100 0 0 {name=l41 lab=clk}
C {lab_pin.sym} 470 70 0 1 {name=l42 lab=tail}
C {lab_pin.sym} 470 130 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 470 100 0 1 {name=l44 lab=vss}
T {tail, sized for a quick start of evaluation with the 5 um pair} 520 80 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -500 0 0 {name=M11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 -500 0 0 {name=l45 lab=latn}
C {lab_pin.sym} 1320 -530 0 1 {name=l46 lab=vdd}
C {lab_pin.sym} 1320 -470 0 1 {name=l47 lab=bufn}
C {lab_pin.sym} 1320 -500 0 1 {name=l48 lab=vdd}
T {first buffer, small and equal on both sides, its threshold below the latch's common-mode dip} 1370 -520 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -300 0 0 {name=M12 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 -300 0 0 {name=l49 lab=latn}
C {lab_pin.sym} 1320 -330 0 1 {name=l50 lab=bufn}
C {lab_pin.sym} 1320 -270 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 1320 -300 0 1 {name=l52 lab=vss}
T {minimum, so that bufn rises earlier on the slow tail of latn; it only resets bufn} 1370 -320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -500 0 0 {name=M13 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 -500 0 0 {name=l53 lab=bufn}
C {lab_pin.sym} 1620 -530 0 1 {name=l54 lab=vdd}
C {lab_pin.sym} 1620 -470 0 1 {name=l55 lab=outn}
C {lab_pin.sym} 1620 -500 0 1 {name=l56 lab=vdd}
T {second buffer, skewed for the fall of outn; the pmos only resets it} 1670 -520 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -300 0 0 {name=M14 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 -300 0 0 {name=l57 lab=bufn}
C {lab_pin.sym} 1620 -330 0 1 {name=l58 lab=outn}
C {lab_pin.sym} 1620 -270 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 1620 -300 0 1 {name=l60 lab=vss}
T {drives the pull-up of q and nothing else} 1670 -320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -100 0 0 {name=M15 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 -100 0 0 {name=l61 lab=latp}
C {lab_pin.sym} 1320 -130 0 1 {name=l62 lab=vdd}
C {lab_pin.sym} 1320 -70 0 1 {name=l63 lab=bufp}
C {lab_pin.sym} 1320 -100 0 1 {name=l64 lab=vdd}
T {as M11} 1370 -120 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 100 0 0 {name=M16 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 100 0 0 {name=l65 lab=latp}
C {lab_pin.sym} 1320 70 0 1 {name=l66 lab=bufp}
C {lab_pin.sym} 1320 130 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 1320 100 0 1 {name=l68 lab=vss}
T {as M12} 1370 80 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -100 0 0 {name=M17 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 -100 0 0 {name=l69 lab=bufp}
C {lab_pin.sym} 1620 -130 0 1 {name=l70 lab=vdd}
C {lab_pin.sym} 1620 -70 0 1 {name=l71 lab=outp}
C {lab_pin.sym} 1620 -100 0 1 {name=l72 lab=vdd}
T {minimum, since outp drives only the pull-up of qb} 1670 -120 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 100 0 0 {name=M18 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 100 0 0 {name=l73 lab=bufp}
C {lab_pin.sym} 1620 70 0 1 {name=l74 lab=outp}
C {lab_pin.sym} 1620 130 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 1620 100 0 1 {name=l76 lab=vss}
T {as M17, which leaves bufp to the reset of q} 1670 80 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 -500 0 0 {name=M21 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1880 -500 0 0 {name=l89 lab=outn}
C {lab_pin.sym} 1920 -530 0 1 {name=l90 lab=vdd}
C {lab_pin.sym} 1920 -470 0 1 {name=l91 lab=q}
C {lab_pin.sym} 1920 -500 0 1 {name=l92 lab=vdd}
T {sets q one gate after outn falls; wider drivers on q load the first buffers and lose time at ss -40 C} 1970 -520 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 -300 0 0 {name=M22 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1880 -300 0 0 {name=l93 lab=bufp}
C {lab_pin.sym} 1920 -330 0 1 {name=l94 lab=q}
C {lab_pin.sym} 1920 -270 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 1920 -300 0 1 {name=l96 lab=vss}
T {resets q one gate after bufp rises, ahead of the second buffer} 1970 -320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 -100 0 0 {name=M23 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1880 -100 0 0 {name=l97 lab=outp}
C {lab_pin.sym} 1920 -130 0 1 {name=l98 lab=vdd}
C {lab_pin.sym} 1920 -70 0 1 {name=l99 lab=qb}
C {lab_pin.sym} 1920 -100 0 1 {name=l100 lab=vdd}
T {as M21 for qb, which drives only the keeper} 1970 -120 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 100 0 0 {name=M24 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1880 100 0 0 {name=l101 lab=bufn}
C {lab_pin.sym} 1920 70 0 1 {name=l102 lab=qb}
C {lab_pin.sym} 1920 130 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 1920 100 0 1 {name=l104 lab=vss}
T {minimum, qb only holds the keeper} 1970 80 0 0 0.15 0.15 {}
C {capa.sym} 2300 -400 0 0 {name=C1 m=1 value=2f}
C {lab_pin.sym} 2300 -430 0 1 {name=l77 lab=q}
C {lab_pin.sym} 2300 -370 0 1 {name=l78 lab=vss}
T {wire-load estimate, 15 um to the sr_latch} 2340 -420 0 0 0.15 0.15 {}
C {capa.sym} 2300 0 0 0 {name=C2 m=1 value=2f}
C {lab_pin.sym} 2300 -30 0 1 {name=l79 lab=qb}
C {lab_pin.sym} 2300 30 0 1 {name=l80 lab=vss}
T {wire-load estimate, as C1} 2340 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -700 0 0 {name=M19 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -700 0 0 {name=l81 lab=clk}
C {lab_pin.sym} 20 -730 0 1 {name=l82 lab=latp}
C {lab_pin.sym} 20 -670 0 1 {name=l83 lab=latn}
C {lab_pin.sym} 20 -700 0 1 {name=l84 lab=vdd}
T {shorts latn to latp while clk is low, since the precharge alone left up to 30 mV of the last decision at ss, and 0.75 um resets the 5 um pair's nodes in the short low phase} 70 -720 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -700 0 0 {name=M20 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 -700 0 0 {name=l85 lab=clk}
C {lab_pin.sym} 920 -730 0 1 {name=l86 lab=dp}
C {lab_pin.sym} 920 -670 0 1 {name=l87 lab=dn}
C {lab_pin.sym} 920 -700 0 1 {name=l88 lab=vdd}
T {as M19, for the pair drains} 970 -720 0 0 0.15 0.15 {}

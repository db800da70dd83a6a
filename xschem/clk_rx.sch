v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Forwarded-clock receiver: self-biased inverter, glitch-free squelch and spine driver} -600 -450 0 0 0.3 0.3 {}
C {iopin.sym} -600 -300 0 0 {name=p1 lab=pad}
C {ipin.sym} -600 -260 0 0 {name=p2 lab=en}
C {opin.sym} -600 -220 0 0 {name=p3 lab=clk}
C {opin.sym} -600 -180 0 0 {name=p4 lab=clkb}
C {opin.sym} -600 -140 0 0 {name=p5 lab=det}
C {iopin.sym} -600 -100 0 0 {name=p6 lab=vdd}
C {iopin.sym} -600 -60 0 0 {name=p7 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1 model=cap_cmim w=10.0e-6 l=10.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=pad}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=bias}
T {150 fF, 15x the bias gate, so most of the pad swing reaches bias} 40 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 200 0 0 0 {name=R1 w=0.5e-6 l=96.0e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -30 0 1 {name=l3 lab=swing}
C {lab_pin.sym} 200 30 0 1 {name=l4 lab=bias}
T {about 50 kohm, 7.5 ns with C1: bias returns in tens of ns after idle} 240 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -100 0 0 {name=M1 l=0.13u w=4.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 -100 0 0 {name=l5 lab=bias}
C {lab_pin.sym} 520 -130 0 1 {name=l6 lab=vdd}
C {lab_pin.sym} 520 -70 0 1 {name=l7 lab=swing}
C {lab_pin.sym} 520 -100 0 1 {name=l8 lab=vdd}
T {self-biased at its own trip point, p 2x n puts that near vdd/2} 560 -120 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 60 0 0 {name=M2 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 60 0 0 {name=l9 lab=bias}
C {lab_pin.sym} 520 30 0 1 {name=l10 lab=swing}
C {lab_pin.sym} 520 90 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 520 60 0 1 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -100 0 0 {name=M3 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 -100 0 0 {name=l13 lab=swing}
C {lab_pin.sym} 820 -130 0 1 {name=l14 lab=vdd}
C {lab_pin.sym} 820 -70 0 1 {name=l15 lab=sharp}
C {lab_pin.sym} 820 -100 0 1 {name=l16 lab=vdd}
T {restores the reduced swing to the rails} 860 -120 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 60 0 0 {name=M4 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 60 0 0 {name=l17 lab=swing}
C {lab_pin.sym} 820 30 0 1 {name=l18 lab=sharp}
C {lab_pin.sym} 820 90 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 820 60 0 1 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -100 0 0 {name=M5 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 -100 0 0 {name=l21 lab=sharp}
C {lab_pin.sym} 1120 -130 0 1 {name=l22 lab=vdd}
C {lab_pin.sym} 1120 -70 0 1 {name=l23 lab=nclk}
C {lab_pin.sym} 1120 -100 0 1 {name=l24 lab=vdd}
T {squelch, held low keeps nclk high and clk low} 1160 -120 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -100 0 0 {name=M6 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 -100 0 0 {name=l25 lab=held}
C {lab_pin.sym} 1320 -130 0 1 {name=l26 lab=vdd}
C {lab_pin.sym} 1320 -70 0 1 {name=l27 lab=nclk}
C {lab_pin.sym} 1320 -100 0 1 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 60 0 0 {name=M7 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 60 0 0 {name=l29 lab=sharp}
C {lab_pin.sym} 1120 30 0 1 {name=l30 lab=nclk}
C {lab_pin.sym} 1120 90 0 1 {name=l31 lab=stack}
C {lab_pin.sym} 1120 60 0 1 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 220 0 0 {name=M8 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 220 0 0 {name=l33 lab=held}
C {lab_pin.sym} 1120 190 0 1 {name=l34 lab=stack}
C {lab_pin.sym} 1120 250 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 1120 220 0 1 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -100 0 0 {name=M9 l=0.13u w=4.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 -100 0 0 {name=l37 lab=nclk}
C {lab_pin.sym} 1520 -130 0 1 {name=l38 lab=vdd}
C {lab_pin.sym} 1520 -70 0 1 {name=l39 lab=pre}
C {lab_pin.sym} 1520 -100 0 1 {name=l40 lab=vdd}
T {taper of about 2.5 a stage to the spine driver} 1560 -120 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 60 0 0 {name=M10 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 60 0 0 {name=l41 lab=nclk}
C {lab_pin.sym} 1520 30 0 1 {name=l42 lab=pre}
C {lab_pin.sym} 1520 90 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 1520 60 0 1 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -100 0 0 {name=M11 l=0.13u w=10.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 -100 0 0 {name=l45 lab=pre}
C {lab_pin.sym} 1820 -130 0 1 {name=l46 lab=vdd}
C {lab_pin.sym} 1820 -70 0 1 {name=l47 lab=clkb}
C {lab_pin.sym} 1820 -100 0 1 {name=l48 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 60 0 0 {name=M12 l=0.13u w=5.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 60 0 0 {name=l49 lab=pre}
C {lab_pin.sym} 1820 30 0 1 {name=l50 lab=clkb}
C {lab_pin.sym} 1820 90 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 1820 60 0 1 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -100 0 0 {name=M13 l=0.13u w=24.0u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2080 -100 0 0 {name=l53 lab=clkb}
C {lab_pin.sym} 2120 -130 0 1 {name=l54 lab=vdd}
C {lab_pin.sym} 2120 -70 0 1 {name=l55 lab=clk}
C {lab_pin.sym} 2120 -100 0 1 {name=l56 lab=vdd}
T {spine driver, about 280 fF of route and 18 dcdl inputs} 2160 -120 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 60 0 0 {name=M14 l=0.13u w=12.0u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2080 60 0 0 {name=l57 lab=clkb}
C {lab_pin.sym} 2120 30 0 1 {name=l58 lab=clk}
C {lab_pin.sym} 2120 90 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 2120 60 0 1 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 500 0 0 {name=M15 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 500 0 0 {name=l61 lab=sharp}
C {lab_pin.sym} 820 470 0 1 {name=l62 lab=vdd}
C {lab_pin.sym} 820 530 0 1 {name=l63 lab=detb}
C {lab_pin.sym} 820 500 0 1 {name=l64 lab=vdd}
T {small, never squelched, drives rx_div} 860 480 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 660 0 0 {name=M16 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 660 0 0 {name=l65 lab=sharp}
C {lab_pin.sym} 820 630 0 1 {name=l66 lab=detb}
C {lab_pin.sym} 820 690 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 820 660 0 1 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 500 0 0 {name=M17 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 500 0 0 {name=l69 lab=detb}
C {lab_pin.sym} 1120 470 0 1 {name=l70 lab=vdd}
C {lab_pin.sym} 1120 530 0 1 {name=l71 lab=det}
C {lab_pin.sym} 1120 500 0 1 {name=l72 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 660 0 0 {name=M18 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 660 0 0 {name=l73 lab=detb}
C {lab_pin.sym} 1120 630 0 1 {name=l74 lab=det}
C {lab_pin.sym} 1120 690 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 1120 660 0 1 {name=l76 lab=vss}
T {latch clocks from detb, small, to keep load off sharp (it moves the spine duty at ss). The sample latch opens two stages after sharp rises, once the hold latch has shut, so en cannot race through both} 0 870 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1000 0 0 {name=M49 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 1000 0 0 {name=l85 lab=detb}
C {lab_pin.sym} 620 970 0 1 {name=l86 lab=vdd}
C {lab_pin.sym} 620 1030 0 1 {name=l87 lab=sharpd}
C {lab_pin.sym} 620 1000 0 1 {name=l88 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1000 0 0 {name=M50 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 1000 0 0 {name=l89 lab=detb}
C {lab_pin.sym} 920 970 0 1 {name=l90 lab=sharpd}
C {lab_pin.sym} 920 1030 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 920 1000 0 1 {name=l92 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1000 0 0 {name=M51 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 1000 0 0 {name=l93 lab=sharpd}
C {lab_pin.sym} 1220 970 0 1 {name=l94 lab=vdd}
C {lab_pin.sym} 1220 1030 0 1 {name=l95 lab=sharpdb}
C {lab_pin.sym} 1220 1000 0 1 {name=l96 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1000 0 0 {name=M52 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 1000 0 0 {name=l97 lab=sharpd}
C {lab_pin.sym} 1520 970 0 1 {name=l98 lab=sharpdb}
C {lab_pin.sym} 1520 1030 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 1520 1000 0 1 {name=l100 lab=vss}
T {sample latch, open while sharp is high. Keepers at half width, clocked so that no input fights them} 0 1270 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1400 0 0 {name=M21 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 1400 0 0 {name=l101 lab=en}
C {lab_pin.sym} 20 1370 0 1 {name=l102 lab=vdd}
C {lab_pin.sym} 20 1430 0 1 {name=l103 lab=sample_up}
C {lab_pin.sym} 20 1400 0 1 {name=l104 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1400 0 0 {name=M22 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1400 0 0 {name=l105 lab=sharpdb}
C {lab_pin.sym} 320 1370 0 1 {name=l106 lab=sample_up}
C {lab_pin.sym} 320 1430 0 1 {name=l107 lab=sampleb}
C {lab_pin.sym} 320 1400 0 1 {name=l108 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1400 0 0 {name=M23 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 1400 0 0 {name=l109 lab=sharpd}
C {lab_pin.sym} 620 1370 0 1 {name=l110 lab=sampleb}
C {lab_pin.sym} 620 1430 0 1 {name=l111 lab=sample_down}
C {lab_pin.sym} 620 1400 0 1 {name=l112 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1400 0 0 {name=M24 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 1400 0 0 {name=l113 lab=en}
C {lab_pin.sym} 920 1370 0 1 {name=l114 lab=sample_down}
C {lab_pin.sym} 920 1430 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 920 1400 0 1 {name=l116 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1400 0 0 {name=M25 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 1400 0 0 {name=l117 lab=sampleb}
C {lab_pin.sym} 1220 1370 0 1 {name=l118 lab=vdd}
C {lab_pin.sym} 1220 1430 0 1 {name=l119 lab=sample}
C {lab_pin.sym} 1220 1400 0 1 {name=l120 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1400 0 0 {name=M26 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 1400 0 0 {name=l121 lab=sampleb}
C {lab_pin.sym} 1520 1370 0 1 {name=l122 lab=sample}
C {lab_pin.sym} 1520 1430 0 1 {name=l123 lab=vss}
C {lab_pin.sym} 1520 1400 0 1 {name=l124 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1400 0 0 {name=M27 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 1400 0 0 {name=l125 lab=sample}
C {lab_pin.sym} 1820 1370 0 1 {name=l126 lab=vdd}
C {lab_pin.sym} 1820 1430 0 1 {name=l127 lab=sample_keep_up}
C {lab_pin.sym} 1820 1400 0 1 {name=l128 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1400 0 0 {name=M28 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2080 1400 0 0 {name=l129 lab=sharpd}
C {lab_pin.sym} 2120 1370 0 1 {name=l130 lab=sample_keep_up}
C {lab_pin.sym} 2120 1430 0 1 {name=l131 lab=sampleb}
C {lab_pin.sym} 2120 1400 0 1 {name=l132 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1400 0 0 {name=M29 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2380 1400 0 0 {name=l133 lab=sharpdb}
C {lab_pin.sym} 2420 1370 0 1 {name=l134 lab=sampleb}
C {lab_pin.sym} 2420 1430 0 1 {name=l135 lab=sample_keep_down}
C {lab_pin.sym} 2420 1400 0 1 {name=l136 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 1400 0 0 {name=M30 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2680 1400 0 0 {name=l137 lab=sample}
C {lab_pin.sym} 2720 1370 0 1 {name=l138 lab=sample_keep_down}
C {lab_pin.sym} 2720 1430 0 1 {name=l139 lab=vss}
C {lab_pin.sym} 2720 1400 0 1 {name=l140 lab=vss}
T {hold latch, open while sharp is low, so held moves only while nclk is high and every pulse is whole} 0 1670 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1800 0 0 {name=M31 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 1800 0 0 {name=l141 lab=sampleb}
C {lab_pin.sym} 20 1770 0 1 {name=l142 lab=vdd}
C {lab_pin.sym} 20 1830 0 1 {name=l143 lab=held_up}
C {lab_pin.sym} 20 1800 0 1 {name=l144 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1800 0 0 {name=M32 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1800 0 0 {name=l145 lab=sharp}
C {lab_pin.sym} 320 1770 0 1 {name=l146 lab=held_up}
C {lab_pin.sym} 320 1830 0 1 {name=l147 lab=held}
C {lab_pin.sym} 320 1800 0 1 {name=l148 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1800 0 0 {name=M33 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 1800 0 0 {name=l149 lab=detb}
C {lab_pin.sym} 620 1770 0 1 {name=l150 lab=held}
C {lab_pin.sym} 620 1830 0 1 {name=l151 lab=held_down}
C {lab_pin.sym} 620 1800 0 1 {name=l152 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1800 0 0 {name=M34 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 1800 0 0 {name=l153 lab=sampleb}
C {lab_pin.sym} 920 1770 0 1 {name=l154 lab=held_down}
C {lab_pin.sym} 920 1830 0 1 {name=l155 lab=vss}
C {lab_pin.sym} 920 1800 0 1 {name=l156 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1800 0 0 {name=M35 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 1800 0 0 {name=l157 lab=held}
C {lab_pin.sym} 1220 1770 0 1 {name=l158 lab=vdd}
C {lab_pin.sym} 1220 1830 0 1 {name=l159 lab=heldb}
C {lab_pin.sym} 1220 1800 0 1 {name=l160 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1800 0 0 {name=M36 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 1800 0 0 {name=l161 lab=held}
C {lab_pin.sym} 1520 1770 0 1 {name=l162 lab=heldb}
C {lab_pin.sym} 1520 1830 0 1 {name=l163 lab=vss}
C {lab_pin.sym} 1520 1800 0 1 {name=l164 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1800 0 0 {name=M37 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 1800 0 0 {name=l165 lab=heldb}
C {lab_pin.sym} 1820 1770 0 1 {name=l166 lab=vdd}
C {lab_pin.sym} 1820 1830 0 1 {name=l167 lab=held_keep_up}
C {lab_pin.sym} 1820 1800 0 1 {name=l168 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1800 0 0 {name=M38 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2080 1800 0 0 {name=l169 lab=detb}
C {lab_pin.sym} 2120 1770 0 1 {name=l170 lab=held_keep_up}
C {lab_pin.sym} 2120 1830 0 1 {name=l171 lab=held}
C {lab_pin.sym} 2120 1800 0 1 {name=l172 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1800 0 0 {name=M39 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2380 1800 0 0 {name=l173 lab=sharp}
C {lab_pin.sym} 2420 1770 0 1 {name=l174 lab=held}
C {lab_pin.sym} 2420 1830 0 1 {name=l175 lab=held_keep_down}
C {lab_pin.sym} 2420 1800 0 1 {name=l176 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 1800 0 0 {name=M40 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2680 1800 0 0 {name=l177 lab=heldb}
C {lab_pin.sym} 2720 1770 0 1 {name=l178 lab=held_keep_down}
C {lab_pin.sym} 2720 1830 0 1 {name=l179 lab=vss}
C {lab_pin.sym} 2720 1800 0 1 {name=l180 lab=vss}
T {clear for a stopped clock: idle rises about 4 ns after en falls, well after the latches have taken en low, and drops as soon as en rises. M47 and M48 overpower the keepers} 0 2070 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2200 0 0 {name=M53 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 2200 0 0 {name=l181 lab=en}
C {lab_pin.sym} 20 2170 0 1 {name=l182 lab=vdd}
C {lab_pin.sym} 20 2230 0 1 {name=l183 lab=enb}
C {lab_pin.sym} 20 2200 0 1 {name=l184 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2200 0 0 {name=M54 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 2200 0 0 {name=l185 lab=en}
C {lab_pin.sym} 320 2170 0 1 {name=l186 lab=enb}
C {lab_pin.sym} 320 2230 0 1 {name=l187 lab=vss}
C {lab_pin.sym} 320 2200 0 1 {name=l188 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 2200 0 0 {name=M55 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 2200 0 0 {name=l189 lab=enb}
C {lab_pin.sym} 620 2170 0 1 {name=l190 lab=vdd}
C {lab_pin.sym} 620 2230 0 1 {name=l191 lab=en_late}
C {lab_pin.sym} 620 2200 0 1 {name=l192 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 2200 0 0 {name=M41 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 2200 0 0 {name=l193 lab=en}
C {lab_pin.sym} 920 2170 0 1 {name=l194 lab=vdd}
C {lab_pin.sym} 920 2230 0 1 {name=l195 lab=idle_up}
C {lab_pin.sym} 920 2200 0 1 {name=l196 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2200 0 0 {name=M42 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 2200 0 0 {name=l197 lab=en_late}
C {lab_pin.sym} 1220 2170 0 1 {name=l198 lab=idle_up}
C {lab_pin.sym} 1220 2230 0 1 {name=l199 lab=idle}
C {lab_pin.sym} 1220 2200 0 1 {name=l200 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 2200 0 0 {name=M43 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 2200 0 0 {name=l201 lab=en}
C {lab_pin.sym} 1520 2170 0 1 {name=l202 lab=idle}
C {lab_pin.sym} 1520 2230 0 1 {name=l203 lab=vss}
C {lab_pin.sym} 1520 2200 0 1 {name=l204 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 2200 0 0 {name=M44 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 2200 0 0 {name=l205 lab=en_late}
C {lab_pin.sym} 1820 2170 0 1 {name=l206 lab=idle}
C {lab_pin.sym} 1820 2230 0 1 {name=l207 lab=vss}
C {lab_pin.sym} 1820 2200 0 1 {name=l208 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 2200 0 0 {name=M45 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2080 2200 0 0 {name=l209 lab=idle}
C {lab_pin.sym} 2120 2170 0 1 {name=l210 lab=vdd}
C {lab_pin.sym} 2120 2230 0 1 {name=l211 lab=active}
C {lab_pin.sym} 2120 2200 0 1 {name=l212 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 2200 0 0 {name=M46 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2380 2200 0 0 {name=l213 lab=idle}
C {lab_pin.sym} 2420 2170 0 1 {name=l214 lab=active}
C {lab_pin.sym} 2420 2230 0 1 {name=l215 lab=vss}
C {lab_pin.sym} 2420 2200 0 1 {name=l216 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 2200 0 0 {name=M47 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2680 2200 0 0 {name=l217 lab=active}
C {lab_pin.sym} 2720 2170 0 1 {name=l218 lab=vdd}
C {lab_pin.sym} 2720 2230 0 1 {name=l219 lab=sampleb}
C {lab_pin.sym} 2720 2200 0 1 {name=l220 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 2200 0 0 {name=M48 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2980 2200 0 0 {name=l221 lab=idle}
C {lab_pin.sym} 3020 2170 0 1 {name=l222 lab=held}
C {lab_pin.sym} 3020 2230 0 1 {name=l223 lab=vss}
C {lab_pin.sym} 3020 2200 0 1 {name=l224 lab=vss}
C {sg13g2_pr/rppd.sym} 0 2600 0 0 {name=R2 w=0.5e-6 l=115.0e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 2570 0 1 {name=l225 lab=en}
C {lab_pin.sym} 0 2630 0 1 {name=l226 lab=en_late}
T {about 60 kohm and 150 fF, 9 ns, so idle waits for 1.5 periods of the latches with margin at ff} 40 2580 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 900 2600 0 0 {name=C2 model=cap_cmim w=10.0e-6 l=10.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 2570 0 1 {name=l227 lab=en_late}
C {lab_pin.sym} 900 2630 0 1 {name=l228 lab=vss}
T {M55 recharges en_late at once when en rises, so short low times of en never clear} 1200 2580 0 0 0.15 0.15 {}

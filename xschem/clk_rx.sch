v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Forwarded-clock receiver: self-biased inverter, squelch and spine driver} -600 -450 0 0 0.3 0.3 {}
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
T {squelch, en low holds nclk high and clk low} 1160 -120 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -100 0 0 {name=M6 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 -100 0 0 {name=l25 lab=en}
C {lab_pin.sym} 1320 -130 0 1 {name=l26 lab=vdd}
C {lab_pin.sym} 1320 -70 0 1 {name=l27 lab=nclk}
C {lab_pin.sym} 1320 -100 0 1 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 60 0 0 {name=M7 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 60 0 0 {name=l29 lab=sharp}
C {lab_pin.sym} 1120 30 0 1 {name=l30 lab=nclk}
C {lab_pin.sym} 1120 90 0 1 {name=l31 lab=stack}
C {lab_pin.sym} 1120 60 0 1 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 220 0 0 {name=M8 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 220 0 0 {name=l33 lab=en}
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

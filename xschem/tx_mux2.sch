v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 0 0 0 {name=p1 lab=d0}
C {ipin.sym} -600 40 0 0 {name=p2 lab=d1}
C {ipin.sym} -600 80 0 0 {name=p3 lab=clk}
C {opin.sym} -400 120 0 0 {name=p4 lab=out}
C {iopin.sym} -600 160 0 0 {name=p5 lab=vdd}
C {iopin.sym} -600 200 0 0 {name=p6 lab=vss}
T {Clocked 2:1 mux, out = d0 while clk is high and d1 while clk is low} -600 -120 0 0 0.3 0.3 {}
T {clkp goes through an always-on transmission gate sized like the clkn inverter,
so both phases arrive together and rising and falling pad edges keep the same delay} 0 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 100 0 0 {name=M1 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 100 0 0 {name=l1 lab=clk}
C {lab_pin.sym} 20 70 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 20 130 0 1 {name=l3 lab=clkn}
C {lab_pin.sym} 20 100 0 1 {name=l4 lab=vdd}
T {2x nmos for equal edges} 70 80 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=M2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 300 0 0 {name=l5 lab=clk}
C {lab_pin.sym} 20 270 0 1 {name=l6 lab=clkn}
C {lab_pin.sym} 20 330 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 300 0 1 {name=l8 lab=vss}
T {drives 2 clock gates a side} 70 280 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 500 0 0 {name=M3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 500 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 20 470 0 1 {name=l10 lab=clkp}
C {lab_pin.sym} 20 530 0 1 {name=l11 lab=clk}
C {lab_pin.sym} 20 500 0 1 {name=l12 lab=vss}
T {always on, matches M2} 70 480 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 700 0 0 {name=M4 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 700 0 0 {name=l13 lab=vss}
C {lab_pin.sym} 20 670 0 1 {name=l14 lab=clk}
C {lab_pin.sym} 20 730 0 1 {name=l15 lab=clkp}
C {lab_pin.sym} 20 700 0 1 {name=l16 lab=vdd}
T {always on, matches M1} 70 680 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 100 0 0 {name=M5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 100 0 0 {name=l17 lab=d0}
C {lab_pin.sym} 320 70 0 1 {name=l18 lab=vdd}
C {lab_pin.sym} 320 130 0 1 {name=l19 lab=up0}
C {lab_pin.sym} 320 100 0 1 {name=l20 lab=vdd}
T {stacked, 2x the nmos} 370 80 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 300 0 0 {name=M6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 300 0 0 {name=l21 lab=clkn}
C {lab_pin.sym} 320 270 0 1 {name=l22 lab=up0}
C {lab_pin.sym} 320 330 0 1 {name=l23 lab=mix}
C {lab_pin.sym} 320 300 0 1 {name=l24 lab=vdd}
T {clock device at the output} 370 280 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 500 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 500 0 0 {name=l25 lab=clkp}
C {lab_pin.sym} 320 470 0 1 {name=l26 lab=mix}
C {lab_pin.sym} 320 530 0 1 {name=l27 lab=down0}
C {lab_pin.sym} 320 500 0 1 {name=l28 lab=vss}
T {stacked, 2x a single nmos} 370 480 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 700 0 0 {name=M8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 700 0 0 {name=l29 lab=d0}
C {lab_pin.sym} 320 670 0 1 {name=l30 lab=down0}
C {lab_pin.sym} 320 730 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 320 700 0 1 {name=l32 lab=vss}
T {data device at the rail} 370 680 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 100 0 0 {name=M9 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 100 0 0 {name=l33 lab=d1}
C {lab_pin.sym} 620 70 0 1 {name=l34 lab=vdd}
C {lab_pin.sym} 620 130 0 1 {name=l35 lab=up1}
C {lab_pin.sym} 620 100 0 1 {name=l36 lab=vdd}
T {same as the d0 branch} 670 80 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 300 0 0 {name=M10 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 300 0 0 {name=l37 lab=clkp}
C {lab_pin.sym} 620 270 0 1 {name=l38 lab=up1}
C {lab_pin.sym} 620 330 0 1 {name=l39 lab=mix}
C {lab_pin.sym} 620 300 0 1 {name=l40 lab=vdd}
T {clock device at the output} 670 280 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 500 0 0 {name=M11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 500 0 0 {name=l41 lab=clkn}
C {lab_pin.sym} 620 470 0 1 {name=l42 lab=mix}
C {lab_pin.sym} 620 530 0 1 {name=l43 lab=down1}
C {lab_pin.sym} 620 500 0 1 {name=l44 lab=vss}
T {same as the d0 branch} 670 480 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 700 0 0 {name=M12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 700 0 0 {name=l45 lab=d1}
C {lab_pin.sym} 620 670 0 1 {name=l46 lab=down1}
C {lab_pin.sym} 620 730 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 620 700 0 1 {name=l48 lab=vss}
T {data device at the rail} 670 680 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 100 0 0 {name=M13 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 100 0 0 {name=l49 lab=mix}
C {lab_pin.sym} 920 70 0 1 {name=l50 lab=vdd}
C {lab_pin.sym} 920 130 0 1 {name=l51 lab=out}
C {lab_pin.sym} 920 100 0 1 {name=l52 lab=vdd}
T {drives the 3 um predriver input} 970 80 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 300 0 0 {name=M14 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 300 0 0 {name=l53 lab=mix}
C {lab_pin.sym} 920 270 0 1 {name=l54 lab=out}
C {lab_pin.sym} 920 330 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 920 300 0 1 {name=l56 lab=vss}
T {equal edges with M13} 970 280 0 0 0.15 0.15 {}
C {capa.sym} 1200 200 0 0 {name=C1 m=1 value=1f}
C {lab_pin.sym} 1200 170 0 1 {name=l57 lab=mix}
C {lab_pin.sym} 1200 230 0 1 {name=l58 lab=vss}
T {wire-load estimate, shared mux node} 1230 190 0 0 0.15 0.15 {}
C {capa.sym} 1200 500 0 0 {name=C2 m=1 value=3f}
C {lab_pin.sym} 1200 470 0 1 {name=l59 lab=out}
C {lab_pin.sym} 1200 530 0 1 {name=l60 lab=vss}
T {wire-load estimate, out to the driver} 1230 490 0 0 0.15 0.15 {}

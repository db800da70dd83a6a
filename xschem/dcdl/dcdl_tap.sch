v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Delay line: one coarse tap, two chain inverters, the buffer to the mux and its copy on y} -600 -420 0 0 0.3 0.3 {}
C {ipin.sym} -600 -300 0 0 {name=p1 lab=a}
C {opin.sym} -600 -260 0 0 {name=p2 lab=y}
C {opin.sym} -600 -220 0 0 {name=p3 lab=t}
C {opin.sym} -600 -180 0 0 {name=p4 lab=b}
C {iopin.sym} -600 -140 0 0 {name=p5 lab=vdd}
C {iopin.sym} -600 -100 0 0 {name=p6 lab=vss}
C {dcdl/dcdl_stage.sym} 0 0 0 0 {name=x1}
C {lab_pin.sym} -80 0 0 0 {name=l1 lab=a}
C {lab_pin.sym} 80 0 0 1 {name=l2 lab=t}
C {lab_pin.sym} 0 -50 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 0 50 0 1 {name=l4 lab=vss}
C {dcdl/dcdl_stage.sym} 300 0 0 0 {name=x2}
C {lab_pin.sym} 220 0 0 0 {name=l5 lab=t}
C {lab_pin.sym} 380 0 0 1 {name=l6 lab=y}
C {lab_pin.sym} 300 -50 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 300 50 0 1 {name=l8 lab=vss}
T {second half of the tap} 400 -70 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=M1 l=0.2u w=3.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 400 0 0 {name=l11 lab=t}
C {lab_pin.sym} 20 370 0 1 {name=l12 lab=vdd}
C {lab_pin.sym} 20 430 0 1 {name=l13 lab=b}
C {lab_pin.sym} 20 400 0 1 {name=l14 lab=vdd}
T {keeps the code off the chain; L 0.2 for matching, since a carry swaps one buffer for another; narrow enough that with its copy on y the tap stays near 72 ps at ff} 70 380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 540 0 0 {name=M2 l=0.2u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 540 0 0 {name=l15 lab=t}
C {lab_pin.sym} 20 510 0 1 {name=l16 lab=b}
C {lab_pin.sym} 20 570 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 20 540 0 1 {name=l18 lab=vss}
T {n of the pair above} 70 520 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 400 0 0 {name=M3 l=0.2u w=3.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 400 0 0 {name=l21 lab=y}
C {lab_pin.sym} 320 370 0 1 {name=l22 lab=vdd}
C {lab_pin.sym} 320 430 0 1 {name=l23 lab=dummy}
C {lab_pin.sym} 320 400 0 1 {name=l24 lab=vdd}
T {copy of the buffer: with equal loads on t and y a tap delays rising and falling edges alike, so outb - out stays flat across the codes} 370 380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 540 0 0 {name=M4 l=0.2u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 540 0 0 {name=l25 lab=y}
C {lab_pin.sym} 320 510 0 1 {name=l26 lab=dummy}
C {lab_pin.sym} 320 570 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 320 540 0 1 {name=l28 lab=vss}
T {n of the pair above} 370 520 0 0 0.15 0.15 {}

v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 0 0 0 {name=p1 lab=q}
C {iopin.sym} -600 40 0 0 {name=p2 lab=qb}
C {iopin.sym} -600 80 0 0 {name=p3 lab=vdd}
C {iopin.sym} -600 120 0 0 {name=p4 lab=vss}
T {Keeper of the slicer's set-reset latch, whose drivers sit in the slicer} -600 -160 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=M1 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -300 0 0 {name=l1 lab=qb}
C {lab_pin.sym} 20 -330 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 20 -270 0 1 {name=l3 lab=q}
C {lab_pin.sym} 20 -300 0 1 {name=l4 lab=vdd}
T {weak and long, so that the slicer's drivers turn q over without a fight} 70 -320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 0 {name=M2 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -100 0 0 {name=l5 lab=qb}
C {lab_pin.sym} 20 -130 0 1 {name=l6 lab=q}
C {lab_pin.sym} 20 -70 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 -100 0 1 {name=l8 lab=vss}
T {as M1} 70 -120 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -300 0 0 {name=M3 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 -300 0 0 {name=l9 lab=q}
C {lab_pin.sym} 720 -330 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} 720 -270 0 1 {name=l11 lab=qb}
C {lab_pin.sym} 720 -300 0 1 {name=l12 lab=vdd}
T {as M1} 770 -320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -100 0 0 {name=M4 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 -100 0 0 {name=l13 lab=q}
C {lab_pin.sym} 720 -130 0 1 {name=l14 lab=qb}
C {lab_pin.sym} 720 -70 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 720 -100 0 1 {name=l16 lab=vss}
T {as M2} 770 -120 0 0 0.15 0.15 {}
C {capa.sym} 1300 -200 0 0 {name=C1 m=1 value=4f}
C {lab_pin.sym} 1300 -230 0 1 {name=l17 lab=q}
C {lab_pin.sym} 1300 -170 0 1 {name=l18 lab=vss}
T {wire-load estimate, 30 um to rx_deser} 1340 -220 0 0 0.15 0.15 {}

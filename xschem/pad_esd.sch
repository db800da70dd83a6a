v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 0 0 0 {name=p1 lab=pad}
C {iopin.sym} -600 40 0 0 {name=p2 lab=vdd}
C {iopin.sym} -600 80 0 0 {name=p3 lab=vss}
T {Pad with the kit's 2 kV ESD diodes, 200 fF in all at 0.6 V} -600 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/diodevdd_2kv.sym} 0 0 0 0 {name=D1 model=diodevdd_2kv m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=pad}
C {lab_pin.sym} -30 0 0 0 {name=l3 lab=vss}
T {pad to vdd, 25 fF at 0.6 V (tt)} 90 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/diodevss_2kv.sym} 300 0 0 0 {name=D2 model=diodevss_2kv m=1 spiceprefix=X}
C {lab_pin.sym} 270 0 0 0 {name=l4 lab=vdd}
C {lab_pin.sym} 300 -30 0 1 {name=l5 lab=pad}
C {lab_pin.sym} 300 30 0 1 {name=l6 lab=vss}
T {vss to pad, 27 fF at 0.6 V (tt)} 390 -20 0 0 0.15 0.15 {}
C {capa.sym} 600 0 0 0 {name=C1 m=1 value=148f}
C {lab_pin.sym} 600 -30 0 1 {name=l7 lab=pad}
C {lab_pin.sym} 600 30 0 1 {name=l8 lab=vss}
T {estimate of the pad metal, so that pad and diodes make 200 fF at 0.6 V} 630 -10 0 0 0.15 0.15 {}

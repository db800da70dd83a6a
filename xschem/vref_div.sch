v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {opin.sym} -400 0 0 0 {name=p1 lab=ref}
C {iopin.sym} -600 40 0 0 {name=p2 lab=vdd}
C {iopin.sym} -600 80 0 0 {name=p3 lab=vss}
T {Reference at vdd/2 for the two slicers of one lane} -600 -160 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 -200 0 0 {name=R1 w=1u l=30u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -230 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 0 -170 0 1 {name=l2 lab=ref}
T {7.8 kohm each, 77 uA from 1.2 V, 1u wide for about 1 mV sigma of mismatch at ref} 70 -220 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 100 0 0 {name=R2 w=1u l=30u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 70 0 1 {name=l3 lab=ref}
C {lab_pin.sym} 0 130 0 1 {name=l4 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 400 -200 0 0 {name=C1 model=cap_cmim w=25u l=25u m=1 spiceprefix=X}
C {lab_pin.sym} 400 -230 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 400 -170 0 1 {name=l6 lab=ref}
T {0.94 pF to each rail keeps ref at vdd/2 for supply noise and soaks up kickback} 470 -220 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 400 100 0 0 {name=C2 model=cap_cmim w=25u l=25u m=1 spiceprefix=X}
C {lab_pin.sym} 400 70 0 1 {name=l7 lab=ref}
C {lab_pin.sym} 400 130 0 1 {name=l8 lab=vss}

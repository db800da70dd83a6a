v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname wn=@wn wp=@wp l=@l"
template="name=x1 wn=1u wp=2u l=0.13u"
}
V {}
S {}
E {}
L 4 -60 -90 60 -90 {}
L 4 -60 90 60 90 {}
L 4 -60 -90 -60 90 {}
L 4 60 -90 60 90 {}
L 4 -80 -60 -60 -60 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=a0 dir=in}
T {a0} -55 -66 0 0 0.2 0.2 {}
L 4 -80 -20 -60 -20 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=a1 dir=in}
T {a1} -55 -26 0 0 0.2 0.2 {}
L 4 -80 20 -60 20 {}
B 5 -82.5 17.5 -77.5 22.5 {name=s dir=in}
T {s} -55 14 0 0 0.2 0.2 {}
L 4 -80 60 -60 60 {}
B 5 -82.5 57.5 -77.5 62.5 {name=sb dir=in}
T {sb} -55 54 0 0 0.2 0.2 {}
L 4 60 -60 80 -60 {}
B 5 77.5 -62.5 82.5 -57.5 {name=y dir=out}
T {y} 55 -66 0 1 0.2 0.2 {}
L 4 0 -110 0 -90 {}
B 5 -2.5 -112.5 2.5 -107.5 {name=vdd dir=inout}
L 4 0 90 0 110 {}
B 5 -2.5 107.5 2.5 112.5 {name=vss dir=inout}
T {@symname} -55 -115 0 0 0.2 0.2 {}
T {@name} -55 95 0 0 0.2 0.2 {}
T {wn=@wn wp=@wp l=@l} -55 115 0 0 0.15 0.15 {}

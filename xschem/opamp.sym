v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -80 60 -80 {}
L 4 60 -80 60 80 {}
L 4 60 80 -60 80 {}
L 4 -60 80 -60 -80 {}
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
L 4 -80 -60 -60 -60 {}
L 4 -80 -20 -60 -20 {}
L 4 60 0 80 0 {}
L 4 -80 20 -60 20 {}
L 4 -80 60 -60 60 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
B 5 -82.5 -62.5 -77.5 -57.5 {name=inp dir=inout}
B 5 -82.5 -22.5 -77.5 -17.5 {name=inm dir=inout}
B 5 77.5 -2.5 82.5 2.5 {name=out dir=inout}
B 5 -82.5 17.5 -77.5 22.5 {name=ibias dir=inout}
B 5 -82.5 57.5 -77.5 62.5 {name=pwr dir=inout}
T {@symname} -30 -10 0 0 0.3 0.3 {}
T {@name} 65 -95 0 0 0.2 0.2 {}
T {vdd} 5 -75 0 0 0.2 0.2 {}
T {vss} 5 60 0 0 0.2 0.2 {}
T {inp} -55 -70 0 0 0.2 0.2 {}
T {inm} -55 -30 0 0 0.2 0.2 {}
T {out} 55 -10 0 1 0.2 0.2 {}
T {ibias} -55 10 0 0 0.2 0.2 {}
T {pwr} -55 50 0 0 0.2 0.2 {}

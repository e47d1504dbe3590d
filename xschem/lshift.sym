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
L 4 20 -100 20 -80 {}
L 4 -20 -100 -20 -80 {}
L 4 0 80 0 100 {}
L 4 -80 0 -60 0 {}
L 4 60 -20 80 -20 {}
L 4 60 20 80 20 {}
B 5 17.5 -102.5 22.5 -97.5 {name=vdd dir=inout}
B 5 -22.5 -102.5 -17.5 -97.5 {name=vddd dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
B 5 -82.5 -2.5 -77.5 2.5 {name=in dir=in}
B 5 77.5 -22.5 82.5 -17.5 {name=out dir=out}
B 5 77.5 17.5 82.5 22.5 {name=out_b dir=out}
T {@symname} -30 -10 0 0 0.3 0.3 {}
T {@name} 65 -95 0 0 0.2 0.2 {}
T {vdd} 25 -75 0 0 0.2 0.2 {}
T {vddd} -15 -75 0 1 0.2 0.2 {}
T {vss} 5 60 0 0 0.2 0.2 {}
T {in} -55 -10 0 0 0.2 0.2 {}
T {out} 55 -30 0 1 0.2 0.2 {}
T {out_b} 55 10 0 1 0.2 0.2 {}

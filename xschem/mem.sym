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
L 4 -80 -40 -60 -40 {}
L 4 -80 0 -60 0 {}
L 4 -80 40 -60 40 {}
L 4 0 80 0 100 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout}
B 5 -82.5 -42.5 -77.5 -37.5 {name=g dir=inout}
B 5 -82.5 -2.5 -77.5 2.5 {name=d1 dir=inout}
B 5 -82.5 37.5 -77.5 42.5 {name=gc dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=x dir=inout}
T {@symname} -25 -10 0 0 0.3 0.3 {}
T {@name} 65 -95 0 0 0.2 0.2 {}
T {vdd} 5 -75 0 0 0.2 0.2 {}
T {g} -55 -50 0 0 0.2 0.2 {}
T {d1} -55 -10 0 0 0.2 0.2 {}
T {gc} -55 30 0 0 0.2 0.2 {}
T {x} 5 60 0 0 0.2 0.2 {}

v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -100 80 -100 {}
L 4 80 -100 80 100 {}
L 4 80 100 -80 100 {}
L 4 -80 100 -80 -100 {}
L 4 0 -120 0 -100 {}
L 4 0 100 0 120 {}
L 4 -100 -60 -80 -60 {}
L 4 -100 20 -80 20 {}
L 4 -100 60 -80 60 {}
L 4 80 -60 100 -60 {}
L 4 80 0 100 0 {}
L 4 80 60 100 60 {}
B 5 -2.5 -122.5 2.5 -117.5 {name=vdd dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=vss dir=inout}
B 5 -102.5 -62.5 -97.5 -57.5 {name=enable dir=in}
B 5 97.5 -62.5 102.5 -57.5 {name=x dir=out}
B 5 97.5 57.5 102.5 62.5 {name=y dir=out}
B 5 -102.5 17.5 -97.5 22.5 {name=s dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=s_b dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=off_b dir=out}
T {@symname} -65 -30 0 0 0.25 0.25 {}
T {@name} 85 -115 0 0 0.2 0.2 {}
T {vdd} 5 -95 0 0 0.2 0.2 {}
T {vss} 5 80 0 0 0.2 0.2 {}
T {enable} -75 -70 0 0 0.2 0.2 {}
T {s} -75 10 0 0 0.2 0.2 {}
T {s_b} -75 50 0 0 0.2 0.2 {}
T {x} 75 -70 0 1 0.2 0.2 {}
T {off_b} 75 -10 0 1 0.2 0.2 {}
T {y} 75 50 0 1 0.2 0.2 {}

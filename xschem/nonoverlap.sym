v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -180 100 -180 {}
L 4 100 -180 100 180 {}
L 4 100 180 -100 180 {}
L 4 -100 180 -100 -180 {}
L 4 0 -200 0 -180 {}
L 4 0 180 0 200 {}
L 4 -120 -80 -100 -80 {}
L 4 -120 -40 -100 -40 {}
L 4 -120 0 -100 0 {}
L 4 -120 40 -100 40 {}
L 4 -120 80 -100 80 {}
L 4 100 -140 120 -140 {}
L 4 100 -100 120 -100 {}
L 4 100 -60 120 -60 {}
L 4 100 -20 120 -20 {}
L 4 100 20 120 20 {}
L 4 100 60 120 60 {}
L 4 100 100 120 100 {}
L 4 100 140 120 140 {}
B 5 -2.5 -202.5 2.5 -197.5 {name=vdd dir=inout}
B 5 -2.5 197.5 2.5 202.5 {name=vss dir=inout}
B 5 -122.5 -82.5 -117.5 -77.5 {name=pwr_on dir=in}
B 5 -122.5 -42.5 -117.5 -37.5 {name=pwr_on_b dir=in}
B 5 -122.5 -2.5 -117.5 2.5 {name=sample dir=in}
B 5 -122.5 37.5 -117.5 42.5 {name=sample_b dir=in}
B 5 -122.5 77.5 -117.5 82.5 {name=hold dir=in}
B 5 117.5 -142.5 122.5 -137.5 {name=pwr dir=out}
B 5 117.5 -102.5 122.5 -97.5 {name=pwr_b dir=out}
B 5 117.5 -62.5 122.5 -57.5 {name=s0 dir=out}
B 5 117.5 -22.5 122.5 -17.5 {name=s0_b dir=out}
B 5 117.5 17.5 122.5 22.5 {name=s1 dir=out}
B 5 117.5 57.5 122.5 62.5 {name=s1_b dir=out}
B 5 117.5 97.5 122.5 102.5 {name=s2 dir=out}
B 5 117.5 137.5 122.5 142.5 {name=s2_b dir=out}
T {@symname} -45 -10 0 0 0.3 0.3 {}
T {@name} 105 -195 0 0 0.2 0.2 {}
T {vdd} 5 -175 0 0 0.2 0.2 {}
T {vss} 5 155 0 0 0.2 0.2 {}
T {pwr_on} -95 -90 0 0 0.2 0.2 {}
T {pwr_on_b} -95 -50 0 0 0.2 0.2 {}
T {sample} -95 -10 0 0 0.2 0.2 {}
T {sample_b} -95 30 0 0 0.2 0.2 {}
T {hold} -95 70 0 0 0.2 0.2 {}
T {pwr} 95 -150 0 1 0.2 0.2 {}
T {pwr_b} 95 -110 0 1 0.2 0.2 {}
T {s0} 95 -70 0 1 0.2 0.2 {}
T {s0_b} 95 -30 0 1 0.2 0.2 {}
T {s1} 95 10 0 1 0.2 0.2 {}
T {s1_b} 95 50 0 1 0.2 0.2 {}
T {s2} 95 90 0 1 0.2 0.2 {}
T {s2_b} 95 130 0 1 0.2 0.2 {}

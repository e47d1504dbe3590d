v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -140 120 -140 {}
L 4 120 -140 120 140 {}
L 4 120 140 -120 140 {}
L 4 -120 140 -120 -140 {}
L 4 0 -160 0 -140 {}
L 4 0 140 0 160 {}
L 4 -140 -20 -120 -20 {}
L 4 -140 20 -120 20 {}
L 4 120 -100 140 -100 {}
L 4 120 -60 140 -60 {}
L 4 120 -20 140 -20 {}
L 4 120 20 140 20 {}
L 4 120 60 140 60 {}
L 4 120 100 140 100 {}
B 5 -2.5 -162.5 2.5 -157.5 {name=vdd dir=inout}
B 5 -2.5 157.5 2.5 162.5 {name=vss dir=inout}
B 5 -142.5 -22.5 -137.5 -17.5 {name=pwr dir=inout}
B 5 -142.5 17.5 -137.5 22.5 {name=pwr_b dir=inout}
B 5 137.5 -102.5 142.5 -97.5 {name=ibn_in dir=inout}
B 5 137.5 -62.5 142.5 -57.5 {name=ibp_in dir=inout}
B 5 137.5 -22.5 142.5 -17.5 {name=ibn_mem dir=inout}
B 5 137.5 17.5 142.5 22.5 {name=ibn_amp dir=inout}
B 5 137.5 57.5 142.5 62.5 {name=vref dir=inout}
B 5 137.5 97.5 142.5 102.5 {name=vbp_track dir=inout}
T {@symname} -30 -10 0 0 0.3 0.3 {}
T {@name} 125 -165 0 0 0.2 0.2 {}
T {vdd} 5 -135 0 0 0.2 0.2 {}
T {vss} 5 120 0 0 0.2 0.2 {}
T {pwr} -115 -30 0 0 0.2 0.2 {}
T {pwr_b} -115 10 0 0 0.2 0.2 {}
T {ibn_in} 115 -110 0 1 0.2 0.2 {}
T {ibp_in} 115 -70 0 1 0.2 0.2 {}
T {ibn_mem} 115 -30 0 1 0.2 0.2 {}
T {ibn_amp} 115 10 0 1 0.2 0.2 {}
T {vref} 115 50 0 1 0.2 0.2 {}
T {vbp_track} 115 90 0 1 0.2 0.2 {}

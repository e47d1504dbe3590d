v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -120 0 1 {name=p1 lab=vdd}
C {iopin.sym} -400 0 0 1 {name=p2 lab=g}
C {iopin.sym} -400 60 0 1 {name=p3 lab=d1}
C {iopin.sym} -400 120 0 1 {name=p4 lab=gc}
C {iopin.sym} -400 200 0 1 {name=p5 lab=x}
T {memory} -400 -220 0 0 0.4 0.4 {}
N -400 -120 40 -120 {lab=vdd}
C {sg13g2_pr/cap_cmim.sym} -120 -60 0 0 {name=ch model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
T {2 pF hold capacitor, 36.5 um square;
top plate on vdd, so g is the
bottom plate, shielded in the layout} -300 -70 0 1 0.2 0.2 {}
N -120 -120 -120 -90 {lab=vdd}
N -120 -30 -120 0 {lab=g}
N -400 0 -20 0 {lab=g}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=m1 l=2.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {M1, Vov near 0.8 V at 20 uA, gm near 50 uS} 60 -10 0 0 0.2 0.2 {}
N 20 -120 20 -30 {lab=vdd}
N 20 0 40 0 {lab=vdd}
N 40 -120 40 0 {lab=vdd}
N 20 30 20 90 {lab=d1}
N -400 60 20 60 {lab=d1}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 120 0 0 {name=m2 l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {M2 cascode, wide for low Vov} 60 110 0 0 0.2 0.2 {}
N -400 120 -20 120 {lab=gc}
N 20 120 40 120 {lab=vdd}
N 40 0 40 120 {lab=vdd}
N 20 150 20 200 {lab=x}
N -400 200 20 200 {lab=x}

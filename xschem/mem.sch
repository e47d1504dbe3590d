v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 30 0 0 {name=p2 lab=g}
C {iopin.sym} -400 60 0 0 {name=p3 lab=d1}
C {iopin.sym} -400 90 0 0 {name=p4 lab=gc}
C {iopin.sym} -400 120 0 0 {name=p5 lab=x}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=m1 l=2.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 20 30 20 60 {lab=d1}
C {lab_pin.sym} 20 60 0 0 {name=l_m1_D sig_type=std_logic lab=d1}
N -20 0 -50 0 {lab=g}
C {lab_pin.sym} -50 0 0 0 {name=l_m1_G sig_type=std_logic lab=g}
N 20 -30 20 -60 {lab=vdd}
C {lab_pin.sym} 20 -60 0 0 {name=l_m1_S sig_type=std_logic lab=vdd}
N 20 0 50 0 {lab=vdd}
C {lab_pin.sym} 50 0 0 1 {name=l_m1_B sig_type=std_logic lab=vdd}
T {M1, Vov near 0.8 V at 20 uA, gm near 50 uS} 45 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 0 0 0 {name=m2 l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 340 30 340 60 {lab=x}
C {lab_pin.sym} 340 60 0 0 {name=l_m2_D sig_type=std_logic lab=x}
N 300 0 270 0 {lab=gc}
C {lab_pin.sym} 270 0 0 0 {name=l_m2_G sig_type=std_logic lab=gc}
N 340 -30 340 -60 {lab=d1}
C {lab_pin.sym} 340 -60 0 0 {name=l_m2_S sig_type=std_logic lab=d1}
N 340 0 370 0 {lab=vdd}
C {lab_pin.sym} 370 0 0 1 {name=l_m2_B sig_type=std_logic lab=vdd}
T {M2 cascode, wide for low Vov} 365 45 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 640 0 0 0 {name=ch model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
N 640 -30 640 -60 {lab=g}
C {lab_pin.sym} 640 -60 0 0 {name=l_ch_P sig_type=std_logic lab=g}
N 640 30 640 60 {lab=vdd}
C {lab_pin.sym} 640 60 0 0 {name=l_ch_M sig_type=std_logic lab=vdd}
T {2 pF hold capacitor, 36.5 um square} 685 45 0 0 0.2 0.2 {}

v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=a}
C {iopin.sym} -400 30 0 0 {name=p2 lab=b}
C {iopin.sym} -400 60 0 0 {name=p3 lab=ctl}
C {iopin.sym} -400 90 0 0 {name=p4 lab=ctl_b}
C {iopin.sym} -400 120 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 150 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=n l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 20 -30 20 -60 {lab=a}
C {lab_pin.sym} 20 -60 0 0 {name=l_n_D sig_type=std_logic lab=a}
N -20 0 -50 0 {lab=ctl}
C {lab_pin.sym} -50 0 0 0 {name=l_n_G sig_type=std_logic lab=ctl}
N 20 30 20 60 {lab=b}
C {lab_pin.sym} 20 60 0 0 {name=l_n_S sig_type=std_logic lab=b}
N 20 0 50 0 {lab=vss}
C {lab_pin.sym} 50 0 0 1 {name=l_n_B sig_type=std_logic lab=vss}
T {NMOS half, balanced against xp at g = 2 V} 45 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 0 0 0 {name=p l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 340 30 340 60 {lab=a}
C {lab_pin.sym} 340 60 0 0 {name=l_p_D sig_type=std_logic lab=a}
N 300 0 270 0 {lab=ctl_b}
C {lab_pin.sym} 270 0 0 0 {name=l_p_G sig_type=std_logic lab=ctl_b}
N 340 -30 340 -60 {lab=b}
C {lab_pin.sym} 340 -60 0 0 {name=l_p_S sig_type=std_logic lab=b}
N 340 0 370 0 {lab=vdd}
C {lab_pin.sym} 370 0 0 1 {name=l_p_B sig_type=std_logic lab=vdd}
T {minimum PMOS half} 365 45 0 0 0.2 0.2 {}

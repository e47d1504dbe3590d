v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 30 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 60 0 0 {name=p3 lab=d1}
C {iopin.sym} -400 90 0 0 {name=p4 lab=gc}
C {iopin.sym} -400 120 0 0 {name=p5 lab=ibias}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=md l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 20 -30 20 -60 {lab=ibias}
C {lab_pin.sym} 20 -60 0 0 {name=l_md_D sig_type=std_logic lab=ibias}
N -20 0 -50 0 {lab=ibias}
C {lab_pin.sym} -50 0 0 0 {name=l_md_G sig_type=std_logic lab=ibias}
N 20 30 20 60 {lab=vss}
C {lab_pin.sym} 20 60 0 0 {name=l_md_S sig_type=std_logic lab=vss}
N 20 0 50 0 {lab=vss}
C {lab_pin.sym} 50 0 0 1 {name=l_md_B sig_type=std_logic lab=vss}
T {1 uA reference} 45 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 0 0 0 {name=ml l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 340 -30 340 -60 {lab=gc}
C {lab_pin.sym} 340 -60 0 0 {name=l_ml_D sig_type=std_logic lab=gc}
N 300 0 270 0 {lab=ibias}
C {lab_pin.sym} 270 0 0 0 {name=l_ml_G sig_type=std_logic lab=ibias}
N 340 30 340 60 {lab=vss}
C {lab_pin.sym} 340 60 0 0 {name=l_ml_S sig_type=std_logic lab=vss}
N 340 0 370 0 {lab=vss}
C {lab_pin.sym} 370 0 0 1 {name=l_ml_B sig_type=std_logic lab=vss}
T {1 uA load, long for gain} 365 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 0 0 0 {name=ma l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 660 30 660 60 {lab=gc}
C {lab_pin.sym} 660 60 0 0 {name=l_ma_D sig_type=std_logic lab=gc}
N 620 0 590 0 {lab=d1}
C {lab_pin.sym} 590 0 0 0 {name=l_ma_G sig_type=std_logic lab=d1}
N 660 -30 660 -60 {lab=vdd}
C {lab_pin.sym} 660 -60 0 0 {name=l_ma_S sig_type=std_logic lab=vdd}
N 660 0 690 0 {lab=vdd}
C {lab_pin.sym} 690 0 0 1 {name=l_ma_B sig_type=std_logic lab=vdd}
T {booster, wide so d1 stays near vdd - 0.8 V} 685 45 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 960 0 0 0 {name=cc model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
N 960 -30 960 -60 {lab=gc}
C {lab_pin.sym} 960 -60 0 0 {name=l_cc_P sig_type=std_logic lab=gc}
N 960 30 960 60 {lab=vss}
C {lab_pin.sym} 960 60 0 0 {name=l_cc_M sig_type=std_logic lab=vss}
T {150 fF, dominant pole of the memory loop} 1005 45 0 0 0.2 0.2 {}

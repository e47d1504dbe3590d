v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 30 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 60 0 0 {name=p3 lab=inp}
C {iopin.sym} -400 90 0 0 {name=p4 lab=inm}
C {iopin.sym} -400 120 0 0 {name=p5 lab=out}
C {iopin.sym} -400 150 0 0 {name=p6 lab=ibias}
C {iopin.sym} -400 180 0 0 {name=p7 lab=pwr}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=md l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 20 -30 20 -60 {lab=ibias}
C {lab_pin.sym} 20 -60 0 0 {name=l_md_D sig_type=std_logic lab=ibias}
N -20 0 -50 0 {lab=ibias}
C {lab_pin.sym} -50 0 0 0 {name=l_md_G sig_type=std_logic lab=ibias}
N 20 30 20 60 {lab=vss}
C {lab_pin.sym} 20 60 0 0 {name=l_md_S sig_type=std_logic lab=vss}
N 20 0 50 0 {lab=vss}
C {lab_pin.sym} 50 0 0 1 {name=l_md_B sig_type=std_logic lab=vss}
T {5 uA reference} 45 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 0 0 0 {name=mt l=2u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 340 -30 340 -60 {lab=tail}
C {lab_pin.sym} 340 -60 0 0 {name=l_mt_D sig_type=std_logic lab=tail}
N 300 0 270 0 {lab=ibias}
C {lab_pin.sym} 270 0 0 0 {name=l_mt_G sig_type=std_logic lab=ibias}
N 340 30 340 60 {lab=vss}
C {lab_pin.sym} 340 60 0 0 {name=l_mt_S sig_type=std_logic lab=vss}
N 340 0 370 0 {lab=vss}
C {lab_pin.sym} 370 0 0 1 {name=l_mt_B sig_type=std_logic lab=vss}
T {10 uA tail} 365 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 0 0 0 {name=m1 l=3u w=12u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 660 -30 660 -60 {lab=o1}
C {lab_pin.sym} 660 -60 0 0 {name=l_m1_D sig_type=std_logic lab=o1}
N 620 0 590 0 {lab=inm}
C {lab_pin.sym} 590 0 0 0 {name=l_m1_G sig_type=std_logic lab=inm}
N 660 30 660 60 {lab=tail}
C {lab_pin.sym} 660 60 0 0 {name=l_m1_S sig_type=std_logic lab=tail}
N 660 0 690 0 {lab=vss}
C {lab_pin.sym} 690 0 0 1 {name=l_m1_B sig_type=std_logic lab=vss}
T {36 um2 input, offset sigma near 1 mV} 685 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 0 0 0 {name=m2 l=3u w=12u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 980 -30 980 -60 {lab=o2}
C {lab_pin.sym} 980 -60 0 0 {name=l_m2_D sig_type=std_logic lab=o2}
N 940 0 910 0 {lab=inp}
C {lab_pin.sym} 910 0 0 0 {name=l_m2_G sig_type=std_logic lab=inp}
N 980 30 980 60 {lab=tail}
C {lab_pin.sym} 980 60 0 0 {name=l_m2_S sig_type=std_logic lab=tail}
N 980 0 1010 0 {lab=vss}
C {lab_pin.sym} 1010 0 0 1 {name=l_m2_B sig_type=std_logic lab=vss}
T {same as xm1} 1005 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 0 0 0 {name=m3 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1300 30 1300 60 {lab=o1}
C {lab_pin.sym} 1300 60 0 0 {name=l_m3_D sig_type=std_logic lab=o1}
N 1260 0 1230 0 {lab=o1}
C {lab_pin.sym} 1230 0 0 0 {name=l_m3_G sig_type=std_logic lab=o1}
N 1300 -30 1300 -60 {lab=vdd}
C {lab_pin.sym} 1300 -60 0 0 {name=l_m3_S sig_type=std_logic lab=vdd}
N 1300 0 1330 0 {lab=vdd}
C {lab_pin.sym} 1330 0 0 1 {name=l_m3_B sig_type=std_logic lab=vdd}
T {16 um2 load, low offset share} 1325 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 260 0 0 {name=m4 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 20 290 20 320 {lab=o2}
C {lab_pin.sym} 20 320 0 0 {name=l_m4_D sig_type=std_logic lab=o2}
N -20 260 -50 260 {lab=o1}
C {lab_pin.sym} -50 260 0 0 {name=l_m4_G sig_type=std_logic lab=o1}
N 20 230 20 200 {lab=vdd}
C {lab_pin.sym} 20 200 0 0 {name=l_m4_S sig_type=std_logic lab=vdd}
N 20 260 50 260 {lab=vdd}
C {lab_pin.sym} 50 260 0 1 {name=l_m4_B sig_type=std_logic lab=vdd}
T {same as xm3} 45 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 260 0 0 {name=m6 l=4u w=48u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 340 290 340 320 {lab=out}
C {lab_pin.sym} 340 320 0 0 {name=l_m6_D sig_type=std_logic lab=out}
N 300 260 270 260 {lab=o2}
C {lab_pin.sym} 270 260 0 0 {name=l_m6_G sig_type=std_logic lab=o2}
N 340 230 340 200 {lab=vdd}
C {lab_pin.sym} 340 200 0 0 {name=l_m6_S sig_type=std_logic lab=vdd}
N 340 260 370 260 {lab=vdd}
C {lab_pin.sym} 370 260 0 1 {name=l_m6_B sig_type=std_logic lab=vdd}
T {12 x xm4, zero systematic offset at 60 uA} 365 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 260 0 0 {name=m7 l=2u w=48u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 660 230 660 200 {lab=out}
C {lab_pin.sym} 660 200 0 0 {name=l_m7_D sig_type=std_logic lab=out}
N 620 260 590 260 {lab=ibias}
C {lab_pin.sym} 590 260 0 0 {name=l_m7_G sig_type=std_logic lab=ibias}
N 660 290 660 320 {lab=vss}
C {lab_pin.sym} 660 320 0 0 {name=l_m7_S sig_type=std_logic lab=vss}
N 660 260 690 260 {lab=vss}
C {lab_pin.sym} 690 260 0 1 {name=l_m7_B sig_type=std_logic lab=vss}
T {60 uA output sink, second pole above 10 MHz} 685 305 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 960 260 0 0 {name=rz w=0.5u l=29u model=rppd body=vss spiceprefix=X b=0 m=1}
N 960 230 960 200 {lab=o2}
C {lab_pin.sym} 960 200 0 0 {name=l_rz_P sig_type=std_logic lab=o2}
N 960 290 960 320 {lab=cz}
C {lab_pin.sym} 960 320 0 0 {name=l_rz_M sig_type=std_logic lab=cz}
T {15 kOhm, zero near the output pole} 1005 305 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1280 260 0 0 {name=cc model=cap_cmim w=44.7u l=44.7u m=1 spiceprefix=X}
N 1280 230 1280 200 {lab=cz}
C {lab_pin.sym} 1280 200 0 0 {name=l_cc_P sig_type=std_logic lab=cz}
N 1280 290 1280 320 {lab=out}
C {lab_pin.sym} 1280 320 0 0 {name=l_cc_M sig_type=std_logic lab=out}
T {3 pF Miller capacitor} 1325 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 520 0 0 {name=mq l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 20 550 20 580 {lab=o2}
C {lab_pin.sym} 20 580 0 0 {name=l_mq_D sig_type=std_logic lab=o2}
N -20 520 -50 520 {lab=pwr}
C {lab_pin.sym} -50 520 0 0 {name=l_mq_G sig_type=std_logic lab=pwr}
N 20 490 20 460 {lab=vdd}
C {lab_pin.sym} 20 460 0 0 {name=l_mq_S sig_type=std_logic lab=vdd}
N 20 520 50 520 {lab=vdd}
C {lab_pin.sym} 50 520 0 1 {name=l_mq_B sig_type=std_logic lab=vdd}
T {second stage off in sleep} 45 565 0 0 0.2 0.2 {}

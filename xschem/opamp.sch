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
C {sg13g2_pr/sg13_hv_nmos.sym} 0 520 0 0 {name=md l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 20 490 20 460 {lab=ibias}
C {lab_pin.sym} 20 460 0 0 {name=l_md_D sig_type=std_logic lab=ibias}
N -20 520 -50 520 {lab=ibias}
C {lab_pin.sym} -50 520 0 0 {name=l_md_G sig_type=std_logic lab=ibias}
N 20 550 20 580 {lab=vss}
C {lab_pin.sym} 20 580 0 0 {name=l_md_S sig_type=std_logic lab=vss}
N 20 520 50 520 {lab=vss}
C {lab_pin.sym} 50 520 0 1 {name=l_md_B sig_type=std_logic lab=vss}
T {5 uA in from the bias} 65 565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 520 0 0 {name=mt l=2u w=16u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 420 490 420 460 {lab=tail}
C {lab_pin.sym} 420 460 0 0 {name=l_mt_D sig_type=std_logic lab=tail}
N 380 520 350 520 {lab=ibias}
C {lab_pin.sym} 350 520 0 0 {name=l_mt_G sig_type=std_logic lab=ibias}
N 420 550 420 580 {lab=vss}
C {lab_pin.sym} 420 580 0 0 {name=l_mt_S sig_type=std_logic lab=vss}
N 420 520 450 520 {lab=vss}
C {lab_pin.sym} 450 520 0 1 {name=l_mt_B sig_type=std_logic lab=vss}
T {20 uA tail, 4 x xmd} 465 565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 260 0 0 {name=m1 l=5u w=56u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 220 230 220 200 {lab=o1}
C {lab_pin.sym} 220 200 0 0 {name=l_m1_D sig_type=std_logic lab=o1}
N 180 260 150 260 {lab=inm}
C {lab_pin.sym} 150 260 0 0 {name=l_m1_G sig_type=std_logic lab=inm}
N 220 290 220 320 {lab=tail}
C {lab_pin.sym} 220 320 0 0 {name=l_m1_S sig_type=std_logic lab=tail}
N 220 260 250 260 {lab=vss}
C {lab_pin.sym} 250 260 0 1 {name=l_m1_B sig_type=std_logic lab=vss}
T {280 um2, pair offset sigma 0.59 mV} 265 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 260 0 0 {name=m2 l=5u w=56u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 620 230 620 200 {lab=o2}
C {lab_pin.sym} 620 200 0 0 {name=l_m2_D sig_type=std_logic lab=o2}
N 580 260 550 260 {lab=inp}
C {lab_pin.sym} 550 260 0 0 {name=l_m2_G sig_type=std_logic lab=inp}
N 620 290 620 320 {lab=tail}
C {lab_pin.sym} 620 320 0 0 {name=l_m2_S sig_type=std_logic lab=tail}
N 620 260 650 260 {lab=vss}
C {lab_pin.sym} 650 260 0 1 {name=l_m2_B sig_type=std_logic lab=vss}
T {same as xm1} 665 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 0 0 0 {name=m3 l=6u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 220 -30 220 -60 {lab=vdd}
C {lab_pin.sym} 220 -60 0 0 {name=l_m3_S sig_type=std_logic lab=vdd}
N 180 0 150 0 {lab=o1}
C {lab_pin.sym} 150 0 0 0 {name=l_m3_G sig_type=std_logic lab=o1}
N 220 30 220 60 {lab=o1}
C {lab_pin.sym} 220 60 0 0 {name=l_m3_D sig_type=std_logic lab=o1}
N 220 0 250 0 {lab=vdd}
C {lab_pin.sym} 250 0 0 1 {name=l_m3_B sig_type=std_logic lab=vdd}
T {long load, gm 0.19 x xm1, adds 0.2 mV of offset} 265 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 0 0 0 {name=m4 l=6u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 620 -30 620 -60 {lab=vdd}
C {lab_pin.sym} 620 -60 0 0 {name=l_m4_S sig_type=std_logic lab=vdd}
N 580 0 550 0 {lab=o1}
C {lab_pin.sym} 550 0 0 0 {name=l_m4_G sig_type=std_logic lab=o1}
N 620 30 620 60 {lab=o2}
C {lab_pin.sym} 620 60 0 0 {name=l_m4_D sig_type=std_logic lab=o2}
N 620 0 650 0 {lab=vdd}
C {lab_pin.sym} 650 0 0 1 {name=l_m4_B sig_type=std_logic lab=vdd}
T {same as xm3} 665 45 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 130 0 0 {name=rz w=0.5u l=40u model=rppd body=vss spiceprefix=X b=0 m=1}
N 900 100 900 70 {lab=o2}
C {lab_pin.sym} 900 70 0 0 {name=l_rz_P sig_type=std_logic lab=o2}
N 900 160 900 190 {lab=cz}
C {lab_pin.sym} 900 190 0 0 {name=l_rz_M sig_type=std_logic lab=cz}
T {20 kOhm, zero near 3 MHz for lead at crossover} 945 175 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1100 130 0 0 {name=cc model=cap_cmim w=52u l=52u m=1 spiceprefix=X}
N 1100 100 1100 70 {lab=cz}
C {lab_pin.sym} 1100 70 0 0 {name=l_cc_P sig_type=std_logic lab=cz}
N 1100 160 1100 190 {lab=out}
C {lab_pin.sym} 1100 190 0 0 {name=l_cc_M sig_type=std_logic lab=out}
T {4 pF Miller capacitor} 1145 175 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 0 0 0 {name=m6 l=2u w=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1320 -30 1320 -60 {lab=vdd}
C {lab_pin.sym} 1320 -60 0 0 {name=l_m6_S sig_type=std_logic lab=vdd}
N 1280 0 1250 0 {lab=o2}
C {lab_pin.sym} 1250 0 0 0 {name=l_m6_G sig_type=std_logic lab=o2}
N 1320 30 1320 60 {lab=out}
C {lab_pin.sym} 1320 60 0 0 {name=l_m6_D sig_type=std_logic lab=out}
N 1320 0 1350 0 {lab=vdd}
C {lab_pin.sym} 1350 0 0 1 {name=l_m6_B sig_type=std_logic lab=vdd}
T {6 x xm4 in W/L and current, no systematic offset} 1365 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 520 0 0 {name=m7 l=2u w=48u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1320 490 1320 460 {lab=out}
C {lab_pin.sym} 1320 460 0 0 {name=l_m7_D sig_type=std_logic lab=out}
N 1280 520 1250 520 {lab=ibias}
C {lab_pin.sym} 1250 520 0 0 {name=l_m7_G sig_type=std_logic lab=ibias}
N 1320 550 1320 580 {lab=vss}
C {lab_pin.sym} 1320 580 0 0 {name=l_m7_S sig_type=std_logic lab=vss}
N 1320 520 1350 520 {lab=vss}
C {lab_pin.sym} 1350 520 0 1 {name=l_m7_B sig_type=std_logic lab=vss}
T {60 uA sink, 12 x xmd} 1365 565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -260 0 0 {name=mq l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 920 -290 920 -320 {lab=vdd}
C {lab_pin.sym} 920 -320 0 0 {name=l_mq_S sig_type=std_logic lab=vdd}
N 880 -260 850 -260 {lab=pwr}
C {lab_pin.sym} 850 -260 0 0 {name=l_mq_G sig_type=std_logic lab=pwr}
N 920 -230 920 -200 {lab=o2}
C {lab_pin.sym} 920 -200 0 0 {name=l_mq_D sig_type=std_logic lab=o2}
N 920 -260 950 -260 {lab=vdd}
C {lab_pin.sym} 950 -260 0 1 {name=l_mq_B sig_type=std_logic lab=vdd}
T {second stage off in sleep} 965 -215 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -300 520 0 0 {name=cb model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
N -300 490 -300 460 {lab=ibias}
C {lab_pin.sym} -300 460 0 0 {name=l_cb_P sig_type=std_logic lab=ibias}
N -300 550 -300 580 {lab=vss}
C {lab_pin.sym} -300 580 0 0 {name=l_cb_M sig_type=std_logic lab=vss}
T {2 pF, bias noise corner near 3 MHz} -255 565 0 0 0.2 0.2 {}

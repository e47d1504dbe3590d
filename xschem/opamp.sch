v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -520 -200 0 1 {name=p1 lab=vdd}
C {iopin.sym} -520 400 0 1 {name=p2 lab=vss}
C {iopin.sym} 440 150 0 0 {name=p3 lab=inp}
C {iopin.sym} -520 150 0 1 {name=p4 lab=inm}
C {iopin.sym} 1420 150 0 0 {name=p5 lab=out}
C {iopin.sym} -520 240 0 1 {name=p6 lab=ibias}
C {iopin.sym} 620 -120 0 1 {name=p7 lab=pwr}
T {opamp} -520 -340 0 0 0.4 0.4 {}
T {bias} -520 -260 0 0 0.3 0.3 {}
T {input pair and mirror} 40 -260 0 0 0.3 0.3 {}
T {compensation and output stage} 600 -260 0 0 0.3 0.3 {}
N -520 -200 1340 -200 {lab=vdd}
N -520 400 1340 400 {lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} -150 300 0 1 {name=md l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {5 uA in from the bias} -100 320 0 0 0.2 0.2 {}
N -520 240 -380 240 {lab=ibias}
N -380 240 -170 240 {lab=ibias}
N -170 240 -110 240 {lab=ibias}
N -170 240 -170 270 {lab=ibias}
N -110 240 -110 300 {lab=ibias}
N -130 300 -110 300 {lab=ibias}
N -110 300 160 300 {lab=ibias}
N -170 330 -170 400 {lab=vss}
N -170 300 -190 300 {lab=vss}
N -190 300 -190 400 {lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 180 300 0 0 {name=mt l=2u w=16u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {20 uA tail, 4 x xmd} 300 280 0 0 0.2 0.2 {}
N 200 330 200 400 {lab=vss}
N 200 300 220 300 {lab=vss}
N 220 300 220 400 {lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 60 150 0 0 {name=m1 l=5u w=56u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {280 um2,
pair offset sigma 0.59 mV} -120 165 0 0 0.2 0.2 {}
N -520 150 40 150 {lab=inm}
N 80 180 80 230 {lab=tail}
N 80 230 200 230 {lab=tail}
N 200 230 320 230 {lab=tail}
N 200 230 200 270 {lab=tail}
C {lab_wire.sym} 140 230 0 0 {name=l1 sig_type=std_logic lab=tail}
N 80 150 100 150 {lab=vss}
N 100 150 100 200 {lab=vss}
N 100 200 250 200 {lab=vss}
N 250 200 250 400 {lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 340 150 0 1 {name=m2 l=5u w=56u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {same as xm1} 360 165 0 0 0.2 0.2 {}
N 360 150 440 150 {lab=inp}
N 320 180 320 230 {lab=tail}
N 320 150 300 150 {lab=vss}
N 300 150 300 200 {lab=vss}
N 300 200 250 200 {lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -120 0 1 {name=m3 l=6u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {long load, gm 0.19 x xm1,
adds 0.2 mV of offset} 40 -150 0 1 0.2 0.2 {}
N 80 -150 80 -200 {lab=vdd}
N 80 -120 60 -120 {lab=vdd}
N 60 -120 60 -200 {lab=vdd}
N 120 -120 200 -120 {lab=o1}
N 200 -120 280 -120 {lab=o1}
N 200 -120 200 -60 {lab=o1}
N 80 -60 200 -60 {lab=o1}
N 80 -90 80 -60 {lab=o1}
N 80 -60 80 120 {lab=o1}
C {lab_wire.sym} 140 -60 0 0 {name=l2 sig_type=std_logic lab=o1}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -120 0 0 {name=m4 l=6u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {same as xm3} 380 -150 0 0 0.2 0.2 {}
N 320 -150 320 -200 {lab=vdd}
N 320 -120 340 -120 {lab=vdd}
N 340 -120 340 -200 {lab=vdd}
N 320 -90 320 0 {lab=o2}
N 320 0 320 120 {lab=o2}
N 320 0 600 0 {lab=o2}
N 600 0 720 0 {lab=o2}
N 720 0 1280 0 {lab=o2}
C {lab_wire.sym} 460 0 0 0 {name=l3 sig_type=std_logic lab=o2}
C {sg13g2_pr/rppd.sym} 600 60 0 0 {name=rz w=0.5u l=40u model=rppd body=vss spiceprefix=X b=0 m=1}
T {20 kOhm, zero near 3 MHz
for lead at crossover} 580 45 0 1 0.2 0.2 {}
N 600 0 600 30 {lab=o2}
N 600 90 600 130 {lab=cz}
N 600 130 900 130 {lab=cz}
C {lab_wire.sym} 700 130 0 0 {name=l4 sig_type=std_logic lab=cz}
C {sg13g2_pr/cap_cmim.sym} 900 160 0 0 {name=cc model=cap_cmim w=52u l=52u m=1 spiceprefix=X}
T {4 pF Miller capacitor} 990 150 0 0 0.2 0.2 {}
N 900 190 900 230 {lab=out}
N 900 230 1320 230 {lab=out}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 0 0 0 {name=m6 l=2u w=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {6 x xm4 in W/L and current,
no systematic offset} 1380 -20 0 0 0.2 0.2 {}
N 1320 -30 1320 -200 {lab=vdd}
N 1320 0 1340 0 {lab=vdd}
N 1340 0 1340 -200 {lab=vdd}
N 1320 30 1320 150 {lab=out}
N 1320 150 1320 230 {lab=out}
N 1320 230 1320 270 {lab=out}
N 1320 150 1420 150 {lab=out}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 300 0 0 {name=m7 l=2u w=48u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {60 uA sink, 12 x xmd} 1380 290 0 0 0.2 0.2 {}
N 1240 300 1280 300 {lab=ibias}
C {lab_pin.sym} 1240 300 0 0 {name=l5 sig_type=std_logic lab=ibias}
N 1320 330 1320 400 {lab=vss}
N 1320 300 1340 300 {lab=vss}
N 1340 300 1340 400 {lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -120 0 0 {name=mq l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {pulls o2 to vdd in sleep,
second stage off} 780 -150 0 0 0.2 0.2 {}
N 620 -120 680 -120 {lab=pwr}
N 720 -150 720 -200 {lab=vdd}
N 720 -120 740 -120 {lab=vdd}
N 740 -120 740 -200 {lab=vdd}
N 720 -90 720 0 {lab=o2}
C {sg13g2_pr/cap_cmim.sym} -380 300 0 0 {name=cb model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
T {2 pF, bias noise
corner near 3 MHz} -370 345 0 0 0.2 0.2 {}
N -380 240 -380 270 {lab=ibias}
N -380 330 -380 400 {lab=vss}

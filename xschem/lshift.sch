v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lshift} 0 -220 0 0 0.6 0.6 {}
C {iopin.sym} 0 -120 0 0 {name=p1 lab=vdd}
C {iopin.sym} 120 -120 0 0 {name=p2 lab=vddd}
C {iopin.sym} 240 -120 0 0 {name=p3 lab=vss}
C {ipin.sym} 360 -120 0 0 {name=p4 lab=in}
C {opin.sym} 480 -120 0 0 {name=p5 lab=out}
C {opin.sym} 600 -120 0 0 {name=p6 lab=out_b}
T {input complement} 0 40 0 0 0.45 0.45 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 80 140 0 0 {name=x1 VDD=vddd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 40 140 0 0 {name=l1 sig_type=std_logic lab=in}
C {lab_pin.sym} 120 140 0 1 {name=l2 sig_type=std_logic lab=in_b}
T {kit cell, vddd logic} 20 210 0 0 0.25 0.25 {}
T {cross-coupled stage} 0 260 0 0 0.45 0.45 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 80 360 0 0 {name=M1
l=0.45u
w=3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
N 100 330 100 310 {lab=a}
C {lab_pin.sym} 100 310 0 1 {name=l3 sig_type=std_logic lab=a}
C {lab_pin.sym} 60 360 0 0 {name=l4 sig_type=std_logic lab=in}
N 100 390 100 410 {lab=vss}
C {lab_pin.sym} 100 410 0 1 {name=l5 sig_type=std_logic lab=vss}
N 100 360 170 360 {lab=vss}
C {lab_pin.sym} 170 360 0 1 {name=l6 sig_type=std_logic lab=vss}
T {3 um: flips from 0.9 V at ss} 20 430 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 360 0 0 {name=M2
l=0.45u
w=3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
N 480 330 480 310 {lab=b}
C {lab_pin.sym} 480 310 0 1 {name=l7 sig_type=std_logic lab=b}
C {lab_pin.sym} 440 360 0 0 {name=l8 sig_type=std_logic lab=in_b}
N 480 390 480 410 {lab=vss}
C {lab_pin.sym} 480 410 0 1 {name=l9 sig_type=std_logic lab=vss}
N 480 360 550 360 {lab=vss}
C {lab_pin.sym} 550 360 0 1 {name=l10 sig_type=std_logic lab=vss}
T {as M1} 400 430 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 360 0 0 {name=M3
l=2u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
N 860 330 860 310 {lab=vdd}
C {lab_pin.sym} 860 310 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 360 0 0 {name=l12 sig_type=std_logic lab=b}
N 860 390 860 410 {lab=a}
C {lab_pin.sym} 860 410 0 1 {name=l13 sig_type=std_logic lab=a}
N 860 360 930 360 {lab=vdd}
C {lab_pin.sym} 930 360 0 1 {name=l14 sig_type=std_logic lab=vdd}
T {0.3/2: weak against M1} 780 430 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1220 360 0 0 {name=M4
l=2u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
N 1240 330 1240 310 {lab=vdd}
C {lab_pin.sym} 1240 310 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1200 360 0 0 {name=l16 sig_type=std_logic lab=a}
N 1240 390 1240 410 {lab=b}
C {lab_pin.sym} 1240 410 0 1 {name=l17 sig_type=std_logic lab=b}
N 1240 360 1310 360 {lab=vdd}
C {lab_pin.sym} 1310 360 0 1 {name=l18 sig_type=std_logic lab=vdd}
T {as M3} 1160 430 0 0 0.25 0.25 {}
T {output buffers} 0 480 0 0 0.45 0.45 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 80 580 0 0 {name=M5
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
N 100 550 100 530 {lab=out}
C {lab_pin.sym} 100 530 0 1 {name=l19 sig_type=std_logic lab=out}
C {lab_pin.sym} 60 580 0 0 {name=l20 sig_type=std_logic lab=a}
N 100 610 100 630 {lab=vss}
C {lab_pin.sym} 100 630 0 1 {name=l21 sig_type=std_logic lab=vss}
N 100 580 170 580 {lab=vss}
C {lab_pin.sym} 170 580 0 1 {name=l22 sig_type=std_logic lab=vss}
T {0.6 um: wire and gate load} 20 650 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 580 0 0 {name=M6
l=0.45u
w=1.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
N 480 550 480 530 {lab=vdd}
C {lab_pin.sym} 480 530 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 580 0 0 {name=l24 sig_type=std_logic lab=a}
N 480 610 480 630 {lab=out}
C {lab_pin.sym} 480 630 0 1 {name=l25 sig_type=std_logic lab=out}
N 480 580 550 580 {lab=vdd}
C {lab_pin.sym} 550 580 0 1 {name=l26 sig_type=std_logic lab=vdd}
T {2.5x M5 for equal edges} 400 650 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 580 0 0 {name=M7
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
N 860 550 860 530 {lab=out_b}
C {lab_pin.sym} 860 530 0 1 {name=l27 sig_type=std_logic lab=out_b}
C {lab_pin.sym} 820 580 0 0 {name=l28 sig_type=std_logic lab=b}
N 860 610 860 630 {lab=vss}
C {lab_pin.sym} 860 630 0 1 {name=l29 sig_type=std_logic lab=vss}
N 860 580 930 580 {lab=vss}
C {lab_pin.sym} 930 580 0 1 {name=l30 sig_type=std_logic lab=vss}
T {as M5} 780 650 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1220 580 0 0 {name=M8
l=0.45u
w=1.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
N 1240 550 1240 530 {lab=vdd}
C {lab_pin.sym} 1240 530 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1200 580 0 0 {name=l32 sig_type=std_logic lab=b}
N 1240 610 1240 630 {lab=out_b}
C {lab_pin.sym} 1240 630 0 1 {name=l33 sig_type=std_logic lab=out_b}
N 1240 580 1310 580 {lab=vdd}
C {lab_pin.sym} 1310 580 0 1 {name=l34 sig_type=std_logic lab=vdd}
T {as M6} 1160 650 0 0 0.25 0.25 {}
T {vddd detector} 0 700 0 0 0.45 0.45 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 80 800 0 0 {name=M9
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
N 100 770 100 750 {lab=absent}
C {lab_pin.sym} 100 750 0 1 {name=l35 sig_type=std_logic lab=absent}
C {lab_pin.sym} 60 800 0 0 {name=l36 sig_type=std_logic lab=vddd}
N 100 830 100 850 {lab=vss}
C {lab_pin.sym} 100 850 0 1 {name=l37 sig_type=std_logic lab=vss}
N 100 800 170 800 {lab=vss}
C {lab_pin.sym} 170 800 0 1 {name=l38 sig_type=std_logic lab=vss}
T {0.6 um: releases near 0.8 V} 20 870 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 800 0 0 {name=M10
l=10u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
N 480 770 480 750 {lab=vdd}
C {lab_pin.sym} 480 750 0 1 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 800 0 0 {name=l40 sig_type=std_logic lab=present}
N 480 830 480 850 {lab=absent}
C {lab_pin.sym} 480 850 0 1 {name=l41 sig_type=std_logic lab=absent}
N 480 800 550 800 {lab=vdd}
C {lab_pin.sym} 550 800 0 1 {name=l42 sig_type=std_logic lab=vdd}
T {0.3/10: weak keeper} 400 870 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 800 0 0 {name=M11
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
N 860 770 860 750 {lab=vdd}
C {lab_pin.sym} 860 750 0 1 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 800 0 0 {name=l44 sig_type=std_logic lab=vdd}
N 860 830 860 850 {lab=absent}
C {lab_pin.sym} 860 850 0 1 {name=l45 sig_type=std_logic lab=absent}
N 860 800 930 800 {lab=vdd}
C {lab_pin.sym} 930 800 0 1 {name=l46 sig_type=std_logic lab=vdd}
T {4 um, off: leaks 5x M9} 780 870 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1220 800 0 0 {name=M12
l=2u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
N 1240 770 1240 750 {lab=present}
C {lab_pin.sym} 1240 750 0 1 {name=l47 sig_type=std_logic lab=present}
C {lab_pin.sym} 1200 800 0 0 {name=l48 sig_type=std_logic lab=absent}
N 1240 830 1240 850 {lab=vss}
C {lab_pin.sym} 1240 850 0 1 {name=l49 sig_type=std_logic lab=vss}
N 1240 800 1310 800 {lab=vss}
C {lab_pin.sym} 1310 800 0 1 {name=l50 sig_type=std_logic lab=vss}
T {0.3/2: limits crowbar} 1160 870 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 80 1020 0 0 {name=M13
l=2u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
N 100 990 100 970 {lab=vdd}
C {lab_pin.sym} 100 970 0 1 {name=l51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 60 1020 0 0 {name=l52 sig_type=std_logic lab=absent}
N 100 1050 100 1070 {lab=present}
C {lab_pin.sym} 100 1070 0 1 {name=l53 sig_type=std_logic lab=present}
N 100 1020 170 1020 {lab=vdd}
C {lab_pin.sym} 170 1020 0 1 {name=l54 sig_type=std_logic lab=vdd}
T {0.3/2: limits crowbar} 20 1090 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 1020 0 0 {name=M14
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
N 480 990 480 970 {lab=b}
C {lab_pin.sym} 480 970 0 1 {name=l55 sig_type=std_logic lab=b}
C {lab_pin.sym} 440 1020 0 0 {name=l56 sig_type=std_logic lab=absent}
N 480 1050 480 1070 {lab=vss}
C {lab_pin.sym} 480 1070 0 1 {name=l57 sig_type=std_logic lab=vss}
N 480 1020 550 1020 {lab=vss}
C {lab_pin.sym} 550 1020 0 1 {name=l58 sig_type=std_logic lab=vss}
T {1 um: overrides M4 in sleep} 400 1090 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 840 1020 0 0 {name=C1
model=cap_cmim
w=3e-6
l=3e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 840 990 0 1 {name=l59 sig_type=std_logic lab=absent}
C {lab_pin.sym} 840 1050 0 1 {name=l60 sig_type=std_logic lab=vdd}
T {14 fF: sets power-up state} 780 1090 0 0 0.25 0.25 {}
T {wire load} 0 1140 0 0 0.45 0.45 {}
C {sg13g2_pr/cap_cpara.sym} 80 1240 0 0 {name=C2
model=cparasitic
C=5f
spiceprefix=X}
C {lab_pin.sym} 80 1210 0 1 {name=l61 sig_type=std_logic lab=out}
C {lab_pin.sym} 80 1270 0 1 {name=l62 sig_type=std_logic lab=vss}
T {wire estimate} 20 1310 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 460 1240 0 0 {name=C3
model=cparasitic
C=5f
spiceprefix=X}
C {lab_pin.sym} 460 1210 0 1 {name=l63 sig_type=std_logic lab=out_b}
C {lab_pin.sym} 460 1270 0 1 {name=l64 sig_type=std_logic lab=vss}
T {wire estimate} 400 1310 0 0 0.25 0.25 {}

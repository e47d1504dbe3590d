v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {nonoverlap} 0 -220 0 0 0.6 0.6 {}
C {iopin.sym} 0 -120 0 0 {name=p1 lab=vdd}
C {iopin.sym} 120 -120 0 0 {name=p2 lab=vss}
C {ipin.sym} 240 -120 0 0 {name=p3 lab=pwr_on}
C {ipin.sym} 360 -120 0 0 {name=p4 lab=pwr_on_b}
C {ipin.sym} 480 -120 0 0 {name=p5 lab=sample}
C {ipin.sym} 600 -120 0 0 {name=p6 lab=sample_b}
C {ipin.sym} 720 -120 0 0 {name=p7 lab=hold}
C {opin.sym} 840 -120 0 0 {name=p8 lab=pwr}
C {opin.sym} 960 -120 0 0 {name=p9 lab=pwr_b}
C {opin.sym} 1080 -120 0 0 {name=p10 lab=s0}
C {opin.sym} 1200 -120 0 0 {name=p11 lab=s0_b}
C {opin.sym} 1320 -120 0 0 {name=p12 lab=s1}
C {opin.sym} 1440 -120 0 0 {name=p13 lab=s1_b}
C {opin.sym} 1560 -120 0 0 {name=p14 lab=s2}
C {opin.sym} 1680 -120 0 0 {name=p15 lab=s2_b}
T {bias enable} 0 40 0 0 0.45 0.45 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 80 140 0 0 {name=M1
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
N 100 110 100 90 {lab=pwr}
C {lab_pin.sym} 100 90 0 1 {name=l1 sig_type=std_logic lab=pwr}
C {lab_pin.sym} 60 140 0 0 {name=l2 sig_type=std_logic lab=pwr_on_b}
N 100 170 100 190 {lab=vss}
C {lab_pin.sym} 100 190 0 1 {name=l3 sig_type=std_logic lab=vss}
N 100 140 170 140 {lab=vss}
C {lab_pin.sym} 170 140 0 1 {name=l4 sig_type=std_logic lab=vss}
T {1 um: 50 fF load} 20 210 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 140 0 0 {name=M2
l=0.45u
w=2.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
N 480 110 480 90 {lab=vdd}
C {lab_pin.sym} 480 90 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 140 0 0 {name=l6 sig_type=std_logic lab=pwr_on_b}
N 480 170 480 190 {lab=pwr}
C {lab_pin.sym} 480 190 0 1 {name=l7 sig_type=std_logic lab=pwr}
N 480 140 550 140 {lab=vdd}
C {lab_pin.sym} 550 140 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {2.5x nmos} 400 210 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 140 0 0 {name=M3
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
N 860 110 860 90 {lab=pwr_b}
C {lab_pin.sym} 860 90 0 1 {name=l9 sig_type=std_logic lab=pwr_b}
C {lab_pin.sym} 820 140 0 0 {name=l10 sig_type=std_logic lab=pwr_on}
N 860 170 860 190 {lab=vss}
C {lab_pin.sym} 860 190 0 1 {name=l11 sig_type=std_logic lab=vss}
N 860 140 930 140 {lab=vss}
C {lab_pin.sym} 930 140 0 1 {name=l12 sig_type=std_logic lab=vss}
T {1 um: 50 fF load} 780 210 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1220 140 0 0 {name=M4
l=0.45u
w=2.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
N 1240 110 1240 90 {lab=vdd}
C {lab_pin.sym} 1240 90 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1200 140 0 0 {name=l14 sig_type=std_logic lab=pwr_on}
N 1240 170 1240 190 {lab=pwr_b}
C {lab_pin.sym} 1240 190 0 1 {name=l15 sig_type=std_logic lab=pwr_b}
N 1240 140 1310 140 {lab=vdd}
C {lab_pin.sym} 1310 140 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {2.5x nmos} 1160 210 0 0 0.25 0.25 {}
T {enables} 0 260 0 0 0.45 0.45 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 80 360 0 0 {name=M5
l=0.45u
w=2.4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
N 100 330 100 310 {lab=vdd}
C {lab_pin.sym} 100 310 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 60 360 0 0 {name=l18 sig_type=std_logic lab=sample_b}
N 100 390 100 410 {lab=enable1_stack1}
C {lab_pin.sym} 100 410 0 1 {name=l19 sig_type=std_logic lab=enable1_stack1}
N 100 360 170 360 {lab=vdd}
C {lab_pin.sym} 170 360 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {2.4 um: stack of 3} 20 430 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 360 0 0 {name=M6
l=0.45u
w=2.4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
N 480 330 480 310 {lab=enable1_stack1}
C {lab_pin.sym} 480 310 0 1 {name=l21 sig_type=std_logic lab=enable1_stack1}
C {lab_pin.sym} 440 360 0 0 {name=l22 sig_type=std_logic lab=off0_b}
N 480 390 480 410 {lab=enable1_stack2}
C {lab_pin.sym} 480 410 0 1 {name=l23 sig_type=std_logic lab=enable1_stack2}
N 480 360 550 360 {lab=vdd}
C {lab_pin.sym} 550 360 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {2.4 um: stack of 3} 400 430 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 360 0 0 {name=M7
l=0.45u
w=2.4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
N 860 330 860 310 {lab=enable1_stack2}
C {lab_pin.sym} 860 310 0 1 {name=l25 sig_type=std_logic lab=enable1_stack2}
C {lab_pin.sym} 820 360 0 0 {name=l26 sig_type=std_logic lab=off2_b}
N 860 390 860 410 {lab=enable1}
C {lab_pin.sym} 860 410 0 1 {name=l27 sig_type=std_logic lab=enable1}
N 860 360 930 360 {lab=vdd}
C {lab_pin.sym} 930 360 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {2.4 um: stack of 3} 780 430 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1220 360 0 0 {name=M8
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
N 1240 330 1240 310 {lab=enable1}
C {lab_pin.sym} 1240 310 0 1 {name=l29 sig_type=std_logic lab=enable1}
C {lab_pin.sym} 1200 360 0 0 {name=l30 sig_type=std_logic lab=sample_b}
N 1240 390 1240 410 {lab=vss}
C {lab_pin.sym} 1240 410 0 1 {name=l31 sig_type=std_logic lab=vss}
N 1240 360 1310 360 {lab=vss}
C {lab_pin.sym} 1310 360 0 1 {name=l32 sig_type=std_logic lab=vss}
T {unit logic size} 1160 430 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 80 580 0 0 {name=M9
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
N 100 550 100 530 {lab=enable1}
C {lab_pin.sym} 100 530 0 1 {name=l33 sig_type=std_logic lab=enable1}
C {lab_pin.sym} 60 580 0 0 {name=l34 sig_type=std_logic lab=off0_b}
N 100 610 100 630 {lab=vss}
C {lab_pin.sym} 100 630 0 1 {name=l35 sig_type=std_logic lab=vss}
N 100 580 170 580 {lab=vss}
C {lab_pin.sym} 170 580 0 1 {name=l36 sig_type=std_logic lab=vss}
T {unit logic size} 20 650 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 580 0 0 {name=M10
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
N 480 550 480 530 {lab=enable1}
C {lab_pin.sym} 480 530 0 1 {name=l37 sig_type=std_logic lab=enable1}
C {lab_pin.sym} 440 580 0 0 {name=l38 sig_type=std_logic lab=off2_b}
N 480 610 480 630 {lab=vss}
C {lab_pin.sym} 480 630 0 1 {name=l39 sig_type=std_logic lab=vss}
N 480 580 550 580 {lab=vss}
C {lab_pin.sym} 550 580 0 1 {name=l40 sig_type=std_logic lab=vss}
T {unit logic size} 400 650 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 580 0 0 {name=M11
l=0.45u
w=2.4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
N 860 550 860 530 {lab=vdd}
C {lab_pin.sym} 860 530 0 1 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 580 0 0 {name=l42 sig_type=std_logic lab=sample}
N 860 610 860 630 {lab=enable2_stack1}
C {lab_pin.sym} 860 630 0 1 {name=l43 sig_type=std_logic lab=enable2_stack1}
N 860 580 930 580 {lab=vdd}
C {lab_pin.sym} 930 580 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {2.4 um: stack of 2} 780 650 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1220 580 0 0 {name=M12
l=0.45u
w=2.4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
N 1240 550 1240 530 {lab=enable2_stack1}
C {lab_pin.sym} 1240 530 0 1 {name=l45 sig_type=std_logic lab=enable2_stack1}
C {lab_pin.sym} 1200 580 0 0 {name=l46 sig_type=std_logic lab=off1_b}
N 1240 610 1240 630 {lab=enable2}
C {lab_pin.sym} 1240 630 0 1 {name=l47 sig_type=std_logic lab=enable2}
N 1240 580 1310 580 {lab=vdd}
C {lab_pin.sym} 1310 580 0 1 {name=l48 sig_type=std_logic lab=vdd}
T {2.4 um: stack of 2} 1160 650 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 80 800 0 0 {name=M13
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
N 100 770 100 750 {lab=enable2}
C {lab_pin.sym} 100 750 0 1 {name=l49 sig_type=std_logic lab=enable2}
C {lab_pin.sym} 60 800 0 0 {name=l50 sig_type=std_logic lab=sample}
N 100 830 100 850 {lab=vss}
C {lab_pin.sym} 100 850 0 1 {name=l51 sig_type=std_logic lab=vss}
N 100 800 170 800 {lab=vss}
C {lab_pin.sym} 170 800 0 1 {name=l52 sig_type=std_logic lab=vss}
T {unit logic size} 20 870 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 800 0 0 {name=M14
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
N 480 770 480 750 {lab=enable2}
C {lab_pin.sym} 480 750 0 1 {name=l53 sig_type=std_logic lab=enable2}
C {lab_pin.sym} 440 800 0 0 {name=l54 sig_type=std_logic lab=off1_b}
N 480 830 480 850 {lab=vss}
C {lab_pin.sym} 480 850 0 1 {name=l55 sig_type=std_logic lab=vss}
N 480 800 550 800 {lab=vss}
C {lab_pin.sym} 550 800 0 1 {name=l56 sig_type=std_logic lab=vss}
T {unit logic size} 400 870 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 800 0 0 {name=M15
l=0.45u
w=2.4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
N 860 770 860 750 {lab=vdd}
C {lab_pin.sym} 860 750 0 1 {name=l57 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 800 0 0 {name=l58 sig_type=std_logic lab=hold}
N 860 830 860 850 {lab=enable0_stack1}
C {lab_pin.sym} 860 850 0 1 {name=l59 sig_type=std_logic lab=enable0_stack1}
N 860 800 930 800 {lab=vdd}
C {lab_pin.sym} 930 800 0 1 {name=l60 sig_type=std_logic lab=vdd}
T {2.4 um: stack of 2} 780 870 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1220 800 0 0 {name=M16
l=0.45u
w=2.4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
N 1240 770 1240 750 {lab=enable0_stack1}
C {lab_pin.sym} 1240 750 0 1 {name=l61 sig_type=std_logic lab=enable0_stack1}
C {lab_pin.sym} 1200 800 0 0 {name=l62 sig_type=std_logic lab=off1_b}
N 1240 830 1240 850 {lab=enable0}
C {lab_pin.sym} 1240 850 0 1 {name=l63 sig_type=std_logic lab=enable0}
N 1240 800 1310 800 {lab=vdd}
C {lab_pin.sym} 1310 800 0 1 {name=l64 sig_type=std_logic lab=vdd}
T {2.4 um: stack of 2} 1160 870 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 80 1020 0 0 {name=M17
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
N 100 990 100 970 {lab=enable0}
C {lab_pin.sym} 100 970 0 1 {name=l65 sig_type=std_logic lab=enable0}
C {lab_pin.sym} 60 1020 0 0 {name=l66 sig_type=std_logic lab=hold}
N 100 1050 100 1070 {lab=vss}
C {lab_pin.sym} 100 1070 0 1 {name=l67 sig_type=std_logic lab=vss}
N 100 1020 170 1020 {lab=vss}
C {lab_pin.sym} 170 1020 0 1 {name=l68 sig_type=std_logic lab=vss}
T {unit logic size} 20 1090 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 1020 0 0 {name=M18
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
N 480 990 480 970 {lab=enable0}
C {lab_pin.sym} 480 970 0 1 {name=l69 sig_type=std_logic lab=enable0}
C {lab_pin.sym} 440 1020 0 0 {name=l70 sig_type=std_logic lab=off1_b}
N 480 1050 480 1070 {lab=vss}
C {lab_pin.sym} 480 1070 0 1 {name=l71 sig_type=std_logic lab=vss}
N 480 1020 550 1020 {lab=vss}
C {lab_pin.sym} 550 1020 0 1 {name=l72 sig_type=std_logic lab=vss}
T {unit logic size} 400 1090 0 0 0.25 0.25 {}
T {switch 0 drivers} 0 1140 0 0 0.45 0.45 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 80 1240 0 0 {name=M19
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
N 100 1210 100 1190 {lab=s0_x}
C {lab_pin.sym} 100 1190 0 1 {name=l73 sig_type=std_logic lab=s0_x}
C {lab_pin.sym} 60 1240 0 0 {name=l74 sig_type=std_logic lab=enable0}
N 100 1270 100 1290 {lab=vss}
C {lab_pin.sym} 100 1290 0 1 {name=l75 sig_type=std_logic lab=vss}
N 100 1240 170 1240 {lab=vss}
C {lab_pin.sym} 170 1240 0 1 {name=l76 sig_type=std_logic lab=vss}
T {unit size, pass gate delay} 20 1310 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 1240 0 0 {name=M20
l=0.45u
w=1.2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
N 480 1210 480 1190 {lab=vdd}
C {lab_pin.sym} 480 1190 0 1 {name=l77 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 1240 0 0 {name=l78 sig_type=std_logic lab=enable0}
N 480 1270 480 1290 {lab=s0_x}
C {lab_pin.sym} 480 1290 0 1 {name=l79 sig_type=std_logic lab=s0_x}
N 480 1240 550 1240 {lab=vdd}
C {lab_pin.sym} 550 1240 0 1 {name=l80 sig_type=std_logic lab=vdd}
T {unit size, pass gate delay} 400 1310 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 1240 0 0 {name=M21
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
N 860 1210 860 1190 {lab=s0_y}
C {lab_pin.sym} 860 1190 0 1 {name=l81 sig_type=std_logic lab=s0_y}
C {lab_pin.sym} 820 1240 0 0 {name=l82 sig_type=std_logic lab=vdd}
N 860 1270 860 1290 {lab=enable0}
C {lab_pin.sym} 860 1290 0 1 {name=l83 sig_type=std_logic lab=enable0}
N 860 1240 930 1240 {lab=vss}
C {lab_pin.sym} 930 1240 0 1 {name=l84 sig_type=std_logic lab=vss}
T {always on, M19 delay} 780 1310 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1220 1240 0 0 {name=M22
l=0.45u
w=1.2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
N 1240 1210 1240 1190 {lab=enable0}
C {lab_pin.sym} 1240 1190 0 1 {name=l85 sig_type=std_logic lab=enable0}
C {lab_pin.sym} 1200 1240 0 0 {name=l86 sig_type=std_logic lab=vss}
N 1240 1270 1240 1290 {lab=s0_y}
C {lab_pin.sym} 1240 1290 0 1 {name=l87 sig_type=std_logic lab=s0_y}
N 1240 1240 1310 1240 {lab=vdd}
C {lab_pin.sym} 1310 1240 0 1 {name=l88 sig_type=std_logic lab=vdd}
T {always on, M20 delay} 1160 1310 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 80 1460 0 0 {name=M23
l=0.45u
w=1.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
N 100 1430 100 1410 {lab=s0}
C {lab_pin.sym} 100 1410 0 1 {name=l89 sig_type=std_logic lab=s0}
C {lab_pin.sym} 60 1460 0 0 {name=l90 sig_type=std_logic lab=s0_x}
N 100 1490 100 1510 {lab=vss}
C {lab_pin.sym} 100 1510 0 1 {name=l91 sig_type=std_logic lab=vss}
N 100 1460 170 1460 {lab=vss}
C {lab_pin.sym} 170 1460 0 1 {name=l92 sig_type=std_logic lab=vss}
T {1.5 um: 30 fF load} 20 1530 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 1460 0 0 {name=M24
l=0.45u
w=3.6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
N 480 1430 480 1410 {lab=vdd}
C {lab_pin.sym} 480 1410 0 1 {name=l93 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 1460 0 0 {name=l94 sig_type=std_logic lab=s0_x}
N 480 1490 480 1510 {lab=s0}
C {lab_pin.sym} 480 1510 0 1 {name=l95 sig_type=std_logic lab=s0}
N 480 1460 550 1460 {lab=vdd}
C {lab_pin.sym} 550 1460 0 1 {name=l96 sig_type=std_logic lab=vdd}
T {2.5x nmos} 400 1530 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 1460 0 0 {name=M25
l=0.45u
w=1.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
N 860 1430 860 1410 {lab=s0_b}
C {lab_pin.sym} 860 1410 0 1 {name=l97 sig_type=std_logic lab=s0_b}
C {lab_pin.sym} 820 1460 0 0 {name=l98 sig_type=std_logic lab=s0_y}
N 860 1490 860 1510 {lab=vss}
C {lab_pin.sym} 860 1510 0 1 {name=l99 sig_type=std_logic lab=vss}
N 860 1460 930 1460 {lab=vss}
C {lab_pin.sym} 930 1460 0 1 {name=l100 sig_type=std_logic lab=vss}
T {1.5 um: 30 fF load} 780 1530 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1220 1460 0 0 {name=M26
l=0.45u
w=3.6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
N 1240 1430 1240 1410 {lab=vdd}
C {lab_pin.sym} 1240 1410 0 1 {name=l101 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1200 1460 0 0 {name=l102 sig_type=std_logic lab=s0_y}
N 1240 1490 1240 1510 {lab=s0_b}
C {lab_pin.sym} 1240 1510 0 1 {name=l103 sig_type=std_logic lab=s0_b}
N 1240 1460 1310 1460 {lab=vdd}
C {lab_pin.sym} 1310 1460 0 1 {name=l104 sig_type=std_logic lab=vdd}
T {2.5x nmos} 1160 1530 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 80 1680 0 0 {name=C1
model=cparasitic
C=5f
spiceprefix=X}
C {lab_pin.sym} 80 1650 0 1 {name=l105 sig_type=std_logic lab=s0}
C {lab_pin.sym} 80 1710 0 1 {name=l106 sig_type=std_logic lab=vss}
T {wire estimate} 20 1750 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 460 1680 0 0 {name=C2
model=cparasitic
C=5f
spiceprefix=X}
C {lab_pin.sym} 460 1650 0 1 {name=l107 sig_type=std_logic lab=s0_b}
C {lab_pin.sym} 460 1710 0 1 {name=l108 sig_type=std_logic lab=vss}
T {wire estimate} 400 1750 0 0 0.25 0.25 {}
T {switch 0 open detect} 0 1800 0 0 0.45 0.45 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 80 1900 0 0 {name=M27
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
N 100 1870 100 1850 {lab=s0_low}
C {lab_pin.sym} 100 1850 0 1 {name=l109 sig_type=std_logic lab=s0_low}
C {lab_pin.sym} 60 1900 0 0 {name=l110 sig_type=std_logic lab=s0}
N 100 1930 100 1950 {lab=vss}
C {lab_pin.sym} 100 1950 0 1 {name=l111 sig_type=std_logic lab=vss}
N 100 1900 170 1900 {lab=vss}
C {lab_pin.sym} 170 1900 0 1 {name=l112 sig_type=std_logic lab=vss}
T {unit logic size} 20 1970 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 1900 0 0 {name=M28
l=0.45u
w=1.2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
N 480 1870 480 1850 {lab=vdd}
C {lab_pin.sym} 480 1850 0 1 {name=l113 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 1900 0 0 {name=l114 sig_type=std_logic lab=s0}
N 480 1930 480 1950 {lab=s0_low}
C {lab_pin.sym} 480 1950 0 1 {name=l115 sig_type=std_logic lab=s0_low}
N 480 1900 550 1900 {lab=vdd}
C {lab_pin.sym} 550 1900 0 1 {name=l116 sig_type=std_logic lab=vdd}
T {unit logic size} 400 1970 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 1900 0 0 {name=M29
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
N 860 1870 860 1850 {lab=s0_open_b}
C {lab_pin.sym} 860 1850 0 1 {name=l117 sig_type=std_logic lab=s0_open_b}
C {lab_pin.sym} 820 1900 0 0 {name=l118 sig_type=std_logic lab=s0_b}
N 860 1930 860 1950 {lab=s0_open_b_stack}
C {lab_pin.sym} 860 1950 0 1 {name=l119 sig_type=std_logic lab=s0_open_b_stack}
N 860 1900 930 1900 {lab=vss}
C {lab_pin.sym} 930 1900 0 1 {name=l120 sig_type=std_logic lab=vss}
T {unit logic size} 780 1970 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1220 1900 0 0 {name=M30
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
N 1240 1870 1240 1850 {lab=s0_open_b_stack}
C {lab_pin.sym} 1240 1850 0 1 {name=l121 sig_type=std_logic lab=s0_open_b_stack}
C {lab_pin.sym} 1200 1900 0 0 {name=l122 sig_type=std_logic lab=s0_low}
N 1240 1930 1240 1950 {lab=vss}
C {lab_pin.sym} 1240 1950 0 1 {name=l123 sig_type=std_logic lab=vss}
N 1240 1900 1310 1900 {lab=vss}
C {lab_pin.sym} 1310 1900 0 1 {name=l124 sig_type=std_logic lab=vss}
T {unit logic size} 1160 1970 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 80 2120 0 0 {name=M31
l=0.45u
w=1.2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
N 100 2090 100 2070 {lab=vdd}
C {lab_pin.sym} 100 2070 0 1 {name=l125 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 60 2120 0 0 {name=l126 sig_type=std_logic lab=s0_b}
N 100 2150 100 2170 {lab=s0_open_b}
C {lab_pin.sym} 100 2170 0 1 {name=l127 sig_type=std_logic lab=s0_open_b}
N 100 2120 170 2120 {lab=vdd}
C {lab_pin.sym} 170 2120 0 1 {name=l128 sig_type=std_logic lab=vdd}
T {unit logic size} 20 2190 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 2120 0 0 {name=M32
l=0.45u
w=1.2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
N 480 2090 480 2070 {lab=vdd}
C {lab_pin.sym} 480 2070 0 1 {name=l129 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 2120 0 0 {name=l130 sig_type=std_logic lab=s0_low}
N 480 2150 480 2170 {lab=s0_open_b}
C {lab_pin.sym} 480 2170 0 1 {name=l131 sig_type=std_logic lab=s0_open_b}
N 480 2120 550 2120 {lab=vdd}
C {lab_pin.sym} 550 2120 0 1 {name=l132 sig_type=std_logic lab=vdd}
T {unit logic size} 400 2190 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 2120 0 0 {name=M33
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
N 860 2090 860 2070 {lab=s0_open}
C {lab_pin.sym} 860 2070 0 1 {name=l133 sig_type=std_logic lab=s0_open}
C {lab_pin.sym} 820 2120 0 0 {name=l134 sig_type=std_logic lab=s0_open_b}
N 860 2150 860 2170 {lab=vss}
C {lab_pin.sym} 860 2170 0 1 {name=l135 sig_type=std_logic lab=vss}
N 860 2120 930 2120 {lab=vss}
C {lab_pin.sym} 930 2120 0 1 {name=l136 sig_type=std_logic lab=vss}
T {unit size, fast release} 780 2190 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1220 2120 0 0 {name=M34
l=3u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
N 1240 2090 1240 2070 {lab=vdd}
C {lab_pin.sym} 1240 2070 0 1 {name=l137 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1200 2120 0 0 {name=l138 sig_type=std_logic lab=s0_open_b}
N 1240 2150 1240 2170 {lab=s0_open}
C {lab_pin.sym} 1240 2170 0 1 {name=l139 sig_type=std_logic lab=s0_open}
N 1240 2120 1310 2120 {lab=vdd}
C {lab_pin.sym} 1310 2120 0 1 {name=l140 sig_type=std_logic lab=vdd}
T {0.3/3: make delay} 1160 2190 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 80 2340 0 0 {name=M35
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
N 100 2310 100 2290 {lab=off0_b}
C {lab_pin.sym} 100 2290 0 1 {name=l141 sig_type=std_logic lab=off0_b}
C {lab_pin.sym} 60 2340 0 0 {name=l142 sig_type=std_logic lab=s0_open}
N 100 2370 100 2390 {lab=vss}
C {lab_pin.sym} 100 2390 0 1 {name=l143 sig_type=std_logic lab=vss}
N 100 2340 170 2340 {lab=vss}
C {lab_pin.sym} 170 2340 0 1 {name=l144 sig_type=std_logic lab=vss}
T {unit logic size} 20 2410 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 2340 0 0 {name=M36
l=0.45u
w=1.2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
N 480 2310 480 2290 {lab=vdd}
C {lab_pin.sym} 480 2290 0 1 {name=l145 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 2340 0 0 {name=l146 sig_type=std_logic lab=s0_open}
N 480 2370 480 2390 {lab=off0_b}
C {lab_pin.sym} 480 2390 0 1 {name=l147 sig_type=std_logic lab=off0_b}
N 480 2340 550 2340 {lab=vdd}
C {lab_pin.sym} 550 2340 0 1 {name=l148 sig_type=std_logic lab=vdd}
T {unit logic size} 400 2410 0 0 0.25 0.25 {}
T {switch 1 drivers} 0 2460 0 0 0.45 0.45 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 80 2560 0 0 {name=M37
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
N 100 2530 100 2510 {lab=s1_x}
C {lab_pin.sym} 100 2510 0 1 {name=l149 sig_type=std_logic lab=s1_x}
C {lab_pin.sym} 60 2560 0 0 {name=l150 sig_type=std_logic lab=enable1}
N 100 2590 100 2610 {lab=vss}
C {lab_pin.sym} 100 2610 0 1 {name=l151 sig_type=std_logic lab=vss}
N 100 2560 170 2560 {lab=vss}
C {lab_pin.sym} 170 2560 0 1 {name=l152 sig_type=std_logic lab=vss}
T {unit size, pass gate delay} 20 2630 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 2560 0 0 {name=M38
l=0.45u
w=1.2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
N 480 2530 480 2510 {lab=vdd}
C {lab_pin.sym} 480 2510 0 1 {name=l153 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 2560 0 0 {name=l154 sig_type=std_logic lab=enable1}
N 480 2590 480 2610 {lab=s1_x}
C {lab_pin.sym} 480 2610 0 1 {name=l155 sig_type=std_logic lab=s1_x}
N 480 2560 550 2560 {lab=vdd}
C {lab_pin.sym} 550 2560 0 1 {name=l156 sig_type=std_logic lab=vdd}
T {unit size, pass gate delay} 400 2630 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 2560 0 0 {name=M39
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
N 860 2530 860 2510 {lab=s1_y}
C {lab_pin.sym} 860 2510 0 1 {name=l157 sig_type=std_logic lab=s1_y}
C {lab_pin.sym} 820 2560 0 0 {name=l158 sig_type=std_logic lab=vdd}
N 860 2590 860 2610 {lab=enable1}
C {lab_pin.sym} 860 2610 0 1 {name=l159 sig_type=std_logic lab=enable1}
N 860 2560 930 2560 {lab=vss}
C {lab_pin.sym} 930 2560 0 1 {name=l160 sig_type=std_logic lab=vss}
T {always on, M37 delay} 780 2630 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1220 2560 0 0 {name=M40
l=0.45u
w=1.2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
N 1240 2530 1240 2510 {lab=enable1}
C {lab_pin.sym} 1240 2510 0 1 {name=l161 sig_type=std_logic lab=enable1}
C {lab_pin.sym} 1200 2560 0 0 {name=l162 sig_type=std_logic lab=vss}
N 1240 2590 1240 2610 {lab=s1_y}
C {lab_pin.sym} 1240 2610 0 1 {name=l163 sig_type=std_logic lab=s1_y}
N 1240 2560 1310 2560 {lab=vdd}
C {lab_pin.sym} 1310 2560 0 1 {name=l164 sig_type=std_logic lab=vdd}
T {always on, M38 delay} 1160 2630 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 80 2780 0 0 {name=M41
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
N 100 2750 100 2730 {lab=s1}
C {lab_pin.sym} 100 2730 0 1 {name=l165 sig_type=std_logic lab=s1}
C {lab_pin.sym} 60 2780 0 0 {name=l166 sig_type=std_logic lab=s1_x}
N 100 2810 100 2830 {lab=vss}
C {lab_pin.sym} 100 2830 0 1 {name=l167 sig_type=std_logic lab=vss}
N 100 2780 170 2780 {lab=vss}
C {lab_pin.sym} 170 2780 0 1 {name=l168 sig_type=std_logic lab=vss}
T {1 um: 15 fF load} 20 2850 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 2780 0 0 {name=M42
l=0.45u
w=2.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
N 480 2750 480 2730 {lab=vdd}
C {lab_pin.sym} 480 2730 0 1 {name=l169 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 2780 0 0 {name=l170 sig_type=std_logic lab=s1_x}
N 480 2810 480 2830 {lab=s1}
C {lab_pin.sym} 480 2830 0 1 {name=l171 sig_type=std_logic lab=s1}
N 480 2780 550 2780 {lab=vdd}
C {lab_pin.sym} 550 2780 0 1 {name=l172 sig_type=std_logic lab=vdd}
T {2.5x nmos} 400 2850 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 2780 0 0 {name=M43
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
N 860 2750 860 2730 {lab=s1_b}
C {lab_pin.sym} 860 2730 0 1 {name=l173 sig_type=std_logic lab=s1_b}
C {lab_pin.sym} 820 2780 0 0 {name=l174 sig_type=std_logic lab=s1_y}
N 860 2810 860 2830 {lab=vss}
C {lab_pin.sym} 860 2830 0 1 {name=l175 sig_type=std_logic lab=vss}
N 860 2780 930 2780 {lab=vss}
C {lab_pin.sym} 930 2780 0 1 {name=l176 sig_type=std_logic lab=vss}
T {1 um: 15 fF load} 780 2850 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1220 2780 0 0 {name=M44
l=0.45u
w=2.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
N 1240 2750 1240 2730 {lab=vdd}
C {lab_pin.sym} 1240 2730 0 1 {name=l177 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1200 2780 0 0 {name=l178 sig_type=std_logic lab=s1_y}
N 1240 2810 1240 2830 {lab=s1_b}
C {lab_pin.sym} 1240 2830 0 1 {name=l179 sig_type=std_logic lab=s1_b}
N 1240 2780 1310 2780 {lab=vdd}
C {lab_pin.sym} 1310 2780 0 1 {name=l180 sig_type=std_logic lab=vdd}
T {2.5x nmos} 1160 2850 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 80 3000 0 0 {name=C3
model=cparasitic
C=5f
spiceprefix=X}
C {lab_pin.sym} 80 2970 0 1 {name=l181 sig_type=std_logic lab=s1}
C {lab_pin.sym} 80 3030 0 1 {name=l182 sig_type=std_logic lab=vss}
T {wire estimate} 20 3070 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 460 3000 0 0 {name=C4
model=cparasitic
C=5f
spiceprefix=X}
C {lab_pin.sym} 460 2970 0 1 {name=l183 sig_type=std_logic lab=s1_b}
C {lab_pin.sym} 460 3030 0 1 {name=l184 sig_type=std_logic lab=vss}
T {wire estimate} 400 3070 0 0 0.25 0.25 {}
T {switch 1 open detect} 0 3120 0 0 0.45 0.45 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 80 3220 0 0 {name=M45
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
N 100 3190 100 3170 {lab=s1_low}
C {lab_pin.sym} 100 3170 0 1 {name=l185 sig_type=std_logic lab=s1_low}
C {lab_pin.sym} 60 3220 0 0 {name=l186 sig_type=std_logic lab=s1}
N 100 3250 100 3270 {lab=vss}
C {lab_pin.sym} 100 3270 0 1 {name=l187 sig_type=std_logic lab=vss}
N 100 3220 170 3220 {lab=vss}
C {lab_pin.sym} 170 3220 0 1 {name=l188 sig_type=std_logic lab=vss}
T {unit logic size} 20 3290 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 3220 0 0 {name=M46
l=0.45u
w=1.2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
N 480 3190 480 3170 {lab=vdd}
C {lab_pin.sym} 480 3170 0 1 {name=l189 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 3220 0 0 {name=l190 sig_type=std_logic lab=s1}
N 480 3250 480 3270 {lab=s1_low}
C {lab_pin.sym} 480 3270 0 1 {name=l191 sig_type=std_logic lab=s1_low}
N 480 3220 550 3220 {lab=vdd}
C {lab_pin.sym} 550 3220 0 1 {name=l192 sig_type=std_logic lab=vdd}
T {unit logic size} 400 3290 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 3220 0 0 {name=M47
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
N 860 3190 860 3170 {lab=s1_open_b}
C {lab_pin.sym} 860 3170 0 1 {name=l193 sig_type=std_logic lab=s1_open_b}
C {lab_pin.sym} 820 3220 0 0 {name=l194 sig_type=std_logic lab=s1_b}
N 860 3250 860 3270 {lab=s1_open_b_stack}
C {lab_pin.sym} 860 3270 0 1 {name=l195 sig_type=std_logic lab=s1_open_b_stack}
N 860 3220 930 3220 {lab=vss}
C {lab_pin.sym} 930 3220 0 1 {name=l196 sig_type=std_logic lab=vss}
T {unit logic size} 780 3290 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1220 3220 0 0 {name=M48
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
N 1240 3190 1240 3170 {lab=s1_open_b_stack}
C {lab_pin.sym} 1240 3170 0 1 {name=l197 sig_type=std_logic lab=s1_open_b_stack}
C {lab_pin.sym} 1200 3220 0 0 {name=l198 sig_type=std_logic lab=s1_low}
N 1240 3250 1240 3270 {lab=vss}
C {lab_pin.sym} 1240 3270 0 1 {name=l199 sig_type=std_logic lab=vss}
N 1240 3220 1310 3220 {lab=vss}
C {lab_pin.sym} 1310 3220 0 1 {name=l200 sig_type=std_logic lab=vss}
T {unit logic size} 1160 3290 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 80 3440 0 0 {name=M49
l=0.45u
w=1.2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
N 100 3410 100 3390 {lab=vdd}
C {lab_pin.sym} 100 3390 0 1 {name=l201 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 60 3440 0 0 {name=l202 sig_type=std_logic lab=s1_b}
N 100 3470 100 3490 {lab=s1_open_b}
C {lab_pin.sym} 100 3490 0 1 {name=l203 sig_type=std_logic lab=s1_open_b}
N 100 3440 170 3440 {lab=vdd}
C {lab_pin.sym} 170 3440 0 1 {name=l204 sig_type=std_logic lab=vdd}
T {unit logic size} 20 3510 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 3440 0 0 {name=M50
l=0.45u
w=1.2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
N 480 3410 480 3390 {lab=vdd}
C {lab_pin.sym} 480 3390 0 1 {name=l205 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 3440 0 0 {name=l206 sig_type=std_logic lab=s1_low}
N 480 3470 480 3490 {lab=s1_open_b}
C {lab_pin.sym} 480 3490 0 1 {name=l207 sig_type=std_logic lab=s1_open_b}
N 480 3440 550 3440 {lab=vdd}
C {lab_pin.sym} 550 3440 0 1 {name=l208 sig_type=std_logic lab=vdd}
T {unit logic size} 400 3510 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 3440 0 0 {name=M51
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
N 860 3410 860 3390 {lab=s1_open}
C {lab_pin.sym} 860 3390 0 1 {name=l209 sig_type=std_logic lab=s1_open}
C {lab_pin.sym} 820 3440 0 0 {name=l210 sig_type=std_logic lab=s1_open_b}
N 860 3470 860 3490 {lab=vss}
C {lab_pin.sym} 860 3490 0 1 {name=l211 sig_type=std_logic lab=vss}
N 860 3440 930 3440 {lab=vss}
C {lab_pin.sym} 930 3440 0 1 {name=l212 sig_type=std_logic lab=vss}
T {unit size, fast release} 780 3510 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1220 3440 0 0 {name=M52
l=3u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
N 1240 3410 1240 3390 {lab=vdd}
C {lab_pin.sym} 1240 3390 0 1 {name=l213 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1200 3440 0 0 {name=l214 sig_type=std_logic lab=s1_open_b}
N 1240 3470 1240 3490 {lab=s1_open}
C {lab_pin.sym} 1240 3490 0 1 {name=l215 sig_type=std_logic lab=s1_open}
N 1240 3440 1310 3440 {lab=vdd}
C {lab_pin.sym} 1310 3440 0 1 {name=l216 sig_type=std_logic lab=vdd}
T {0.3/3: make delay} 1160 3510 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 80 3660 0 0 {name=M53
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
N 100 3630 100 3610 {lab=off1_b}
C {lab_pin.sym} 100 3610 0 1 {name=l217 sig_type=std_logic lab=off1_b}
C {lab_pin.sym} 60 3660 0 0 {name=l218 sig_type=std_logic lab=s1_open}
N 100 3690 100 3710 {lab=vss}
C {lab_pin.sym} 100 3710 0 1 {name=l219 sig_type=std_logic lab=vss}
N 100 3660 170 3660 {lab=vss}
C {lab_pin.sym} 170 3660 0 1 {name=l220 sig_type=std_logic lab=vss}
T {unit logic size} 20 3730 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 3660 0 0 {name=M54
l=0.45u
w=1.2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
N 480 3630 480 3610 {lab=vdd}
C {lab_pin.sym} 480 3610 0 1 {name=l221 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 3660 0 0 {name=l222 sig_type=std_logic lab=s1_open}
N 480 3690 480 3710 {lab=off1_b}
C {lab_pin.sym} 480 3710 0 1 {name=l223 sig_type=std_logic lab=off1_b}
N 480 3660 550 3660 {lab=vdd}
C {lab_pin.sym} 550 3660 0 1 {name=l224 sig_type=std_logic lab=vdd}
T {unit logic size} 400 3730 0 0 0.25 0.25 {}
T {switch 2 drivers} 0 3780 0 0 0.45 0.45 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 80 3880 0 0 {name=M55
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
N 100 3850 100 3830 {lab=s2_x}
C {lab_pin.sym} 100 3830 0 1 {name=l225 sig_type=std_logic lab=s2_x}
C {lab_pin.sym} 60 3880 0 0 {name=l226 sig_type=std_logic lab=enable2}
N 100 3910 100 3930 {lab=vss}
C {lab_pin.sym} 100 3930 0 1 {name=l227 sig_type=std_logic lab=vss}
N 100 3880 170 3880 {lab=vss}
C {lab_pin.sym} 170 3880 0 1 {name=l228 sig_type=std_logic lab=vss}
T {unit size, pass gate delay} 20 3950 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 3880 0 0 {name=M56
l=0.45u
w=1.2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
N 480 3850 480 3830 {lab=vdd}
C {lab_pin.sym} 480 3830 0 1 {name=l229 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 3880 0 0 {name=l230 sig_type=std_logic lab=enable2}
N 480 3910 480 3930 {lab=s2_x}
C {lab_pin.sym} 480 3930 0 1 {name=l231 sig_type=std_logic lab=s2_x}
N 480 3880 550 3880 {lab=vdd}
C {lab_pin.sym} 550 3880 0 1 {name=l232 sig_type=std_logic lab=vdd}
T {unit size, pass gate delay} 400 3950 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 3880 0 0 {name=M57
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
N 860 3850 860 3830 {lab=s2_y}
C {lab_pin.sym} 860 3830 0 1 {name=l233 sig_type=std_logic lab=s2_y}
C {lab_pin.sym} 820 3880 0 0 {name=l234 sig_type=std_logic lab=vdd}
N 860 3910 860 3930 {lab=enable2}
C {lab_pin.sym} 860 3930 0 1 {name=l235 sig_type=std_logic lab=enable2}
N 860 3880 930 3880 {lab=vss}
C {lab_pin.sym} 930 3880 0 1 {name=l236 sig_type=std_logic lab=vss}
T {always on, M55 delay} 780 3950 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1220 3880 0 0 {name=M58
l=0.45u
w=1.2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
N 1240 3850 1240 3830 {lab=enable2}
C {lab_pin.sym} 1240 3830 0 1 {name=l237 sig_type=std_logic lab=enable2}
C {lab_pin.sym} 1200 3880 0 0 {name=l238 sig_type=std_logic lab=vss}
N 1240 3910 1240 3930 {lab=s2_y}
C {lab_pin.sym} 1240 3930 0 1 {name=l239 sig_type=std_logic lab=s2_y}
N 1240 3880 1310 3880 {lab=vdd}
C {lab_pin.sym} 1310 3880 0 1 {name=l240 sig_type=std_logic lab=vdd}
T {always on, M56 delay} 1160 3950 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 80 4100 0 0 {name=M59
l=0.45u
w=1.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
N 100 4070 100 4050 {lab=s2}
C {lab_pin.sym} 100 4050 0 1 {name=l241 sig_type=std_logic lab=s2}
C {lab_pin.sym} 60 4100 0 0 {name=l242 sig_type=std_logic lab=s2_x}
N 100 4130 100 4150 {lab=vss}
C {lab_pin.sym} 100 4150 0 1 {name=l243 sig_type=std_logic lab=vss}
N 100 4100 170 4100 {lab=vss}
C {lab_pin.sym} 170 4100 0 1 {name=l244 sig_type=std_logic lab=vss}
T {1.5 um: 30 fF load} 20 4170 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 4100 0 0 {name=M60
l=0.45u
w=3.6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
N 480 4070 480 4050 {lab=vdd}
C {lab_pin.sym} 480 4050 0 1 {name=l245 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 4100 0 0 {name=l246 sig_type=std_logic lab=s2_x}
N 480 4130 480 4150 {lab=s2}
C {lab_pin.sym} 480 4150 0 1 {name=l247 sig_type=std_logic lab=s2}
N 480 4100 550 4100 {lab=vdd}
C {lab_pin.sym} 550 4100 0 1 {name=l248 sig_type=std_logic lab=vdd}
T {2.5x nmos} 400 4170 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 4100 0 0 {name=M61
l=0.45u
w=1.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
N 860 4070 860 4050 {lab=s2_b}
C {lab_pin.sym} 860 4050 0 1 {name=l249 sig_type=std_logic lab=s2_b}
C {lab_pin.sym} 820 4100 0 0 {name=l250 sig_type=std_logic lab=s2_y}
N 860 4130 860 4150 {lab=vss}
C {lab_pin.sym} 860 4150 0 1 {name=l251 sig_type=std_logic lab=vss}
N 860 4100 930 4100 {lab=vss}
C {lab_pin.sym} 930 4100 0 1 {name=l252 sig_type=std_logic lab=vss}
T {1.5 um: 30 fF load} 780 4170 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1220 4100 0 0 {name=M62
l=0.45u
w=3.6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
N 1240 4070 1240 4050 {lab=vdd}
C {lab_pin.sym} 1240 4050 0 1 {name=l253 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1200 4100 0 0 {name=l254 sig_type=std_logic lab=s2_y}
N 1240 4130 1240 4150 {lab=s2_b}
C {lab_pin.sym} 1240 4150 0 1 {name=l255 sig_type=std_logic lab=s2_b}
N 1240 4100 1310 4100 {lab=vdd}
C {lab_pin.sym} 1310 4100 0 1 {name=l256 sig_type=std_logic lab=vdd}
T {2.5x nmos} 1160 4170 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 80 4320 0 0 {name=C5
model=cparasitic
C=5f
spiceprefix=X}
C {lab_pin.sym} 80 4290 0 1 {name=l257 sig_type=std_logic lab=s2}
C {lab_pin.sym} 80 4350 0 1 {name=l258 sig_type=std_logic lab=vss}
T {wire estimate} 20 4390 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 460 4320 0 0 {name=C6
model=cparasitic
C=5f
spiceprefix=X}
C {lab_pin.sym} 460 4290 0 1 {name=l259 sig_type=std_logic lab=s2_b}
C {lab_pin.sym} 460 4350 0 1 {name=l260 sig_type=std_logic lab=vss}
T {wire estimate} 400 4390 0 0 0.25 0.25 {}
T {switch 2 open detect} 0 4440 0 0 0.45 0.45 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 80 4540 0 0 {name=M63
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
N 100 4510 100 4490 {lab=s2_low}
C {lab_pin.sym} 100 4490 0 1 {name=l261 sig_type=std_logic lab=s2_low}
C {lab_pin.sym} 60 4540 0 0 {name=l262 sig_type=std_logic lab=s2}
N 100 4570 100 4590 {lab=vss}
C {lab_pin.sym} 100 4590 0 1 {name=l263 sig_type=std_logic lab=vss}
N 100 4540 170 4540 {lab=vss}
C {lab_pin.sym} 170 4540 0 1 {name=l264 sig_type=std_logic lab=vss}
T {unit logic size} 20 4610 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 4540 0 0 {name=M64
l=0.45u
w=1.2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
N 480 4510 480 4490 {lab=vdd}
C {lab_pin.sym} 480 4490 0 1 {name=l265 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 4540 0 0 {name=l266 sig_type=std_logic lab=s2}
N 480 4570 480 4590 {lab=s2_low}
C {lab_pin.sym} 480 4590 0 1 {name=l267 sig_type=std_logic lab=s2_low}
N 480 4540 550 4540 {lab=vdd}
C {lab_pin.sym} 550 4540 0 1 {name=l268 sig_type=std_logic lab=vdd}
T {unit logic size} 400 4610 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 4540 0 0 {name=M65
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
N 860 4510 860 4490 {lab=s2_open_b}
C {lab_pin.sym} 860 4490 0 1 {name=l269 sig_type=std_logic lab=s2_open_b}
C {lab_pin.sym} 820 4540 0 0 {name=l270 sig_type=std_logic lab=s2_b}
N 860 4570 860 4590 {lab=s2_open_b_stack}
C {lab_pin.sym} 860 4590 0 1 {name=l271 sig_type=std_logic lab=s2_open_b_stack}
N 860 4540 930 4540 {lab=vss}
C {lab_pin.sym} 930 4540 0 1 {name=l272 sig_type=std_logic lab=vss}
T {unit logic size} 780 4610 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1220 4540 0 0 {name=M66
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
N 1240 4510 1240 4490 {lab=s2_open_b_stack}
C {lab_pin.sym} 1240 4490 0 1 {name=l273 sig_type=std_logic lab=s2_open_b_stack}
C {lab_pin.sym} 1200 4540 0 0 {name=l274 sig_type=std_logic lab=s2_low}
N 1240 4570 1240 4590 {lab=vss}
C {lab_pin.sym} 1240 4590 0 1 {name=l275 sig_type=std_logic lab=vss}
N 1240 4540 1310 4540 {lab=vss}
C {lab_pin.sym} 1310 4540 0 1 {name=l276 sig_type=std_logic lab=vss}
T {unit logic size} 1160 4610 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 80 4760 0 0 {name=M67
l=0.45u
w=1.2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
N 100 4730 100 4710 {lab=vdd}
C {lab_pin.sym} 100 4710 0 1 {name=l277 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 60 4760 0 0 {name=l278 sig_type=std_logic lab=s2_b}
N 100 4790 100 4810 {lab=s2_open_b}
C {lab_pin.sym} 100 4810 0 1 {name=l279 sig_type=std_logic lab=s2_open_b}
N 100 4760 170 4760 {lab=vdd}
C {lab_pin.sym} 170 4760 0 1 {name=l280 sig_type=std_logic lab=vdd}
T {unit logic size} 20 4830 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 4760 0 0 {name=M68
l=0.45u
w=1.2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
N 480 4730 480 4710 {lab=vdd}
C {lab_pin.sym} 480 4710 0 1 {name=l281 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 4760 0 0 {name=l282 sig_type=std_logic lab=s2_low}
N 480 4790 480 4810 {lab=s2_open_b}
C {lab_pin.sym} 480 4810 0 1 {name=l283 sig_type=std_logic lab=s2_open_b}
N 480 4760 550 4760 {lab=vdd}
C {lab_pin.sym} 550 4760 0 1 {name=l284 sig_type=std_logic lab=vdd}
T {unit logic size} 400 4830 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 4760 0 0 {name=M69
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
N 860 4730 860 4710 {lab=s2_open}
C {lab_pin.sym} 860 4710 0 1 {name=l285 sig_type=std_logic lab=s2_open}
C {lab_pin.sym} 820 4760 0 0 {name=l286 sig_type=std_logic lab=s2_open_b}
N 860 4790 860 4810 {lab=vss}
C {lab_pin.sym} 860 4810 0 1 {name=l287 sig_type=std_logic lab=vss}
N 860 4760 930 4760 {lab=vss}
C {lab_pin.sym} 930 4760 0 1 {name=l288 sig_type=std_logic lab=vss}
T {unit size, fast release} 780 4830 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1220 4760 0 0 {name=M70
l=3u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
N 1240 4730 1240 4710 {lab=vdd}
C {lab_pin.sym} 1240 4710 0 1 {name=l289 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1200 4760 0 0 {name=l290 sig_type=std_logic lab=s2_open_b}
N 1240 4790 1240 4810 {lab=s2_open}
C {lab_pin.sym} 1240 4810 0 1 {name=l291 sig_type=std_logic lab=s2_open}
N 1240 4760 1310 4760 {lab=vdd}
C {lab_pin.sym} 1310 4760 0 1 {name=l292 sig_type=std_logic lab=vdd}
T {0.3/3: make delay} 1160 4830 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 80 4980 0 0 {name=M71
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
N 100 4950 100 4930 {lab=off2_b}
C {lab_pin.sym} 100 4930 0 1 {name=l293 sig_type=std_logic lab=off2_b}
C {lab_pin.sym} 60 4980 0 0 {name=l294 sig_type=std_logic lab=s2_open}
N 100 5010 100 5030 {lab=vss}
C {lab_pin.sym} 100 5030 0 1 {name=l295 sig_type=std_logic lab=vss}
N 100 4980 170 4980 {lab=vss}
C {lab_pin.sym} 170 4980 0 1 {name=l296 sig_type=std_logic lab=vss}
T {unit logic size} 20 5050 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 4980 0 0 {name=M72
l=0.45u
w=1.2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
N 480 4950 480 4930 {lab=vdd}
C {lab_pin.sym} 480 4930 0 1 {name=l297 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 4980 0 0 {name=l298 sig_type=std_logic lab=s2_open}
N 480 5010 480 5030 {lab=off2_b}
C {lab_pin.sym} 480 5030 0 1 {name=l299 sig_type=std_logic lab=off2_b}
N 480 4980 550 4980 {lab=vdd}
C {lab_pin.sym} 550 4980 0 1 {name=l300 sig_type=std_logic lab=vdd}
T {unit logic size} 400 5050 0 0 0.25 0.25 {}
T {wire load} 0 5100 0 0 0.45 0.45 {}
C {sg13g2_pr/cap_cpara.sym} 80 5200 0 0 {name=C7
model=cparasitic
C=5f
spiceprefix=X}
C {lab_pin.sym} 80 5170 0 1 {name=l301 sig_type=std_logic lab=pwr}
C {lab_pin.sym} 80 5230 0 1 {name=l302 sig_type=std_logic lab=vss}
T {wire estimate} 20 5270 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 460 5200 0 0 {name=C8
model=cparasitic
C=5f
spiceprefix=X}
C {lab_pin.sym} 460 5170 0 1 {name=l303 sig_type=std_logic lab=pwr_b}
C {lab_pin.sym} 460 5230 0 1 {name=l304 sig_type=std_logic lab=vss}
T {wire estimate} 400 5270 0 0 0.25 0.25 {}

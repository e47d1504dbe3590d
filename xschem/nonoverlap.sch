v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {nonoverlap} 0 -300 0 0 0.6 0.6 {}
T {bias enable} 0 -120 0 0 0.45 0.45 {}
T {switch 2} 0 3160 0 0 0.45 0.45 {}
T {switch 1} 0 1880 0 0 0.45 0.45 {}
T {switch 0} 0 600 0 0 0.45 0.45 {}
T {1 um: 50 fF load} 300 370 0 0 0.2 0.2 {}
T {2.5x nmos} 300 90 0 0 0.2 0.2 {}
T {1 um: 50 fF load} 1180 370 0 0 0.2 0.2 {}
T {2.5x nmos} 1180 90 0 0 0.2 0.2 {}
T {2.4 um: stack of 3} 340 2090 0 0 0.2 0.2 {}
T {2.4 um: stack of 3} 340 2190 0 0 0.2 0.2 {}
T {2.4 um: stack of 3} 340 2290 0 0 0.2 0.2 {}
T {unit logic size} 340 2390 0 0 0.2 0.2 {}
T {unit logic size} 660 2390 0 0 0.2 0.2 {}
T {unit logic size} 980 2390 0 0 0.2 0.2 {}
T {2.4 um: stack of 2} 340 3370 0 0 0.2 0.2 {}
T {2.4 um: stack of 2} 340 3470 0 0 0.2 0.2 {}
T {unit logic size} 340 3670 0 0 0.2 0.2 {}
T {unit logic size} 660 3670 0 0 0.2 0.2 {}
T {2.4 um: stack of 2} 340 810 0 0 0.2 0.2 {}
T {2.4 um: stack of 2} 340 910 0 0 0.2 0.2 {}
T {unit logic size} 340 1110 0 0 0.2 0.2 {}
T {unit logic size} 660 1110 0 0 0.2 0.2 {}
T {1.5 um: 30 fF load} 1900 1090 0 0 0.2 0.2 {}
T {2.5x nmos} 1900 810 0 0 0.2 0.2 {}
T {1.5 um: 30 fF load} 1900 1290 0 0 0.2 0.2 {}
T {2.5x nmos} 1900 1570 0 0 0.2 0.2 {}
T {wire estimate} 2200 1040 0 0 0.2 0.2 {}
T {wire estimate} 2200 1370 0 0 0.2 0.2 {}
T {1 um: 15 fF load} 1900 2370 0 0 0.2 0.2 {}
T {2.5x nmos} 1900 2090 0 0 0.2 0.2 {}
T {1 um: 15 fF load} 1900 2570 0 0 0.2 0.2 {}
T {2.5x nmos} 1900 2850 0 0 0.2 0.2 {}
T {wire estimate} 2200 2320 0 0 0.2 0.2 {}
T {wire estimate} 2200 2650 0 0 0.2 0.2 {}
T {1.5 um: 30 fF load} 1900 3650 0 0 0.2 0.2 {}
T {2.5x nmos} 1900 3370 0 0 0.2 0.2 {}
T {1.5 um: 30 fF load} 1900 3850 0 0 0.2 0.2 {}
T {2.5x nmos} 1900 4130 0 0 0.2 0.2 {}
T {wire estimate} 2200 3600 0 0 0.2 0.2 {}
T {wire estimate} 2200 3930 0 0 0.2 0.2 {}
T {wire estimate} 540 320 0 0 0.2 0.2 {}
T {wire estimate} 1420 320 0 0 0.2 0.2 {}
T {The drivers stay outside the channel cell because} 1740 560 0 0 0.25 0.25 {}
T {each switch's load sets their size.} 1740 590 0 0 0.25 0.25 {}
N 0 0 220 0 {lab=vdd}
N 220 0 240 0 {lab=vdd}
N 240 0 1100 0 {lab=vdd}
N 1100 0 1120 0 {lab=vdd}
N 0 480 220 480 {lab=vss}
N 220 480 240 480 {lab=vss}
N 240 480 440 480 {lab=vss}
N 440 480 1100 480 {lab=vss}
N 1100 480 1120 480 {lab=vss}
N 1120 480 1320 480 {lab=vss}
N 180 720 260 720 {lab=vdd}
N 260 720 280 720 {lab=vdd}
N 280 720 1400 720 {lab=vdd}
N 1400 720 1820 720 {lab=vdd}
N 1820 720 1840 720 {lab=vdd}
N 180 2000 260 2000 {lab=vdd}
N 260 2000 280 2000 {lab=vdd}
N 280 2000 1400 2000 {lab=vdd}
N 1400 2000 1820 2000 {lab=vdd}
N 1820 2000 1840 2000 {lab=vdd}
N 180 3280 260 3280 {lab=vdd}
N 260 3280 280 3280 {lab=vdd}
N 280 3280 1400 3280 {lab=vdd}
N 1400 3280 1820 3280 {lab=vdd}
N 1820 3280 1840 3280 {lab=vdd}
N 220 410 220 480 {lab=vss}
N 220 380 240 380 {lab=vss}
N 240 380 240 480 {lab=vss}
N 180 100 180 240 {lab=pwr_on_b}
N 180 240 180 380 {lab=pwr_on_b}
N 220 130 220 240 {lab=pwr}
N 220 240 220 350 {lab=pwr}
N 0 240 180 240 {lab=pwr_on_b}
N 220 0 220 70 {lab=vdd}
N 220 100 240 100 {lab=vdd}
N 240 0 240 100 {lab=vdd}
N 1100 410 1100 480 {lab=vss}
N 1100 380 1120 380 {lab=vss}
N 1120 380 1120 480 {lab=vss}
N 1060 100 1060 240 {lab=pwr_on}
N 1060 240 1060 380 {lab=pwr_on}
N 1100 130 1100 240 {lab=pwr_b}
N 1100 240 1100 350 {lab=pwr_b}
N 880 240 1060 240 {lab=pwr_on}
N 1100 0 1100 70 {lab=vdd}
N 1100 100 1120 100 {lab=vdd}
N 1120 0 1120 100 {lab=vdd}
N 260 2000 260 2070 {lab=vdd}
N 260 2100 280 2100 {lab=vdd}
N 280 2000 280 2100 {lab=vdd}
N 260 2130 260 2170 {lab=#net5}
N 260 2200 280 2200 {lab=vdd}
N 280 2100 280 2200 {lab=vdd}
N 260 2230 260 2270 {lab=#net6}
N 260 2300 280 2300 {lab=vdd}
N 280 2200 280 2300 {lab=vdd}
N 260 2430 260 2480 {lab=vss}
N 260 2400 280 2400 {lab=vss}
N 280 2400 280 2480 {lab=vss}
N 260 2350 260 2370 {lab=#net7}
N 580 2430 580 2480 {lab=vss}
N 580 2400 600 2400 {lab=vss}
N 600 2400 600 2480 {lab=vss}
N 580 2350 580 2370 {lab=#net7}
N 900 2430 900 2480 {lab=vss}
N 900 2400 920 2400 {lab=vss}
N 920 2400 920 2480 {lab=vss}
N 900 2350 900 2370 {lab=#net7}
N 260 3280 260 3350 {lab=vdd}
N 260 3380 280 3380 {lab=vdd}
N 280 3280 280 3380 {lab=vdd}
N 260 3410 260 3450 {lab=#net10}
N 260 3480 280 3480 {lab=vdd}
N 280 3380 280 3480 {lab=vdd}
N 260 3710 260 3760 {lab=vss}
N 260 3680 280 3680 {lab=vss}
N 280 3680 280 3760 {lab=vss}
N 260 3630 260 3650 {lab=#net11}
N 580 3710 580 3760 {lab=vss}
N 580 3680 600 3680 {lab=vss}
N 600 3680 600 3760 {lab=vss}
N 580 3630 580 3650 {lab=#net11}
N 260 720 260 790 {lab=vdd}
N 260 820 280 820 {lab=vdd}
N 280 720 280 820 {lab=vdd}
N 260 850 260 890 {lab=#net1}
N 260 920 280 920 {lab=vdd}
N 280 820 280 920 {lab=vdd}
N 260 1150 260 1200 {lab=vss}
N 260 1120 280 1120 {lab=vss}
N 280 1120 280 1200 {lab=vss}
N 260 1070 260 1090 {lab=#net2}
N 580 1150 580 1200 {lab=vss}
N 580 1120 600 1120 {lab=vss}
N 600 1120 600 1200 {lab=vss}
N 580 1070 580 1090 {lab=#net2}
N 260 1070 580 1070 {lab=#net2}
N 580 1070 1160 1070 {lab=#net2}
N 1160 900 1160 1070 {lab=#net2}
N 1160 900 1300 900 {lab=#net2}
N 1400 720 1400 840 {lab=vdd}
N 1400 1080 1400 1200 {lab=vss}
N 1260 980 1300 980 {lab=s0}
N 1820 1130 1820 1200 {lab=vss}
N 1820 1100 1840 1100 {lab=vss}
N 1840 1100 1840 1200 {lab=vss}
N 1780 820 1780 900 {lab=#net3}
N 1780 900 1780 1100 {lab=#net3}
N 1820 850 1820 960 {lab=s0}
N 1820 960 1820 1070 {lab=s0}
N 1500 900 1780 900 {lab=#net3}
N 1820 720 1820 790 {lab=vdd}
N 1820 820 1840 820 {lab=vdd}
N 1840 720 1840 820 {lab=vdd}
N 1820 1200 1820 1270 {lab=vss}
N 1820 1300 1840 1300 {lab=vss}
N 1840 1200 1840 1300 {lab=vss}
N 1820 1610 1820 1680 {lab=vdd}
N 1820 1580 1840 1580 {lab=vdd}
N 1840 1580 1840 1680 {lab=vdd}
N 1780 1300 1780 1440 {lab=#net4}
N 1780 1440 1780 1580 {lab=#net4}
N 1820 1330 1820 1440 {lab=s0_b}
N 1820 1440 1820 1550 {lab=s0_b}
N 1500 1020 1560 1020 {lab=#net4}
N 1560 1020 1560 1440 {lab=#net4}
N 1560 1440 1780 1440 {lab=#net4}
N 1820 960 2100 960 {lab=s0}
N 2100 960 2220 960 {lab=s0}
N 2100 960 2100 1020 {lab=s0}
N 2100 1080 2100 1200 {lab=vss}
N 1820 1440 2100 1440 {lab=s0_b}
N 2100 1440 2220 1440 {lab=s0_b}
N 2100 1410 2100 1440 {lab=s0_b}
N 2100 1200 2100 1350 {lab=vss}
N 260 2350 580 2350 {lab=#net7}
N 580 2350 900 2350 {lab=#net7}
N 900 2350 1160 2350 {lab=#net7}
N 1160 2180 1160 2350 {lab=#net7}
N 1160 2180 1300 2180 {lab=#net7}
N 1400 2000 1400 2120 {lab=vdd}
N 1400 2360 1400 2480 {lab=vss}
N 1260 2260 1300 2260 {lab=s1}
N 1820 2410 1820 2480 {lab=vss}
N 1820 2380 1840 2380 {lab=vss}
N 1840 2380 1840 2480 {lab=vss}
N 1780 2100 1780 2180 {lab=#net8}
N 1780 2180 1780 2380 {lab=#net8}
N 1820 2130 1820 2240 {lab=s1}
N 1820 2240 1820 2350 {lab=s1}
N 1500 2180 1780 2180 {lab=#net8}
N 1820 2000 1820 2070 {lab=vdd}
N 1820 2100 1840 2100 {lab=vdd}
N 1840 2000 1840 2100 {lab=vdd}
N 1820 2480 1820 2550 {lab=vss}
N 1820 2580 1840 2580 {lab=vss}
N 1840 2480 1840 2580 {lab=vss}
N 1820 2890 1820 2960 {lab=vdd}
N 1820 2860 1840 2860 {lab=vdd}
N 1840 2860 1840 2960 {lab=vdd}
N 1780 2580 1780 2720 {lab=#net9}
N 1780 2720 1780 2860 {lab=#net9}
N 1820 2610 1820 2720 {lab=s1_b}
N 1820 2720 1820 2830 {lab=s1_b}
N 1500 2300 1560 2300 {lab=#net9}
N 1560 2300 1560 2720 {lab=#net9}
N 1560 2720 1780 2720 {lab=#net9}
N 1820 2240 2100 2240 {lab=s1}
N 2100 2240 2220 2240 {lab=s1}
N 2100 2240 2100 2300 {lab=s1}
N 2100 2360 2100 2480 {lab=vss}
N 1820 2720 2100 2720 {lab=s1_b}
N 2100 2720 2220 2720 {lab=s1_b}
N 2100 2690 2100 2720 {lab=s1_b}
N 2100 2480 2100 2630 {lab=vss}
N 260 3630 580 3630 {lab=#net11}
N 580 3630 1160 3630 {lab=#net11}
N 1160 3460 1160 3630 {lab=#net11}
N 1160 3460 1300 3460 {lab=#net11}
N 1400 3280 1400 3400 {lab=vdd}
N 1400 3640 1400 3760 {lab=vss}
N 1260 3540 1300 3540 {lab=s2}
N 1820 3690 1820 3760 {lab=vss}
N 1820 3660 1840 3660 {lab=vss}
N 1840 3660 1840 3760 {lab=vss}
N 1780 3380 1780 3460 {lab=#net12}
N 1780 3460 1780 3660 {lab=#net12}
N 1820 3410 1820 3520 {lab=s2}
N 1820 3520 1820 3630 {lab=s2}
N 1500 3460 1780 3460 {lab=#net12}
N 1820 3280 1820 3350 {lab=vdd}
N 1820 3380 1840 3380 {lab=vdd}
N 1840 3280 1840 3380 {lab=vdd}
N 1820 3760 1820 3830 {lab=vss}
N 1820 3860 1840 3860 {lab=vss}
N 1840 3760 1840 3860 {lab=vss}
N 1820 4170 1820 4240 {lab=vdd}
N 1820 4140 1840 4140 {lab=vdd}
N 1840 4140 1840 4240 {lab=vdd}
N 1780 3860 1780 4000 {lab=#net13}
N 1780 4000 1780 4140 {lab=#net13}
N 1820 3890 1820 4000 {lab=s2_b}
N 1820 4000 1820 4110 {lab=s2_b}
N 1500 3580 1560 3580 {lab=#net13}
N 1560 3580 1560 4000 {lab=#net13}
N 1560 4000 1780 4000 {lab=#net13}
N 1820 3520 2100 3520 {lab=s2}
N 2100 3520 2220 3520 {lab=s2}
N 2100 3520 2100 3580 {lab=s2}
N 2100 3640 2100 3760 {lab=vss}
N 1820 4000 2100 4000 {lab=s2_b}
N 2100 4000 2220 4000 {lab=s2_b}
N 2100 3970 2100 4000 {lab=s2_b}
N 2100 3760 2100 3910 {lab=vss}
N 220 240 440 240 {lab=pwr}
N 440 240 720 240 {lab=pwr}
N 440 240 440 300 {lab=pwr}
N 440 360 440 480 {lab=vss}
N 1100 240 1320 240 {lab=pwr_b}
N 1320 240 1600 240 {lab=pwr_b}
N 1320 240 1320 300 {lab=pwr_b}
N 1320 360 1320 480 {lab=vss}
N 260 950 260 1070 {lab=#net2}
N 120 820 220 820 {lab=hold}
N 120 820 120 960 {lab=hold}
N 120 960 120 1120 {lab=hold}
N 120 1120 220 1120 {lab=hold}
N 0 960 120 960 {lab=hold}
N 1260 1020 1300 1020 {lab=s0_b}
N 1500 960 1540 960 {lab=off0_b}
N 180 1200 260 1200 {lab=vss}
N 260 1200 280 1200 {lab=vss}
N 280 1200 580 1200 {lab=vss}
N 580 1200 600 1200 {lab=vss}
N 600 1200 1400 1200 {lab=vss}
N 1740 1200 1820 1200 {lab=vss}
N 1820 1200 1840 1200 {lab=vss}
N 1840 1200 2100 1200 {lab=vss}
N 1740 1680 1820 1680 {lab=vdd}
N 1820 1680 1840 1680 {lab=vdd}
N 260 2330 260 2350 {lab=#net7}
N 120 2100 220 2100 {lab=sample_b}
N 120 2100 120 2240 {lab=sample_b}
N 120 2240 120 2400 {lab=sample_b}
N 120 2400 220 2400 {lab=sample_b}
N 0 2240 120 2240 {lab=sample_b}
N 1260 2300 1300 2300 {lab=s1_b}
N 1500 2240 1540 2240 {lab=off1_b}
N 180 2480 260 2480 {lab=vss}
N 260 2480 280 2480 {lab=vss}
N 280 2480 580 2480 {lab=vss}
N 580 2480 600 2480 {lab=vss}
N 600 2480 900 2480 {lab=vss}
N 900 2480 920 2480 {lab=vss}
N 920 2480 1400 2480 {lab=vss}
N 1740 2480 1820 2480 {lab=vss}
N 1820 2480 1840 2480 {lab=vss}
N 1840 2480 2100 2480 {lab=vss}
N 1740 2960 1820 2960 {lab=vdd}
N 1820 2960 1840 2960 {lab=vdd}
N 260 3510 260 3630 {lab=#net11}
N 120 3380 220 3380 {lab=sample}
N 120 3380 120 3520 {lab=sample}
N 120 3520 120 3680 {lab=sample}
N 120 3680 220 3680 {lab=sample}
N 0 3520 120 3520 {lab=sample}
N 1260 3580 1300 3580 {lab=s2_b}
N 1500 3520 1540 3520 {lab=off2_b}
N 180 3760 260 3760 {lab=vss}
N 260 3760 280 3760 {lab=vss}
N 280 3760 580 3760 {lab=vss}
N 580 3760 600 3760 {lab=vss}
N 600 3760 1400 3760 {lab=vss}
N 1740 3760 1820 3760 {lab=vss}
N 1820 3760 1840 3760 {lab=vss}
N 1840 3760 2100 3760 {lab=vss}
N 1740 4240 1820 4240 {lab=vdd}
N 1820 4240 1840 4240 {lab=vdd}
C {iopin.sym} 0 0 0 1 {name=p1 lab=vdd}
C {iopin.sym} 0 480 0 1 {name=p2 lab=vss}
C {ipin.sym} 880 240 0 0 {name=p3 lab=pwr_on}
C {ipin.sym} 0 240 0 0 {name=p4 lab=pwr_on_b}
C {ipin.sym} 0 3520 0 0 {name=p5 lab=sample}
C {ipin.sym} 0 2240 0 0 {name=p6 lab=sample_b}
C {ipin.sym} 0 960 0 0 {name=p7 lab=hold}
C {opin.sym} 720 240 0 0 {name=p8 lab=pwr}
C {opin.sym} 1600 240 0 0 {name=p9 lab=pwr_b}
C {opin.sym} 2220 960 0 0 {name=p10 lab=s0}
C {opin.sym} 2220 1440 0 0 {name=p11 lab=s0_b}
C {opin.sym} 2220 2240 0 0 {name=p12 lab=s1}
C {opin.sym} 2220 2720 0 0 {name=p13 lab=s1_b}
C {opin.sym} 2220 3520 0 0 {name=p14 lab=s2}
C {opin.sym} 2220 4000 0 0 {name=p15 lab=s2_b}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 380 0 0 {name=M1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 100 0 0 {name=M2 l=0.45u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 380 0 0 {name=M3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 100 0 0 {name=M4 l=0.45u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 2100 0 0 {name=M5 l=0.45u w=2.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 2200 0 0 {name=M6 l=0.45u w=2.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 2300 0 0 {name=M7 l=0.45u w=2.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 2400 0 0 {name=M8 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 2400 0 0 {name=M9 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 880 2400 0 0 {name=M10 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 3380 0 0 {name=M11 l=0.45u w=2.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 3480 0 0 {name=M12 l=0.45u w=2.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 3680 0 0 {name=M13 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 3680 0 0 {name=M14 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 820 0 0 {name=M15 l=0.45u w=2.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 920 0 0 {name=M16 l=0.45u w=2.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 1120 0 0 {name=M17 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 1120 0 0 {name=M18 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {xschem/break_before_make.sym} 1400 960 0 0 {name=x0}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 1100 0 0 {name=M19 l=0.45u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 820 0 0 {name=M20 l=0.45u w=3.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 1300 2 1 {name=M21 l=0.45u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 1580 2 1 {name=M22 l=0.45u w=3.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 2100 1050 0 0 {name=C1 model=cparasitic C=5f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 2100 1380 2 0 {name=C2 model=cparasitic C=5f spiceprefix=X}
C {xschem/break_before_make.sym} 1400 2240 0 0 {name=x1}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 2380 0 0 {name=M23 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 2100 0 0 {name=M24 l=0.45u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 2580 2 1 {name=M25 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 2860 2 1 {name=M26 l=0.45u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 2100 2330 0 0 {name=C3 model=cparasitic C=5f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 2100 2660 2 0 {name=C4 model=cparasitic C=5f spiceprefix=X}
C {xschem/break_before_make.sym} 1400 3520 0 0 {name=x2}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 3660 0 0 {name=M27 l=0.45u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 3380 0 0 {name=M28 l=0.45u w=3.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 3860 2 1 {name=M29 l=0.45u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 4140 2 1 {name=M30 l=0.45u w=3.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 2100 3610 0 0 {name=C5 model=cparasitic C=5f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 2100 3940 2 0 {name=C6 model=cparasitic C=5f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 440 330 0 0 {name=C7 model=cparasitic C=5f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1320 330 0 0 {name=C8 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 220 920 0 0 {name=l1 sig_type=std_logic lab=off1_b}
C {lab_pin.sym} 540 1120 0 0 {name=l2 sig_type=std_logic lab=off1_b}
C {lab_pin.sym} 1260 980 0 0 {name=l3 sig_type=std_logic lab=s0}
C {lab_pin.sym} 1260 1020 0 0 {name=l4 sig_type=std_logic lab=s0_b}
C {lab_pin.sym} 1540 960 0 1 {name=l5 sig_type=std_logic lab=off0_b}
C {lab_pin.sym} 180 720 0 0 {name=l6 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 1200 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1740 1200 0 0 {name=l8 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1740 1680 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 2200 0 0 {name=l10 sig_type=std_logic lab=off0_b}
C {lab_pin.sym} 220 2300 0 0 {name=l11 sig_type=std_logic lab=off2_b}
C {lab_pin.sym} 540 2400 0 0 {name=l12 sig_type=std_logic lab=off0_b}
C {lab_pin.sym} 860 2400 0 0 {name=l13 sig_type=std_logic lab=off2_b}
C {lab_pin.sym} 1260 2260 0 0 {name=l14 sig_type=std_logic lab=s1}
C {lab_pin.sym} 1260 2300 0 0 {name=l15 sig_type=std_logic lab=s1_b}
C {lab_pin.sym} 1540 2240 0 1 {name=l16 sig_type=std_logic lab=off1_b}
C {lab_pin.sym} 180 2000 0 0 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 2480 0 0 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1740 2480 0 0 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1740 2960 0 0 {name=l20 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 3480 0 0 {name=l21 sig_type=std_logic lab=off1_b}
C {lab_pin.sym} 540 3680 0 0 {name=l22 sig_type=std_logic lab=off1_b}
C {lab_pin.sym} 1260 3540 0 0 {name=l23 sig_type=std_logic lab=s2}
C {lab_pin.sym} 1260 3580 0 0 {name=l24 sig_type=std_logic lab=s2_b}
C {lab_pin.sym} 1540 3520 0 1 {name=l25 sig_type=std_logic lab=off2_b}
C {lab_pin.sym} 180 3280 0 0 {name=l26 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 3760 0 0 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1740 3760 0 0 {name=l28 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1740 4240 0 0 {name=l29 sig_type=std_logic lab=vdd}

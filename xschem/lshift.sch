v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -340 -200 0 1 {name=p1 lab=vdd}
C {iopin.sym} 1760 100 0 1 {name=p2 lab=vddd}
C {iopin.sym} -340 300 0 1 {name=p3 lab=vss}
C {ipin.sym} -240 450 0 0 {name=p4 lab=in}
C {opin.sym} -300 0 0 1 {name=p5 lab=out}
C {opin.sym} 1340 0 0 0 {name=p6 lab=out_b}
T {lshift} -340 -360 0 0 0.4 0.4 {}
T {out buffer} -60 -260 0 0 0.3 0.3 {}
T {cross-coupled latch} 300 -260 0 0 0.3 0.3 {}
T {out_b buffer} 1060 -260 0 0 0.3 0.3 {}
T {vddd detector} 1500 -260 0 0 0.3 0.3 {}
T {input complement} -340 380 0 0 0.3 0.3 {}
N -340 -200 2060 -200 {lab=vdd}
N -340 300 2060 300 {lab=vss}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -100 450 0 0 {name=x1 VDD=vddd VSS=vss prefix=sg13g2_}
T {kit cell on vddd} -140 480 0 0 0.2 0.2 {}
N -240 450 -140 450 {lab=in}
N -60 450 0 450 {lab=in_b}
C {lab_pin.sym} 0 450 0 1 {name=l1 sig_type=std_logic lab=in_b}
C {sg13g2_pr/sg13_hv_nmos.sym} 280 100 0 0 {name=M1 l=0.45u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {3 um, flips from 0.9 V at ss} 360 85 0 0 0.2 0.2 {}
N 220 100 260 100 {lab=in}
C {lab_pin.sym} 220 100 0 0 {name=l2 sig_type=std_logic lab=in}
N 300 130 300 300 {lab=vss}
N 300 100 320 100 {lab=vss}
N 320 100 320 300 {lab=vss}
N 300 0 300 70 {lab=a}
C {sg13g2_pr/sg13_hv_nmos.sym} 920 100 0 1 {name=M2 l=0.45u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {as M1} 960 125 0 0 0.2 0.2 {}
N 940 100 980 100 {lab=in_b}
C {lab_pin.sym} 980 100 0 1 {name=l3 sig_type=std_logic lab=in_b}
N 900 130 900 300 {lab=vss}
N 900 100 880 100 {lab=vss}
N 880 100 880 300 {lab=vss}
N 900 40 900 70 {lab=b}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 -100 0 1 {name=M3 l=2u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {0.3/2, weak against M1} 360 -90 0 0 0.2 0.2 {}
N 300 -130 300 -200 {lab=vdd}
N 300 -100 280 -100 {lab=vdd}
N 280 -100 280 -200 {lab=vdd}
N 300 -70 300 -40 {lab=a}
N 300 -40 300 0 {lab=a}
C {sg13g2_pr/sg13_hv_pmos.sym} 880 -100 0 0 {name=M4 l=2u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {as M3} 960 -115 0 0 0.2 0.2 {}
N 900 -130 900 -200 {lab=vdd}
N 900 -100 920 -100 {lab=vdd}
N 920 -100 920 -200 {lab=vdd}
N 900 -70 900 -40 {lab=b}
N 900 -40 900 0 {lab=b}
N 900 0 900 40 {lab=b}
N 300 -40 520 -40 {lab=a}
N 520 -40 680 -100 {lab=a}
N 680 -100 860 -100 {lab=a}
C {lab_wire.sym} 420 -40 0 0 {name=l4 sig_type=std_logic lab=a}
N 900 -40 680 -40 {lab=b}
N 680 -40 520 -100 {lab=b}
N 520 -100 340 -100 {lab=b}
C {lab_wire.sym} 800 -40 0 0 {name=l5 sig_type=std_logic lab=b}
C {sg13g2_pr/sg13_hv_nmos.sym} 60 100 0 1 {name=M5 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {0.6 um, wire and gate load} 10 150 0 1 0.2 0.2 {}
N 40 130 40 300 {lab=vss}
N 40 100 20 100 {lab=vss}
N 20 100 20 300 {lab=vss}
N 40 0 40 70 {lab=out}
C {sg13g2_pr/sg13_hv_pmos.sym} 60 -100 0 1 {name=M6 l=0.45u w=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {2.5 x M5 for equal edges} 10 -50 0 1 0.2 0.2 {}
N 40 -130 40 -200 {lab=vdd}
N 40 -100 20 -100 {lab=vdd}
N 20 -100 20 -200 {lab=vdd}
N 40 -70 40 0 {lab=out}
N 40 0 -200 0 {lab=out}
N -200 0 -300 0 {lab=out}
N 80 -100 120 -100 {lab=a}
N 120 -100 120 0 {lab=a}
N 120 0 120 100 {lab=a}
N 80 100 120 100 {lab=a}
N 120 0 300 0 {lab=a}
C {sg13g2_pr/sg13_hv_nmos.sym} 1120 100 0 0 {name=M7 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {as M5} 1200 85 0 0 0.2 0.2 {}
N 1140 130 1140 300 {lab=vss}
N 1140 100 1160 100 {lab=vss}
N 1160 100 1160 300 {lab=vss}
N 1140 0 1140 70 {lab=out_b}
C {sg13g2_pr/sg13_hv_pmos.sym} 1120 -100 0 0 {name=M8 l=0.45u w=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {as M6} 1200 -115 0 0 0.2 0.2 {}
N 1140 -130 1140 -200 {lab=vdd}
N 1140 -100 1160 -100 {lab=vdd}
N 1160 -100 1160 -200 {lab=vdd}
N 1140 -70 1140 0 {lab=out_b}
N 1140 0 1240 0 {lab=out_b}
N 1240 0 1340 0 {lab=out_b}
N 1100 -100 1060 -100 {lab=b}
N 1060 -100 1060 0 {lab=b}
N 1060 0 1060 100 {lab=b}
N 1100 100 1060 100 {lab=b}
N 900 0 1060 0 {lab=b}
C {sg13g2_pr/sg13_hv_nmos.sym} 1820 100 0 0 {name=M9 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {0.6 um, releases near 0.8 V} 1870 150 0 0 0.2 0.2 {}
N 1760 100 1800 100 {lab=vddd}
N 1840 130 1840 300 {lab=vss}
N 1840 100 1860 100 {lab=vss}
N 1860 100 1860 300 {lab=vss}
N 1840 0 1840 70 {lab=absent}
C {sg13g2_pr/sg13_hv_pmos.sym} 1860 -100 0 1 {name=M10 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {0.3/10, weak keeper} 1885 -135 0 0 0.2 0.2 {}
N 1840 -130 1840 -200 {lab=vdd}
N 1840 -100 1820 -100 {lab=vdd}
N 1820 -100 1820 -200 {lab=vdd}
N 1840 -70 1840 0 {lab=absent}
N 1880 -100 1920 -100 {lab=present}
N 1920 -100 1920 -40 {lab=present}
N 1920 -40 2040 -40 {lab=present}
C {lab_wire.sym} 2000 -40 0 0 {name=l6 sig_type=std_logic lab=present}
C {sg13g2_pr/sg13_hv_pmos.sym} 1620 -100 0 0 {name=M11 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {4 um and off,
leaks 5 x M9} 1650 -55 0 0 0.2 0.2 {}
N 1640 -130 1640 -200 {lab=vdd}
N 1600 -100 1580 -100 {lab=vdd}
N 1580 -100 1580 -200 {lab=vdd}
N 1640 -100 1660 -100 {lab=vdd}
N 1660 -100 1660 -200 {lab=vdd}
N 1640 -70 1640 0 {lab=absent}
N 1480 0 1640 0 {lab=absent}
N 1640 0 1840 0 {lab=absent}
N 1840 0 1960 0 {lab=absent}
C {lab_wire.sym} 1560 0 0 0 {name=l7 sig_type=std_logic lab=absent}
C {sg13g2_pr/sg13_hv_nmos.sym} 2020 100 0 0 {name=M12 l=2u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {0.3/2, limits crowbar} 2080 85 0 0 0.2 0.2 {}
N 2040 130 2040 300 {lab=vss}
N 2040 100 2060 100 {lab=vss}
N 2060 100 2060 300 {lab=vss}
N 2040 -40 2040 70 {lab=present}
C {sg13g2_pr/sg13_hv_pmos.sym} 2020 -100 0 0 {name=M13 l=2u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {0.3/2, limits crowbar} 2080 -115 0 0 0.2 0.2 {}
N 2040 -130 2040 -200 {lab=vdd}
N 2040 -100 2060 -100 {lab=vdd}
N 2060 -100 2060 -200 {lab=vdd}
N 2040 -70 2040 -40 {lab=present}
N 2000 -100 1960 -100 {lab=absent}
N 1960 -100 1960 0 {lab=absent}
N 1960 0 1960 100 {lab=absent}
N 2000 100 1960 100 {lab=absent}
C {sg13g2_pr/sg13_hv_nmos.sym} 680 100 0 0 {name=M14 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {1 um, overrides M4 in sleep} 640 125 0 1 0.2 0.2 {}
N 620 100 660 100 {lab=absent}
C {lab_pin.sym} 620 100 0 0 {name=l8 sig_type=std_logic lab=absent}
N 700 130 700 300 {lab=vss}
N 700 100 720 100 {lab=vss}
N 720 100 720 300 {lab=vss}
N 700 70 700 40 {lab=b}
N 700 40 900 40 {lab=b}
C {sg13g2_pr/cap_cmim.sym} 1480 -100 2 0 {name=C1 model=cap_cmim w=3e-6 l=3e-6 m=1 spiceprefix=X}
T {14 fF, sets the
power-up state} 1490 -55 0 0 0.2 0.2 {}
N 1480 -130 1480 -200 {lab=vdd}
N 1480 -70 1480 0 {lab=absent}
C {sg13g2_pr/cap_cpara.sym} -200 150 0 0 {name=C2 model=cparasitic C=5f spiceprefix=X}
T {wire estimate} -190 200 0 0 0.2 0.2 {}
N -200 0 -200 120 {lab=out}
N -200 180 -200 300 {lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1240 150 0 0 {name=C3 model=cparasitic C=5f spiceprefix=X}
T {wire estimate} 1250 200 0 0 0.2 0.2 {}
N 1240 0 1240 120 {lab=out_b}
N 1240 180 1240 300 {lab=vss}

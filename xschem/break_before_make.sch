v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {break-before-make channel} 0 -160 0 0 0.4 0.4 {}
T {split} 80 -60 0 0 0.3 0.3 {}
T {open detect} 560 -60 0 0 0.3 0.3 {}
T {unit size, pass gate delay} 300 370 0 0 0.2 0.2 {}
T {unit size, pass gate delay} 300 90 0 0 0.2 0.2 {}
T {always on, M1 delay} 400 910 0 0 0.2 0.2 {}
T {always on, M2 delay} 400 590 0 0 0.2 0.2 {}
T {unit logic size} 780 370 0 0 0.2 0.2 {}
T {unit logic size} 780 90 0 0 0.2 0.2 {}
T {unit logic size} 1340 270 0 0 0.2 0.2 {}
T {unit logic size} 1340 370 0 0 0.2 0.2 {}
T {unit logic size} 1340 90 0 0 0.2 0.2 {}
T {unit logic size} 1100 90 0 0 0.2 0.2 {}
T {unit size, fast release} 1660 370 0 0 0.2 0.2 {}
T {0.3/3: make delay} 1660 90 0 0 0.2 0.2 {}
T {unit logic size} 1980 370 0 0 0.2 0.2 {}
T {unit logic size} 1980 90 0 0 0.2 0.2 {}
N 1160 220 1220 220 {lab=s_b}
N 0 0 220 0 {lab=vdd}
N 220 0 240 0 {lab=vdd}
N 240 0 700 0 {lab=vdd}
N 700 0 720 0 {lab=vdd}
N 720 0 1020 0 {lab=vdd}
N 1020 0 1040 0 {lab=vdd}
N 1040 0 1260 0 {lab=vdd}
N 1260 0 1280 0 {lab=vdd}
N 1280 0 1580 0 {lab=vdd}
N 1580 0 1600 0 {lab=vdd}
N 1600 0 1900 0 {lab=vdd}
N 1900 0 1920 0 {lab=vdd}
N 160 480 220 480 {lab=vss}
N 220 480 240 480 {lab=vss}
N 240 480 260 480 {lab=vss}
N 260 480 700 480 {lab=vss}
N 700 480 720 480 {lab=vss}
N 720 480 1260 480 {lab=vss}
N 1260 480 1280 480 {lab=vss}
N 1280 480 1580 480 {lab=vss}
N 1580 480 1600 480 {lab=vss}
N 1600 480 1900 480 {lab=vss}
N 1900 480 1920 480 {lab=vss}
N 220 410 220 480 {lab=vss}
N 220 380 240 380 {lab=vss}
N 240 380 240 480 {lab=vss}
N 180 100 180 240 {lab=enable}
N 180 240 180 380 {lab=enable}
N 220 130 220 240 {lab=x}
N 220 240 220 350 {lab=x}
N 0 240 80 240 {lab=enable}
N 80 240 180 240 {lab=enable}
N 220 240 480 240 {lab=x}
N 220 0 220 70 {lab=vdd}
N 220 100 240 100 {lab=vdd}
N 240 0 240 100 {lab=vdd}
N 260 480 260 580 {lab=vss}
N 260 620 260 700 {lab=vdd}
N 700 410 700 480 {lab=vss}
N 700 380 720 380 {lab=vss}
N 720 380 720 480 {lab=vss}
N 660 100 660 240 {lab=s}
N 660 240 660 380 {lab=s}
N 700 130 700 240 {lab=#net1}
N 700 240 700 350 {lab=#net1}
N 560 240 660 240 {lab=s}
N 700 0 700 70 {lab=vdd}
N 700 100 720 100 {lab=vdd}
N 720 0 720 100 {lab=vdd}
N 1260 310 1260 350 {lab=#net2}
N 1260 410 1260 480 {lab=vss}
N 1260 280 1280 280 {lab=vss}
N 1280 280 1280 380 {lab=vss}
N 1260 380 1280 380 {lab=vss}
N 1280 380 1280 480 {lab=vss}
N 1260 130 1260 180 {lab=#net3}
N 1260 180 1260 250 {lab=#net3}
N 1020 130 1020 180 {lab=#net3}
N 1020 180 1260 180 {lab=#net3}
N 700 240 900 240 {lab=#net1}
N 900 100 900 240 {lab=#net1}
N 900 100 980 100 {lab=#net1}
N 900 240 900 380 {lab=#net1}
N 900 380 1220 380 {lab=#net1}
N 1220 100 1220 220 {lab=s_b}
N 1220 220 1220 280 {lab=s_b}
N 1260 0 1260 70 {lab=vdd}
N 1260 100 1280 100 {lab=vdd}
N 1280 0 1280 100 {lab=vdd}
N 1020 0 1020 70 {lab=vdd}
N 1020 100 1040 100 {lab=vdd}
N 1040 0 1040 100 {lab=vdd}
N 1580 410 1580 480 {lab=vss}
N 1580 380 1600 380 {lab=vss}
N 1600 380 1600 480 {lab=vss}
N 1540 100 1540 180 {lab=#net3}
N 1540 180 1540 380 {lab=#net3}
N 1580 130 1580 240 {lab=#net4}
N 1580 240 1580 350 {lab=#net4}
N 1260 180 1540 180 {lab=#net3}
N 1580 0 1580 70 {lab=vdd}
N 1580 100 1600 100 {lab=vdd}
N 1600 0 1600 100 {lab=vdd}
N 1900 410 1900 480 {lab=vss}
N 1900 380 1920 380 {lab=vss}
N 1920 380 1920 480 {lab=vss}
N 1860 100 1860 240 {lab=#net4}
N 1860 240 1860 380 {lab=#net4}
N 1900 130 1900 240 {lab=off_b}
N 1900 240 1900 350 {lab=off_b}
N 1580 240 1860 240 {lab=#net4}
N 1900 240 2120 240 {lab=off_b}
N 1900 0 1900 70 {lab=vdd}
N 1900 100 1920 100 {lab=vdd}
N 1920 0 1920 100 {lab=vdd}
N 260 800 260 920 {lab=vss}
N 260 960 260 1000 {lab=vdd}
N 160 620 230 620 {lab=enable}
N 160 620 160 770 {lab=enable}
N 160 770 160 920 {lab=enable}
N 160 920 230 920 {lab=enable}
N 290 620 360 620 {lab=y}
N 360 620 360 770 {lab=y}
N 360 770 360 920 {lab=y}
N 290 920 360 920 {lab=y}
N 80 240 80 770 {lab=enable}
N 80 770 160 770 {lab=enable}
N 360 770 480 770 {lab=y}
C {ipin.sym} 0 240 0 0 {name=p1 lab=enable}
C {iopin.sym} 0 0 0 1 {name=p2 lab=vdd}
C {iopin.sym} 160 480 0 1 {name=p3 lab=vss}
C {opin.sym} 480 240 0 0 {name=p4 lab=x}
C {opin.sym} 480 770 0 0 {name=p5 lab=y}
C {ipin.sym} 560 240 0 0 {name=p6 lab=s}
C {ipin.sym} 1160 220 0 0 {name=p7 lab=s_b}
C {opin.sym} 2120 240 0 0 {name=p8 lab=off_b}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 380 0 0 {name=M1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 100 0 0 {name=M2 l=0.45u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 940 1 1 {name=M3 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 600 3 1 {name=M4 l=0.45u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 680 380 0 0 {name=M5 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 680 100 0 0 {name=M6 l=0.45u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1240 280 0 0 {name=M7 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1240 380 0 0 {name=M8 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1240 100 0 0 {name=M9 l=0.45u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 100 0 0 {name=M10 l=0.45u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 380 0 0 {name=M11 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 100 0 0 {name=M12 l=3u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1880 380 0 0 {name=M13 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1880 100 0 0 {name=M14 l=0.45u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 260 700 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 260 800 0 0 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 260 1000 0 0 {name=l3 sig_type=std_logic lab=vdd}

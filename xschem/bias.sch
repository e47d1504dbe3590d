v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 30 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 60 0 0 {name=p3 lab=pwr}
C {iopin.sym} -400 90 0 0 {name=p4 lab=pwr_b}
C {iopin.sym} -400 120 0 0 {name=p5 lab=ibn_in}
C {iopin.sym} -400 150 0 0 {name=p6 lab=ibp_in}
C {iopin.sym} -400 180 0 0 {name=p7 lab=ibn_mem}
C {iopin.sym} -400 210 0 0 {name=p8 lab=ibn_amp}
C {iopin.sym} -400 240 0 0 {name=p9 lab=vref}
C {iopin.sym} -400 270 0 0 {name=p10 lab=vbp_track}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=mn1 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 20 -30 20 -60 {lab=nb}
C {lab_pin.sym} 20 -60 0 0 {name=l_mn1_D sig_type=std_logic lab=nb}
N -20 0 -50 0 {lab=nb}
C {lab_pin.sym} -50 0 0 0 {name=l_mn1_G sig_type=std_logic lab=nb}
N 20 30 20 60 {lab=vss}
C {lab_pin.sym} 20 60 0 0 {name=l_mn1_S sig_type=std_logic lab=vss}
N 20 0 50 0 {lab=vss}
C {lab_pin.sym} 50 0 0 1 {name=l_mn1_B sig_type=std_logic lab=vss}
T {unit diode, W/L 2 sets 5 uA with R1} 45 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 0 0 0 {name=mn2 l=2u w=16u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 340 -30 340 -60 {lab=b}
C {lab_pin.sym} 340 -60 0 0 {name=l_mn2_D sig_type=std_logic lab=b}
N 300 0 270 0 {lab=nb}
C {lab_pin.sym} 270 0 0 0 {name=l_mn2_G sig_type=std_logic lab=nb}
N 340 30 340 60 {lab=rs}
C {lab_pin.sym} 340 60 0 0 {name=l_mn2_S sig_type=std_logic lab=rs}
N 340 0 370 0 {lab=vss}
C {lab_pin.sym} 370 0 0 1 {name=l_mn2_B sig_type=std_logic lab=vss}
T {K = 4 times xmn1} 365 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 0 0 0 {name=mnc2 l=1u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 660 -30 660 -60 {lab=pb}
C {lab_pin.sym} 660 -60 0 0 {name=l_mnc2_D sig_type=std_logic lab=pb}
N 620 0 590 0 {lab=nc}
C {lab_pin.sym} 590 0 0 0 {name=l_mnc2_G sig_type=std_logic lab=nc}
N 660 30 660 60 {lab=b}
C {lab_pin.sym} 660 60 0 0 {name=l_mnc2_S sig_type=std_logic lab=b}
N 660 0 690 0 {lab=vss}
C {lab_pin.sym} 690 0 0 1 {name=l_mnc2_B sig_type=std_logic lab=vss}
T {cascode, keeps xmn2 drain fixed for supply rejection} 685 45 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 960 0 0 0 {name=r1 w=1u l=76u model=rppd body=vss spiceprefix=X b=0 m=1}
N 960 -30 960 -60 {lab=rs}
C {lab_pin.sym} 960 -60 0 0 {name=l_r1_P sig_type=std_logic lab=rs}
N 960 30 960 60 {lab=vss}
C {lab_pin.sym} 960 60 0 0 {name=l_r1_M sig_type=std_logic lab=vss}
T {20 kOhm rppd sets I = 5 uA} 1005 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 0 0 0 {name=mp1 l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1300 30 1300 60 {lab=p1}
C {lab_pin.sym} 1300 60 0 0 {name=l_mp1_D sig_type=std_logic lab=p1}
N 1260 0 1230 0 {lab=pb}
C {lab_pin.sym} 1230 0 0 0 {name=l_mp1_G sig_type=std_logic lab=pb}
N 1300 -30 1300 -60 {lab=vdd}
C {lab_pin.sym} 1300 -60 0 0 {name=l_mp1_S sig_type=std_logic lab=vdd}
N 1300 0 1330 0 {lab=vdd}
C {lab_pin.sym} 1330 0 0 1 {name=l_mp1_B sig_type=std_logic lab=vdd}
T {L 2 um for matching, Vov near 0.25 V} 1325 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 260 0 0 {name=mpc1 l=1u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 20 290 20 320 {lab=nb}
C {lab_pin.sym} 20 320 0 0 {name=l_mpc1_D sig_type=std_logic lab=nb}
N -20 260 -50 260 {lab=pc}
C {lab_pin.sym} -50 260 0 0 {name=l_mpc1_G sig_type=std_logic lab=pc}
N 20 230 20 200 {lab=p1}
C {lab_pin.sym} 20 200 0 0 {name=l_mpc1_S sig_type=std_logic lab=p1}
N 20 260 50 260 {lab=vdd}
C {lab_pin.sym} 50 260 0 1 {name=l_mpc1_B sig_type=std_logic lab=vdd}
T {cascode, supply rejection} 45 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 260 0 0 {name=mp2 l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 340 290 340 320 {lab=p2}
C {lab_pin.sym} 340 320 0 0 {name=l_mp2_D sig_type=std_logic lab=p2}
N 300 260 270 260 {lab=pb}
C {lab_pin.sym} 270 260 0 0 {name=l_mp2_G sig_type=std_logic lab=pb}
N 340 230 340 200 {lab=vdd}
C {lab_pin.sym} 340 200 0 0 {name=l_mp2_S sig_type=std_logic lab=vdd}
N 340 260 370 260 {lab=vdd}
C {lab_pin.sym} 370 260 0 1 {name=l_mp2_B sig_type=std_logic lab=vdd}
T {same as xmp1} 365 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 260 0 0 {name=mpc2 l=1u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 660 290 660 320 {lab=pb}
C {lab_pin.sym} 660 320 0 0 {name=l_mpc2_D sig_type=std_logic lab=pb}
N 620 260 590 260 {lab=pc}
C {lab_pin.sym} 590 260 0 0 {name=l_mpc2_G sig_type=std_logic lab=pc}
N 660 230 660 200 {lab=p2}
C {lab_pin.sym} 660 200 0 0 {name=l_mpc2_S sig_type=std_logic lab=p2}
N 660 260 690 260 {lab=vdd}
C {lab_pin.sym} 690 260 0 1 {name=l_mpc2_B sig_type=std_logic lab=vdd}
T {same as xmpc1} 685 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 260 0 0 {name=mp3 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 980 290 980 320 {lab=p3}
C {lab_pin.sym} 980 320 0 0 {name=l_mp3_D sig_type=std_logic lab=p3}
N 940 260 910 260 {lab=pb}
C {lab_pin.sym} 910 260 0 0 {name=l_mp3_G sig_type=std_logic lab=pb}
N 980 230 980 200 {lab=vdd}
C {lab_pin.sym} 980 200 0 0 {name=l_mp3_S sig_type=std_logic lab=vdd}
N 980 260 1010 260 {lab=vdd}
C {lab_pin.sym} 1010 260 0 1 {name=l_mp3_B sig_type=std_logic lab=vdd}
T {half current for the cascode bias} 1005 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 260 0 0 {name=mpc3 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1300 290 1300 320 {lab=nc}
C {lab_pin.sym} 1300 320 0 0 {name=l_mpc3_D sig_type=std_logic lab=nc}
N 1260 260 1230 260 {lab=pc}
C {lab_pin.sym} 1230 260 0 0 {name=l_mpc3_G sig_type=std_logic lab=pc}
N 1300 230 1300 200 {lab=p3}
C {lab_pin.sym} 1300 200 0 0 {name=l_mpc3_S sig_type=std_logic lab=p3}
N 1300 260 1330 260 {lab=vdd}
C {lab_pin.sym} 1330 260 0 1 {name=l_mpc3_B sig_type=std_logic lab=vdd}
T {matches xmpc1 drain} 1325 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 520 0 0 {name=mnd l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 20 490 20 460 {lab=nc}
C {lab_pin.sym} 20 460 0 0 {name=l_mnd_D sig_type=std_logic lab=nc}
N -20 520 -50 520 {lab=nc}
C {lab_pin.sym} -50 520 0 0 {name=l_mnd_G sig_type=std_logic lab=nc}
N 20 550 20 580 {lab=vss}
C {lab_pin.sym} 20 580 0 0 {name=l_mnd_S sig_type=std_logic lab=vss}
N 20 520 50 520 {lab=vss}
C {lab_pin.sym} 50 520 0 1 {name=l_mnd_B sig_type=std_logic lab=vss}
T {weak diode, nc about Vgs + 0.25 V} 45 565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 520 0 0 {name=mn4 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 340 490 340 460 {lab=pc}
C {lab_pin.sym} 340 460 0 0 {name=l_mn4_D sig_type=std_logic lab=pc}
N 300 520 270 520 {lab=nb}
C {lab_pin.sym} 270 520 0 0 {name=l_mn4_G sig_type=std_logic lab=nb}
N 340 550 340 580 {lab=vss}
C {lab_pin.sym} 340 580 0 0 {name=l_mn4_S sig_type=std_logic lab=vss}
N 340 520 370 520 {lab=vss}
C {lab_pin.sym} 370 520 0 1 {name=l_mn4_B sig_type=std_logic lab=vss}
T {half current for pc} 365 565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 520 0 0 {name=mpd l=6u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 660 550 660 580 {lab=pc}
C {lab_pin.sym} 660 580 0 0 {name=l_mpd_D sig_type=std_logic lab=pc}
N 620 520 590 520 {lab=pc}
C {lab_pin.sym} 590 520 0 0 {name=l_mpd_G sig_type=std_logic lab=pc}
N 660 490 660 460 {lab=vdd}
C {lab_pin.sym} 660 460 0 0 {name=l_mpd_S sig_type=std_logic lab=vdd}
N 660 520 690 520 {lab=vdd}
C {lab_pin.sym} 690 520 0 1 {name=l_mpd_B sig_type=std_logic lab=vdd}
T {weak diode, pc about vdd - 1.6 V} 685 565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 520 0 0 {name=ms1 l=60u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 980 550 980 580 {lab=st}
C {lab_pin.sym} 980 580 0 0 {name=l_ms1_D sig_type=std_logic lab=st}
N 940 520 910 520 {lab=pwr_b}
C {lab_pin.sym} 910 520 0 0 {name=l_ms1_G sig_type=std_logic lab=pwr_b}
N 980 490 980 460 {lab=vdd}
C {lab_pin.sym} 980 460 0 0 {name=l_ms1_S sig_type=std_logic lab=vdd}
N 980 520 1010 520 {lab=vdd}
C {lab_pin.sym} 1010 520 0 1 {name=l_ms1_B sig_type=std_logic lab=vdd}
T {long pull-up, under 0.5 uA} 1005 565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 520 0 0 {name=ms2 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1300 490 1300 460 {lab=st}
C {lab_pin.sym} 1300 460 0 0 {name=l_ms2_D sig_type=std_logic lab=st}
N 1260 520 1230 520 {lab=nb}
C {lab_pin.sym} 1230 520 0 0 {name=l_ms2_G sig_type=std_logic lab=nb}
N 1300 550 1300 580 {lab=vss}
C {lab_pin.sym} 1300 580 0 0 {name=l_ms2_S sig_type=std_logic lab=vss}
N 1300 520 1330 520 {lab=vss}
C {lab_pin.sym} 1330 520 0 1 {name=l_ms2_B sig_type=std_logic lab=vss}
T {start-up sense, trips near nb = 0.6 V} 1325 565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 780 0 0 {name=ms3 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 20 750 20 720 {lab=pb}
C {lab_pin.sym} 20 720 0 0 {name=l_ms3_D sig_type=std_logic lab=pb}
N -20 780 -50 780 {lab=st}
C {lab_pin.sym} -50 780 0 0 {name=l_ms3_G sig_type=std_logic lab=st}
N 20 810 20 840 {lab=nb}
C {lab_pin.sym} 20 840 0 0 {name=l_ms3_S sig_type=std_logic lab=nb}
N 20 780 50 780 {lab=vss}
C {lab_pin.sym} 50 780 0 1 {name=l_ms3_B sig_type=std_logic lab=vss}
T {kicks nb from pb} 45 825 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 780 0 0 {name=ms5 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 340 750 340 720 {lab=pc}
C {lab_pin.sym} 340 720 0 0 {name=l_ms5_D sig_type=std_logic lab=pc}
N 300 780 270 780 {lab=st}
C {lab_pin.sym} 270 780 0 0 {name=l_ms5_G sig_type=std_logic lab=st}
N 340 810 340 840 {lab=nb}
C {lab_pin.sym} 340 840 0 0 {name=l_ms5_S sig_type=std_logic lab=nb}
N 340 780 370 780 {lab=vss}
C {lab_pin.sym} 370 780 0 1 {name=l_ms5_B sig_type=std_logic lab=vss}
T {pulls pc down at start-up} 365 825 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 780 0 0 {name=ms6 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 660 750 660 720 {lab=pb}
C {lab_pin.sym} 660 720 0 0 {name=l_ms6_D sig_type=std_logic lab=pb}
N 620 780 590 780 {lab=st}
C {lab_pin.sym} 590 780 0 0 {name=l_ms6_G sig_type=std_logic lab=st}
N 660 810 660 840 {lab=nc}
C {lab_pin.sym} 660 840 0 0 {name=l_ms6_S sig_type=std_logic lab=nc}
N 660 780 690 780 {lab=vss}
C {lab_pin.sym} 690 780 0 1 {name=l_ms6_B sig_type=std_logic lab=vss}
T {lifts nc at start-up} 685 825 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 780 0 0 {name=ms4 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 980 750 980 720 {lab=st}
C {lab_pin.sym} 980 720 0 0 {name=l_ms4_D sig_type=std_logic lab=st}
N 940 780 910 780 {lab=pwr_b}
C {lab_pin.sym} 910 780 0 0 {name=l_ms4_G sig_type=std_logic lab=pwr_b}
N 980 810 980 840 {lab=vss}
C {lab_pin.sym} 980 840 0 0 {name=l_ms4_S sig_type=std_logic lab=vss}
N 980 780 1010 780 {lab=vss}
C {lab_pin.sym} 1010 780 0 1 {name=l_ms4_B sig_type=std_logic lab=vss}
T {holds st low in power-down} 1005 825 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 780 0 0 {name=mq1 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1300 750 1300 720 {lab=nb}
C {lab_pin.sym} 1300 720 0 0 {name=l_mq1_D sig_type=std_logic lab=nb}
N 1260 780 1230 780 {lab=pwr_b}
C {lab_pin.sym} 1230 780 0 0 {name=l_mq1_G sig_type=std_logic lab=pwr_b}
N 1300 810 1300 840 {lab=vss}
C {lab_pin.sym} 1300 840 0 0 {name=l_mq1_S sig_type=std_logic lab=vss}
N 1300 780 1330 780 {lab=vss}
C {lab_pin.sym} 1330 780 0 1 {name=l_mq1_B sig_type=std_logic lab=vss}
T {power-down pull, small} 1325 825 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1040 0 0 {name=mq2 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 20 1010 20 980 {lab=nc}
C {lab_pin.sym} 20 980 0 0 {name=l_mq2_D sig_type=std_logic lab=nc}
N -20 1040 -50 1040 {lab=pwr_b}
C {lab_pin.sym} -50 1040 0 0 {name=l_mq2_G sig_type=std_logic lab=pwr_b}
N 20 1070 20 1100 {lab=vss}
C {lab_pin.sym} 20 1100 0 0 {name=l_mq2_S sig_type=std_logic lab=vss}
N 20 1040 50 1040 {lab=vss}
C {lab_pin.sym} 50 1040 0 1 {name=l_mq2_B sig_type=std_logic lab=vss}
T {power-down pull, small} 45 1085 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 1040 0 0 {name=mq3 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 340 1070 340 1100 {lab=pb}
C {lab_pin.sym} 340 1100 0 0 {name=l_mq3_D sig_type=std_logic lab=pb}
N 300 1040 270 1040 {lab=pwr}
C {lab_pin.sym} 270 1040 0 0 {name=l_mq3_G sig_type=std_logic lab=pwr}
N 340 1010 340 980 {lab=vdd}
C {lab_pin.sym} 340 980 0 0 {name=l_mq3_S sig_type=std_logic lab=vdd}
N 340 1040 370 1040 {lab=vdd}
C {lab_pin.sym} 370 1040 0 1 {name=l_mq3_B sig_type=std_logic lab=vdd}
T {power-down pull, small} 365 1085 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 1040 0 0 {name=mq4 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 660 1070 660 1100 {lab=pc}
C {lab_pin.sym} 660 1100 0 0 {name=l_mq4_D sig_type=std_logic lab=pc}
N 620 1040 590 1040 {lab=pwr}
C {lab_pin.sym} 590 1040 0 0 {name=l_mq4_G sig_type=std_logic lab=pwr}
N 660 1010 660 980 {lab=vdd}
C {lab_pin.sym} 660 980 0 0 {name=l_mq4_S sig_type=std_logic lab=vdd}
N 660 1040 690 1040 {lab=vdd}
C {lab_pin.sym} 690 1040 0 1 {name=l_mq4_B sig_type=std_logic lab=vdd}
T {power-down pull, small} 685 1085 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 1040 0 0 {name=mq5 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 980 1070 980 1100 {lab=vbp_track}
C {lab_pin.sym} 980 1100 0 0 {name=l_mq5_D sig_type=std_logic lab=vbp_track}
N 940 1040 910 1040 {lab=pwr}
C {lab_pin.sym} 910 1040 0 0 {name=l_mq5_G sig_type=std_logic lab=pwr}
N 980 1010 980 980 {lab=vdd}
C {lab_pin.sym} 980 980 0 0 {name=l_mq5_S sig_type=std_logic lab=vdd}
N 980 1040 1010 1040 {lab=vdd}
C {lab_pin.sym} 1010 1040 0 1 {name=l_mq5_B sig_type=std_logic lab=vdd}
T {vbp_track to vdd in sleep, S0 then parks g high} 1005 1085 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 1040 0 0 {name=mo1 l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1300 1070 1300 1100 {lab=o1}
C {lab_pin.sym} 1300 1100 0 0 {name=l_mo1_D sig_type=std_logic lab=o1}
N 1260 1040 1230 1040 {lab=pb}
C {lab_pin.sym} 1230 1040 0 0 {name=l_mo1_G sig_type=std_logic lab=pb}
N 1300 1010 1300 980 {lab=vdd}
C {lab_pin.sym} 1300 980 0 0 {name=l_mo1_S sig_type=std_logic lab=vdd}
N 1300 1040 1330 1040 {lab=vdd}
C {lab_pin.sym} 1330 1040 0 1 {name=l_mo1_B sig_type=std_logic lab=vdd}
T {5 uA to the input stage} 1325 1085 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1300 0 0 {name=moc1 l=1u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 20 1330 20 1360 {lab=ibn_in}
C {lab_pin.sym} 20 1360 0 0 {name=l_moc1_D sig_type=std_logic lab=ibn_in}
N -20 1300 -50 1300 {lab=pc}
C {lab_pin.sym} -50 1300 0 0 {name=l_moc1_G sig_type=std_logic lab=pc}
N 20 1270 20 1240 {lab=o1}
C {lab_pin.sym} 20 1240 0 0 {name=l_moc1_S sig_type=std_logic lab=o1}
N 20 1300 50 1300 {lab=vdd}
C {lab_pin.sym} 50 1300 0 1 {name=l_moc1_B sig_type=std_logic lab=vdd}
T {cascode, output resistance} 45 1345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 1300 0 0 {name=mo2 l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 340 1330 340 1360 {lab=o2}
C {lab_pin.sym} 340 1360 0 0 {name=l_mo2_D sig_type=std_logic lab=o2}
N 300 1300 270 1300 {lab=pb}
C {lab_pin.sym} 270 1300 0 0 {name=l_mo2_G sig_type=std_logic lab=pb}
N 340 1270 340 1240 {lab=vdd}
C {lab_pin.sym} 340 1240 0 0 {name=l_mo2_S sig_type=std_logic lab=vdd}
N 340 1300 370 1300 {lab=vdd}
C {lab_pin.sym} 370 1300 0 1 {name=l_mo2_B sig_type=std_logic lab=vdd}
T {5 uA to the op-amp} 365 1345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 1300 0 0 {name=moc2 l=1u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 660 1330 660 1360 {lab=ibn_amp}
C {lab_pin.sym} 660 1360 0 0 {name=l_moc2_D sig_type=std_logic lab=ibn_amp}
N 620 1300 590 1300 {lab=pc}
C {lab_pin.sym} 590 1300 0 0 {name=l_moc2_G sig_type=std_logic lab=pc}
N 660 1270 660 1240 {lab=o2}
C {lab_pin.sym} 660 1240 0 0 {name=l_moc2_S sig_type=std_logic lab=o2}
N 660 1300 690 1300 {lab=vdd}
C {lab_pin.sym} 690 1300 0 1 {name=l_moc2_B sig_type=std_logic lab=vdd}
T {cascode, output resistance} 685 1345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 1300 0 0 {name=mo3 l=2u w=1.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 980 1330 980 1360 {lab=o3}
C {lab_pin.sym} 980 1360 0 0 {name=l_mo3_D sig_type=std_logic lab=o3}
N 940 1300 910 1300 {lab=pb}
C {lab_pin.sym} 910 1300 0 0 {name=l_mo3_G sig_type=std_logic lab=pb}
N 980 1270 980 1240 {lab=vdd}
C {lab_pin.sym} 980 1240 0 0 {name=l_mo3_S sig_type=std_logic lab=vdd}
N 980 1300 1010 1300 {lab=vdd}
C {lab_pin.sym} 1010 1300 0 1 {name=l_mo3_B sig_type=std_logic lab=vdd}
T {1 uA to the memory amplifier} 1005 1345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 1300 0 0 {name=moc3 l=1u w=1.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1300 1330 1300 1360 {lab=ibn_mem}
C {lab_pin.sym} 1300 1360 0 0 {name=l_moc3_D sig_type=std_logic lab=ibn_mem}
N 1260 1300 1230 1300 {lab=pc}
C {lab_pin.sym} 1230 1300 0 0 {name=l_moc3_G sig_type=std_logic lab=pc}
N 1300 1270 1300 1240 {lab=o3}
C {lab_pin.sym} 1300 1240 0 0 {name=l_moc3_S sig_type=std_logic lab=o3}
N 1300 1300 1330 1300 {lab=vdd}
C {lab_pin.sym} 1330 1300 0 1 {name=l_moc3_B sig_type=std_logic lab=vdd}
T {cascode, output resistance} 1325 1345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1560 0 0 {name=mo4 l=2u w=1.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 20 1530 20 1500 {lab=o4}
C {lab_pin.sym} 20 1500 0 0 {name=l_mo4_D sig_type=std_logic lab=o4}
N -20 1560 -50 1560 {lab=nb}
C {lab_pin.sym} -50 1560 0 0 {name=l_mo4_G sig_type=std_logic lab=nb}
N 20 1590 20 1620 {lab=vss}
C {lab_pin.sym} 20 1620 0 0 {name=l_mo4_S sig_type=std_logic lab=vss}
N 20 1560 50 1560 {lab=vss}
C {lab_pin.sym} 50 1560 0 1 {name=l_mo4_B sig_type=std_logic lab=vss}
T {2 uA booster load reference} 45 1605 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 1560 0 0 {name=moc4 l=1u w=1.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 340 1530 340 1500 {lab=ibp_in}
C {lab_pin.sym} 340 1500 0 0 {name=l_moc4_D sig_type=std_logic lab=ibp_in}
N 300 1560 270 1560 {lab=nc}
C {lab_pin.sym} 270 1560 0 0 {name=l_moc4_G sig_type=std_logic lab=nc}
N 340 1590 340 1620 {lab=o4}
C {lab_pin.sym} 340 1620 0 0 {name=l_moc4_S sig_type=std_logic lab=o4}
N 340 1560 370 1560 {lab=vss}
C {lab_pin.sym} 370 1560 0 1 {name=l_moc4_B sig_type=std_logic lab=vss}
T {cascode, output resistance} 365 1605 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 1560 0 0 {name=mo5 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 660 1530 660 1500 {lab=o5}
C {lab_pin.sym} 660 1500 0 0 {name=l_mo5_D sig_type=std_logic lab=o5}
N 620 1560 590 1560 {lab=nb}
C {lab_pin.sym} 590 1560 0 0 {name=l_mo5_G sig_type=std_logic lab=nb}
N 660 1590 660 1620 {lab=vss}
C {lab_pin.sym} 660 1620 0 0 {name=l_mo5_S sig_type=std_logic lab=vss}
N 660 1560 690 1560 {lab=vss}
C {lab_pin.sym} 690 1560 0 1 {name=l_mo5_B sig_type=std_logic lab=vss}
T {5 uA into the vbp_track replica} 685 1605 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 1560 0 0 {name=moc5 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 980 1530 980 1500 {lab=vbp_track}
C {lab_pin.sym} 980 1500 0 0 {name=l_moc5_D sig_type=std_logic lab=vbp_track}
N 940 1560 910 1560 {lab=nc}
C {lab_pin.sym} 910 1560 0 0 {name=l_moc5_G sig_type=std_logic lab=nc}
N 980 1590 980 1620 {lab=o5}
C {lab_pin.sym} 980 1620 0 0 {name=l_moc5_S sig_type=std_logic lab=o5}
N 980 1560 1010 1560 {lab=vss}
C {lab_pin.sym} 1010 1560 0 1 {name=l_moc5_B sig_type=std_logic lab=vss}
T {cascode, output resistance} 1005 1605 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 1560 0 0 {name=mo6 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1300 1530 1300 1500 {lab=o6}
C {lab_pin.sym} 1300 1500 0 0 {name=l_mo6_D sig_type=std_logic lab=o6}
N 1260 1560 1230 1560 {lab=nb}
C {lab_pin.sym} 1230 1560 0 0 {name=l_mo6_G sig_type=std_logic lab=nb}
N 1300 1590 1300 1620 {lab=vss}
C {lab_pin.sym} 1300 1620 0 0 {name=l_mo6_S sig_type=std_logic lab=vss}
N 1300 1560 1330 1560 {lab=vss}
C {lab_pin.sym} 1330 1560 0 1 {name=l_mo6_B sig_type=std_logic lab=vss}
T {5 uA through the vref replica} 1325 1605 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1820 0 0 {name=moc6 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 20 1790 20 1760 {lab=vref}
C {lab_pin.sym} 20 1760 0 0 {name=l_moc6_D sig_type=std_logic lab=vref}
N -20 1820 -50 1820 {lab=nc}
C {lab_pin.sym} -50 1820 0 0 {name=l_moc6_G sig_type=std_logic lab=nc}
N 20 1850 20 1880 {lab=o6}
C {lab_pin.sym} 20 1880 0 0 {name=l_moc6_S sig_type=std_logic lab=o6}
N 20 1820 50 1820 {lab=vss}
C {lab_pin.sym} 50 1820 0 1 {name=l_moc6_B sig_type=std_logic lab=vss}
T {cascode, output resistance} 45 1865 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 1820 0 0 {name=mr1 l=2.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 340 1850 340 1880 {lab=vbp_track}
C {lab_pin.sym} 340 1880 0 0 {name=l_mr1_D sig_type=std_logic lab=vbp_track}
N 300 1820 270 1820 {lab=vbp_track}
C {lab_pin.sym} 270 1820 0 0 {name=l_mr1_G sig_type=std_logic lab=vbp_track}
N 340 1790 340 1760 {lab=vdd}
C {lab_pin.sym} 340 1760 0 0 {name=l_mr1_S sig_type=std_logic lab=vdd}
N 340 1820 370 1820 {lab=vdd}
C {lab_pin.sym} 370 1820 0 1 {name=l_mr1_B sig_type=std_logic lab=vdd}
T {half of M1 at half of I_B0, same Vsg} 365 1865 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 1820 0 0 {name=mr2 l=2.5u w=1.33u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 660 1850 660 1880 {lab=vg}
C {lab_pin.sym} 660 1880 0 0 {name=l_mr2_D sig_type=std_logic lab=vg}
N 620 1820 590 1820 {lab=vg}
C {lab_pin.sym} 590 1820 0 0 {name=l_mr2_G sig_type=std_logic lab=vg}
N 660 1790 660 1760 {lab=vdd}
C {lab_pin.sym} 660 1760 0 0 {name=l_mr2_S sig_type=std_logic lab=vdd}
N 660 1820 690 1820 {lab=vdd}
C {lab_pin.sym} 690 1820 0 1 {name=l_mr2_B sig_type=std_logic lab=vdd}
T {a third of M1 at 5 uA, Vsg of M1 at 15 uA} 685 1865 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 960 1820 0 0 {name=r2 w=0.5u l=115u model=rppd body=vss spiceprefix=X b=0 m=1}
N 960 1790 960 1760 {lab=vg}
C {lab_pin.sym} 960 1760 0 0 {name=l_r2_P sig_type=std_logic lab=vg}
N 960 1850 960 1880 {lab=vref}
C {lab_pin.sym} 960 1880 0 0 {name=l_r2_M sig_type=std_logic lab=vref}
T {60 kOhm x 5 uA gives the 0.3 V shift} 1005 1865 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1280 1820 0 0 {name=cv model=cap_cmim w=32u l=32u m=1 spiceprefix=X}
N 1280 1790 1280 1760 {lab=vref}
C {lab_pin.sym} 1280 1760 0 0 {name=l_cv_P sig_type=std_logic lab=vref}
N 1280 1850 1280 1880 {lab=vdd}
C {lab_pin.sym} 1280 1880 0 0 {name=l_cv_M sig_type=std_logic lab=vdd}
T {1.5 pF, filters the sink's noise, larger slows wake} 1325 1865 0 0 0.2 0.2 {}

v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -900 -520 0 1 {name=p1 lab=vdd}
C {iopin.sym} -900 260 0 1 {name=p2 lab=vss}
C {iopin.sym} -900 -300 0 1 {name=p3 lab=pwr}
C {iopin.sym} -900 20 0 1 {name=p4 lab=pwr_b}
C {iopin.sym} 3820 -190 1 0 {name=p5 lab=ibn_in}
C {iopin.sym} 4560 -90 3 0 {name=p6 lab=ibp_in}
C {iopin.sym} 4360 -190 1 0 {name=p7 lab=ibn_mem}
C {iopin.sym} 4020 -190 1 0 {name=p8 lab=ibn_amp}
C {iopin.sym} 5280 -90 0 0 {name=p9 lab=vref}
C {iopin.sym} 5420 -140 0 1 {name=p10 lab=vbp_track}
T {bias} -900 -700 0 0 0.6 0.6 {}
T {power-down} -640 -620 0 0 0.45 0.45 {}
T {start-up} 100 -620 0 0 0.45 0.45 {}
T {beta multiplier} 700 -620 0 0 0.45 0.45 {}
T {filtered lines} 2000 -620 0 0 0.45 0.45 {}
T {mirrors out} 3800 -620 0 0 0.45 0.45 {}
T {vref replica} 4760 -620 0 0 0.45 0.45 {}
T {track replica} 5480 -620 0 0 0.45 0.45 {}
T {wake timer} 1900 420 0 0 0.45 0.45 {}
T {t passes half of vdd: boost ends} 2300 460 0 0 0.25 0.25 {}
T {t passes a quarter of vdd: bypass closes} 2300 1160 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 100 0 1 {name=mn1 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {unit diode, W/L 2
sets 5 uA with R1} 945 90 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 100 0 0 {name=mn2 l=2u w=16u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
T {K = 4 times xmn1} 1395 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1340 -80 0 1 {name=mnc2 l=1u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
T {cascode, keeps xmn2 drain
fixed for supply rejection} 1245 -90 0 1 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1320 190 0 0 {name=r1 w=1u l=76u model=rppd body=vss spiceprefix=X b=0 m=1}
T {20 kOhm rppd sets I = 5 uA} 1335 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -380 0 0 {name=mp1 l=2u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {L 2 um for matching,
Vov near 0.25 V} 1095 -390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -260 0 0 {name=mpc1 l=1u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {cascode, supply rejection} 1095 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 -380 0 0 {name=mp2 l=2u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {same as xmp1} 1395 -390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 -260 0 0 {name=mpc2 l=1u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {same as xmpc1} 1395 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 -380 0 0 {name=mp3 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {half current for
the cascode bias} 1695 -390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 -260 0 0 {name=mpc3 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {matches xmpc1 drain} 1695 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1640 100 0 1 {name=mnd l=6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {weak diode, 6 um long: nc leaves
mn2 room, so I_B0 follows a vdd
step less} 1545 90 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 740 100 0 1 {name=mn4 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {half current for pc} 800 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -380 0 0 {name=mpd l=6u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {weak diode, pc
about vdd - 1.6 V} 795 -390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -380 0 0 {name=ms1 l=60u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {long pull-up, under 0.5 uA} 295 -390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 100 0 0 {name=ms2 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {start-up sense, trips
near nb = 0.6 V} 555 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 -300 0 0 {name=ms3 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {kicks nb from pb} 575 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 -160 0 0 {name=ms5 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {pulls pc down at start-up} 575 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 -20 0 0 {name=ms6 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {lifts nc at start-up} 575 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 -240 0 0 {name=mcs l=4u w=16u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
T {gate capacitor from pwr:
lifts st at the enable
edge, whatever st's wiring} 250 -120 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 -240 0 0 {name=l_mcs_g sig_type=std_logic lab=pwr}
C {lab_pin.sym} 380 -240 0 1 {name=l_mcs_b sig_type=std_logic lab=vss}
N 320 -240 340 -240 {lab=pwr}
N 380 -290 380 -270 {lab=st}
N 380 -290 400 -290 {lab=st}
N 400 -290 400 -190 {lab=st}
N 380 -190 400 -190 {lab=st}
N 380 -210 380 -190 {lab=st}
N 400 -190 400 -160 {lab=st}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 100 0 0 {name=ms4 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {holds st low in power-down} 295 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -640 100 0 0 {name=mq1 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {power-down pull, small} -545 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -420 100 0 0 {name=mq2 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {power-down pull, small} -325 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -640 -380 0 0 {name=mq3 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {power-down pull, small} -545 -390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -420 -380 0 0 {name=mq4 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {power-down pull, small} -325 -390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -200 -380 0 0 {name=mq5 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {vbp_track to vdd in sleep,
S0 then parks g high} -105 -390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 -380 0 0 {name=mfp1 l=2u w=48u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
T {6 unit fingers, 30 uA into nd} 2095 -390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 -260 0 0 {name=mfc1 l=1u w=48u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
T {cascode, 6 fingers like xmfp1} 2095 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2040 100 0 1 {name=mfn l=2u w=24u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
T {filtered diode, 6
unit fingers at 30 uA} 1945 90 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 100 0 0 {name=mfn2 l=2u w=24u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
T {6 unit fingers,
30 uA out of pd} 2895 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 -80 0 0 {name=mfc2 l=1u w=24u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
T {cascode, 6 fingers like xmfn2} 2895 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2840 -380 0 1 {name=mfp l=2u w=48u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
T {filtered diode, 6
unit fingers at 30 uA} 2830 -285 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2240 100 0 0 {name=mq6 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {power-down pull, small} 2335 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3000 -380 0 0 {name=mq7 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {power-down pull, small} 3095 -390 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3150 -200 3 0 {name=rfp w=0.5u l=960u model=rppd body=vdd spiceprefix=X b=0 m=1}
T {0.5 x 960 um, about 0.5 MOhm} 3120 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3460 -320 0 0 {name=cfp model=cap_cmim w=58.5u l=58.5u m=1 spiceprefix=X}
T {58.5 um square, 5
pF, 64 kHz corner;
pbf on the bottom
plate, shielded
in the layout} 3475 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2400 20 3 0 {name=rfn w=0.5u l=960u model=rppd body=vss spiceprefix=X b=0 m=1}
T {0.5 x 960 um, about 0.5 MOhm} 2370 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2520 100 0 0 {name=cfn model=cap_cmim w=58.5u l=58.5u m=1 spiceprefix=X}
T {58.5 um square, 5
pF, 64 kHz corner} 2535 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3150 -300 1 0 {name=bp l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {bypass of rfp} 3195 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3300 -300 1 0 {name=bpd l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {half-size dummy takes
back the channel charge} 3345 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 -100 3 1 {name=bn l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {bypass of rfn} 2445 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2560 -100 3 1 {name=bnd l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {half-size dummy takes
back the channel charge} 2605 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2280 -380 0 1 {name=kp1 l=2u w=40u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
T {25 uA more into nd
while the filters slew} 2330 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 -380 0 0 {name=kp2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {passes pb in boost} 2470 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2440 -380 0 0 {name=kp3 l=4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {weak, the boost fades
over tens of ns} 2470 -305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3040 100 0 1 {name=kn1 l=2u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
T {25 uA more out of pd
while the filters slew} 3040 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3200 100 0 0 {name=kt1 l=2u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
T {25 uA more from vbp_track} 3240 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3600 100 0 0 {name=kn2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {passes nb in boost} 3695 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3400 100 0 0 {name=kn3 l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {weak, so Newton
keeps up as it ends} 3440 150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2100 800 3 0 {name=rt w=0.5u l=1000u model=rppd body=vdd spiceprefix=X b=0 m=1}
T {0.5 x 1000 um on
ct, about 1.6 us} 2070 830 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2200 1680 0 0 {name=ct model=cap_cmim w=45u l=45u m=1 spiceprefix=X}
T {45 um square, 3 pF, to vdd
so t follows vdd up} 2215 1720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2180 620 0 0 {name=mtu l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {holds t at vdd in SLEEP} 2030 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2380 980 0 0 {name=mal l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {trips near half of vdd} 2415 1030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2380 600 0 0 {name=mah l=1u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {wide PMOS, trips
near half of vdd} 2475 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2380 1680 0 0 {name=mbl l=0.5u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {wide NMOS, trips near
a quarter of vdd} 2415 1730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2380 1300 0 0 {name=mbh l=4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {weak PMOS, trips near
a quarter of vdd} 2475 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2760 980 0 0 {name=man1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {NOR of pwr_b and ta} 2855 970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2560 980 0 0 {name=man2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {NOR of pwr_b and ta} 2595 1030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2760 600 0 0 {name=map1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {NOR of pwr_b and ta} 2855 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2760 720 0 0 {name=map2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {NOR of pwr_b and ta} 2855 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3040 980 0 0 {name=mai l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {boost_b for the switches} 3135 970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3040 600 0 0 {name=maj l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {boost_b for the switches} 3135 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2760 1680 0 0 {name=mbn1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {NOR of pwr_b and tb} 2855 1670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2560 1680 0 0 {name=mbn2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {NOR of pwr_b and tb} 2595 1730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2760 1300 0 0 {name=mbp1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {NOR of pwr_b and tb} 2855 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2760 1420 0 0 {name=mbp2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {NOR of pwr_b and tb} 2855 1410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3040 1680 0 0 {name=mbi l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {byp_b for the switches} 3135 1670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3040 1300 0 0 {name=mbj l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {byp_b for the switches} 3135 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3840 -380 0 1 {name=mo1 l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {5 uA to the input stage} 3745 -390 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3840 -260 0 1 {name=moc1 l=1u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {cascode, output resistance} 3745 -270 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4000 -380 0 0 {name=mo2 l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {5 uA to the op-amp} 4095 -390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4000 -260 0 0 {name=moc2 l=1u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {cascode, output resistance} 4095 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4340 -380 0 0 {name=mo3 l=2u w=1.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {1 uA to the memory amplifier} 4435 -390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4340 -260 0 0 {name=moc3 l=1u w=1.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {cascode, output resistance} 4435 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4540 100 0 0 {name=mo4 l=2u w=1.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {2 uA booster load reference} 4635 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4540 -20 0 0 {name=moc4 l=1u w=1.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {cascode, output resistance} 4635 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 5560 100 0 0 {name=mo5 l=2u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
T {2 unit fingers, 10 uA
for the track replica} 5655 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 5560 -20 0 0 {name=moc5 l=1u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
T {cascode, output resistance} 5655 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4840 100 0 0 {name=mo6 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {5 uA through the vref replica} 4935 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4840 -20 0 0 {name=moc6 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {cascode, output resistance} 4935 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5560 -380 0 0 {name=mr1 l=2.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {copy of M1, 4/2.5 um} 5655 -390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5600 -260 0 1 {name=mrc l=1u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {copy of M2, 10/1 um} 5505 -270 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5840 -380 0 0 {name=mra l=1u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {copy of the memory amplifier
PMOS, 10/1 um at 1 uA} 5935 -390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 5840 100 0 0 {name=mrl l=2u w=0.8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {1 uA load for xmra} 5935 90 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 6040 100 0 0 {name=cr model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
T {replica loop compensation} 6055 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4840 -380 0 0 {name=mrs l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {cuts the replica in SLEEP} 4935 -390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4840 -260 0 0 {name=mr2 l=2.5u w=1.33u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {a third of M1 at 5 uA,
Vsg of M1 at 15 uA} 4935 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 4860 -160 0 0 {name=r2 w=0.5u l=115u model=rppd body=vdd spiceprefix=X b=0 m=1}
T {60 kOhm x 5 uA gives
the 0.3 V shift} 4875 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 5000 -160 2 0 {name=cv model=cap_cmim w=28.6u l=28.6u m=1 spiceprefix=X}
T {1.2 pF to vdd and 0.3 pF to vss:
vref then jumps with a vdd step
as far as out does} 5015 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 5160 -20 0 0 {name=mpk l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {parks vref at vss in SLEEP} 5255 -30 0 0 0.2 0.2 {}
N -900 -520 -620 -520 {lab=vdd}
N -620 -520 -400 -520 {lab=vdd}
N -400 -520 -180 -520 {lab=vdd}
N -180 -520 220 -520 {lab=vdd}
N 220 -520 720 -520 {lab=vdd}
N 720 -520 1020 -520 {lab=vdd}
N 1020 -520 1320 -520 {lab=vdd}
N 1320 -520 1620 -520 {lab=vdd}
N 1620 -520 2020 -520 {lab=vdd}
N 2020 -520 2260 -520 {lab=vdd}
N 2260 -520 2460 -520 {lab=vdd}
N 2460 -520 2820 -520 {lab=vdd}
N 2820 -520 3020 -520 {lab=vdd}
N 3020 -520 3460 -520 {lab=vdd}
N 3460 -520 3820 -520 {lab=vdd}
N 3820 -520 4020 -520 {lab=vdd}
N 4020 -520 4360 -520 {lab=vdd}
N 4360 -520 4860 -520 {lab=vdd}
N 4860 -520 5000 -520 {lab=vdd}
N 5000 -520 5580 -520 {lab=vdd}
N 5580 -520 5860 -520 {lab=vdd}
N 5860 -520 6200 -520 {lab=vdd}
N -900 260 -620 260 {lab=vss}
N -620 260 -400 260 {lab=vss}
N -400 260 220 260 {lab=vss}
N 220 260 540 260 {lab=vss}
N 540 260 720 260 {lab=vss}
N 720 260 1020 260 {lab=vss}
N 1020 260 1320 260 {lab=vss}
N 1320 260 1620 260 {lab=vss}
N 1620 260 2020 260 {lab=vss}
N 2020 260 2260 260 {lab=vss}
N 2260 260 2520 260 {lab=vss}
N 2520 260 2820 260 {lab=vss}
N 2820 260 3020 260 {lab=vss}
N 3020 260 3220 260 {lab=vss}
N 3220 260 3420 260 {lab=vss}
N 3420 260 4560 260 {lab=vss}
N 4560 260 4860 260 {lab=vss}
N 4860 260 5080 260 {lab=vss}
N 5080 260 5180 260 {lab=vss}
N 5180 260 5580 260 {lab=vss}
N 5580 260 5860 260 {lab=vss}
N 5860 260 6040 260 {lab=vss}
N 6040 260 6200 260 {lab=vss}
N -620 -520 -620 -425 {lab=vdd}
N -620 -425 -620 -410 {lab=vdd}
N -620 -350 -620 -330 {lab=pb}
N -660 -380 -660 -300 {lab=pwr}
N -620 -380 -600 -380 {lab=vdd}
N -600 -425 -600 -380 {lab=vdd}
N -620 -425 -600 -425 {lab=vdd}
N -400 -520 -400 -425 {lab=vdd}
N -400 -425 -400 -410 {lab=vdd}
N -400 -350 -400 -330 {lab=pc}
N -440 -380 -440 -300 {lab=pwr}
N -400 -380 -380 -380 {lab=vdd}
N -380 -425 -380 -380 {lab=vdd}
N -400 -425 -380 -425 {lab=vdd}
N -180 -520 -180 -425 {lab=vdd}
N -180 -425 -180 -410 {lab=vdd}
N -180 -350 -180 -330 {lab=vbp_track}
N -220 -380 -220 -300 {lab=pwr}
N -180 -380 -160 -380 {lab=vdd}
N -160 -425 -160 -380 {lab=vdd}
N -180 -425 -160 -425 {lab=vdd}
N -900 -300 -660 -300 {lab=pwr}
N -660 -300 -440 -300 {lab=pwr}
N -440 -300 -220 -300 {lab=pwr}
N -620 130 -620 145 {lab=vss}
N -620 145 -620 260 {lab=vss}
N -620 50 -620 70 {lab=nb}
N -660 20 -660 100 {lab=pwr_b}
N -620 100 -600 100 {lab=vss}
N -600 100 -600 145 {lab=vss}
N -620 145 -600 145 {lab=vss}
N -400 130 -400 145 {lab=vss}
N -400 145 -400 260 {lab=vss}
N -400 50 -400 70 {lab=nc}
N -440 20 -440 100 {lab=pwr_b}
N -400 100 -380 100 {lab=vss}
N -380 100 -380 145 {lab=vss}
N -400 145 -380 145 {lab=vss}
N -900 20 -660 20 {lab=pwr_b}
N -660 20 -440 20 {lab=pwr_b}
N -440 20 100 20 {lab=pwr_b}
N 220 -520 220 -425 {lab=vdd}
N 220 -425 220 -410 {lab=vdd}
N 220 130 220 145 {lab=vss}
N 220 145 220 260 {lab=vss}
N 220 -350 220 -160 {lab=st}
N 220 -160 220 0 {lab=st}
N 220 0 220 70 {lab=st}
N 100 -380 180 -380 {lab=pwr_b}
N 100 -380 100 20 {lab=pwr_b}
N 100 20 100 100 {lab=pwr_b}
N 100 100 180 100 {lab=pwr_b}
N 540 130 540 145 {lab=vss}
N 540 145 540 260 {lab=vss}
N 220 0 540 0 {lab=st}
N 540 0 540 70 {lab=st}
N 480 100 500 100 {lab=nb}
N 500 -350 500 -330 {lab=pb}
N 500 -270 500 -250 {lab=nb}
N 420 -300 460 -300 {lab=st}
N 500 -300 520 -300 {lab=vss}
N 500 -210 500 -190 {lab=pc}
N 500 -130 500 -110 {lab=nb}
N 420 -160 460 -160 {lab=st}
N 500 -160 520 -160 {lab=vss}
N 500 -70 500 -50 {lab=pb}
N 500 10 500 30 {lab=nc}
N 420 -20 460 -20 {lab=st}
N 500 -20 520 -20 {lab=vss}
N 420 -300 420 -160 {lab=st}
N 420 -160 420 -20 {lab=st}
N 220 -160 300 -160 {lab=st}
N 300 -160 400 -160 {lab=st}
N 400 -160 420 -160 {lab=st}
N 220 -380 240 -380 {lab=vdd}
N 240 -425 240 -380 {lab=vdd}
N 220 -425 240 -425 {lab=vdd}
N 220 100 240 100 {lab=vss}
N 240 100 240 145 {lab=vss}
N 220 145 240 145 {lab=vss}
N 540 100 560 100 {lab=vss}
N 560 100 560 145 {lab=vss}
N 540 145 560 145 {lab=vss}
N 720 -520 720 -425 {lab=vdd}
N 720 -425 720 -410 {lab=vdd}
N 720 130 720 145 {lab=vss}
N 720 145 720 260 {lab=vss}
N 720 -350 720 -320 {lab=pc}
N 720 -320 720 -200 {lab=pc}
N 720 -200 720 70 {lab=pc}
N 660 -380 680 -380 {lab=pc}
N 660 -380 660 -320 {lab=pc}
N 660 -320 720 -320 {lab=pc}
N 1020 -520 1020 -425 {lab=vdd}
N 1020 -425 1020 -410 {lab=vdd}
N 1020 -350 1020 -290 {lab=p1}
N 1020 -230 1020 20 {lab=nb}
N 1020 20 1020 70 {lab=nb}
N 1020 130 1020 145 {lab=vss}
N 1020 145 1020 260 {lab=vss}
N 1320 -520 1320 -425 {lab=vdd}
N 1320 -425 1320 -410 {lab=vdd}
N 1320 -350 1320 -290 {lab=p2}
N 1320 -230 1320 -160 {lab=pb}
N 1320 -160 1320 -110 {lab=pb}
N 1320 -50 1320 70 {lab=b}
N 1320 130 1320 160 {lab=rs}
N 1320 220 1320 260 {lab=vss}
N 1620 -520 1620 -425 {lab=vdd}
N 1620 -425 1620 -410 {lab=vdd}
N 1620 -350 1620 -290 {lab=p3}
N 1620 -230 1620 -80 {lab=nc}
N 1620 -80 1620 20 {lab=nc}
N 1620 20 1620 70 {lab=nc}
N 1620 130 1620 145 {lab=vss}
N 1620 145 1620 260 {lab=vss}
N 1060 100 1100 100 {lab=nb}
N 1100 100 1280 100 {lab=nb}
N 1020 20 1100 20 {lab=nb}
N 1100 20 1100 100 {lab=nb}
N 780 20 900 20 {lab=nb}
N 900 20 1020 20 {lab=nb}
N 780 20 780 100 {lab=nb}
N 760 100 780 100 {lab=nb}
N 1660 100 1700 100 {lab=nc}
N 1700 20 1700 100 {lab=nc}
N 1620 20 1700 20 {lab=nc}
N 1360 -80 1500 -80 {lab=nc}
N 1500 -80 1620 -80 {lab=nc}
N 1700 100 1740 100 {lab=nc}
N 980 -460 980 -380 {lab=pb}
N 1280 -460 1280 -380 {lab=pb}
N 1580 -460 1580 -380 {lab=pb}
N 980 -260 980 -200 {lab=pc}
N 1280 -260 1280 -200 {lab=pc}
N 1580 -260 1580 -200 {lab=pc}
N 1240 -160 1320 -160 {lab=pb}
N 1240 -460 1240 -160 {lab=pb}
N 1020 -380 1040 -380 {lab=vdd}
N 1040 -425 1040 -380 {lab=vdd}
N 1020 -425 1040 -425 {lab=vdd}
N 1320 -380 1340 -380 {lab=vdd}
N 1340 -425 1340 -380 {lab=vdd}
N 1320 -425 1340 -425 {lab=vdd}
N 1620 -380 1640 -380 {lab=vdd}
N 1640 -425 1640 -380 {lab=vdd}
N 1620 -425 1640 -425 {lab=vdd}
N 1020 -260 1040 -260 {lab=vdd}
N 1320 -260 1340 -260 {lab=vdd}
N 1620 -260 1640 -260 {lab=vdd}
N 1300 -80 1320 -80 {lab=vss}
N 1000 100 1020 100 {lab=vss}
N 1000 100 1000 145 {lab=vss}
N 1000 145 1020 145 {lab=vss}
N 1320 100 1340 100 {lab=vss}
N 1600 100 1620 100 {lab=vss}
N 1600 100 1600 145 {lab=vss}
N 1600 145 1620 145 {lab=vss}
N 720 -380 740 -380 {lab=vdd}
N 740 -425 740 -380 {lab=vdd}
N 720 -425 740 -425 {lab=vdd}
N 700 100 720 100 {lab=vss}
N 700 100 700 145 {lab=vss}
N 700 145 720 145 {lab=vss}
N 2020 -520 2020 -425 {lab=vdd}
N 2020 -425 2020 -410 {lab=vdd}
N 2020 -350 2020 -290 {lab=f1}
N 2020 -230 2020 20 {lab=nd}
N 2020 20 2020 70 {lab=nd}
N 2020 130 2020 145 {lab=vss}
N 2020 145 2020 260 {lab=vss}
N 2060 100 2100 100 {lab=nd}
N 2100 20 2100 100 {lab=nd}
N 2020 20 2100 20 {lab=nd}
N 720 -200 980 -200 {lab=pc}
N 980 -200 1280 -200 {lab=pc}
N 1280 -200 1580 -200 {lab=pc}
N 1580 -200 1800 -200 {lab=pc}
N 1800 -200 1960 -200 {lab=pc}
N 1960 -260 1960 -200 {lab=pc}
N 1960 -260 1980 -260 {lab=pc}
N 980 -460 1240 -460 {lab=pb}
N 1240 -460 1280 -460 {lab=pb}
N 1280 -460 1580 -460 {lab=pb}
N 1580 -460 1800 -460 {lab=pb}
N 1800 -460 1960 -460 {lab=pb}
N 1960 -460 2620 -460 {lab=pb}
N 1960 -460 1960 -380 {lab=pb}
N 1960 -380 1980 -380 {lab=pb}
N 2260 130 2260 145 {lab=vss}
N 2260 145 2260 260 {lab=vss}
N 2200 100 2220 100 {lab=pwr_b}
N 2260 -520 2260 -425 {lab=vdd}
N 2260 -425 2260 -410 {lab=vdd}
N 2260 -350 2260 20 {lab=nd}
N 2260 20 2260 70 {lab=nd}
N 2100 20 2260 20 {lab=nd}
N 2260 20 2310 20 {lab=nd}
N 2310 20 2340 20 {lab=nd}
N 2340 20 2370 20 {lab=nd}
N 2460 -520 2460 -425 {lab=vdd}
N 2460 -425 2460 -410 {lab=vdd}
N 2620 -460 2620 -410 {lab=pb}
N 2300 -380 2320 -380 {lab=kgp}
N 2320 -380 2320 -320 {lab=kgp}
N 2320 -320 2460 -320 {lab=kgp}
N 2460 -320 2620 -320 {lab=kgp}
N 2620 -350 2620 -320 {lab=kgp}
N 2460 -350 2460 -320 {lab=kgp}
N 2400 -380 2420 -380 {lab=boost}
N 2560 -380 2580 -380 {lab=boost_b}
N 2430 20 2460 20 {lab=nbf}
N 2460 20 2520 20 {lab=nbf}
N 2520 20 2560 20 {lab=nbf}
N 2560 20 2620 20 {lab=nbf}
N 2620 20 2680 20 {lab=nbf}
N 2520 20 2520 70 {lab=nbf}
N 2520 130 2520 260 {lab=vss}
N 2340 -80 2370 -80 {lab=nd}
N 2340 -80 2340 20 {lab=nd}
N 2430 -80 2460 -80 {lab=nbf}
N 2460 -80 2530 -80 {lab=nbf}
N 2460 -80 2460 20 {lab=nbf}
N 2590 -80 2620 -80 {lab=nbf}
N 2620 -80 2620 20 {lab=nbf}
N 2400 -140 2400 -120 {lab=byp}
N 2560 -140 2560 -120 {lab=byp_b}
N 2820 -520 2820 -425 {lab=vdd}
N 2820 -425 2820 -410 {lab=vdd}
N 2820 -350 2820 -300 {lab=pd}
N 2820 -300 2820 -110 {lab=pd}
N 2820 -50 2820 70 {lab=f2}
N 2820 130 2820 145 {lab=vss}
N 2820 145 2820 260 {lab=vss}
N 2760 -80 2780 -80 {lab=nc}
N 2760 100 2780 100 {lab=nb}
N 2860 -380 2880 -380 {lab=pd}
N 2880 -380 2880 -300 {lab=pd}
N 2820 -300 2880 -300 {lab=pd}
N 3020 -520 3020 -425 {lab=vdd}
N 3020 -425 3020 -410 {lab=vdd}
N 2960 -380 2980 -380 {lab=pwr}
N 2880 -300 2950 -300 {lab=pd}
N 2950 -300 3020 -300 {lab=pd}
N 3020 130 3020 145 {lab=vss}
N 3020 145 3020 260 {lab=vss}
N 3020 -350 3020 -300 {lab=pd}
N 3020 -300 3020 -200 {lab=pd}
N 3020 -200 3020 70 {lab=pd}
N 3220 130 3220 145 {lab=vss}
N 3220 145 3220 260 {lab=vss}
N 3220 50 3220 70 {lab=vbp_track}
N 3060 100 3120 100 {lab=kgn}
N 3120 100 3180 100 {lab=kgn}
N 3120 30 3120 100 {lab=kgn}
N 3120 30 3420 30 {lab=kgn}
N 3420 30 3620 30 {lab=kgn}
N 3420 130 3420 145 {lab=vss}
N 3420 145 3420 260 {lab=vss}
N 3420 30 3420 70 {lab=kgn}
N 3620 30 3620 70 {lab=kgn}
N 3620 130 3620 150 {lab=nb}
N 3560 100 3580 100 {lab=boost}
N 3360 100 3380 100 {lab=boost_b}
N 3020 -200 3080 -200 {lab=pd}
N 3080 -200 3120 -200 {lab=pd}
N 3180 -200 3220 -200 {lab=pbf}
N 3220 -200 3360 -200 {lab=pbf}
N 3360 -200 3400 -200 {lab=pbf}
N 3400 -200 3460 -200 {lab=pbf}
N 3460 -200 3560 -200 {lab=pbf}
N 3460 -520 3460 -350 {lab=vdd}
N 3460 -290 3460 -200 {lab=pbf}
N 3080 -280 3120 -280 {lab=pd}
N 3080 -280 3080 -200 {lab=pd}
N 3180 -280 3220 -280 {lab=pbf}
N 3220 -280 3270 -280 {lab=pbf}
N 3220 -280 3220 -200 {lab=pbf}
N 3330 -280 3360 -280 {lab=pbf}
N 3360 -280 3360 -200 {lab=pbf}
N 3150 -340 3150 -320 {lab=byp_b}
N 3300 -340 3300 -320 {lab=byp}
N 2020 -380 2040 -380 {lab=vdd}
N 2040 -425 2040 -380 {lab=vdd}
N 2020 -425 2040 -425 {lab=vdd}
N 2020 -260 2040 -260 {lab=vdd}
N 2000 100 2020 100 {lab=vss}
N 2000 100 2000 145 {lab=vss}
N 2000 145 2020 145 {lab=vss}
N 2260 100 2280 100 {lab=vss}
N 2280 100 2280 145 {lab=vss}
N 2260 145 2280 145 {lab=vss}
N 2240 -380 2260 -380 {lab=vdd}
N 2240 -425 2240 -380 {lab=vdd}
N 2240 -425 2260 -425 {lab=vdd}
N 2620 -380 2640 -380 {lab=vdd}
N 2460 -380 2480 -380 {lab=vdd}
N 2480 -425 2480 -380 {lab=vdd}
N 2460 -425 2480 -425 {lab=vdd}
N 2400 -80 2400 -60 {lab=vss}
N 2560 -80 2560 -60 {lab=vss}
N 2800 -380 2820 -380 {lab=vdd}
N 2800 -425 2800 -380 {lab=vdd}
N 2800 -425 2820 -425 {lab=vdd}
N 2820 -80 2840 -80 {lab=vss}
N 2820 100 2840 100 {lab=vss}
N 2840 100 2840 145 {lab=vss}
N 2820 145 2840 145 {lab=vss}
N 3020 -380 3040 -380 {lab=vdd}
N 3040 -425 3040 -380 {lab=vdd}
N 3020 -425 3040 -425 {lab=vdd}
N 3000 100 3020 100 {lab=vss}
N 3000 100 3000 145 {lab=vss}
N 3000 145 3020 145 {lab=vss}
N 3220 100 3240 100 {lab=vss}
N 3240 100 3240 145 {lab=vss}
N 3220 145 3240 145 {lab=vss}
N 3620 100 3640 100 {lab=vss}
N 3420 100 3440 100 {lab=vss}
N 3440 100 3440 145 {lab=vss}
N 3420 145 3440 145 {lab=vss}
N 3150 -280 3150 -260 {lab=vdd}
N 3300 -280 3300 -260 {lab=vdd}
N 3820 -520 3820 -425 {lab=vdd}
N 3820 -425 3820 -410 {lab=vdd}
N 3820 -350 3820 -290 {lab=o1}
N 3820 -230 3820 -190 {lab=ibn_in}
N 4020 -520 4020 -425 {lab=vdd}
N 4020 -425 4020 -410 {lab=vdd}
N 4020 -350 4020 -290 {lab=o2}
N 4020 -230 4020 -190 {lab=ibn_amp}
N 4360 -520 4360 -425 {lab=vdd}
N 4360 -425 4360 -410 {lab=vdd}
N 4360 -350 4360 -290 {lab=o3}
N 4360 -230 4360 -190 {lab=ibn_mem}
N 3860 -380 3920 -380 {lab=pbf}
N 3920 -380 3980 -380 {lab=pbf}
N 3920 -420 3920 -380 {lab=pbf}
N 3860 -260 3920 -260 {lab=pc}
N 3920 -260 3980 -260 {lab=pc}
N 3920 -260 3920 -220 {lab=pc}
N 4300 -380 4320 -380 {lab=pb}
N 4300 -260 4320 -260 {lab=pc}
N 4560 10 4560 70 {lab=o4}
N 4560 130 4560 145 {lab=vss}
N 4560 145 4560 260 {lab=vss}
N 4560 -90 4560 -50 {lab=ibp_in}
N 4500 -20 4520 -20 {lab=nc}
N 4500 100 4520 100 {lab=nb}
N 3800 -380 3820 -380 {lab=vdd}
N 3800 -425 3800 -380 {lab=vdd}
N 3800 -425 3820 -425 {lab=vdd}
N 3800 -260 3820 -260 {lab=vdd}
N 4020 -380 4040 -380 {lab=vdd}
N 4040 -425 4040 -380 {lab=vdd}
N 4020 -425 4040 -425 {lab=vdd}
N 4020 -260 4040 -260 {lab=vdd}
N 4360 -380 4380 -380 {lab=vdd}
N 4380 -425 4380 -380 {lab=vdd}
N 4360 -425 4380 -425 {lab=vdd}
N 4360 -260 4380 -260 {lab=vdd}
N 4560 -20 4580 -20 {lab=vss}
N 4560 100 4580 100 {lab=vss}
N 4580 100 4580 145 {lab=vss}
N 4560 145 4580 145 {lab=vss}
N 4860 -520 4860 -425 {lab=vdd}
N 4860 -425 4860 -410 {lab=vdd}
N 4860 -350 4860 -290 {lab=vs}
N 4860 -230 4860 -200 {lab=vg}
N 4860 -200 4860 -190 {lab=vg}
N 4800 -260 4820 -260 {lab=vg}
N 4800 -260 4800 -200 {lab=vg}
N 4800 -200 4830 -200 {lab=vg}
N 4830 -200 4860 -200 {lab=vg}
N 4860 -130 4860 -90 {lab=vref}
N 4860 -90 4860 -50 {lab=vref}
N 4860 10 4860 70 {lab=o6}
N 4860 130 4860 145 {lab=vss}
N 4860 145 4860 260 {lab=vss}
N 4800 -380 4820 -380 {lab=pwr_b}
N 4800 -20 4820 -20 {lab=nc}
N 4800 100 4820 100 {lab=nbf}
N 5000 -520 5000 -190 {lab=vdd}
N 5180 10 5180 25 {lab=vss}
N 5180 25 5180 260 {lab=vss}
N 5120 -20 5140 -20 {lab=pwr_b}
N 4860 -90 5000 -90 {lab=vref}
N 5000 -90 5080 -90 {lab=vref}
N 5080 -90 5180 -90 {lab=vref}
N 5180 -90 5280 -90 {lab=vref}
N 5000 -130 5000 -90 {lab=vref}
N 5180 -90 5180 -50 {lab=vref}
N 4860 -380 4880 -380 {lab=vdd}
N 4880 -425 4880 -380 {lab=vdd}
N 4860 -425 4880 -425 {lab=vdd}
N 4860 -260 4880 -260 {lab=vdd}
N 4860 -20 4880 -20 {lab=vss}
N 4860 100 4880 100 {lab=vss}
N 4880 100 4880 145 {lab=vss}
N 4860 145 4880 145 {lab=vss}
N 5180 -20 5200 -20 {lab=vss}
N 5200 -20 5200 25 {lab=vss}
N 5180 25 5200 25 {lab=vss}
N 5580 -520 5580 -425 {lab=vdd}
N 5580 -425 5580 -410 {lab=vdd}
N 5580 -350 5580 -320 {lab=dr}
N 5580 -320 5580 -290 {lab=dr}
N 5580 -230 5580 -140 {lab=vbp_track}
N 5580 -140 5580 -50 {lab=vbp_track}
N 5580 10 5580 70 {lab=o5}
N 5580 130 5580 145 {lab=vss}
N 5580 145 5580 260 {lab=vss}
N 5520 -20 5540 -20 {lab=nc}
N 5520 100 5540 100 {lab=nbf}
N 5480 -380 5540 -380 {lab=vbp_track}
N 5480 -380 5480 -140 {lab=vbp_track}
N 5480 -140 5580 -140 {lab=vbp_track}
N 5420 -140 5480 -140 {lab=vbp_track}
N 5860 -520 5860 -425 {lab=vdd}
N 5860 -425 5860 -410 {lab=vdd}
N 5860 130 5860 145 {lab=vss}
N 5860 145 5860 260 {lab=vss}
N 5860 -350 5860 -260 {lab=gr}
N 5860 -260 5860 20 {lab=gr}
N 5860 20 5860 70 {lab=gr}
N 5620 -260 5750 -260 {lab=gr}
N 5750 -260 5860 -260 {lab=gr}
N 5580 -320 5690 -320 {lab=dr}
N 5690 -320 5800 -320 {lab=dr}
N 5800 -380 5800 -320 {lab=dr}
N 5800 -380 5820 -380 {lab=dr}
N 5800 100 5820 100 {lab=nbf}
N 5860 20 6040 20 {lab=gr}
N 6040 20 6040 70 {lab=gr}
N 6040 130 6040 260 {lab=vss}
N 5580 -380 5600 -380 {lab=vdd}
N 5600 -425 5600 -380 {lab=vdd}
N 5580 -425 5600 -425 {lab=vdd}
N 5560 -260 5580 -260 {lab=vdd}
N 5580 -20 5600 -20 {lab=vss}
N 5580 100 5600 100 {lab=vss}
N 5600 100 5600 145 {lab=vss}
N 5580 145 5600 145 {lab=vss}
N 5860 -380 5880 -380 {lab=vdd}
N 5880 -425 5880 -380 {lab=vdd}
N 5860 -425 5880 -425 {lab=vdd}
N 5860 100 5880 100 {lab=vss}
N 5880 100 5880 145 {lab=vss}
N 5860 145 5880 145 {lab=vss}
N 2200 500 2200 575 {lab=vdd}
N 2200 575 2200 590 {lab=vdd}
N 2200 500 2400 500 {lab=vdd}
N 2400 500 2780 500 {lab=vdd}
N 2780 500 3060 500 {lab=vdd}
N 3060 500 3200 500 {lab=vdd}
N 2140 620 2160 620 {lab=pwr}
N 2200 650 2200 800 {lab=t}
N 2200 800 2200 1500 {lab=t}
N 2200 1500 2200 1650 {lab=t}
N 2200 1710 2200 1760 {lab=vdd}
N 2400 1800 2580 1800 {lab=vss}
N 2580 1800 2780 1800 {lab=vss}
N 2780 1800 3060 1800 {lab=vss}
N 3060 1800 3200 1800 {lab=vss}
N 2020 800 2070 800 {lab=pwr_b}
N 2130 800 2200 800 {lab=t}
N 2200 620 2220 620 {lab=vdd}
N 2220 575 2220 620 {lab=vdd}
N 2200 575 2220 575 {lab=vdd}
N 2280 1100 2400 1100 {lab=vss}
N 2400 1100 2580 1100 {lab=vss}
N 2580 1100 2780 1100 {lab=vss}
N 2780 1100 3060 1100 {lab=vss}
N 3060 1100 3200 1100 {lab=vss}
N 2280 1200 2400 1200 {lab=vdd}
N 2400 1200 2780 1200 {lab=vdd}
N 2780 1200 3060 1200 {lab=vdd}
N 3060 1200 3200 1200 {lab=vdd}
N 2400 500 2400 555 {lab=vdd}
N 2400 555 2400 570 {lab=vdd}
N 2400 1010 2400 1025 {lab=vss}
N 2400 1025 2400 1100 {lab=vss}
N 2400 630 2400 720 {lab=ta}
N 2400 720 2400 900 {lab=ta}
N 2400 900 2400 950 {lab=ta}
N 2340 600 2360 600 {lab=t}
N 2340 600 2340 800 {lab=t}
N 2340 800 2340 980 {lab=t}
N 2340 980 2360 980 {lab=t}
N 2200 800 2260 800 {lab=t}
N 2260 800 2340 800 {lab=t}
N 2780 500 2780 555 {lab=vdd}
N 2780 555 2780 570 {lab=vdd}
N 2780 630 2780 690 {lab=ga}
N 2780 750 2780 800 {lab=boost}
N 2780 800 2780 860 {lab=boost}
N 2780 860 2780 950 {lab=boost}
N 2780 1010 2780 1025 {lab=vss}
N 2780 1025 2780 1100 {lab=vss}
N 2580 1010 2580 1025 {lab=vss}
N 2580 1025 2580 1100 {lab=vss}
N 2580 860 2580 950 {lab=boost}
N 2580 860 2780 860 {lab=boost}
N 2400 720 2740 720 {lab=ta}
N 2400 900 2520 900 {lab=ta}
N 2520 900 2520 980 {lab=ta}
N 2520 980 2540 980 {lab=ta}
N 2720 600 2740 600 {lab=pwr_b}
N 2720 980 2740 980 {lab=pwr_b}
N 3060 500 3060 555 {lab=vdd}
N 3060 555 3060 570 {lab=vdd}
N 3060 1010 3060 1025 {lab=vss}
N 3060 1025 3060 1100 {lab=vss}
N 3060 630 3060 800 {lab=boost_b}
N 3060 800 3060 950 {lab=boost_b}
N 3000 600 3020 600 {lab=boost}
N 3000 600 3000 800 {lab=boost}
N 3000 800 3000 980 {lab=boost}
N 3000 980 3020 980 {lab=boost}
N 2780 800 2890 800 {lab=boost}
N 2890 800 3000 800 {lab=boost}
N 3060 800 3200 800 {lab=boost_b}
N 2400 600 2420 600 {lab=vdd}
N 2420 555 2420 600 {lab=vdd}
N 2400 555 2420 555 {lab=vdd}
N 2400 980 2420 980 {lab=vss}
N 2420 980 2420 1025 {lab=vss}
N 2400 1025 2420 1025 {lab=vss}
N 2780 600 2800 600 {lab=vdd}
N 2800 555 2800 600 {lab=vdd}
N 2780 555 2800 555 {lab=vdd}
N 2780 720 2800 720 {lab=vdd}
N 2780 980 2800 980 {lab=vss}
N 2800 980 2800 1025 {lab=vss}
N 2780 1025 2800 1025 {lab=vss}
N 2580 980 2600 980 {lab=vss}
N 2600 980 2600 1025 {lab=vss}
N 2580 1025 2600 1025 {lab=vss}
N 3060 600 3080 600 {lab=vdd}
N 3080 555 3080 600 {lab=vdd}
N 3060 555 3080 555 {lab=vdd}
N 3060 980 3080 980 {lab=vss}
N 3080 980 3080 1025 {lab=vss}
N 3060 1025 3080 1025 {lab=vss}
N 2400 1200 2400 1255 {lab=vdd}
N 2400 1255 2400 1270 {lab=vdd}
N 2400 1710 2400 1725 {lab=vss}
N 2400 1725 2400 1800 {lab=vss}
N 2400 1330 2400 1420 {lab=tb}
N 2400 1420 2400 1600 {lab=tb}
N 2400 1600 2400 1650 {lab=tb}
N 2340 1300 2360 1300 {lab=t}
N 2340 1300 2340 1500 {lab=t}
N 2340 1500 2340 1680 {lab=t}
N 2340 1680 2360 1680 {lab=t}
N 2200 1500 2340 1500 {lab=t}
N 2780 1200 2780 1255 {lab=vdd}
N 2780 1255 2780 1270 {lab=vdd}
N 2780 1330 2780 1390 {lab=gb}
N 2780 1450 2780 1500 {lab=byp}
N 2780 1500 2780 1560 {lab=byp}
N 2780 1560 2780 1650 {lab=byp}
N 2780 1710 2780 1725 {lab=vss}
N 2780 1725 2780 1800 {lab=vss}
N 2580 1710 2580 1725 {lab=vss}
N 2580 1725 2580 1800 {lab=vss}
N 2580 1560 2580 1650 {lab=byp}
N 2580 1560 2780 1560 {lab=byp}
N 2400 1420 2740 1420 {lab=tb}
N 2400 1600 2520 1600 {lab=tb}
N 2520 1600 2520 1680 {lab=tb}
N 2520 1680 2540 1680 {lab=tb}
N 2720 1300 2740 1300 {lab=pwr_b}
N 2720 1680 2740 1680 {lab=pwr_b}
N 3060 1200 3060 1255 {lab=vdd}
N 3060 1255 3060 1270 {lab=vdd}
N 3060 1710 3060 1725 {lab=vss}
N 3060 1725 3060 1800 {lab=vss}
N 3060 1330 3060 1500 {lab=byp_b}
N 3060 1500 3060 1650 {lab=byp_b}
N 3000 1300 3020 1300 {lab=byp}
N 3000 1300 3000 1500 {lab=byp}
N 3000 1500 3000 1680 {lab=byp}
N 3000 1680 3020 1680 {lab=byp}
N 2780 1500 2890 1500 {lab=byp}
N 2890 1500 3000 1500 {lab=byp}
N 3060 1500 3200 1500 {lab=byp_b}
N 2400 1300 2420 1300 {lab=vdd}
N 2420 1255 2420 1300 {lab=vdd}
N 2400 1255 2420 1255 {lab=vdd}
N 2400 1680 2420 1680 {lab=vss}
N 2420 1680 2420 1725 {lab=vss}
N 2400 1725 2420 1725 {lab=vss}
N 2780 1300 2800 1300 {lab=vdd}
N 2800 1255 2800 1300 {lab=vdd}
N 2780 1255 2800 1255 {lab=vdd}
N 2780 1420 2800 1420 {lab=vdd}
N 2780 1680 2800 1680 {lab=vss}
N 2800 1680 2800 1725 {lab=vss}
N 2780 1725 2800 1725 {lab=vss}
N 2580 1680 2600 1680 {lab=vss}
N 2600 1680 2600 1725 {lab=vss}
N 2580 1725 2600 1725 {lab=vss}
N 3060 1300 3080 1300 {lab=vdd}
N 3080 1255 3080 1300 {lab=vdd}
N 3060 1255 3080 1255 {lab=vdd}
N 3060 1680 3080 1680 {lab=vss}
N 3080 1680 3080 1725 {lab=vss}
N 3060 1725 3080 1725 {lab=vss}
C {lab_pin.sym} -620 -330 0 1 {name=l1 sig_type=std_logic lab=pb}
C {lab_pin.sym} -400 -330 0 1 {name=l2 sig_type=std_logic lab=pc}
C {lab_pin.sym} -180 -330 0 1 {name=l3 sig_type=std_logic lab=vbp_track}
C {lab_pin.sym} -620 50 0 1 {name=l4 sig_type=std_logic lab=nb}
C {lab_pin.sym} -400 50 0 1 {name=l5 sig_type=std_logic lab=nc}
C {lab_pin.sym} 480 100 0 0 {name=l6 sig_type=std_logic lab=nb}
C {lab_pin.sym} 500 -350 0 1 {name=l7 sig_type=std_logic lab=pb}
C {lab_pin.sym} 500 -250 0 1 {name=l8 sig_type=std_logic lab=nb}
C {lab_pin.sym} 520 -300 0 1 {name=l9 sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 -210 0 1 {name=l10 sig_type=std_logic lab=pc}
C {lab_pin.sym} 500 -110 0 1 {name=l11 sig_type=std_logic lab=nb}
C {lab_pin.sym} 520 -160 0 1 {name=l12 sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 -70 0 1 {name=l13 sig_type=std_logic lab=pb}
C {lab_pin.sym} 500 30 0 1 {name=l14 sig_type=std_logic lab=nc}
C {lab_pin.sym} 520 -20 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_wire.sym} 300 -160 0 0 {name=l16 sig_type=std_logic lab=st}
C {lab_wire.sym} 900 20 0 0 {name=l17 sig_type=std_logic lab=nb}
C {lab_wire.sym} 1500 -80 0 0 {name=l18 sig_type=std_logic lab=nc}
C {lab_pin.sym} 1740 100 0 1 {name=l19 sig_type=std_logic lab=nc}
C {lab_pin.sym} 1040 -260 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1340 -260 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1640 -260 0 1 {name=l22 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1300 -80 0 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1340 100 0 1 {name=l24 sig_type=std_logic lab=vss}
C {lab_wire.sym} 1800 -200 0 0 {name=l25 sig_type=std_logic lab=pc}
C {lab_wire.sym} 1800 -460 0 0 {name=l26 sig_type=std_logic lab=pb}
C {lab_pin.sym} 2200 100 0 0 {name=l27 sig_type=std_logic lab=pwr_b}
C {lab_wire.sym} 2310 20 0 0 {name=l28 sig_type=std_logic lab=nd}
C {lab_pin.sym} 2400 -380 0 0 {name=l29 sig_type=std_logic lab=boost}
C {lab_pin.sym} 2560 -380 0 0 {name=l30 sig_type=std_logic lab=boost_b}
C {lab_pin.sym} 2680 20 0 1 {name=l31 sig_type=std_logic lab=nbf}
C {lab_wire.sym} 2560 20 0 0 {name=l32 sig_type=std_logic lab=nbf}
C {lab_pin.sym} 2400 -140 0 1 {name=l33 sig_type=std_logic lab=byp}
C {lab_pin.sym} 2560 -140 0 1 {name=l34 sig_type=std_logic lab=byp_b}
C {lab_pin.sym} 2760 -80 0 0 {name=l35 sig_type=std_logic lab=nc}
C {lab_pin.sym} 2760 100 0 0 {name=l36 sig_type=std_logic lab=nb}
C {lab_pin.sym} 2960 -380 0 0 {name=l37 sig_type=std_logic lab=pwr}
C {lab_wire.sym} 2950 -300 0 0 {name=l38 sig_type=std_logic lab=pd}
C {lab_pin.sym} 3220 50 0 1 {name=l39 sig_type=std_logic lab=vbp_track}
C {lab_pin.sym} 3620 150 0 1 {name=l40 sig_type=std_logic lab=nb}
C {lab_pin.sym} 3560 100 0 0 {name=l41 sig_type=std_logic lab=boost}
C {lab_pin.sym} 3360 100 0 0 {name=l42 sig_type=std_logic lab=boost_b}
C {lab_pin.sym} 3560 -200 0 1 {name=l43 sig_type=std_logic lab=pbf}
C {lab_wire.sym} 3400 -200 0 0 {name=l44 sig_type=std_logic lab=pbf}
C {lab_pin.sym} 3150 -340 0 1 {name=l45 sig_type=std_logic lab=byp_b}
C {lab_pin.sym} 3300 -340 0 1 {name=l46 sig_type=std_logic lab=byp}
C {lab_pin.sym} 2040 -260 0 1 {name=l47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2640 -380 0 1 {name=l48 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2400 -60 0 1 {name=l49 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2560 -60 0 1 {name=l50 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2840 -80 0 1 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3640 100 0 1 {name=l52 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3150 -260 0 1 {name=l53 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3300 -260 0 1 {name=l54 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3920 -420 0 1 {name=l55 sig_type=std_logic lab=pbf}
C {lab_pin.sym} 3920 -220 0 1 {name=l56 sig_type=std_logic lab=pc}
C {lab_pin.sym} 4300 -380 0 0 {name=l57 sig_type=std_logic lab=pb}
C {lab_pin.sym} 4300 -260 0 0 {name=l58 sig_type=std_logic lab=pc}
C {lab_pin.sym} 4500 -20 0 0 {name=l59 sig_type=std_logic lab=nc}
C {lab_pin.sym} 4500 100 0 0 {name=l60 sig_type=std_logic lab=nb}
C {lab_pin.sym} 3800 -260 0 0 {name=l61 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4040 -260 0 1 {name=l62 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4380 -260 0 1 {name=l63 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4580 -20 0 1 {name=l64 sig_type=std_logic lab=vss}
C {lab_wire.sym} 4830 -200 0 0 {name=l65 sig_type=std_logic lab=vg}
C {lab_pin.sym} 4800 -380 0 0 {name=l66 sig_type=std_logic lab=pwr_b}
C {lab_pin.sym} 4800 -20 0 0 {name=l67 sig_type=std_logic lab=nc}
C {lab_pin.sym} 4800 100 0 0 {name=l68 sig_type=std_logic lab=nbf}
C {lab_pin.sym} 5120 -20 0 0 {name=l69 sig_type=std_logic lab=pwr_b}
C {lab_pin.sym} 4880 -260 0 1 {name=l70 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4880 -20 0 1 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5520 -20 0 0 {name=l72 sig_type=std_logic lab=nc}
C {lab_pin.sym} 5520 100 0 0 {name=l73 sig_type=std_logic lab=nbf}
C {lab_pin.sym} 5800 100 0 0 {name=l74 sig_type=std_logic lab=nbf}
C {lab_wire.sym} 5690 -320 0 0 {name=l75 sig_type=std_logic lab=dr}
C {lab_wire.sym} 5750 -260 0 0 {name=l76 sig_type=std_logic lab=gr}
C {lab_pin.sym} 5560 -260 0 0 {name=l77 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5600 -20 0 1 {name=l78 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3200 500 0 1 {name=l79 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2140 620 0 0 {name=l80 sig_type=std_logic lab=pwr}
C {lab_pin.sym} 3200 1800 0 1 {name=l81 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 800 0 0 {name=l82 sig_type=std_logic lab=pwr_b}
C {lab_wire.sym} 2260 800 0 0 {name=l83 sig_type=std_logic lab=t}
C {lab_pin.sym} 3200 1100 0 1 {name=l84 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3200 1200 0 1 {name=l85 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2720 600 0 0 {name=l86 sig_type=std_logic lab=pwr_b}
C {lab_pin.sym} 2720 980 0 0 {name=l87 sig_type=std_logic lab=pwr_b}
C {lab_wire.sym} 2890 800 0 0 {name=l88 sig_type=std_logic lab=boost}
C {lab_pin.sym} 3200 800 0 1 {name=l89 sig_type=std_logic lab=boost_b}
C {lab_pin.sym} 2800 720 0 1 {name=l90 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2720 1300 0 0 {name=l91 sig_type=std_logic lab=pwr_b}
C {lab_pin.sym} 2720 1680 0 0 {name=l92 sig_type=std_logic lab=pwr_b}
C {lab_wire.sym} 2890 1500 0 0 {name=l93 sig_type=std_logic lab=byp}
C {lab_pin.sym} 3200 1500 0 1 {name=l94 sig_type=std_logic lab=byp_b}
C {lab_pin.sym} 2800 1420 0 1 {name=l95 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2200 1760 0 0 {name=l96 sig_type=std_logic lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 5080 -60 0 0 {name=cvs model=cap_cmim w=14.3u l=14.3u m=1 spiceprefix=X}
N 5080 -30 5080 260 {lab=vss}

v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 30 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 60 0 0 {name=p3 lab=in}
C {iopin.sym} -400 90 0 0 {name=p4 lab=x}
C {iopin.sym} -400 120 0 0 {name=p5 lab=ibn}
C {iopin.sym} -400 150 0 0 {name=p6 lab=ibp}
C {iopin.sym} -400 180 0 0 {name=p7 lab=clamp}
C {iopin.sym} -400 210 0 0 {name=p8 lab=bo}
C {iopin.sym} -400 240 0 0 {name=p9 lab=mg}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=mdn l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 20 -30 20 -60 {lab=ibn}
C {lab_pin.sym} 20 -60 0 0 {name=l_mdn_D sig_type=std_logic lab=ibn}
N -20 0 -50 0 {lab=ibn}
C {lab_pin.sym} -50 0 0 0 {name=l_mdn_G sig_type=std_logic lab=ibn}
N 20 30 20 60 {lab=vss}
C {lab_pin.sym} 20 60 0 0 {name=l_mdn_S sig_type=std_logic lab=vss}
N 20 0 50 0 {lab=vss}
C {lab_pin.sym} 50 0 0 1 {name=l_mdn_B sig_type=std_logic lab=vss}
T {reference of I_B0, long for matching} 45 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 0 0 0 {name=mb0a l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 340 -30 340 -60 {lab=in}
C {lab_pin.sym} 340 -60 0 0 {name=l_mb0a_D sig_type=std_logic lab=in}
N 300 0 270 0 {lab=ibn}
C {lab_pin.sym} 270 0 0 0 {name=l_mb0a_G sig_type=std_logic lab=ibn}
N 340 30 340 60 {lab=vss}
C {lab_pin.sym} 340 60 0 0 {name=l_mb0a_S sig_type=std_logic lab=vss}
N 340 0 370 0 {lab=vss}
C {lab_pin.sym} 370 0 0 1 {name=l_mb0a_B sig_type=std_logic lab=vss}
T {I_B0 half, Vov 0.3 V fits under in} 365 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 0 0 0 {name=mb0b l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 660 -30 660 -60 {lab=in}
C {lab_pin.sym} 660 -60 0 0 {name=l_mb0b_D sig_type=std_logic lab=in}
N 620 0 590 0 {lab=ibn}
C {lab_pin.sym} 590 0 0 0 {name=l_mb0b_G sig_type=std_logic lab=ibn}
N 660 30 660 60 {lab=vss}
C {lab_pin.sym} 660 60 0 0 {name=l_mb0b_S sig_type=std_logic lab=vss}
N 660 0 690 0 {lab=vss}
C {lab_pin.sym} 690 0 0 1 {name=l_mb0b_B sig_type=std_logic lab=vss}
T {I_B0 half, repeated instance} 685 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 0 0 0 {name=mdp l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 980 30 980 60 {lab=ibp}
C {lab_pin.sym} 980 60 0 0 {name=l_mdp_D sig_type=std_logic lab=ibp}
N 940 0 910 0 {lab=ibp}
C {lab_pin.sym} 910 0 0 0 {name=l_mdp_G sig_type=std_logic lab=ibp}
N 980 -30 980 -60 {lab=vdd}
C {lab_pin.sym} 980 -60 0 0 {name=l_mdp_S sig_type=std_logic lab=vdd}
N 980 0 1010 0 {lab=vdd}
C {lab_pin.sym} 1010 0 0 1 {name=l_mdp_B sig_type=std_logic lab=vdd}
T {booster load reference} 1005 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 0 0 0 {name=mlb l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1300 30 1300 60 {lab=bo}
C {lab_pin.sym} 1300 60 0 0 {name=l_mlb_D sig_type=std_logic lab=bo}
N 1260 0 1230 0 {lab=ibp}
C {lab_pin.sym} 1230 0 0 0 {name=l_mlb_G sig_type=std_logic lab=ibp}
N 1300 -30 1300 -60 {lab=vdd}
C {lab_pin.sym} 1300 -60 0 0 {name=l_mlb_S sig_type=std_logic lab=vdd}
N 1300 0 1330 0 {lab=vdd}
C {lab_pin.sym} 1330 0 0 1 {name=l_mlb_B sig_type=std_logic lab=vdd}
T {2 uA load, long for gain} 1325 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 260 0 0 {name=mbst l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 20 230 20 200 {lab=bo}
C {lab_pin.sym} 20 200 0 0 {name=l_mbst_D sig_type=std_logic lab=bo}
N -20 260 -50 260 {lab=in}
C {lab_pin.sym} -50 260 0 0 {name=l_mbst_G sig_type=std_logic lab=in}
N 20 290 20 320 {lab=vss}
C {lab_pin.sym} 20 320 0 0 {name=l_mbst_S sig_type=std_logic lab=vss}
N 20 260 50 260 {lab=vss}
C {lab_pin.sym} 50 260 0 1 {name=l_mbst_B sig_type=std_logic lab=vss}
T {booster, sets in near 0.7 V} 45 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 260 0 0 {name=mc l=1u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 340 230 340 200 {lab=x}
C {lab_pin.sym} 340 200 0 0 {name=l_mc_D sig_type=std_logic lab=x}
N 300 260 270 260 {lab=mg}
C {lab_pin.sym} 270 260 0 0 {name=l_mc_G sig_type=std_logic lab=mg}
N 340 290 340 320 {lab=in}
C {lab_pin.sym} 340 320 0 0 {name=l_mc_S sig_type=std_logic lab=in}
N 340 260 370 260 {lab=vss}
C {lab_pin.sym} 370 260 0 1 {name=l_mc_B sig_type=std_logic lab=vss}
T {MC, wide for low Vov at 40 uA} 365 305 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 640 260 0 0 {name=cb model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
N 640 230 640 200 {lab=bo}
C {lab_pin.sym} 640 200 0 0 {name=l_cb_P sig_type=std_logic lab=bo}
N 640 290 640 320 {lab=vss}
C {lab_pin.sym} 640 320 0 0 {name=l_cb_M sig_type=std_logic lab=vss}
T {0.6 pF, dominant pole of the input loop} 685 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 260 0 0 {name=mcl l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 980 230 980 200 {lab=in}
C {lab_pin.sym} 980 200 0 0 {name=l_mcl_D sig_type=std_logic lab=in}
N 940 260 910 260 {lab=clamp}
C {lab_pin.sym} 910 260 0 0 {name=l_mcl_G sig_type=std_logic lab=clamp}
N 980 290 980 320 {lab=vss}
C {lab_pin.sym} 980 320 0 0 {name=l_mcl_S sig_type=std_logic lab=vss}
N 980 260 1010 260 {lab=vss}
C {lab_pin.sym} 1010 260 0 1 {name=l_mcl_B sig_type=std_logic lab=vss}
T {sleep clamp of in} 1005 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 260 0 0 {name=mcb l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1300 230 1300 200 {lab=bo}
C {lab_pin.sym} 1300 200 0 0 {name=l_mcb_D sig_type=std_logic lab=bo}
N 1260 260 1230 260 {lab=clamp}
C {lab_pin.sym} 1230 260 0 0 {name=l_mcb_G sig_type=std_logic lab=clamp}
N 1300 290 1300 320 {lab=vss}
C {lab_pin.sym} 1300 320 0 0 {name=l_mcb_S sig_type=std_logic lab=vss}
N 1300 260 1330 260 {lab=vss}
C {lab_pin.sym} 1330 260 0 1 {name=l_mcb_B sig_type=std_logic lab=vss}
T {holds MC off in sleep} 1325 305 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 0 0 0 {name=cf model=cap_cmim w=58u l=58u m=1 spiceprefix=X}
N 1600 -30 1600 -60 {lab=ibn}
C {lab_pin.sym} 1600 -60 0 0 {name=l_cf_P sig_type=std_logic lab=ibn}
N 1600 30 1600 60 {lab=vss}
C {lab_pin.sym} 1600 60 0 0 {name=l_cf_M sig_type=std_logic lab=vss}
T {5 pF on the I_B0 gates, bias noise corner near 1 MHz} 1645 45 0 0 0.2 0.2 {}

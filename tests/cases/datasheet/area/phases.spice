.subckt phases vdd vddd vss in out
x1 in_b in vddd vss sg13g2_inv_1
XM1 a in vss vss sg13_hv_nmos w=3u l=0.45u ng=1 m=1
.ends

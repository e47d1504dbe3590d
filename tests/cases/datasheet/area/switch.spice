.subckt switch a b ctl ctl_b vdd vss
Xn a ctl b vss sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
.ends

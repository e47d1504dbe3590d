.subckt bias vdd vss
Xr1 rs vss vss rppd w=1u l=8u m=1 b=0
Xcv vref vdd cap_cmim w=3e-6 l=3e-6 m=1
.ends

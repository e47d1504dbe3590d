.subckt mem vdd g d
Xm1 d g vdd vdd sg13_hv_pmos w=2u l=1u ng=1 m=1
Xch g vdd cap_cmim w=10u l=10u m=1
XC1 g vss cparasitic C=5f
.ends

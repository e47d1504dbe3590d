* phase driver: level shifters into the break-before-make stage

.subckt phases vdd vddd vss pwr_on sample hold pwr pwr_b s0 s0_b s1 s1_b s2 s2_b

* 1.2 V to 3.3 V
xpwr_on vdd vddd vss pwr_on pwr_on_hv pwr_on_hv_b lshift
xsample vdd vddd vss sample sample_hv sample_hv_b lshift
xhold vdd vddd vss hold hold_hv hold_hv_b lshift

* switch and bias controls
xdrive vdd vss pwr_on_hv pwr_on_hv_b sample_hv sample_hv_b hold_hv
+ pwr pwr_b s0 s0_b s1 s1_b s2 s2_b nonoverlap

.ends phases

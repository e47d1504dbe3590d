* whole analog channel

.subckt afe vdd vddd vss in out vref pwr_on sample hold
xphases vdd vddd vss pwr_on sample hold pwr pwr_b s0 s0_b s1 s1_b s2 s2_b phases
xbias vdd vss pwr pwr_b ibn_in ibp_in ibn_mem ibn_amp vref vbp_track bias
xcore vdd vss in y vbp_track ibn_in ibp_in ibn_mem pwr_b s0_b s1 s1_b s2 s2_b core
xtia vdd vss y vref out ibn_amp pwr pwr_b tia
.ends afe

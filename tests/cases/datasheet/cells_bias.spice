* The cells of bench startup
* bias, extracted by Magic
.subckt bias vdd vss pwr pwr_b ibn_in ibp_in ibn_mem ibn_amp vref vbp_track
.ends

* kirdarkcancel top: analog channel and its sequencer

.subckt kirdarkcancel vdd vddd vss in out vref clk rst_n en valid
xseq clk rst_n en pwr_on sample hold valid vddd vss sequencer
xafe vdd vddd vss in out vref pwr_on sample hold afe
.ends kirdarkcancel

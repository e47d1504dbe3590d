* kirdarkcancel top: analog channel and its sequencer

.subckt kirdarkcancel vdd vddd vss in out vref clk rst_n en track
+ hold_cycles_0 hold_cycles_1 hold_cycles_2 hold_cycles_3 hold_cycles_4 hold_cycles_5 valid
xseq clk rst_n en track hold_cycles_0 hold_cycles_1 hold_cycles_2 hold_cycles_3 hold_cycles_4
+ hold_cycles_5 pwr_on sample hold valid vddd vss sequencer
xafe vdd vddd vss in out vref pwr_on sample hold afe
.ends kirdarkcancel

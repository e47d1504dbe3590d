* sequencer as kit cells, with the mode inputs

.subckt sequencer clk rst_n en track hold_cycles_0 hold_cycles_1 hold_cycles_2 hold_cycles_3
+ hold_cycles_4 hold_cycles_5 pwr_on sample hold valid vddd vss
Xsg13g2_inv_1 net10 hold_cycles_3 vddd vss sg13g2_inv_1
.ends sequencer

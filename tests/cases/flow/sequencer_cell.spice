* sequencer as kit cells

.subckt sequencer clk rst_n en pwr_on sample
+ hold valid vddd vss
Xsg13g2_inv_1 net10 count_4 vddd vss sg13g2_inv_1
.ends sequencer

module sequencer (clk,
    en,
    hold,
    pwr_on,
    rst_n,
    sample,
    track,
    valid,
    hold_cycles);
 input clk;
 input en;
 output hold;
 output pwr_on;
 input rst_n;
 output sample;
 input track;
 output valid;
 input [5:hi] hold_cycles;

 wire _000_;
 sg13g2_inv_1 _063_ (.A(hold_cycles[3]),
    .Y(_000_));
endmodule

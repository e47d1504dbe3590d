module sequencer (clk,
    en,
    hold,
    pwr_on,
    rst_n,
    sample,
    valid);
 input clk;
 input en;
 output hold;
 output pwr_on;
 input rst_n;
 output sample;
 output valid;

 wire _000_;
 sg13g2_inv_1 _063_ (.A(net10),
    .Y(_000_));
endmodule

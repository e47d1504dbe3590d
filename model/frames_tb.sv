// The model through the frames of the transistor deck benches/model/frames.sp, same times
`timescale 1ns / 1ps

module frames_tb;
  `include "model_params.svh"

  real  in = 0.0;
  real  out, vref;
  logic pwr_on = 1'b0, sample = 1'b0, hold = 1'b0;

  afe_model #(
    .RT(RT), .VOS(VOS), .VREF(VREF), .TRACK(TRACK),
    .INJ_0(INJ_0), .INJ_5(INJ_5), .INJ_10(INJ_10), .DROOP(DROOP),
    .TAU_READ(TAU_READ), .TAU_WAKE(TAU_WAKE), .OUT_SLEEP(OUT_SLEEP), .VREF_SLEEP(VREF_SLEEP)
  ) dut (.in, .out, .vref, .pwr_on, .sample, .hold);

  task automatic report(string name, realtime at_ns);
    #(at_ns - $realtime);
    $display("%s = %.9e", name, out - vref);
  endtask

  // the deck's source edges take 20 ns, the model sees their middle
  initial begin
    #510 in = 10.0e-6;
    #490 pwr_on = 1'b1;
    #5000 sample = 1'b1; hold = 1'b1;
    #2000 sample = 1'b0;
    report("read_pedestal", 21900);
    #100 sample = 1'b1;
    #2000 sample = 1'b0;
    #2010 in = 20.0e-6;
    report("read_signal", 37900);
    #100 sample = 1'b1;
    #10 in = 4.0e-6;
    #1990 sample = 1'b0;
    report("read_dark_step", 53900);
    #100 sample = 1'b1;
    #10 in = 10.0e-6;
    #1990 sample = 1'b0;
    report("read_long_hold", 109900);
    #110 in = 20.0e-6;
    report("read_step", 117900);
    $finish;
  end
endmodule

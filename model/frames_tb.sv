// The model through the transistor decks of benches/model: the frames of frames.sp, track.sp
// and hold63.sp, each with its own instance and the deck's times
`timescale 1ns / 1ps

module frames_tb;
  `include "model_params.svh"

  real  in = 0.0;
  real  out, vref;
  logic pwr_on = 1'b0, sample = 1'b0, hold = 1'b0;

  real  track_in = 0.0;
  real  track_out, track_vref;
  logic track_pwr_on = 1'b0;

  real  hold63_in = 0.0;
  real  hold63_out, hold63_vref;
  logic hold63_pwr_on = 1'b0, hold63_sample = 1'b0, hold63_hold = 1'b0;

  logic frames_done = 1'b0, track_done = 1'b0, hold63_done = 1'b0;

  afe_model #(
    .RT(RT), .VOS(VOS), .VREF(VREF), .TRACK(TRACK),
    .INJ_0(INJ_0), .INJ_5(INJ_5), .INJ_10(INJ_10), .DROOP(DROOP),
    .TAU_READ(TAU_READ), .TAU_WAKE(TAU_WAKE), .OUT_SLEEP(OUT_SLEEP), .VREF_SLEEP(VREF_SLEEP)
  ) dut (.in, .out, .vref, .pwr_on, .sample, .hold);

  afe_model #(
    .RT(RT), .VOS(VOS), .VREF(VREF), .TRACK(TRACK),
    .INJ_0(INJ_0), .INJ_5(INJ_5), .INJ_10(INJ_10), .DROOP(DROOP),
    .TAU_READ(TAU_READ), .TAU_WAKE(TAU_WAKE), .OUT_SLEEP(OUT_SLEEP), .VREF_SLEEP(VREF_SLEEP)
  ) track_dut (.in(track_in), .out(track_out), .vref(track_vref), .pwr_on(track_pwr_on),
               .sample(1'b0), .hold(1'b0));

  // hold63.sp runs at 85 C, so this instance droops at the 85 C rate
  afe_model #(
    .RT(RT), .VOS(VOS), .VREF(VREF), .TRACK(TRACK),
    .INJ_0(INJ_0), .INJ_5(INJ_5), .INJ_10(INJ_10), .DROOP(DROOP_85),
    .TAU_READ(TAU_READ), .TAU_WAKE(TAU_WAKE), .OUT_SLEEP(OUT_SLEEP), .VREF_SLEEP(VREF_SLEEP)
  ) hold63_dut (.in(hold63_in), .out(hold63_out), .vref(hold63_vref), .pwr_on(hold63_pwr_on),
                .sample(hold63_sample), .hold(hold63_hold));

  task automatic report(string name, realtime at_ns);
    #(at_ns - $realtime);
    $display("%s = %.9e", name, out - vref);
  endtask

  // the decks' source edges take 20 ns, the model sees their middle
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
    frames_done = 1'b1;
  end

  // track: left in WAKE, read 10 us after the enable edge
  initial begin
    #510 track_in = 10.0e-6;
    #490 track_pwr_on = 1'b1;
    #10000 $display("read_track = %.9e", track_out - track_vref);
    track_done = 1'b1;
  end

  // 63-cycle hold: SAMPLE 6 to 8 us, read 31.5 us after the HOLD edge
  initial begin
    #510 hold63_in = 10.0e-6;
    #490 hold63_pwr_on = 1'b1;
    #5000 hold63_sample = 1'b1; hold63_hold = 1'b1;
    #2000 hold63_sample = 1'b0;
    #31500 $display("read_hold63 = %.9e", hold63_out - hold63_vref);
    hold63_done = 1'b1;
  end

  initial begin
    wait (frames_done && track_done && hold63_done);
    $finish;
  end
endmodule

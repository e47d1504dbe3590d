// Sequencer reset from unknown flop states, then en moved between clock edges
`timescale 1ns / 1ps

module reset_tb;

  localparam real Period      = 500.0;  // ns
  localparam int  AfterCycles = 200;    // WAKE and four frames when en is high
  localparam int  Moves       = 24;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       en = `EN_LEVEL;
  logic       track = 1'bx;
  logic [5:0] hold_cycles = 6'bx;
  wire        pwr_on, sample, hold, valid;

  // Nothing here sets a flop of the sequencer: they start unknown, as Icarus and the
  // kit's flop primitives leave them. The mode inputs start unknown too.
  sequencer dut (
    .clk         (clk),
    .rst_n       (rst_n),
    .en          (en),
    .track       (track),
    .hold_cycles (hold_cycles),
    .pwr_on      (pwr_on),
    .sample      (sample),
    .hold        (hold),
    .valid       (valid)
  );

  always #(Period / 2.0) clk = ~clk;

  // Judge
  int  unknown = 0;
  int  checked = 0;
  int  changes = 0;
  bit  applied = 1'b0;

  task automatic judge(string when, string name, logic value);
    if (value !== 1'b0 && value !== 1'b1) begin
      unknown++;
      $display("UNKNOWN %s = %b %s at %0.3f ns, en %b, rst_n %b, track %b, hold_cycles %b",
               name, value, when, $realtime, en, rst_n, track, hold_cycles);
    end
  endtask

  task automatic judge_all(string when);
    judge(when, "pwr_on", pwr_on);
    judge(when, "sample", sample);
    judge(when, "hold", hold);
    judge(when, "valid", valid);
  endtask

  // Outputs just after every clk edge, from the assertion of reset on
  always @(clk) begin
    if (applied) begin
      #1;
      checked++;
      judge_all("after a clk edge");
    end
  end

  // Outputs at every change, taken 1 ps later so that a zero-delay netlist has settled
  always @(pwr_on or sample or hold or valid) begin
    if (applied) begin
      #0.001;
      changes++;
      judge_all("after a change");
    end
  end

  // Modes as the run defines them
  task automatic set_modes();
    track = `TRACK_LEVEL;
    hold_cycles = 6'(`HOLD_CYCLES);
  endtask

  // en moved at every sixteenth of the period in turn, for 1 to 3 cycles or for
  // a fraction of one, so that pwr_on changes between edges
  task automatic move_en();
    for (int move = 0; move < Moves; move++) begin
      @(posedge clk);
      #((move % 16) * Period / 16.0 + 3.0);
      en = ~en;
      if (move % 4 == 3) begin
        #(Period / 8.0);
        en = ~en;
      end
      repeat (1 + move % 3) @(posedge clk);
      if (move % 6 == 5) repeat (60) @(posedge clk);
    end
  endtask

  initial begin
    // Unknown flops, unknown modes
    repeat (3) @(posedge clk);
    #(Period / 4.0) rst_n = 1'b0;
    applied = 1'b1;

    // With en high the modes must be known before the synchroniser can pass it. With en
    // low they are never looked at, so they stay unknown through reset and into SLEEP.
    if (en === 1'b1) begin
      @(posedge clk);
      #(Period / 8.0) set_modes();
    end
    repeat (2) @(posedge clk);
    #(Period / 4.0) rst_n = 1'b1;
    repeat (AfterCycles) @(posedge clk);
    #(Period / 4.0) set_modes();
    move_en();
    en = 1'b0;
    repeat (80) @(posedge clk);
    #(Period / 4.0);

    $display("reset_en = %0d", `EN_LEVEL);
    $display("reset_track = %0d", `TRACK_LEVEL);
    $display("reset_hold_cycles = %0d", `HOLD_CYCLES);
    $display("reset_edges = %0d", checked);
    $display("reset_changes = %0d", changes);
    $display("reset_unknown = %0d", unknown);
    $finish;
  end

endmodule

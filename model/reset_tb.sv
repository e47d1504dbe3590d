// Sequencer reset from unknown flop states, en held at one level
`timescale 1ns / 1ps

module reset_tb;

  localparam real Period      = 500.0;  // ns
  localparam int  AfterCycles = 200;    // WAKE and four frames when en is high

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic en = `EN_LEVEL;
  wire  pwr_on, sample, hold, valid;

  // Nothing here sets a flop of the sequencer: they start unknown, as Icarus and the
  // kit's flop primitives leave them. Note that the RTL's case default turns an unknown
  // state into SLEEP at the first unknown clock edge, so the gate netlist is the stricter
  // of the two runs.
  sequencer dut (
    .clk    (clk),
    .rst_n  (rst_n),
    .en     (en),
    .pwr_on (pwr_on),
    .sample (sample),
    .hold   (hold),
    .valid  (valid)
  );

  always #(Period / 2.0) clk = ~clk;

  // Outputs just after every clk edge, from the assertion of reset on
  int unknown = 0;
  int checked = 0;
  bit applied = 1'b0;

  task automatic judge(string name, logic value);
    if (value !== 1'b0 && value !== 1'b1) begin
      unknown++;
      $display("UNKNOWN %s = %b at %0.1f ns, en %b, rst_n %b", name, value, $realtime, en, rst_n);
    end
  endtask

  always @(clk) begin
    if (applied) begin
      #1;
      checked++;
      judge("pwr_on", pwr_on);
      judge("sample", sample);
      judge("hold", hold);
      judge("valid", valid);
    end
  end

  initial begin
    repeat (3) @(posedge clk);
    #(Period / 4.0) rst_n = 1'b0;
    applied = 1'b1;
    repeat (3) @(posedge clk);
    #(Period / 4.0) rst_n = 1'b1;
    repeat (AfterCycles) @(posedge clk);
    #(Period / 4.0);
    $display("reset_en = %0d", en);
    $display("reset_edges = %0d", checked);
    $display("reset_unknown = %0d", unknown);
    $finish;
  end

endmodule

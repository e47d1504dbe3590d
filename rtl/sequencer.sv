// Frame sequencer for the duty-cycled readout. The enable is synchronised to clk, and
// every other flop runs from one kit clock gate that is closed while we sleep with the
// enable low. A frame wakes the analog, samples, holds for hold_cycles and then flags the
// result valid, it always runs to its end, and with the enable still high a new frame
// follows at once. In track mode the channel stays in WAKE and flags out valid instead.
module sequencer (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       en,
  input  logic       track,
  input  logic [5:0] hold_cycles,
  output logic       pwr_on,
  output logic       sample,
  output logic       hold,
  output logic       valid
);

  // WAKE is counted from the rise of en_sync. The SLEEP cycle in which en_sync is first
  // seen is part of that count, so the WAKE state itself lasts one cycle less.
  localparam int WakeCycles   = 10;
  localparam int SampleCycles = 4;
  localparam int ReadCycles   = 8;
  localparam int ShortestHold = 4;

  // The state is the three outputs behind an awake bit. Each output then leaves a flop
  // of its own, pwr_on cannot glitch where several state bits change at once, and the
  // modes add no flop to the power-down leakage.
  typedef enum logic [3:0] {
    SLEEP  = 4'b0000,
    WAKE   = 4'b1000,
    SAMPLE = 4'b1110,
    HOLD   = 4'b1010,
    READ   = 4'b1011,
    TRACK  = 4'b1001
  } state_t;

  (* fsm_encoding = "none" *) state_t state;
  state_t     state_next;
  logic [5:0] count, count_next;
  logic [5:0] hold_length;
  logic [1:0] en_meta;
  logic       en_sync;
  logic       awake;
  logic       gclk;
  logic       in_sleep, in_wake, in_sample, in_hold, in_read, in_track;
  logic       last, wake_done, read_done;
  logic       to_sample, to_hold, to_read, to_track, to_sleep;

  // Enable synchroniser
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) en_meta <= '0;
    else        en_meta <= {en_meta[0], en};
  end

  assign en_sync = en_meta[1];

  // Outputs
  assign {awake, sample, hold, valid} = state;
  assign pwr_on = en | awake;

  // Clock gate
  sg13g2_lgcp_1 clock_gate (
    .GCLK (gclk),
    .CLK  (clk),
    .GATE (en_sync | awake)
  );

  // State decode
  // Only the six codes above are ever loaded, so each state is told apart by the bits
  // that differ among them.
  assign in_sleep  = !awake;
  assign in_wake   = awake & !hold & !valid;
  assign in_sample = sample;
  assign in_hold   = hold & !sample & !valid;
  assign in_read   = hold & valid;
  assign in_track  = !hold & valid;

  // State ends
  // Each state loads its length into the count and ends at the edge where the count is
  // one. In WAKE the top bit of the count holds the track mode and only the low bits
  // count down, which never borrow from it.
  assign last      = count == 6'd1;
  assign wake_done = in_wake & count[4:0] == 5'd1;
  assign read_done = in_read & last;
  assign to_sample = (wake_done & !count[5]) | (read_done & en_sync);
  assign to_track  = wake_done & count[5];
  assign to_hold   = in_sample & last;
  assign to_read   = in_hold & last;
  assign to_sleep  = (read_done | in_track) & !en_sync;

  // Next state
  assign state_next = state_t'({
    en_sync | (awake & !to_sleep),
    to_sample | (in_sample & !last),
    to_sample | (hold & !to_sleep),
    to_read | to_track | (in_read & !last) | (in_track & en_sync)
  });

  // Hold length, values below 4 giving 4
  assign hold_length = (hold_cycles < 6'(ShortestHold)) ? 6'(ShortestHold) : hold_cycles;

  // Next count
  // track and hold_cycles change at any time against clk, so each is taken into the
  // count alone, at one edge, and never into the state. track is taken at the edge where
  // en_sync ends SLEEP, so a change while en is high shows in the next frame that starts
  // from SLEEP. hold_cycles is taken at every SAMPLE to HOLD edge, so a change shows from
  // the next HOLD. A change right at that edge can leave a torn count, which gives one
  // HOLD of 1 to 64 cycles and never a forbidden phase pair.
  always_comb begin
    count_next = count - 6'd1;
    if (in_sleep)       count_next = {track, 5'(WakeCycles - 1)};
    else if (wake_done) count_next = 6'(SampleCycles);
    else if (to_hold)   count_next = hold_length;
    else if (to_read)   count_next = 6'(ReadCycles);
    else if (read_done) count_next = 6'(SampleCycles);
  end

  // State and count
  always_ff @(posedge gclk or negedge rst_n) begin
    if (!rst_n) begin
      state <= SLEEP;
      count <= '0;
    end else begin
      state <= state_next;
      count <= count_next;
    end
  end

endmodule

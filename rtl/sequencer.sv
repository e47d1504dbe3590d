// Frame sequencer for the duty-cycled readout. The enable is synchronised to clk, and
// every other flop runs from one kit clock gate that is closed while we sleep with the
// enable low. A frame wakes the analog, samples, holds and then flags the result valid,
// and it always runs to its end. With the enable still high a new frame follows at once.
module sequencer (
  input  logic clk,
  input  logic rst_n,
  input  logic en,
  output logic pwr_on,
  output logic sample,
  output logic hold,
  output logic valid
);

  // WAKE is counted from the rise of en_sync. The SLEEP cycle in which en_sync is first
  // seen is part of that count, so the WAKE state itself lasts one cycle less.
  localparam int WakeCycles   = 10;
  localparam int SampleCycles = 4;
  localparam int HoldCycles   = 20;
  localparam int ReadCycles   = 8;

  typedef enum logic [2:0] {
    SLEEP  = 3'd0,
    WAKE   = 3'd1,
    SAMPLE = 3'd2,
    HOLD   = 3'd3,
    READ   = 3'd4
  } state_t;

  (* fsm_encoding = "none" *) state_t state;
  state_t     state_next;
  logic [4:0] count, count_next;
  logic [1:0] en_meta;
  logic       en_sync;
  logic       awake;
  logic       gclk;

  // Enable synchroniser
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) en_meta <= '0;
    else        en_meta <= {en_meta[0], en};
  end

  assign en_sync = en_meta[1];

  // Clock gate
  assign awake  = state != SLEEP;
  assign pwr_on = en | awake;

  sg13g2_lgcp_1 clock_gate (
    .GCLK (gclk),
    .CLK  (clk),
    .GATE (en_sync | awake)
  );

  // Next state
  always_comb begin
    state_next = state;
    count_next = count - 5'd1;

    case (state)
      SLEEP: begin
        count_next = '0;
        if (en_sync) begin
          state_next = WAKE;
          count_next = 5'(WakeCycles - 2);
        end
      end

      WAKE:
        if (count == '0) begin
          state_next = SAMPLE;
          count_next = 5'(SampleCycles - 1);
        end

      SAMPLE:
        if (count == '0) begin
          state_next = HOLD;
          count_next = 5'(HoldCycles - 1);
        end

      HOLD:
        if (count == '0) begin
          state_next = READ;
          count_next = 5'(ReadCycles - 1);
        end

      READ:
        if (count == '0) begin
          if (en_sync) begin
            state_next = SAMPLE;
            count_next = 5'(SampleCycles - 1);
          end else begin
            state_next = SLEEP;
            count_next = '0;
          end
        end

      default: begin
        state_next = SLEEP;
        count_next = '0;
      end
    endcase
  end

  // State and registered outputs
  // The outputs are decoded from state_next so that each one leaves a flop directly and
  // hold stays high across the SAMPLE to HOLD edge.
  always_ff @(posedge gclk or negedge rst_n) begin
    if (!rst_n) begin
      state  <= SLEEP;
      count  <= '0;
      sample <= 1'b0;
      hold   <= 1'b0;
      valid  <= 1'b0;
    end else begin
      state  <= state_next;
      count  <= count_next;
      sample <= state_next == SAMPLE;
      hold   <= state_next == SAMPLE || state_next == HOLD || state_next == READ;
      valid  <= state_next == READ;
    end
  end

endmodule

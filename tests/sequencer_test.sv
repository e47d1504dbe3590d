// Cycle checks of the sequencer, for the RTL and for the synthesised netlist
`timescale 1ns/10ps

module sequencer_test;

  localparam real Period    = 500.0;
  localparam int  MaxCycles = 2000;

  // Frame timing from the state table, counted in clk cycles
  localparam int WakeCycles   = 10;
  localparam int SampleCycles = 4;
  localparam int HoldCycles   = 20;
  localparam int ReadCycles   = 8;
  localparam int FrameCycles  = SampleCycles + HoldCycles + ReadCycles;

  logic       clk   = 1'b0;
  logic       rst_n;
  logic       en    = 1'b0;
  logic       track = 1'b0;
  logic [5:0] hold_cycles = 6'(HoldCycles);
  wire        pwr_on, sample, hold, valid;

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

  always #(Period / 2) clk = ~clk;

  // Score
  int    passed = 0;
  int    failed = 0;
  string label  = "rtl";

  task automatic score(input bit ok, input string name, input string detail = "");
    if (ok) begin
      passed++;
      $display("pass  %s: %s", label, name);
    end else begin
      failed++;
      $display("MISS  %s: %s %s", label, name, detail);
    end
  endtask

  // Cycle log
  // Each rising edge of clk bumps edges, and the outputs it produced are logged at the
  // following falling edge under that edge number.
  int         edges = 0;
  realtime    last_edge = 0;
  logic [4:0] trace [0:MaxCycles-1];
  localparam int En = 0, Sample = 1, Hold = 2, Valid = 3, PwrOn = 4;

  always @(posedge clk) begin
    edges++;
    last_edge = $realtime;
  end

  always @(negedge clk)
    if (edges < MaxCycles) trace[edges] = {pwr_on, valid, hold, sample, en};

  // Registered outputs
  // With zero-delay cell models every change of a flop output lands at the time of the
  // clk edge, so any later change is combinational logic behind a flop.
  int late_changes = 0;

  always @(sample or hold or valid)
    if (rst_n === 1'b1 && $realtime != last_edge) late_changes++;

  // Gated clock activity
  int gated_edges = 0;

  always @(posedge dut.clock_gate.GCLK) gated_edges++;

  // Stimulus helpers
  // Inputs change 100 ns after a falling clk edge, well away from the rising edge.
  task automatic next_slot(input int cycles = 1);
    repeat (cycles) @(negedge clk);
    #100;
  endtask

  function automatic logic bit_at(input int index, input int signal);
    return trace[index][signal];
  endfunction

  function automatic int first_rise(input int signal, input int from);
    for (int i = from; i < MaxCycles; i++)
      if (bit_at(i, signal) === 1'b1 && bit_at(i - 1, signal) === 1'b0) return i;
    return -1;
  endfunction

  function automatic int high_width(input int signal, input int from);
    int width = 0;
    if (from < 0) return -1;
    for (int i = from; i < MaxCycles && bit_at(i, signal) === 1'b1; i++) width++;
    return width;
  endfunction

  function automatic int floored(input int value);
    return value < 4 ? 4 : value;
  endfunction

  // Cycle by cycle comparison of one or more frames against the state table
  // The window runs from the edge that captured en to a few cycles after the last frame.
  // The first frame holds for first_hold cycles and every later one for later_hold.
  function automatic string compare_frames(input int en_first, input int frames,
                                           input int first_hold = HoldCycles,
                                           input int later_hold = -1);
    int   start = en_first + 1 + WakeCycles;
    int   stop, frame_start, frame_hold, frame;
    logic want_sample, want_hold, want_valid, want_pwr_on;
    if (later_hold < 0) later_hold = first_hold;
    stop = start + frames * (SampleCycles + ReadCycles) + first_hold + (frames - 1) * later_hold;
    frame_start = start;
    frame_hold  = first_hold;
    frame       = 1;
    for (int i = en_first; i < stop + 4; i++) begin
      if (frame < frames && i >= frame_start + SampleCycles + frame_hold + ReadCycles) begin
        frame_start += SampleCycles + frame_hold + ReadCycles;
        frame_hold = later_hold;
        frame++;
      end
      want_sample = i >= start && i < stop && i - frame_start < SampleCycles;
      want_hold   = i >= start && i < stop;
      want_valid  = i >= start && i < stop && i - frame_start >= SampleCycles + frame_hold;
      want_pwr_on = bit_at(i, En) || (i >= en_first + 2 && i < stop);
      if (trace[i][PwrOn:Sample] !== {want_pwr_on, want_valid, want_hold, want_sample})
        return $sformatf("cycle %0d: pwr_on valid hold sample = %b, expected %b", i,
                         trace[i][PwrOn:Sample],
                         {want_pwr_on, want_valid, want_hold, want_sample});
    end
    return "";
  endfunction

  // Cycle by cycle comparison of a track frame
  // valid rises where SAMPLE would and falls at the edge that sees en_sync low, two
  // edges after the one that first took en low, and it is high for one cycle at least.
  function automatic string compare_track(input int en_first, input int en_last);
    int   start = en_first + 1 + WakeCycles;
    int   stop  = en_last + 2 > start + 1 ? en_last + 2 : start + 1;
    logic want_valid, want_pwr_on;
    for (int i = en_first; i < stop + 4; i++) begin
      want_valid  = i >= start && i < stop;
      want_pwr_on = bit_at(i, En) || (i >= en_first + 2 && i < stop);
      if (trace[i][PwrOn:Sample] !== {want_pwr_on, want_valid, 2'b00})
        return $sformatf("cycle %0d: pwr_on valid hold sample = %b, expected %b", i,
                         trace[i][PwrOn:Sample], {want_pwr_on, want_valid, 2'b00});
    end
    return "";
  endfunction

  // One frame with the enable dropped after three cycles, checked against the table
  task automatic single_frame(input int value, input string name);
    int frame_en, sample_rise, valid_rise;
    string mismatch;
    hold_cycles = 6'(value);
    next_slot(2);
    en = 1'b1;
    frame_en = edges + 1;
    next_slot(3);
    en = 1'b0;
    next_slot(WakeCycles + SampleCycles + floored(value) + ReadCycles + 6);
    sample_rise = first_rise(Sample, frame_en);
    valid_rise  = first_rise(Valid, frame_en);
    score(valid_rise - sample_rise - SampleCycles == floored(value), {name, ": HOLD length"},
          $sformatf("HOLD lasted %0d cycles, expected %0d", valid_rise - sample_rise - SampleCycles,
                    floored(value)));
    mismatch = compare_frames(frame_en, 1, floored(value));
    score(mismatch == "", {name, ": frame matches the state table"}, mismatch);
  endtask

  // Stimulus and checks
  int    frame_en, pair_en, idle_from, idle_count, sample_rise, valid_rise, hold_rise;
  int    track_en, track_last, change_en;
  string mismatch;

  initial begin
    void'($value$plusargs("label=%s", label));

    // Reset
    // rst_n starts unknown, so that its fall is an event for the flops.
    #1 rst_n = 1'b0;
    #9;
    score({pwr_on, sample, hold, valid} === 4'b0000, "outputs low during reset",
          $sformatf("pwr_on sample hold valid = %b", {pwr_on, sample, hold, valid}));
    next_slot(3);
    rst_n = 1'b1;
    #1;
    score({pwr_on, sample, hold, valid} === 4'b0000, "outputs low after reset");

    // Sleep with en low
    next_slot(2);
    idle_count = gated_edges;
    next_slot(8);
    score(gated_edges == idle_count, "gated clock stopped in SLEEP",
          $sformatf("%0d gated edges", gated_edges - idle_count));

    // Short en pulse between two clk edges
    @(negedge clk);
    #20 en = 1'b1;
    #1 score(pwr_on === 1'b1, "pwr_on rises with en in SLEEP");
    #99 en = 1'b0;
    #1 score(pwr_on === 1'b0, "pwr_on falls with en in SLEEP");
    idle_from = edges;
    next_slot(20);
    score(first_rise(Hold, idle_from) < 0 && first_rise(PwrOn, idle_from) < 0,
          "en pulse missed by the synchroniser starts no frame");

    // Single frame, en dropped after three cycles
    en = 1'b1;
    #1 score(pwr_on === 1'b1, "pwr_on at the en edge");
    frame_en = edges + 1;
    next_slot(3);
    en = 1'b0;
    next_slot(60);

    sample_rise = first_rise(Sample, frame_en);
    hold_rise   = first_rise(Hold, frame_en);
    valid_rise  = first_rise(Valid, frame_en);
    score(sample_rise - (frame_en + 1) == WakeCycles, "WAKE lasts 10 cycles from en_sync",
          $sformatf("sample rose %0d cycles after en_sync", sample_rise - (frame_en + 1)));
    score(high_width(Sample, sample_rise) == SampleCycles, "sample high for 4 cycles",
          $sformatf("%0d cycles", high_width(Sample, sample_rise)));
    score(hold_rise == sample_rise && high_width(Hold, hold_rise) == FrameCycles,
          "hold rises with sample and stays high for 32 cycles",
          $sformatf("rise %0d, %0d cycles", hold_rise, high_width(Hold, hold_rise)));
    score(valid_rise == sample_rise + SampleCycles + HoldCycles
            && high_width(Valid, valid_rise) == ReadCycles,
          "valid high for the last 8 cycles of the frame",
          $sformatf("rise %0d, %0d cycles", valid_rise, high_width(Valid, valid_rise)));
    score(high_width(PwrOn, frame_en) == FrameCycles + WakeCycles + 1,
          "pwr_on held to the end of the frame after en fell",
          $sformatf("%0d cycles", high_width(PwrOn, frame_en)));
    mismatch = compare_frames(frame_en, 1);
    score(mismatch == "", "single frame matches the state table", mismatch);

    idle_count = gated_edges;
    next_slot(8);
    score(gated_edges == idle_count, "gated clock stopped after the frame",
          $sformatf("%0d gated edges", gated_edges - idle_count));

    // Two frames back to back, en dropped during the second
    en = 1'b1;
    pair_en = edges + 1;
    next_slot(1 + WakeCycles + FrameCycles + 6);
    en = 1'b0;
    next_slot(FrameCycles + 10);

    sample_rise = first_rise(Sample, pair_en);
    score(first_rise(Sample, sample_rise + 1) == sample_rise + FrameCycles,
          "second frame starts right after the first",
          $sformatf("second sample rise at %0d", first_rise(Sample, sample_rise + 1)));
    score(high_width(Hold, sample_rise) == 2 * FrameCycles, "hold stays high across both frames",
          $sformatf("%0d cycles", high_width(Hold, sample_rise)));
    mismatch = compare_frames(pair_en, 2);
    score(mismatch == "", "back-to-back frames match the state table", mismatch);
    score(first_rise(Hold, sample_rise + 2 * FrameCycles) < 0,
          "no third frame after en fell");

    // Hold lengths, the shortest ones floored at 4
    single_frame(0, "hold_cycles 0");
    single_frame(1, "hold_cycles 1");
    single_frame(3, "hold_cycles 3");
    single_frame(4, "hold_cycles 4");
    single_frame(5, "hold_cycles 5");
    single_frame(37, "hold_cycles 37");
    single_frame(63, "hold_cycles 63");

    // Track frame
    hold_cycles = 6'(HoldCycles);
    track = 1'b1;
    next_slot(2);
    en = 1'b1;
    track_en = edges + 1;
    next_slot(WakeCycles + 25);
    en = 1'b0;
    track_last = edges + 1;
    next_slot(10);
    mismatch = compare_track(track_en, track_last);
    score(mismatch == "", "track frame: WAKE phases, valid from the WAKE count until en falls",
          mismatch);
    idle_count = gated_edges;
    next_slot(8);
    score(gated_edges == idle_count, "gated clock stopped after a track frame",
          $sformatf("%0d gated edges", gated_edges - idle_count));

    // Track frame with en dropped inside WAKE
    en = 1'b1;
    track_en = edges + 1;
    next_slot(3);
    en = 1'b0;
    track_last = edges + 1;
    next_slot(WakeCycles + 8);
    mismatch = compare_track(track_en, track_last);
    score(mismatch == "", "track frame with en dropped in WAKE: valid for one cycle", mismatch);

    // track falling while en is high keeps the track frame
    en = 1'b1;
    track_en = edges + 1;
    next_slot(WakeCycles + 5);
    track = 1'b0;
    next_slot(12);
    en = 1'b0;
    track_last = edges + 1;
    next_slot(10);
    mismatch = compare_track(track_en, track_last);
    score(mismatch == "", "track falling while en is high: the track frame goes on", mismatch);

    // track rising while en is high keeps the frames
    en = 1'b1;
    change_en = edges + 1;
    next_slot(WakeCycles + 6);
    track = 1'b1;
    next_slot(FrameCycles + 2);
    en = 1'b0;
    next_slot(FrameCycles + 10);
    mismatch = compare_frames(change_en, 2);
    score(mismatch == "", "track rising while en is high: the frames go on", mismatch);

    // ... and counts from the next enable
    en = 1'b1;
    track_en = edges + 1;
    next_slot(WakeCycles + 4);
    en = 1'b0;
    track_last = edges + 1;
    track = 1'b0;
    next_slot(10);
    mismatch = compare_track(track_en, track_last);
    score(mismatch == "", "track taken at the next enable", mismatch);

    // hold_cycles changed in the HOLD of the first frame shows in the second
    en = 1'b1;
    change_en = edges + 1;
    next_slot(WakeCycles + SampleCycles + 6);
    hold_cycles = 6'd6;
    next_slot(HoldCycles + ReadCycles + 2);
    en = 1'b0;
    next_slot(SampleCycles + 6 + ReadCycles + 10);
    mismatch = compare_frames(change_en, 2, HoldCycles, 6);
    score(mismatch == "", "hold_cycles changed in HOLD: the next HOLD takes it", mismatch);

    // hold_cycles changed in SAMPLE shows in the same frame
    en = 1'b1;
    change_en = edges + 1;
    next_slot(WakeCycles + 2);
    hold_cycles = 6'd2;
    next_slot(3);
    en = 1'b0;
    next_slot(SampleCycles + 4 + ReadCycles + 10);
    mismatch = compare_frames(change_en, 1, 4);
    score(mismatch == "", "hold_cycles changed in SAMPLE: this HOLD takes it, floored", mismatch);
    hold_cycles = 6'(HoldCycles);

    // A frame after the mode changes
    en = 1'b1;
    frame_en = edges + 1;
    next_slot(3);
    en = 1'b0;
    next_slot(WakeCycles + FrameCycles + 6);
    mismatch = compare_frames(frame_en, 1);
    score(mismatch == "", "plain frame after the mode changes", mismatch);

    // Whole-run properties
    begin
      int bad_rise, bad_split, unknown, bad_pair, bad_entry, bad_valid;
      bad_rise  = -1;
      bad_split = -1;
      unknown   = -1;
      bad_pair  = -1;
      bad_entry = -1;
      bad_valid = -1;
      for (int i = 5; i < edges && i < MaxCycles; i++) begin
        if ($isunknown(trace[i]) && unknown < 0) unknown = i;
        if (bit_at(i, Sample) && !bit_at(i - 1, Sample) && bit_at(i - 1, Hold)
            && !bit_at(i, Hold) && bad_rise < 0) bad_rise = i;
        if (!bit_at(i, Sample) && bit_at(i - 1, Sample)
            && trace[i][PwrOn:Hold] !== trace[i - 1][PwrOn:Hold] && bad_split < 0)
          bad_split = i;
        if (((bit_at(i, Sample) && !bit_at(i, Hold)) || (bit_at(i, Hold) && !bit_at(i, PwrOn)))
            && bad_pair < 0)
          bad_pair = i;
        if (bit_at(i, Hold) && !bit_at(i, Sample) && !bit_at(i - 1, Hold) && bad_entry < 0)
          bad_entry = i;
        if (bit_at(i, Valid) && (bit_at(i, Sample) || !bit_at(i, PwrOn)) && bad_valid < 0)
          bad_valid = i;
      end
      score(unknown < 0, "no unknown output after reset", $sformatf("cycle %0d", unknown));
      score(bad_rise < 0, "hold never falls while sample rises", $sformatf("cycle %0d", bad_rise));
      score(bad_split < 0, "only sample changes when sample falls",
            $sformatf("cycle %0d", bad_split));
      score(bad_pair < 0, "sample only with hold, hold only with pwr_on",
            $sformatf("cycle %0d", bad_pair));
      score(bad_entry < 0, "HOLD entered only from SAMPLE", $sformatf("cycle %0d", bad_entry));
      score(bad_valid < 0, "valid never with sample or without pwr_on",
            $sformatf("cycle %0d", bad_valid));
      score(late_changes == 0, "sample, hold and valid change only at clk edges",
            $sformatf("%0d late changes", late_changes));
      score(edges < MaxCycles, "the run fits the cycle log", $sformatf("%0d edges", edges));
    end

    // Reset in the middle of a frame
    en = 1'b1;
    next_slot(1 + WakeCycles + SampleCycles + 5);
    en = 1'b0;
    score(hold === 1'b1, "frame under way before the reset");
    rst_n = 1'b0;
    #1;
    score({pwr_on, sample, hold, valid} === 4'b0000, "reset clears a frame at once",
          $sformatf("pwr_on sample hold valid = %b", {pwr_on, sample, hold, valid}));

    $display("%0d passed, %0d failed", passed, failed);
    $finish(0);
  end

endmodule

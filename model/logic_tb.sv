// Self-checking sequencer testbench around the real-number model of the channel
`timescale 1ns / 1ps

module logic_tb;
  `include "model_params.svh"

  // Frame timing from the state table, in clk cycles
  localparam int WakeCycles   = 10;
  localparam int SampleCycles = 4;
  localparam int HoldCycles   = 20;
  localparam int ReadCycles   = 8;
  localparam int ShortestHold = 4;
  localparam int LongestHold  = 63;
  localparam int FrameCycles  = SampleCycles + HoldCycles + ReadCycles;
  localparam int LongestFrame = SampleCycles + LongestHold + ReadCycles;

  // en rises, then two synchroniser edges, then WAKE
  localparam int StartEdges = WakeCycles + 2;

  localparam int  PlannedFrames = `FRAMES;
  localparam real FastPeriod    = 500.0;   // ns
  localparam real LightDelay    = 20.0;    // ns after a sequencer edge
  localparam real DarkStep      = 10.0e-9; // A
  localparam int  DarkSteps     = 1000;    // 0 to 10 uA
  localparam int  SignalSteps   = 2000;    // 0 to 20 uA
  localparam int  TrackSteps    = 2500;    // 0 to 25 uA

  // The model settles out and vref in double precision, so a settled read can land on
  // its tolerance exactly. Every tolerance gets 1 pA more to keep rounding out of the
  // count, far below any error the checks look for.
  localparam real Rounding      = 1.0e-12; // A

  // hold_cycles values that every run must cover, the rest being drawn
  localparam int Listed = 5;

  function automatic int listed_hold(int k);
    case (k)
      0:       return 0;
      1:       return 1;
      2:       return 3;
      3:       return 4;
      default: return 63;
    endcase
  endfunction

  // Phases as the outputs show them
  localparam int Idle = 0, Sample = 1, Hold = 2, Read = 3, Tracking = 4, Bad = 5;

  // Reference modes
  localparam int Sleep = 0, Wake = 1, Frame = 2, Track = 3;

  // Failure kinds
  // Each kind counts once per frame, so a slip that repeats every cycle counts once for
  // every frame it spoils and the log stays readable.
  localparam int Unknown = 0, Pair = 1, Entry = 2, Valid = 3, Length = 4, Order = 5, Start = 6,
                 Power = 7, Value = 8, TrackValue = 9, Stall = 10, Coverage = 11, Kinds = 12;

  // Channel
  // rst_n starts unknown, so that its first fall is an event for the flops.
  logic       clk = 1'b0;
  logic       rst_n = 1'bx;
  logic       en = 1'b0;
  logic       track = 1'b0;
  logic [5:0] hold_cycles = 6'(HoldCycles);
  real        photocurrent = 0.0;
  real        out, vref;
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

  afe_model #(
    .RT(RT), .VOS(VOS), .VREF(VREF), .TRACK(TRACK),
    .INJ_0(INJ_0), .INJ_5(INJ_5), .INJ_10(INJ_10), .DROOP(DROOP),
    .TAU_READ(TAU_READ), .TAU_WAKE(TAU_WAKE), .OUT_SLEEP(OUT_SLEEP), .VREF_SLEEP(VREF_SLEEP)
  ) afe (
    .in     (photocurrent),
    .out    (out),
    .vref   (vref),
    .pwr_on (pwr_on),
    .sample (sample),
    .hold   (hold)
  );

  // Clock
  // The period only changes through a nonblocking write, so every process that wakes on
  // a clk edge sees the same period.
  real half_period = FastPeriod / 2.0;

  always #(half_period) clk = ~clk;

  int edges = 0;

  always @(posedge clk) edges++;

  // Random streams
  // Stimulus, frame light and track light draw from separate xorshift streams, so the
  // light of frame N does not depend on how the stimulus waited.
  int unsigned streams [3] = '{32'h1f2e3d4c, 32'h5a6b7c8d, 32'h3c4d5e6f};

  function automatic int draw(int stream, int range);
    int unsigned x;
    x = streams[stream];
    x ^= x << 13;
    x ^= x >> 17;
    x ^= x << 5;
    streams[stream] = x;
    return int'(x % range);
  endfunction

  function automatic int floored(int value);
    return value < ShortestHold ? ShortestHold : value;
  endfunction

  // Tolerance of a read, referred to the input
  real offset_term, injection_term, settle_amplitude;

  function automatic real settle_term(real since_step_ns);
    real t;
    t = (since_step_ns - afe.STEP_NS) * 1.0e-9;
    return (t <= 0.0) ? settle_amplitude : settle_amplitude * $exp(-t / TAU_READ);
  endfunction

  function automatic real tolerance(real since_hold_ns, real since_step_ns);
    return offset_term + injection_term + $abs(DROOP) * since_hold_ns * 1.0e-9
           + settle_term(since_step_ns) + Rounding;
  endfunction

  initial begin
    real dark, largest;
    largest = 0.0;
    for (int i = 0; i <= DarkSteps; i++) begin
      dark = i * DarkStep;
      if ($abs(afe.injection(dark)) > largest) largest = $abs(afe.injection(dark));
    end
    offset_term = $abs(VOS) / RT;
    injection_term = largest;
    settle_amplitude = ($abs(OUT_SLEEP - VREF) + $abs(VREF_SLEEP - VREF) + $abs(VOS)) / RT
                       + (DarkSteps + SignalSteps) * DarkStep + injection_term;
  end

  // Tolerance of a track read
  // In WAKE out follows the whole photocurrent with the wake time constant. Its distance
  // from the settled value is bounded from the last entry into WAKE or light step on: the
  // bound starts at the whole swing of out and vref, grows by every light step and
  // decays with TAU_WAKE in between. WAKE is entered where pwr_on rises and also where
  // hold falls with en already high again, pwr_on staying high.
  real wake_bound = 0.0, wake_bound_at = 0.0, wake_current = 0.0;

  function automatic real wake_settle(real now_ns);
    real t;
    t = (now_ns - wake_bound_at - afe.STEP_NS) * 1.0e-9;
    return (t <= 0.0) ? wake_bound : wake_bound * $exp(-t / TAU_WAKE);
  endfunction

  function automatic real track_tolerance(real now_ns);
    return offset_term + $abs(TRACK) + wake_settle(now_ns) + Rounding;
  endfunction

  always @(posedge pwr_on or negedge hold) begin
    wake_bound = settle_amplitude + $abs(TRACK) + TrackSteps * DarkStep;
    wake_bound_at = $realtime;
  end

  always @(photocurrent) begin
    wake_bound = wake_settle($realtime) + $abs(photocurrent - wake_current);
    wake_bound_at = $realtime;
    wake_current = photocurrent;
  end

  // Score
  int             failures = 0;
  int             by_kind [Kinds];
  int             repeats = 0;
  int             frame = 0;
  bit [Kinds-1:0] reported = '0;

  function automatic string kind_name(int kind);
    case (kind)
      Unknown:    return "unknown output";
      Pair:       return "sample without hold";
      Entry:      return "HOLD entered without SAMPLE";
      Valid:      return "valid";
      Length:     return "state length";
      Order:      return "state order";
      Start:      return "frame start";
      Power:      return "pwr_on";
      Value:      return "read";
      TrackValue: return "track read";
      Stall:      return "stall";
      default:    return "coverage";
    endcase
  endfunction

  task automatic fail(int kind, string message);
    if (reported[kind]) begin
      repeats++;
    end else begin
      reported[kind] = 1'b1;
      failures++;
      by_kind[kind]++;
      $display("FAIL frame %0d at %0.1f ns: %s: %s", frame, $realtime, kind_name(kind), message);
    end
  endtask

  function automatic string phase_name(int phase);
    case (phase)
      Idle:     return "SLEEP or WAKE";
      Sample:   return "SAMPLE";
      Hold:     return "HOLD";
      Read:     return "READ";
      Tracking: return "track";
      default:  return "no state";
    endcase
  endfunction

  // HOLD length of the frame under way, as the reference took it
  int hold_length = HoldCycles;

  function automatic int cycles_of(int phase);
    case (phase)
      Sample:  return SampleCycles;
      Hold:    return hold_length;
      default: return ReadCycles;
    endcase
  endfunction

  // Edge count at the last en rise, or at a reset release with en high
  int last_rise = 0;

  always @(posedge en) last_rise = edges;

  always @(posedge rst_n) if (en === 1'b1) last_rise = edges;

  // Reference
  // A model of the state table that sees en through its own two flops. The cycle in
  // which the synchronised enable is first seen counts as the first WAKE cycle. Each
  // flop carries the edge count of the rise it took, so a frame start is measured from
  // the en rise that caused it. track is taken where SLEEP ends and hold_cycles where
  // SAMPLE ends, as the inputs stand before the edge.
  int   mode = Sleep;
  int   phase = Sample;
  int   left = 0;
  bit   sure = 1'b1;
  bit   from_wake = 1'b0;
  bit   tracking = 1'b0;
  logic meta0 = 1'b0, meta1 = 1'b0;
  int   rise0 = 0, rise1 = 0, wake_rise = 0;
  int   hold_frames [Listed];
  int   drawn_hold_frames = 0;

  always @(posedge clk or negedge rst_n) begin : reference
    logic synchronised;
    int   synchronised_rise;
    if (rst_n !== 1'b1) begin
      meta0 = 1'b0;
      meta1 = 1'b0;
      mode = Sleep;
      sure = 1'b1;
    end else begin
      synchronised = meta1;
      synchronised_rise = rise1;
      meta1 = meta0;
      rise1 = rise0;
      if (en && !meta0) rise0 = last_rise;
      meta0 = en;
      from_wake = 1'b0;
      case (mode)
        Sleep:
          if (synchronised) begin
            mode = Wake;
            left = WakeCycles - 1;
            wake_rise = synchronised_rise;
            tracking = track;
          end
        Wake: begin
          left--;
          if (left == 0) begin
            from_wake = 1'b1;
            if (tracking) begin
              mode = Track;
            end else begin
              mode = Frame;
              phase = Sample;
              left = SampleCycles;
            end
          end
        end
        Track:
          if (!synchronised) mode = Sleep;
        default: begin
          left--;
          if (left == 0) begin
            case (phase)
              Sample: begin
                phase = Hold;
                hold_length = floored(hold_cycles);
                left = hold_length;
                begin : listed
                  for (int k = 0; k < Listed; k++)
                    if (hold_cycles == listed_hold(k)) begin
                      hold_frames[k]++;
                      disable listed;
                    end
                  drawn_hold_frames++;
                end
              end
              Hold: begin
                phase = Read;
                left = ReadCycles;
              end
              default:
                if (synchronised) begin
                  phase = Sample;
                  left = SampleCycles;
                end else begin
                  mode = Sleep;
                end
            endcase
          end
        end
      endcase
    end
  end

  // Frame light
  // Each frame gets a new dark current at SAMPLE and its signal just after the SAMPLE to
  // HOLD edge. One frame in four runs a slow clock so that HOLD lasts 10 to 100 us, or
  // longer where 63 cycles at the fast clock already take more.
  real frame_dark = 0.0, frame_signal = 0.0;
  real hold_edge = 0.0, step_edge = 0.0;
  bit  held = 1'b0;
  bit  started = 1'b0;
  int  slow_frames = 0;
  real longest_hold = 0.0;

  always @(posedge sample) begin
    real hold_ns;
    if (started && rst_n === 1'b1 && sample === 1'b1) begin
      frame_dark = DarkStep * draw(1, DarkSteps + 1);
      frame_signal = DarkStep * draw(1, SignalSteps + 1);
      held = 1'b0;
      if (draw(1, 4) == 0) begin
        hold_ns = 10_000.0 + 1_000.0 * draw(1, 91);
        half_period <= (hold_ns > FastPeriod * floored(hold_cycles))
                       ? hold_ns / floored(hold_cycles) / 2.0 : FastPeriod / 2.0;
        slow_frames++;
      end else begin
        half_period <= FastPeriod / 2.0;
      end
      photocurrent <= #(LightDelay) frame_dark;
    end
  end

  always @(negedge sample) begin
    if (started && hold === 1'b1) begin
      hold_edge = $realtime;
      step_edge = $realtime + LightDelay;
      held = 1'b1;
      photocurrent <= #(LightDelay) frame_dark + frame_signal;
    end
  end

  // Track light
  // A track frame starts from a new light level at the enable and steps it about every
  // 24th cycle while valid is high.
  task automatic track_light_start();
    photocurrent <= #(LightDelay) DarkStep * draw(2, TrackSteps + 1);
  endtask

  always @(negedge clk) begin
    if (started && mode == Track && draw(2, 24) == 0)
      photocurrent <= #(LightDelay) DarkStep * draw(2, TrackSteps + 1);
  end

  // Monitor
  // Outputs leave flops on the rising edge, so they are judged at every falling edge.
  int  seen_before = Idle, expected_before = Idle, run = 0;
  int  frames_done = 0, reads = 0, tracks_done = 0, track_reads = 0;
  bit  reset_seen = 1'b0;
  bit  read_this_frame = 1'b0;
  real worst_error = 0.0, least_margin = 1.0;
  real worst_track_error = 0.0, least_track_margin = 1.0, worst_settled_error = 0.0;
  int  settled_track_reads = 0;

  always @(negedge rst_n) reset_seen = 1'b1;

  function automatic int decode(logic sample, logic hold, logic valid);
    case ({sample, hold, valid})
      3'b000:  return Idle;
      3'b110:  return Sample;
      3'b010:  return Hold;
      3'b011:  return Read;
      3'b001:  return Tracking;
      default: return Bad;
    endcase
  endfunction

  task automatic check_read();
    real error, allowed, since_hold, since_step;
    since_hold = $realtime - hold_edge;
    since_step = $realtime - step_edge;
    if (!held) begin
      fail(Value, "READ without a SAMPLE to HOLD edge in this frame");
      return;
    end
    error = (out - vref) / RT - frame_signal;
    allowed = tolerance(since_hold, since_step);
    if (!($abs(error) <= allowed)) begin
      fail(Value, $sformatf({"read %0.1f nA for %0.1f nA of signal on %0.1f nA dark, ",
                             "%0.1f us after HOLD began, tolerance %0.1f nA"},
                            ((out - vref) / RT) * 1e9, frame_signal * 1e9, frame_dark * 1e9,
                            since_hold * 1e-3, allowed * 1e9));
    end else begin
      if ($abs(error) > worst_error) worst_error = $abs(error);
      if (allowed - $abs(error) < least_margin) least_margin = allowed - $abs(error);
    end
    if (!read_this_frame) begin
      reads++;
      read_this_frame = 1'b1;
      if (since_hold > longest_hold) longest_hold = since_hold;
    end
  endtask

  // A track read is the whole photocurrent, I_B0 - I_track and the offset aside. A read
  // whose settling part of the tolerance is below 1 nA counts as settled.
  task automatic check_track_read();
    real error, allowed;
    error = (out - vref) / RT - photocurrent;
    allowed = track_tolerance($realtime);
    track_reads++;
    if (!($abs(error) <= allowed)) begin
      fail(TrackValue, $sformatf("read %0.1f nA for %0.1f nA of light, tolerance %0.1f nA",
                                 ((out - vref) / RT) * 1e9, photocurrent * 1e9, allowed * 1e9));
    end else begin
      if ($abs(error) > worst_track_error) worst_track_error = $abs(error);
      if (allowed - $abs(error) < least_track_margin) least_track_margin = allowed - $abs(error);
      if (wake_settle($realtime) < 1.0e-9) begin
        settled_track_reads++;
        if ($abs(error) > worst_settled_error) worst_settled_error = $abs(error);
      end
    end
  endtask

  function automatic int expected_phase();
    case (mode)
      Frame:   return phase;
      Track:   return Tracking;
      default: return Idle;
    endcase
  endfunction

  always @(negedge clk) begin : monitor
    int  seen, expected;
    bit  awake;
    if (started) begin
      if (rst_n !== 1'b1 || reset_seen) begin
        reset_seen = 1'b0;
        if ((^{pwr_on, sample, hold, valid}) === 1'bx)
          fail(Unknown, $sformatf("pwr_on sample hold valid = %b %b %b %b after reset",
                                  pwr_on, sample, hold, valid));
        else if ({sample, hold, valid} !== 3'b000)
          fail(Order, $sformatf("sample hold valid = %b %b %b after reset", sample, hold, valid));
        else if (pwr_on !== en)
          fail(Power, $sformatf("pwr_on %b with en %b after reset", pwr_on, en));
        seen_before = Idle;
        expected_before = Idle;
        run = 0;
      end else begin
        seen = decode(sample, hold, valid);
        expected = expected_phase();
        awake = mode != Sleep;

        // A new frame, as the outputs or the reference show it
        if ((seen == Sample && seen_before != Sample) || (seen == Tracking && seen_before != Tracking)
            || (expected == Sample && expected_before != Sample && sure)
            || (expected == Tracking && expected_before != Tracking && sure)) begin
          frame++;
          reported = '0;
          read_this_frame = 1'b0;
        end

        // Forbidden phase pairs, whatever the reference expects
        if ((^{pwr_on, sample, hold, valid}) === 1'bx) begin
          fail(Unknown, $sformatf("pwr_on sample hold valid = %b %b %b %b",
                                  pwr_on, sample, hold, valid));
          seen = Bad;
        end else if (seen == Bad) begin
          if (sample && !hold)
            fail(Pair, $sformatf("sample %b, hold %b, valid %b", sample, hold, valid));
          else
            fail(Valid, $sformatf("valid with sample %b, hold %b", sample, hold));
        end else if ((seen == Hold || seen == Read) && seen_before != Sample && seen_before != Hold
                     && seen_before != Read) begin
          fail(Entry, $sformatf("%s right after %s", phase_name(seen), phase_name(seen_before)));
        end

        if (seen != Bad && sure) begin
          if (seen != expected) begin
            if ((seen == Sample || seen == Tracking) && seen_before == Idle && mode == Wake)
              fail(Start, $sformatf("%s began %0d edges after en rose, expected %0d",
                                    phase_name(seen), edges - wake_rise, StartEdges));
            else if ((seen == Sample || seen == Tracking) && seen_before == Idle)
              fail(Start, $sformatf("%s began in SLEEP, %0d edges after the last en rise",
                                    phase_name(seen), edges - last_rise));
            else if ((expected == Sample || expected == Tracking) && from_wake)
              fail(Start, $sformatf("no %s %0d edges after en rose", phase_name(expected),
                                    StartEdges));
            else if (seen_before == expected_before && seen == seen_before)
              fail(Length, $sformatf("%s lasted more than %0d cycles",
                                     phase_name(seen), cycles_of(seen)));
            else if (seen_before == expected_before && expected == expected_before)
              fail(Length, $sformatf("%s lasted %0d cycles, expected %0d",
                                     phase_name(seen_before), run, cycles_of(seen_before)));
            else if (seen == Read || expected == Read || seen == Tracking || expected == Tracking)
              fail(Valid, $sformatf("saw %s where %s was due", phase_name(seen), phase_name(expected)));
            else
              fail(Order, $sformatf("saw %s where %s was due", phase_name(seen), phase_name(expected)));

            // Follow the sequencer from here
            if (seen == Idle) begin
              mode = Sleep;
              sure = 1'b0;
            end else if (seen == Tracking) begin
              mode = Track;
            end else begin
              mode = Frame;
              phase = seen;
              left = (seen == seen_before) ? 1 : cycles_of(seen);
            end
          end else if ((seen == Sample || seen == Tracking) && from_wake
                       && edges - wake_rise != StartEdges) begin
            fail(Start, $sformatf("%s began %0d edges after en rose, expected %0d",
                                  phase_name(seen), edges - wake_rise, StartEdges));
          end

          if (pwr_on !== (en | awake))
            fail(Power, $sformatf("pwr_on %b with en %b in %s", pwr_on, en,
                                  awake ? "a frame" : "SLEEP"));
        end else if ((seen == Sample && seen_before != Sample)
                     || (seen == Tracking && seen_before != Tracking)) begin
          // After a lost step the reference waits for the next frame to pick up again
          if (seen == Sample) begin
            mode = Frame;
            phase = Sample;
            left = SampleCycles;
          end else begin
            mode = Track;
          end
          sure = 1'b1;
        end

        if (seen_before == Read && seen != Read) frames_done++;
        if (seen_before == Tracking && seen != Tracking) tracks_done++;
        if (seen == Read) check_read();
        if (seen == Tracking) check_track_read();

        run = (seen == seen_before) ? run + 1 : 1;
        seen_before = seen;
        expected_before = expected_phase();
      end
    end
  end

  // pwr_on follows en at once
  always @(en) begin
    #0.001;
    if (started && sure && pwr_on !== (en | (mode != Sleep)))
      fail(Power, $sformatf("pwr_on %b just after en went to %b", pwr_on, en));
  end

  // Stimulus helpers
  // Inputs change through nonblocking writes, so an edge of en, rst_n, track or
  // hold_cycles that falls on a clk edge is taken at the next one, in the RTL and in the
  // netlist alike.
  int rise_phases = 0, fall_phases = 0, hold_picks = 0, mode_changes = 0;
  int resets [6][2];

  task automatic after_edge(int sixteenths);
    @(posedge clk);
    #(sixteenths * half_period / 8.0);
  endtask

  // The next hold_cycles: every fourth one from the listed values in turn, the others
  // drawn over the whole range
  function automatic int next_hold();
    int value;
    value = (hold_picks % 4 == 0) ? listed_hold((hold_picks / 4) % Listed) : draw(0, 64);
    hold_picks++;
    return value;
  endfunction

  task automatic set_modes(logic tracked);
    track <= tracked;
    hold_cycles <= 6'(next_hold());
  endtask

  task automatic wait_done(bit tracked, int count, int cycles, string what);
    int target;
    target = (tracked ? tracks_done : frames_done) + count;
    repeat (cycles) begin
      if ((tracked ? tracks_done : frames_done) >= target) return;
      @(negedge clk);
    end
    if ((tracked ? tracks_done : frames_done) < target)
      fail(Stall, $sformatf("%s: %0d %s did not end within %0d cycles", what, count,
                            tracked ? "track frames" : "frames", cycles));
  endtask

  task automatic wait_sleep();
    repeat (3 * LongestFrame + 2 * StartEdges) begin
      @(negedge clk);
      if (mode == Sleep && meta0 == 1'b0 && meta1 == 1'b0 && decode(sample, hold, valid) == Idle
          && pwr_on === 1'b0)
        return;
    end
    fail(Stall, "the sequencer did not return to SLEEP");
  endtask

  // States of the table, for the reset cases
  localparam int States = 6;

  function automatic string state_name(int state);
    case (state)
      0:       return "sleep";
      1:       return "wake";
      2:       return "sample";
      3:       return "hold";
      4:       return "read";
      default: return "track";
    endcase
  endfunction

  function automatic bit in_state(int state);
    case (state)
      0:       return mode == Sleep;
      1:       return mode == Wake;
      2:       return mode == Frame && phase == Sample;
      3:       return mode == Frame && phase == Hold;
      4:       return mode == Frame && phase == Read;
      default: return mode == Track;
    endcase
  endfunction

  task automatic wait_state(int state, int cycles, output bit found);
    found = 1'b0;
    repeat (cycles) begin
      @(negedge clk);
      if (in_state(state)) begin
        found = 1'b1;
        return;
      end
    end
    fail(Stall, $sformatf("no %s state within %0d cycles", state_name(state), cycles));
  endtask

  // Back-to-back frames, en falling somewhere in the last one
  task automatic burst();
    int count;
    set_modes(1'b0);
    count = 1 + draw(0, 6);
    repeat (1 + draw(0, 4)) @(posedge clk);
    after_edge(rise_phases++ % 16);
    en <= 1'b1;
    wait_done(1'b0, count - 1, (count - 1) * LongestFrame + StartEdges + 4, "back-to-back frames");
    repeat (draw(0, FrameCycles + (count == 1 ? StartEdges : 0))) @(posedge clk);
    after_edge(fall_phases++ % 16);
    en <= 1'b0;
    wait_sleep();
  endtask

  // en falls and rises again inside a frame
  task automatic toggle();
    set_modes(1'b0);
    repeat (2) @(posedge clk);
    after_edge(rise_phases++ % 16);
    en <= 1'b1;
    repeat (draw(0, StartEdges + FrameCycles)) @(posedge clk);
    after_edge(fall_phases++ % 16);
    en <= 1'b0;
    repeat (1 + draw(0, FrameCycles / 2)) @(posedge clk);
    after_edge(rise_phases++ % 16);
    en <= 1'b1;
    wait_done(1'b0, 1, 2 * LongestFrame + StartEdges + 4, "en toggled in a frame");
    after_edge(fall_phases++ % 16);
    en <= 1'b0;
    wait_sleep();
  endtask

  // A pulse of en inside one clk cycle is never taken
  task automatic pulse();
    int sixteenths;
    sixteenths = 1 + draw(0, 13);
    after_edge(sixteenths);
    en <= 1'b1;
    #(half_period / 8.0);
    en <= 1'b0;
    repeat (2 * StartEdges) @(negedge clk);
  endtask

  // A track frame of a few cycles to a few tens, sometimes with en dropped inside WAKE
  task automatic track_frame();
    set_modes(1'b1);
    half_period <= FastPeriod / 2.0;
    repeat (2) @(posedge clk);
    after_edge(rise_phases++ % 16);
    en <= 1'b1;
    track_light_start();
    repeat ((draw(0, 5) == 0) ? draw(0, StartEdges) : StartEdges + draw(0, 100)) @(posedge clk);
    after_edge(fall_phases++ % 16);
    en <= 1'b0;
    wait_done(1'b1, 1, StartEdges + 8, "track frame");
    wait_sleep();
  endtask

  // track and hold_cycles moved while en is high, some moves right on a clk edge. The
  // reference takes them where the sequencer does, so every check stays on.
  task automatic change();
    logic tracked;
    int   moves;
    tracked = draw(0, 3) == 0;
    set_modes(tracked);
    repeat (2) @(posedge clk);
    after_edge(rise_phases++ % 16);
    en <= 1'b1;
    if (tracked) track_light_start();
    moves = 2 + draw(0, 5);
    repeat (moves) begin
      repeat (draw(0, FrameCycles)) @(posedge clk);
      if (draw(0, 2) == 0) @(posedge clk);
      else after_edge(draw(0, 16));
      if (draw(0, 2) == 0) track <= ~track;
      else hold_cycles <= 6'(next_hold());
      mode_changes++;
    end
    repeat (draw(0, FrameCycles)) @(posedge clk);
    after_edge(fall_phases++ % 16);
    en <= 1'b0;
    wait_sleep();
  endtask

  // Reset asserted in one state with en at one level, then a frame of the same mode
  task automatic reset_in(int state, logic level);
    bit found;
    bit tracked;
    int stay;
    found = 1'b1;
    stay = 0;
    tracked = state == 5;
    set_modes(tracked);
    repeat (2) @(posedge clk);
    if (state == 0) begin
      if (level) begin
        after_edge(rise_phases++ % 16);
        en <= 1'b1;
      end else begin
        repeat (1 + draw(0, 4)) @(posedge clk);
      end
    end else begin
      after_edge(rise_phases++ % 16);
      en <= 1'b1;
      if (tracked) track_light_start();
      wait_state(state, StartEdges + 2 * LongestFrame, found);
      if (found) begin
        stay = draw(0, tracked ? 8 : left);
        if (level == 1'b0) en <= 1'b0;
      end
    end

    if (found) begin
      if (stay == 0) begin
        #(draw(0, 16) * half_period / 16.0);
      end else begin
        repeat (stay - 1) @(posedge clk);
        after_edge(draw(0, 16));
      end
      rst_n <= 1'b0;
      resets[state][level]++;
      repeat (1 + draw(0, 3)) @(posedge clk);
      #(draw(0, 16) * half_period / 8.0);
      rst_n <= 1'b1;
    end

    if (en !== 1'b1) begin
      repeat (1 + draw(0, 4)) @(posedge clk);
      after_edge(rise_phases++ % 16);
      en <= 1'b1;
      if (tracked) track_light_start();
    end
    if (tracked) begin
      repeat (StartEdges + 4) @(posedge clk);
    end else begin
      wait_done(1'b0, 1, StartEdges + LongestFrame + 4, "after reset");
    end
    after_edge(fall_phases++ % 16);
    en <= 1'b0;
    if (tracked) wait_done(1'b1, 1, 8, "track frame after reset");
    wait_sleep();
  endtask

  // Coverage
  // A run that never met a listed hold length, a track frame or a move while en was
  // high has not checked them, which counts as a failure.
  task automatic check_coverage();
    for (int k = 0; k < Listed; k++)
      if (hold_frames[k] == 0)
        fail(Coverage, $sformatf("no frame with hold_cycles %0d", listed_hold(k)));
    if (drawn_hold_frames == 0) fail(Coverage, "no frame with a drawn hold_cycles");
    if (tracks_done == 0 || settled_track_reads == 0) fail(Coverage, "no settled track read");
    if (mode_changes == 0) fail(Coverage, "no mode change while en was high");
    for (int state = 0; state < States; state++)
      for (int level = 0; level < 2; level++)
        if (resets[state][level] == 0)
          fail(Coverage, $sformatf("no reset in %s with en %0d", state_name(state), level));
  endtask

  // Episodes
  int episodes = 0, reset_cases = 0;

  initial begin
    #1 rst_n <= 1'b0;
    repeat (3) @(posedge clk);
    #(FastPeriod / 4.0) rst_n <= 1'b1;
    started = 1'b1;
    repeat (2) @(posedge clk);

    while (frames_done < PlannedFrames && episodes < 4 * PlannedFrames) begin
      case (episodes % 10)
        0, 2, 5: burst();
        1, 6:    toggle();
        4:       pulse();
        8:       track_frame();
        9:       change();
        default: begin
          // every state of the table, each with en low and high
          reset_in((reset_cases / 2) % States, reset_cases % 2);
          reset_cases++;
        end
      endcase
      episodes++;
    end

    frame++;
    reported = '0;
    check_coverage();

    $display("frames_planned = %0d", PlannedFrames);
    $display("frames = %0d", frames_done);
    $display("reads = %0d", reads);
    $display("slow_frames = %0d", slow_frames);
    $display("track_frames = %0d", tracks_done);
    $display("track_reads = %0d", track_reads);
    $display("track_reads_settled = %0d", settled_track_reads);
    $display("mode_changes = %0d", mode_changes);
    $display("episodes = %0d", episodes);
    for (int k = 0; k < Listed; k++)
      $display("hold_frames_%0d = %0d", listed_hold(k), hold_frames[k]);
    $display("hold_frames_drawn = %0d", drawn_hold_frames);
    for (int state = 0; state < States; state++)
      for (int level = 0; level < 2; level++)
        $display("resets_%s_en%0d = %0d", state_name(state), level, resets[state][level]);
    $display("longest_hold_us = %0.3f", longest_hold * 1e-3);
    $display("tolerance_offset_na = %0.4f", offset_term * 1e9);
    $display("tolerance_injection_na = %0.4f", injection_term * 1e9);
    $display("tolerance_droop_na_per_us = %0.6f", $abs(DROOP) * 1e3);
    $display("tolerance_settle_na = %0.6f", settle_term(HoldCycles * FastPeriod - LightDelay) * 1e9);
    $display("tolerance_na_at_10us = %0.4f", tolerance(10_000.0, 10_000.0 - LightDelay) * 1e9);
    $display("tolerance_na_at_100us = %0.4f", tolerance(100_000.0, 100_000.0 - LightDelay) * 1e9);
    $display("tolerance_track_settled_na = %0.4f", (offset_term + $abs(TRACK) + Rounding) * 1e9);
    $display("read_error_max_na = %0.4f", worst_error * 1e9);
    $display("read_margin_min_na = %0.4f", least_margin * 1e9);
    $display("track_error_max_na = %0.4f", worst_track_error * 1e9);
    $display("track_error_settled_max_na = %0.4f", worst_settled_error * 1e9);
    $display("track_margin_min_na = %0.4f", least_track_margin * 1e9);
    for (int kind = 0; kind < Kinds; kind++)
      $display("failures of %s: %0d", kind_name(kind), by_kind[kind]);
    $display("repeats within a frame, not counted: %0d", repeats);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule

// Real-number model of the analog channel (afe), with its ports. In WAKE the memory sources
// the standing current, so out follows the whole photocurrent. At the end of SAMPLE the
// memory keeps the dark current it saw plus an injection error that depends on it; in HOLD
// and READ that held current droops, and out reads the difference. Out and vref move towards
// each state's value with that state's time constant, evaluated at every event and on a
// fixed step, so no continuous-time solver is needed.
`timescale 1ns / 1ps

module afe_model #(
  parameter real RT         = 50.0e3,   // ohm
  parameter real VOS        = 0.0,      // op-amp offset, out referred, V
  parameter real VREF       = 1.2,      // V
  parameter real TRACK      = 0.0,      // I_B0 - I_track in WAKE, A
  parameter real INJ_0      = 0.0,      // held minus sampled current at 0, 5 and 10 uA dark, A
  parameter real INJ_5      = 0.0,
  parameter real INJ_10     = 0.0,
  parameter real DROOP      = 0.0,      // A/s
  parameter real TAU_READ   = 0.2e-6,   // s
  parameter real TAU_WAKE   = 0.5e-6,   // s
  parameter real OUT_SLEEP  = 3.3,      // V
  parameter real VREF_SLEEP = 3.3,      // V
  parameter real STEP_NS    = 10.0
) (
  input  real  in,                      // photocurrent leaving the input, A
  output real  out,
  output real  vref,
  input  logic pwr_on,
  input  logic sample,
  input  logic hold
);

  typedef enum {SLEEP, WAKE, SAMPLE, HOLD, FORBIDDEN} phase_t;

  phase_t phase = SLEEP;
  real    held = 0.0;                   // held dark current, I_B0 taken out, A
  real    held_at = 0.0;                // s
  real    last = 0.0;                   // s
  real    out_target, vref_target;
  real    not_a_number;

  initial begin
    not_a_number = 0.0 / 0.0;
    out = OUT_SLEEP;
    vref = VREF_SLEEP;
    out_target = OUT_SLEEP;
    vref_target = VREF_SLEEP;
  end

  function automatic real now();
    return $realtime * 1.0e-9;
  endfunction

  // Injection through 0, 5 and 10 uA (Lagrange)
  function automatic real injection(real dark);
    real a, b, c;
    a = (dark - 5.0e-6) * (dark - 10.0e-6) / ((0.0 - 5.0e-6) * (0.0 - 10.0e-6));
    b = (dark - 0.0) * (dark - 10.0e-6) / ((5.0e-6 - 0.0) * (5.0e-6 - 10.0e-6));
    c = (dark - 0.0) * (dark - 5.0e-6) / ((10.0e-6 - 0.0) * (10.0e-6 - 5.0e-6));
    return a * INJ_0 + b * INJ_5 + c * INJ_10;
  endfunction

  function automatic phase_t decode(logic pwr_on, logic sample, logic hold);
    if (pwr_on !== 1'b1) return SLEEP;
    if (sample === 1'b1 && hold === 1'b1) return SAMPLE;
    if (sample === 1'b0 && hold === 1'b1) return HOLD;
    if (sample === 1'b0 && hold === 1'b0) return WAKE;
    return FORBIDDEN;
  endfunction

  function automatic real tau(phase_t phase);
    return (phase == HOLD || phase == SAMPLE) ? TAU_READ : TAU_WAKE;
  endfunction

  // Move out and vref from the last evaluation to now
  task automatic advance();
    real t, settle;
    t = now();
    settle = 1.0 - $exp(-(t - last) / tau(phase));
    out = out + (out_target - out) * settle;
    vref = vref + (vref_target - vref) * settle;
    last = t;
  endtask

  // Targets of the present phase
  task automatic retarget();
    real current;
    case (phase)
      SLEEP: begin
        out_target = OUT_SLEEP;
        vref_target = VREF_SLEEP;
      end
      WAKE: begin
        out_target = VREF + VOS + RT * (in + TRACK);
        vref_target = VREF;
      end
      SAMPLE: begin
        out_target = VREF + VOS;
        vref_target = VREF;
      end
      HOLD: begin
        current = held + DROOP * (now() - held_at);
        out_target = VREF + VOS + RT * (in - current);
        vref_target = VREF;
      end
      default: begin
        out_target = not_a_number;
        vref_target = VREF;
      end
    endcase
  endtask

  // Phase changes
  always @(pwr_on or sample or hold) begin
    phase_t next;
    advance();
    next = decode(pwr_on, sample, hold);

    // The memory keeps what it sampled only across the SAMPLE to HOLD edge. Any other way
    // into HOLD (from WAKE, from SLEEP, through a forbidden pair) holds nothing defined.
    if (next == HOLD && phase != HOLD) begin
      held = (phase == SAMPLE) ? in + injection(in) : not_a_number;
      held_at = now();
    end
    if (next == SLEEP || next == FORBIDDEN) held = not_a_number;

    phase = next;
    retarget();
  end

  always @(in) begin
    advance();
    retarget();
  end

  always #(STEP_NS) begin
    advance();
    retarget();
  end

endmodule

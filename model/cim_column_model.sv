// Real-number model of the Tansum column around its own control logic.
`timescale 1ns / 1ps

// The defaults are the model bench's figures at the typical corner.
module cim_column_model #(
  parameter real    GAIN        = 1.0035,   // closed-loop gain against VDD/48 per count
  parameter real    OFFSET      = 1.32e-3,  // V, output at count 0 less VCM
  parameter real    TAU         = 48.6e-9,  // s, evaluation settling after the slew
  parameter real    SLEW        = 0.86e6,   // V/s
  parameter real    RESET_TAU   = 194e-9,   // s, return to VCM + OFFSET after EVAL falls
  parameter real    VRZ         = 0.457,    // V, in test mode
  parameter real    NB          = 0.281,    // V
  parameter real    VRZ_SHIFT   = 0.457,    // V, VRZ follower
  parameter real    NB_SHIFT    = 0.480,    // V, NB follower
  parameter real    TPIN_IDLE   = 0.0,      // V, TPIN while the mux is off
  parameter real    NOISE_RMS   = 386e-6,   // V, frozen at each evaluation
  parameter bit     NOISE_ON    = 1'b1,
  parameter integer SEED        = 1,
  parameter [15:0]  POWER_UP    = 16'h0000, // weights before the first write
  parameter real    UPDATE      = 2.0       // ns between output updates
) (
  input  logic        CLK,
  input  logic        EVAL,
  input  logic [15:0] ACT,
  input  logic        RST_N,
  input  logic [3:0]  WADDR,
  input  logic        WDATA,
  input  logic        WE,
  input  logic        TEST,
  output logic        TDONE,
  input  real         VDD,
  input  real         VCM,
  output real         VOUT,
  output real         TPIN
);

  localparam real UNITS_FEEDBACK = 48.0;

  // CONTROL
  wire [15:0] wl;
  wire        pre_n, wen, din, rst, rstb, testb, inject;
  wire [3:0]  sel, selb;

  column_ctrl control (
    .clk   (CLK),
    .rst_n (RST_N),
    .eval  (EVAL),
    .test  (TEST),
    .we    (WE),
    .waddr (WADDR),
    .wdata (WDATA),
    .act0  (ACT[0]),
    .wl    (wl),
    .pre_n (pre_n),
    .wen   (wen),
    .din   (din),
    .rst   (rst),
    .rstb  (rstb),
    .sel   (sel),
    .selb  (selb),
    .testb (testb),
    .inj   (inject),
    .tdone (TDONE)
  );

  // WEIGHTS
  // A cell takes din for as long as its wordline and the write enable are both high.
  logic [15:0] weights = POWER_UP;

  always @(wl or wen or din)
    for (int row = 0; row < 16; row++)
      if (wl[row] === 1'b1 && wen === 1'b1)
        weights[row] = din;

  // COUNT
  // Only plates that move while EVAL is high reach the output, so the count is the
  // number of raised plates less the number already raised when EVAL rose.
  function automatic integer raised_plates(input logic [15:0] stored, input logic [15:0] act, input logic unit);
    raised_plates = (unit === 1'b1);
    for (int row = 0; row < 16; row++)
      raised_plates += (stored[row] === 1'b1 && act[row] === 1'b1);
  endfunction

  integer raised_at_release = 0;
  integer count = 0;
  real    noise = 0.0;
  integer noise_seed = SEED;

  // SETTLING SEGMENTS
  // Every change of count or phase starts a segment from the present output. Its final
  // level follows VCM and VDD as they are, so a supply ramp needs no event of its own.
  real    segment_start = 0.0;
  real    segment_from = 0.0;
  bit     segment_slews = 1'b0;
  real    segment_tau = RESET_TAU;
  bit     phase_evaluate = 1'b0;

  function automatic real seconds();
    seconds = $realtime * 1e-9;
  endfunction

  function automatic real remaining(input real step, input real elapsed, input bit slews, input real tau);
    real linear_end;
    if (elapsed <= 0.0)
      remaining = step;
    else if (!slews || step <= SLEW * tau)
      remaining = step * $exp(-elapsed / tau);
    else begin
      linear_end = (step - SLEW * tau) / SLEW;
      if (elapsed < linear_end)
        remaining = step - SLEW * elapsed;
      else
        remaining = SLEW * tau * $exp(-(elapsed - linear_end) / tau);
    end
  endfunction

  function automatic real final_level();
    if (phase_evaluate)
      final_level = VCM + OFFSET + noise - count * GAIN * VDD / UNITS_FEEDBACK;
    else
      final_level = VCM + OFFSET;
  endfunction

  function automatic real level_now();
    real target, step, left;
    target = final_level();
    step = target - segment_from;
    left = remaining(step < 0.0 ? -step : step, seconds() - segment_start, segment_slews, segment_tau);
    level_now = step < 0.0 ? target + left : target - left;
  endfunction

  // The present level is taken before the count or phase changes, since the level
  // follows the final level of the segment that is ending.
  task automatic start_segment(input real present);
    segment_from  = present;
    segment_start = seconds();
    segment_slews = phase_evaluate;
    segment_tau   = phase_evaluate ? TAU : RESET_TAU;
    VOUT          = present;
  endtask

  // EVENTS
  real present_level;

  always @(EVAL) begin
    present_level = level_now();
    phase_evaluate = EVAL === 1'b1;
    count          = 0;
    if (phase_evaluate) begin
      raised_at_release = raised_plates(weights, ACT, inject);
      noise             = NOISE_ON ? NOISE_RMS * $dist_normal(noise_seed, 0, 1000000) / 1.0e6 : 0.0;
    end
    start_segment(present_level);
  end

  always @(ACT or inject or weights) begin
    if (phase_evaluate && raised_plates(weights, ACT, inject) - raised_at_release != count) begin
      present_level = level_now();
      count         = raised_plates(weights, ACT, inject) - raised_at_release;
      start_segment(present_level);
    end
  end

  // OUTPUTS
  initial begin
    VOUT = 0.0;
    forever begin
      #(UPDATE);
      VOUT = level_now();
    end
  end

  always @* begin
    if (TEST !== 1'b1)
      TPIN = TPIN_IDLE;
    else
      case (sel)
        4'b0001: TPIN = VOUT;
        4'b0010: TPIN = VCM;
        4'b0100: TPIN = VRZ + VRZ_SHIFT;
        4'b1000: TPIN = NB + NB_SHIFT;
        default: TPIN = TPIN_IDLE;
      endcase
  end

endmodule

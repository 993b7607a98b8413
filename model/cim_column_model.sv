// Real-number model of the Tansum column around its own control logic.
`timescale 1ns / 1ps

// The defaults are the model bench's figures at the typical corner. The time parameters are
// given at full bias and at IBIAS/4, and BIAS_SCALE (IBIAS against its nominal 250 nA) picks a
// point between: time constants are interpolated linearly in 1/BIAS_SCALE, the slew rate linearly
// in BIAS_SCALE. The values at IBIAS/4 come from the model bench's block runs at that bias.
module cim_column_model #(
  parameter real    GAIN              = 1.0034,     // closed-loop gain against VDD/48 per count
  parameter real    OFFSET            = 1.32e-3,    // V, output at count 0 less VCM
  parameter real    TAU               = 48.5e-9,    // s, evaluation settling after the slew
  parameter real    SLEW              = 0.855e6,    // V/s
  parameter real    RESET_TAU         = 194e-9,     // s, return to VCM + OFFSET after EVAL falls
  parameter real    WAKE              = 1.61e-6,    // s, from sleep falling until t0 reads right
  parameter real    TAU_QUARTER       = 204e-9,     // s, at IBIAS/4
  parameter real    SLEW_QUARTER      = 0.217e6,    // V/s, at IBIAS/4
  parameter real    RESET_TAU_QUARTER = 743e-9,     // s, at IBIAS/4
  parameter real    WAKE_QUARTER      = 4.09e-6,    // s, at IBIAS/4
  parameter real    BIAS_SCALE        = 1.0,        // IBIAS against 250 nA, 0.25 to 1
  parameter real    VRZ               = 0.457,      // V, in test mode
  parameter real    NB                = 0.281,      // V
  parameter real    VRZ_SHIFT         = 0.457,      // V, VRZ follower
  parameter real    NB_SHIFT          = 0.480,      // V, NB follower
  parameter real    TPIN_IDLE         = 0.0,        // V, TPIN while the mux is off
  parameter real    NOISE_RMS         = 386e-6,     // V, frozen at each evaluation
  parameter bit     NOISE_ON          = 1'b1,
  parameter integer SEED              = 1,
  parameter [15:0]  POWER_UP          = 16'h0000,   // weights before the first write
  parameter real    UPDATE            = 2.0         // ns between output updates
) (
  input  logic        CLK,
  input  logic        EVAL,
  input  logic [15:0] ACT,
  input  logic        RST_N,
  input  logic [3:0]  WADDR,
  input  logic        WDATA,
  input  logic        WE,
  input  logic        TEST,
  input  logic        PD = 1'b0,   // a chip simulation that leaves it open runs awake
  output logic        TDONE,
  input  real         VDD,
  input  real         VCM,
  output real         VOUT,
  output real         TPIN
);

  localparam real UNITS_FEEDBACK = 48.0;

  // BIAS
  if (BIAS_SCALE < 0.25 || BIAS_SCALE > 1.0) begin : bias_scale_out_of_range
    $error("BIAS_SCALE must lie between 0.25 and 1");
  end

  localparam real TOWARDS_QUARTER   = (1.0 / BIAS_SCALE - 1.0) / 3.0;   // 0 at full bias, 1 at IBIAS/4
  localparam real TAU_AT_BIAS       = TAU + (TAU_QUARTER - TAU) * TOWARDS_QUARTER;
  localparam real RESET_TAU_AT_BIAS = RESET_TAU + (RESET_TAU_QUARTER - RESET_TAU) * TOWARDS_QUARTER;
  localparam real WAKE_AT_BIAS      = WAKE + (WAKE_QUARTER - WAKE) * TOWARDS_QUARTER;
  localparam real SLEW_AT_BIAS      = SLEW + (SLEW_QUARTER - SLEW) * (1.0 - BIAS_SCALE) / 0.75;

  // CONTROL
  wire [15:0] wl;
  wire        pre_n, wen, din, rst, rstb, testb, inject, sleep;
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
    .pd    (PD),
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
    .tdone (TDONE),
    .sleep (sleep),
    .sleepb ()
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
  real    segment_tau = RESET_TAU_AT_BIAS;
  bit     phase_evaluate = 1'b0;

  // POWER-DOWN
  // An evaluation whose t0 comes while the column sleeps or before the wake has ended reads
  // VCM + OFFSET whatever its count, as the transistors do: their loop is not back when the
  // plates move, so the charge is lost. A wake inside an evaluation loses it too, because the
  // reset switch opens at the wake and Cf keeps what the waking loop left on it.
  bit     asleep = 1'b0;
  real    wake_end = 0.0;
  bit     evaluation_lost = 1'b0;

  function automatic real seconds();
    seconds = $realtime * 1e-9;
  endfunction

  function automatic real remaining(input real step, input real elapsed, input bit slews, input real tau);
    real linear_end;
    if (elapsed <= 0.0)
      remaining = step;
    else if (!slews || step <= SLEW_AT_BIAS * tau)
      remaining = step * $exp(-elapsed / tau);
    else begin
      linear_end = (step - SLEW_AT_BIAS * tau) / SLEW_AT_BIAS;
      if (elapsed < linear_end)
        remaining = step - SLEW_AT_BIAS * elapsed;
      else
        remaining = SLEW_AT_BIAS * tau * $exp(-(elapsed - linear_end) / tau);
    end
  endfunction

  function automatic bit counting();
    counting = phase_evaluate && !asleep && !evaluation_lost;
  endfunction

  function automatic real final_level();
    if (asleep)
      final_level = VCM;
    else if (counting())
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
    segment_slews = counting();
    segment_tau   = counting() ? TAU_AT_BIAS : RESET_TAU_AT_BIAS;
    VOUT          = present;
  endtask

  // EVENTS
  real present_level;

  always @(EVAL) begin
    present_level   = level_now();
    phase_evaluate  = EVAL === 1'b1;
    count           = 0;
    evaluation_lost = 1'b0;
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
      if (asleep || seconds() < wake_end)
        evaluation_lost = 1'b1;
      start_segment(present_level);
    end
  end

  // Parked at VCM through the switch while asleep. The park and the wake follow the reset
  // loop's time constant, the nearest figure measured.
  always @(sleep) begin
    present_level = level_now();
    if (asleep && sleep !== 1'b1) begin
      wake_end = seconds() + WAKE_AT_BIAS;
      if (phase_evaluate)
        evaluation_lost = 1'b1;
    end
    asleep = sleep === 1'b1;
    start_segment(present_level);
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

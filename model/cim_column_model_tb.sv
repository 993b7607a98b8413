// Counts 0 to 16 and one injection on the column model, read at the ADC's hold.
`timescale 1ns / 1ps

module cim_column_model_tb;

  // MODEL
  parameter real    GAIN              = 1.0;
  parameter real    OFFSET            = 0.0;
  parameter real    TAU               = 80e-9;
  parameter real    SLEW              = 0.95e6;
  parameter real    RESET_TAU         = 100e-9;
  parameter real    WAKE              = 1.5e-6;
  parameter real    TAU_QUARTER       = 4.0 * TAU;
  parameter real    SLEW_QUARTER      = SLEW / 4.0;
  parameter real    RESET_TAU_QUARTER = 4.0 * RESET_TAU;
  parameter real    WAKE_QUARTER      = 4.0 * WAKE;
  parameter real    BIAS_SCALE        = 1.0;
  parameter real    VRZ               = 0.25;
  parameter real    NB                = 0.5;
  parameter real    VRZ_SHIFT         = 0.48;
  parameter real    NB_SHIFT          = 0.45;
  parameter real    NOISE_RMS         = 0.0;
  parameter bit     NOISE_ON          = 1'b0;
  parameter integer SEED              = 1;

  // SUPPLY AND TIMING (V, ns)
  parameter real VDD_LEVEL   = 1.2;
  parameter real VCM_LEVEL   = 0.75;
  parameter real START       = 20000.0;
  parameter real EVAL_PERIOD = 10000.0;
  parameter real EVAL_HIGH   = 8000.0;
  parameter real ACT_DELAY   = 500.0;
  parameter real HOLD_LEAD   = 100.0;
  parameter real ACT_RELEASE = 500.0;
  parameter real CLK_PERIOD  = 1000.0;
  parameter [63:0] ORDER     = 64'hfedcba9876543210;  // row raised for counts 1 to 16, lowest nibble first

  logic        CLK = 1'b0;
  logic        EVAL = 1'b0;
  logic [15:0] ACT = 16'd0;
  logic        RST_N = 1'b0;
  logic [3:0]  WADDR = 4'd0;
  logic        WDATA = 1'b0;
  logic        WE = 1'b0;
  logic        TEST = 1'b0;
  logic        PD = 1'b0;
  logic        TDONE;
  real         VDD = 0.0;
  real         VCM = 0.0;
  real         VOUT, TPIN;

  cim_column_model #(
    .GAIN(GAIN), .OFFSET(OFFSET), .TAU(TAU), .SLEW(SLEW), .RESET_TAU(RESET_TAU), .WAKE(WAKE),
    .TAU_QUARTER(TAU_QUARTER), .SLEW_QUARTER(SLEW_QUARTER), .RESET_TAU_QUARTER(RESET_TAU_QUARTER),
    .WAKE_QUARTER(WAKE_QUARTER), .BIAS_SCALE(BIAS_SCALE),
    .VRZ(VRZ), .NB(NB), .VRZ_SHIFT(VRZ_SHIFT), .NB_SHIFT(NB_SHIFT),
    .NOISE_RMS(NOISE_RMS), .NOISE_ON(NOISE_ON), .SEED(SEED)
  ) dut (.*);

  function automatic logic [15:0] raised(input integer count);
    raised = 16'd0;
    for (int step = 0; step < count; step++)
      raised[ORDER[4 * step +: 4]] = 1'b1;
  endfunction

  // Writes one row a clock, inputs leading the rising edge by 50 ns as in the transistor benches.
  task automatic write_row(input logic [3:0] row, input logic value);
    WE    = 1'b1;
    WADDR = row;
    WDATA = value;
    #50 CLK = 1'b1;
    #(CLK_PERIOD / 2) CLK = 1'b0;
    #(CLK_PERIOD / 2 - 50);
  endtask

  task automatic evaluate(input string kind, input integer count, input logic [15:0] rows, input bit unit);
    real start;
    start = $realtime;
    EVAL = 1'b1;
    #(ACT_DELAY);
    ACT = rows;
    if (unit)
      force dut.inject = 1'b1;
    #(EVAL_HIGH - ACT_DELAY - HOLD_LEAD);

    // VOUT moves on the model's update grid, which the hold instant lies on, so it is read
    // half a nanosecond later, once the update at that instant has taken place.
    #0.5 $display("hold %s %0d %.3f %.9f", kind, count, $realtime - 0.5, VOUT);
    #(HOLD_LEAD - 0.5);
    EVAL = 1'b0;
    #(ACT_RELEASE);
    ACT = 16'd0;
    if (unit)
      release dut.inject;
    #(start + EVAL_PERIOD - $realtime);
  endtask

  initial begin
    VDD = VDD_LEVEL;
    VCM = VCM_LEVEL;
    #(CLK_PERIOD) RST_N = 1'b1;

    // WEIGHTS
    for (int row = 0; row < 16; row++)
      write_row(row[3:0], 1'b1);
    WE = 1'b0;
    #(START - $realtime);
    if (dut.weights !== 16'hffff)
      $fatal(1, "weights read %h after writing all ones", dut.weights);

    // COUNTS
    for (int count = 0; count <= 16; count++)
      evaluate("count", count, raised(count), 1'b0);

    // INJECTION
    // Injection is armed only by the test sequence, so the bench forces the control's output.
    evaluate("inject", 1, 16'd0, 1'b1);
    $finish;
  end

endmodule

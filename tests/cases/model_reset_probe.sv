// Count 16, the reset after it, the pin, and plates raised before EVAL, on the column model.
`timescale 1ns / 1ps

module model_reset_probe;

  logic        CLK = 1'b0, EVAL = 1'b0, RST_N = 1'b0, WDATA = 1'b0, WE = 1'b0, TEST = 1'b0, TDONE;
  logic [15:0] ACT = 16'd0;
  logic [3:0]  WADDR = 4'd0;
  real         VDD = 1.2, VCM = 0.75, VOUT, TPIN;

  cim_column_model #(
    .GAIN(1.0), .OFFSET(0.0), .TAU(50e-9), .SLEW(1e6), .RESET_TAU(200e-9),
    .NOISE_ON(1'b0), .POWER_UP(16'hffff), .UPDATE(1.0)
  ) dut (.*);

  initial begin
    #1000 RST_N = 1'b1;

    // COUNT 16
    #2000 EVAL = 1'b1;
    #500 ACT = 16'hffff;
    #7000 TEST = 1'b1;
    #400 $display("held = %.12f", VOUT);
    $display("pin_vout = %.12f", TPIN);
    TEST = 1'b0;
    #1 $display("pin_idle = %.12f", TPIN);
    #99 EVAL = 1'b0;

    // Updates fall on whole nanoseconds, so VOUT read half a nanosecond later is the level 200 ns after the fall.
    #200.5 $display("reset = %.12f", VOUT);
    #299.5 ACT = 16'd0;

    // RAISED BEFORE EVAL
    #1500 ACT = 16'h0003;
    #1000 EVAL = 1'b1;
    #500 ACT = 16'h000f;
    #7400 $display("unstored = %.12f", VOUT);
    $finish;
  end

endmodule

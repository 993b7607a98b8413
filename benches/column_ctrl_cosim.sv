// The routed column_ctrl behind one input vector and two output vectors, for ngspice's d_cosim.
`timescale 1ns / 1ps

// d_cosim's Icarus bridge keeps one 32-bit word of each port, and with 34 outputs in one vector
// ngspice hung at the first time step. The power-down lines therefore take a second vector.
module column_ctrl_cosim (
  input  logic [11:0] pins_in,    // CLK RST_N EVAL TEST WE WADDR0..3 WDATA ACT0 PD, left to right
  output logic [31:0] pins_out,   // WL0..15 PRE_N WEN DIN RST RSTB SEL0..3 SELB0..3 TESTB INJ TDONE
  output logic [1:0]  pins_power  // SLEEP SLEEPB
);

  logic [3:0]  waddr;
  logic [15:0] wl;
  logic [3:0]  sel, selb;

  // d_cosim hands a vector's bits over from its left index, so the SPICE port order reads left to right
  assign waddr = {pins_in[3], pins_in[4], pins_in[5], pins_in[6]};

  column_ctrl logic_netlist (
    .clk    (pins_in[11]),
    .rst_n  (pins_in[10]),
    .eval   (pins_in[9]),
    .test   (pins_in[8]),
    .we     (pins_in[7]),
    .waddr  (waddr),
    .wdata  (pins_in[2]),
    .act0   (pins_in[1]),
    .pd     (pins_in[0]),
    .wl     (wl),
    .pre_n  (pins_out[15]),
    .wen    (pins_out[14]),
    .din    (pins_out[13]),
    .rst    (pins_out[12]),
    .rstb   (pins_out[11]),
    .sel    (sel),
    .selb   (selb),
    .testb  (pins_out[2]),
    .inj    (pins_out[1]),
    .tdone  (pins_out[0]),
    .sleep  (pins_power[1]),
    .sleepb (pins_power[0])
  );

  for (genvar i = 0; i < 16; i++) begin : gen_wordline
    assign pins_out[31 - i] = wl[i];
  end

  for (genvar i = 0; i < 4; i++) begin : gen_select
    assign pins_out[10 - i] = sel[i];
    assign pins_out[6 - i]  = selb[i];
  end

endmodule

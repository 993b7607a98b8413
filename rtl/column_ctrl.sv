// Row decoder, write timing, reset switch and test mux decode of the Tansum column.
module column_ctrl (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        eval,
  input  logic        test,
  input  logic        we,
  input  logic [3:0]  waddr,
  input  logic        wdata,
  input  logic        act0,
  output logic [15:0] wl,
  output logic        pre_n,
  output logic        wen,
  output logic        din,
  output logic        rst,
  output logic        rstb,
  output logic [3:0]  sel,
  output logic [3:0]  selb,
  output logic        testb,
  output logic        inj,
  output logic        tdone
);

  // TEST SEQUENCER STATE
  logic [1:0] mux_step;     // VOUT, VCM, VRZ, NB
  logic       inject_armed;

  assign mux_step     = 2'd0;
  assign inject_armed = 1'b0;
  assign tdone        = 1'b0;

  // WRITE PORT
  logic       write_cycle;
  logic [3:0] row;
  logic       data;

  // Address and data load on every edge, which saves the enable muxes. They only
  // matter while write_cycle is set, and then they hold the values of its first edge.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      write_cycle <= 1'b0;
      row         <= 4'd0;
      data        <= 1'b0;
    end else begin
      write_cycle <= we & ~eval;
      row         <= waddr;
      data        <= wdata;
    end
  end

  assign pre_n = write_cycle;
  assign wen   = write_cycle;
  assign din   = data;

  // WORDLINES
  // Predecode two bits with the write enable and two without. Each row's own gate
  // takes clk directly, so the wordline falls one gate after the rising edge and
  // well before the registers move din, wen and the row.
  logic       row_enable;
  logic [3:0] low_select_n;
  logic [3:0] high_select_n;

  assign row_enable = write_cycle & ~eval;

  for (genvar i = 0; i < 4; i++) begin : gen_select
    assign low_select_n[i]  = ~(row_enable && row[1:0] == i);
    assign high_select_n[i] = ~(row[3:2] == i);
  end

  for (genvar i = 0; i < 16; i++) begin : gen_row
    wordline_gate driver (
      .clk      (clk),
      .low_n    (low_select_n[i % 4]),
      .high_n   (high_select_n[i / 4]),
      .wordline (wl[i])
    );
  end

  // RESET SWITCH
  // No register on this path, because clk idles through an evaluation.
  assign rst  = ~eval;
  assign rstb = eval;

  // TEST MUX AND INJECTION
  assign sel   = test ? 4'b0001 << mux_step : 4'b0000;
  assign selb  = ~sel;
  assign testb = ~test;
  assign inj   = inject_armed & act0;

endmodule

// A module of its own, so that synthesis can't move clk away from the last gate.
(* keep_hierarchy *)
module wordline_gate (
  input  logic clk,
  input  logic low_n,
  input  logic high_n,
  output logic wordline
);

  assign wordline = ~(clk | low_n | high_n);

endmodule

// Row decoder, write timing, reset switch, test mux decode, test sequencer and power-down of the Tansum column.
module column_ctrl (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        eval,
  input  logic        test,
  input  logic        we,
  input  logic [3:0]  waddr,
  input  logic        wdata,
  input  logic        act0,
  input  logic        pd,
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
  output logic        tdone,
  output logic        sleep,
  output logic        sleepb
);

  // TEST SEQUENCER
  // The tester runs evaluations 0 to 16 as counts 0 to 16, then one each on VCM, VRZ and NB,
  // the recovery at count 16 and the injection. CLK idles while EVAL is high, so the
  // evaluations are counted on EVAL's falling edge.
  localparam logic [4:0] FIRST_MUX_STEP = 5'd17;
  localparam logic [4:0] RECOVERY       = 5'd20;
  localparam logic [4:0] INJECTION      = 5'd21;
  localparam logic [4:0] DONE           = 5'd22;

  typedef enum logic [1:0] {CLEAR, THERMOMETER, CLEAR_AND_ARM, ARMED} step_t;

  logic       sequencer_reset_n;
  logic [4:0] evaluations;    // EVAL falls since TEST rose
  step_t      step;
  logic [4:0] next_row;       // rows written in this step
  logic       rows_done;
  logic       sequencer_write;
  logic       sequencing;
  logic [1:0] mux_step;       // VOUT, VCM, VRZ, NB

  always_comb sequencer_reset_n = rst_n & test;

  always_ff @(negedge eval or negedge sequencer_reset_n) begin
    if (!sequencer_reset_n)
      evaluations <= 5'd0;
    else if (evaluations != DONE)
      evaluations <= evaluations + 5'd1;
  end

  // A row of the thermometer code is written once the evaluation before it has ended,
  // in the reset phase after ACT has fallen, where the tester gives the clock.
  assign rows_done = next_row[4];

  always_comb begin
    case (step)
      CLEAR, CLEAR_AND_ARM: sequencer_write = !rows_done;
      THERMOMETER:          sequencer_write = !rows_done && next_row != evaluations;
      default:              sequencer_write = 1'b0;
    endcase
  end

  always_ff @(posedge clk or negedge sequencer_reset_n) begin
    if (!sequencer_reset_n) begin
      step     <= CLEAR;
      next_row <= 5'd0;
    end else if (sequencer_write) begin
      next_row <= next_row + 5'd1;
    end else begin
      case (step)
        CLEAR: begin
          step     <= THERMOMETER;
          next_row <= 5'd0;
        end
        THERMOMETER: if (evaluations == INJECTION) begin
          step     <= CLEAR_AND_ARM;
          next_row <= 5'd0;
        end
        CLEAR_AND_ARM: step <= ARMED;
        default: ;
      endcase
    end
  end

  assign tdone      = evaluations == DONE;
  assign sequencing = test & ~tdone;

  always_comb begin
    if (evaluations >= FIRST_MUX_STEP && evaluations < RECOVERY)
      mux_step = 2'(evaluations - FIRST_MUX_STEP + 5'd1);
    else
      mux_step = 2'd0;
  end

  // POWER-DOWN
  // The latch is open only while EVAL is low, so PD rising in an evaluation waits for EVAL's
  // fall and the evaluation is held normally. PD must never reach the latch's enable: one
  // opened by ~eval | ~pd takes new data and closes on the same PD edge, and when the data
  // wins the column sleeps before the ADC holds.
  logic pd_request;
  logic pd_latched;

  assign pd_request = pd & ~test;

  // The kit's latch with its clear is placed by name, because read_slang folds a latch's
  // clear into its enable, where RST_N would race the latch the same way.
`ifdef SYNTHESIS
  sg13g2_dllrq_1 pd_latch (.D(pd_request), .GATE_N(eval), .RESET_B(rst_n), .Q(pd_latched));
`else
  always_latch begin
    if (!rst_n)
      pd_latched <= 1'b0;
    else if (!eval)
      pd_latched <= pd_request;
  end
`endif

  // PD falling, or TEST rising, wakes the column at once without waiting for the latch.
  assign sleep  = pd_latched & pd_request;
  assign sleepb = ~sleep;

  // WRITE PORT
  logic       write_cycle;
  logic       write_enable;
  logic [3:0] row;
  logic       data;

  // Address and data load on every edge, which saves the enable muxes. They only
  // matter while write_cycle is set, and then they hold the values of its first edge.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      write_cycle <= 1'b0;
      row         <= 4'd0;
      data        <= 1'b0;
    end else if (sequencing) begin
      write_cycle <= sequencer_write & ~eval;
      row         <= next_row[3:0];
      data        <= step == THERMOMETER;
    end else begin
      write_cycle <= we & ~eval & ~sleep;
      row         <= waddr;
      data        <= wdata;
    end
  end

  // A write cycle that sleep meets is cut off at once.
  assign write_enable = write_cycle & ~sleep;
  assign pre_n        = write_enable;
  assign wen          = write_enable;
  assign din          = data;

  // WORDLINES
  // Predecode two bits with the write enable and two without. Each row's own gate
  // takes clk directly, so the wordline falls one gate after the rising edge and
  // well before the registers move din, wen and the row.
  logic       row_enable;
  logic [3:0] low_select_n;
  logic [3:0] high_select_n;

  assign row_enable = write_enable & ~eval;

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
  // No register on this path, because clk idles through an evaluation. Asleep, the switch
  // stays closed whatever EVAL does.
  assign rst  = ~eval | sleep;
  assign rstb = ~rst;

  // TEST MUX AND INJECTION
  assign sel   = test ? 4'b0001 << mux_step : 4'b0000;
  assign selb  = ~sel;
  assign testb = ~test;
  assign inj   = step == ARMED && evaluations == INJECTION && act0;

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

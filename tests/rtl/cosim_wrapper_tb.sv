// Random inputs into the d_cosim wrapper of the gate netlist and into the RTL, every output compared in SPICE port order.
`timescale 1ns / 1ps

module cosim_wrapper_tb;

  localparam int STEPS = 20000;
  localparam int SEED  = 20261226;

  logic        clk = 1'b0, rst_n = 1'b1, eval = 1'b0, test = 1'b0, we = 1'b0, wdata = 1'b0, act0 = 1'b0, pd = 1'b0;
  logic [3:0]  waddr = 4'd0;
  logic [15:0] wl;
  logic        pre_n, wen, din, rst, rstb, testb, inj, tdone, sleep, sleepb;
  logic [3:0]  sel, selb;
  logic [31:0] pins_out;
  logic [1:0]  pins_power;
  logic [33:0] expected;

  int seed = SEED;
  int pd_seed = SEED + 1;   // a stream of its own, so the other inputs walk as they did before PD
  int passed = 0;
  int done_seen = 0;
  int injections = 0;
  int sleeps = 0;
  int deferred_sleeps = 0;
  int failed = 0;
  logic was_asleep = 1'b0;
  logic eval_fell = 1'b0;

  column_ctrl_cosim gates (
    .pins_in  ({clk, rst_n, eval, test, we, waddr[0], waddr[1], waddr[2], waddr[3], wdata, act0, pd}),
    .pins_out   (pins_out),
    .pins_power (pins_power)
  );

  column_ctrl_rtl reference (.*);

  // The wrapper's outputs as the XSPICE port list names them, WL0 first
  assign expected = {wl[0], wl[1], wl[2], wl[3], wl[4], wl[5], wl[6], wl[7],
                     wl[8], wl[9], wl[10], wl[11], wl[12], wl[13], wl[14], wl[15],
                     pre_n, wen, din, rst, rstb, sel[0], sel[1], sel[2], sel[3],
                     selb[0], selb[1], selb[2], selb[3], testb, inj, tdone, sleep, sleepb};

  task automatic compare();
    #1;
    done_seen += tdone === 1'b1;
    injections += inj === 1'b1;
    if (sleep === 1'b1 && !was_asleep) begin
      sleeps++;
      deferred_sleeps += eval_fell;
    end
    was_asleep = sleep === 1'b1;
    eval_fell = 1'b0;
    if ({pins_out, pins_power} === expected) begin
      passed++;
    end else begin
      failed++;
      if (failed <= 10) $display("FAIL at %t: wrapper %b, RTL %b", $realtime, {pins_out, pins_power}, expected);
    end
  endtask

  // STIMULUS
  // Inputs never move on a clock edge, as on the chip. EVAL and TEST move seldom, so the sequencer walks
  // through its steps as well as resetting. PD moves 2 ns apart from EVAL: an edge of each at the same
  // instant is a race that the latch decides on silicon, and the netlist without delays can't show it.
  initial begin
    void'($urandom(seed));
    #1 rst_n = 1'b0;
    #4 rst_n = 1'b1;
    for (int step = 0; step < STEPS; step++) begin
      #4;
      we    = $urandom % 2;
      waddr = $urandom % 16;
      wdata = $urandom % 2;
      act0  = $urandom % 2;
      if ($urandom % 8 == 0) begin
        eval_fell = eval;
        eval = ~eval;
      end
      if ($urandom % 500 == 0) test = ~test;
      rst_n = $urandom % 2000 != 0;
      compare();
      #1;
      if ($unsigned($random(pd_seed)) % 40 == 0) pd = ~pd;
      compare();
      #2;
      clk = ~clk;
      compare();
    end
    // The walk must reach the end of the test sequence and both ways into sleep, or the comparison says
    // little about them
    if (done_seen == 0 || injections == 0) begin
      failed++;
      $display("FAIL: the walk reached TDONE %0d times and the injection %0d times", done_seen, injections);
    end
    if (sleeps == 0 || deferred_sleeps == 0) begin
      failed++;
      $display("FAIL: the walk fell asleep %0d times, %0d of them at EVAL's fall", sleeps, deferred_sleeps);
    end
    $display("asleep %0d times, %0d of them at EVAL's fall", sleeps, deferred_sleeps);
    if (failed != 0) $fatal(1);
    $finish;
  end

  final $display("%0d passed, %0d failed", passed, failed);

endmodule

`timescale 1ns / 1ps

module column_ctrl_tb;

  localparam real PERIOD = 1000.0;  // 1 MHz

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        eval = 1'b0;
  logic        test = 1'b0;
  logic        we = 1'b0;
  logic [3:0]  waddr = 4'd0;
  logic        wdata = 1'b0;
  logic        act0 = 1'b0;
  logic        pd = 1'b0;
  logic [15:0] wl;
  logic        pre_n, wen, din, rst, rstb, testb, inj, tdone, sleep, sleepb;
  logic [3:0]  sel, selb;

  int passed = 0;
  int failed = 0;
  int wordline_faults = 0;
  bit clock_running = 1'b0;

  column_ctrl dut (.*);

  always #(PERIOD / 2) if (clock_running) clk = ~clk;

  task automatic check(input bit condition, input string what);
    if (condition) begin
      passed++;
    end else begin
      failed++;
      $display("FAIL at %t: %s", $realtime, what);
    end
  endtask

  // The outputs go into a variable first, because Icarus's $isunknown can read a concatenation
  // wider than 32 bits as unknown.
  function automatic bit known_outputs();
    logic [33:0] outputs;
    outputs = {wl, pre_n, wen, din, rst, rstb, sel, selb, testb, inj, tdone, sleep, sleepb};
    return !$isunknown(outputs);
  endfunction

  // WORDLINE MONITOR
  // Sampled between events: a raised wordline needs a write cycle, clk low, eval low, the
  // column awake, and exactly one row.
  initial begin
    #(PERIOD / 20);
    forever begin
      #(PERIOD / 10);
      if (wl !== 16'd0 && (clk || eval || !wen || sleep || !$onehot(wl))) begin
        wordline_faults++;
        $display("FAIL at %t: wl = %h with clk = %b, eval = %b, wen = %b, sleep = %b", $realtime, wl, clk, eval, wen,
                 sleep);
      end
    end
  end

  // One write: request it in the low half, then check both halves of the write cycle.
  task automatic write_row(input logic [3:0] row, input logic value);
    @(negedge clk);
    we    = 1'b1;
    waddr = row;
    wdata = value;
    @(posedge clk);
    #1;
    we    = 1'b0;
    waddr = ~row;
    wdata = ~value;
    check(wen === 1'b1 && pre_n === 1'b1, $sformatf("row %0d: write enabled, precharge off", row));
    check(din === value, $sformatf("row %0d: din holds the captured data", row));
    check(wl === 16'd0, $sformatf("row %0d: wordlines low in the high half", row));
    @(negedge clk);
    #1;
    check(wl === 16'd1 << row, $sformatf("row %0d: only its wordline in the low half", row));
    check(din === value, $sformatf("row %0d: din steady through the cycle", row));
    @(posedge clk);
    #0.001;
    check(wl === 16'd0, $sformatf("row %0d: wordline falls at the rising edge", row));
    #1;
    check(wen === 1'b0 && pre_n === 1'b0, $sformatf("row %0d: write cycle ends", row));
  endtask

  // A write requested while asleep starts no cycle and raises no wordline.
  task automatic write_ignored(input logic [3:0] row, input string when);
    @(negedge clk);
    we    = 1'b1;
    waddr = row;
    wdata = 1'b1;
    @(posedge clk);
    #1;
    we = 1'b0;
    check(wen === 1'b0 && pre_n === 1'b0, $sformatf("%s: no write cycle", when));
    @(negedge clk);
    #1;
    check(wl === 16'd0, $sformatf("%s: no wordline", when));
  endtask

  function automatic bit asleep();
    return sleep === 1'b1 && sleepb === 1'b0 && rst === 1'b1 && rstb === 1'b0 && wl === 16'd0;
  endfunction

  function automatic bit awake();
    return sleep === 1'b0 && sleepb === 1'b1 && rst === !eval && rstb === eval;
  endfunction

  initial begin
    // RESET
    $timeformat(-9, 3, " ns", 0);
    #5;
    rst_n = 1'b0;
    #5;
    check(known_outputs(), "no X or Z during reset");
    check(wl === 16'd0 && wen === 1'b0 && pre_n === 1'b0, "reset clears the write cycle");
    #10;
    rst_n = 1'b1;
    clock_running = 1'b1;
    #1;
    check(known_outputs(), "no X or Z after reset");
    repeat (2) @(posedge clk);
    #1;
    check(wen === 1'b0 && pre_n === 1'b0 && wl === 16'd0, "idle: precharge on, no write");

    // WRITES
    write_row(4'd0, 1'b1);
    write_row(4'd5, 1'b0);
    write_row(4'd10, 1'b1);
    write_row(4'd15, 1'b1);

    // BACK TO BACK
    @(negedge clk);
    we    = 1'b1;
    waddr = 4'd3;
    wdata = 1'b1;
    @(posedge clk);
    #1;
    waddr = 4'd12;
    wdata = 1'b0;
    @(negedge clk);
    #1;
    check(wl === 16'h0008, "first of two writes drives row 3");
    @(posedge clk);
    #1;
    we = 1'b0;
    check(wen === 1'b1 && din === 1'b0 && wl === 16'd0, "second write holds its data, wordlines low");
    @(negedge clk);
    #1;
    check(wl === 16'h1000, "second of two writes drives row 12");
    @(posedge clk);
    #1;
    check(wen === 1'b0, "back-to-back writes end");

    // EVALUATION
    @(negedge clk);
    check(rst === 1'b1 && rstb === 1'b0, "reset switch closed while eval is low");
    eval = 1'b1;
    #1;
    check(rst === 1'b0 && rstb === 1'b1, "reset switch opens when eval rises");
    we    = 1'b1;
    waddr = 4'd7;
    @(posedge clk);
    #1;
    check(wen === 1'b0 && pre_n === 1'b0, "no write cycle starts while eval is high");
    @(negedge clk);
    #1;
    check(wl === 16'd0, "no wordline while eval is high");
    we = 1'b0;
    eval = 1'b0;
    #1;
    check(rst === 1'b1 && rstb === 1'b0, "reset switch closes when eval falls");

    // EVAL DURING A WRITE
    @(negedge clk);
    we    = 1'b1;
    waddr = 4'd9;
    @(posedge clk);
    #1;
    we = 1'b0;
    @(negedge clk);
    #1;
    check(wl === 16'h0200, "row 9 written in the low half");
    #100;
    eval = 1'b1;
    #0.001;
    check(wl === 16'd0, "eval cuts a wordline at once");
    check(wen === 1'b1, "write cycle itself runs to its end");
    @(posedge clk);
    #1;
    eval = 1'b0;

    // TEST MUX
    check(sel === 4'b0000 && selb === 4'b1111 && testb === 1'b1, "mux off in normal mode");
    test = 1'b1;
    #1;
    check(sel === 4'b0001 && selb === 4'b1110 && testb === 1'b0, "mux selects VOUT in test mode");
    test = 1'b0;
    #1;
    check(sel === 4'b0000 && selb === 4'b1111 && testb === 1'b1, "mux off again");

    // INJECTION AND DONE
    act0 = 1'b1;
    #1;
    check(inj === 1'b0 && tdone === 1'b0, "injection not armed, sequencer idle");
    act0 = 1'b0;

    // ASYNC RESET IN A WRITE CYCLE
    @(negedge clk);
    we    = 1'b1;
    waddr = 4'd6;
    @(posedge clk);
    #1;
    we = 1'b0;
    @(negedge clk);
    #1;
    rst_n = 1'b0;
    #1;
    check(wl === 16'd0 && wen === 1'b0 && din === 1'b0, "reset ends a write cycle at once");
    check(known_outputs(), "no X or Z after a second reset");
    rst_n = 1'b1;

    // POWER-DOWN WITH EVAL LOW
    @(negedge clk);
    #100;
    pd = 1'b1;
    #0.001;
    check(asleep(), "PD rising with eval low: asleep at once, reset switch closed");
    check(sel === 4'b0000 && selb === 4'b1111 && testb === 1'b1 && inj === 1'b0, "mux off and no injection asleep");
    write_ignored(4'd4, "write asleep");
    pd = 1'b0;
    #0.001;
    check(awake() && wen === 1'b0 && wl === 16'd0, "PD falling: awake at once, the write asked asleep still ignored");
    write_row(4'd4, 1'b1);

    // A WRITE CYCLE CUT BY SLEEP
    @(negedge clk);
    we    = 1'b1;
    waddr = 4'd11;
    @(posedge clk);
    #1;
    we = 1'b0;
    @(negedge clk);
    #1;
    check(wl === 16'h0800, "row 11 written in the low half");
    pd = 1'b1;
    #0.001;
    check(asleep() && wen === 1'b0 && pre_n === 1'b0, "PD rising ends a write cycle at once");
    @(posedge clk);
    #1;
    pd = 1'b0;
    #1;
    check(awake() && wen === 1'b0, "the cut write cycle does not come back on waking");

    // EVALUATION WHILE ASLEEP
    pd = 1'b1;
    #1;
    eval = 1'b1;
    #0.001;
    check(asleep(), "eval rising asleep leaves the reset switch closed");
    #2000;
    eval = 1'b0;
    #0.001;
    check(asleep(), "eval falling asleep: still asleep");

    // WAKING IN AN EVALUATION
    #1000;
    eval = 1'b1;
    #1000;
    pd = 1'b0;
    #0.001;
    check(awake() && rst === 1'b0, "PD falling in an evaluation wakes and opens the switch at once");
    #1000;
    eval = 1'b0;
    #1;

    // POWER-DOWN WITH EVAL HIGH
    #1000;
    eval = 1'b1;
    #500;
    pd = 1'b1;
    #0.001;
    check(awake() && rst === 1'b0, "PD rising with eval high: awake, switch open");
    #1500;
    check(awake() && rst === 1'b0, "the evaluation runs on until eval falls");
    eval = 1'b0;
    #0.001;
    check(asleep(), "asleep once eval falls");
    #1000;
    eval = 1'b1;
    #0.001;
    check(asleep(), "the next evaluation stays in reset");
    eval = 1'b0;
    #1;
    pd = 1'b0;
    #1;
    check(awake(), "awake again");

    // TEST MODE OWNS THE COLUMN
    @(negedge clk);
    test = 1'b1;
    #1;
    pd = 1'b1;
    #0.001;
    check(awake() && sel === 4'b0001 && testb === 1'b0, "PD ignored while test is high");
    #1000;
    eval = 1'b1;
    #0.001;
    check(awake() && rst === 1'b0, "an evaluation in test mode with PD high opens the switch");
    #2000;
    eval = 1'b0;
    #0.001;
    check(awake() && rst === 1'b1, "and closes it when eval falls");
    #1000;
    test = 1'b0;
    #0.001;
    check(asleep() && sel === 4'b0000 && testb === 1'b1, "test falling with PD high and eval low: asleep at once");
    test = 1'b1;
    #0.001;
    check(awake() && sel === 4'b0001, "test rising wakes the column at once");
    #1000;
    eval = 1'b1;
    #1000;
    test = 1'b0;
    #0.001;
    check(awake() && rst === 1'b0, "test falling with PD high and eval high: awake until eval falls");
    #1000;
    eval = 1'b0;
    #0.001;
    check(asleep(), "asleep once eval falls after test mode");
    pd = 1'b0;
    #1;
    check(awake(), "awake after test mode");

    // PD AND EVAL AT ONE INSTANT
    // The latch closes on the same edge that PD reaches it, so either outcome is right, as
    // long as it is one of the two and the column sleeps once eval falls.
    #1000;
    eval = 1'b1;
    pd   = 1'b1;
    #0.001;
    if (sleep === 1'b1) begin
      $display("PD with eval at one instant: asleep at once");
      check(asleep(), "PD with eval at one instant: asleep with the switch closed");
      #2000;
      check(asleep(), "PD with eval at one instant: the switch stays closed");
    end else begin
      $display("PD with eval at one instant: asleep when eval falls");
      check(awake() && rst === 1'b0, "PD with eval at one instant: awake with the switch open");
      #2000;
      check(awake() && rst === 1'b0, "PD with eval at one instant: the switch stays open");
    end
    eval = 1'b0;
    #0.001;
    check(asleep(), "PD with eval at one instant: asleep once eval falls");
    pd = 1'b0;
    #1000;

    // RST_N CLEARS THE LATCH
    pd = 1'b1;
    #1;
    check(asleep(), "asleep before the logic reset");
    rst_n = 1'b0;
    #0.001;
    check(awake(), "rst_n low clears the latch and wakes the column");
    rst_n = 1'b1;
    #0.001;
    check(asleep(), "rst_n high with eval low and PD high: asleep again");
    #1000;
    eval = 1'b1;
    #1;
    rst_n = 1'b0;
    #0.001;
    check(awake() && rst === 1'b0, "rst_n low in an evaluation clears the latch");
    rst_n = 1'b1;
    #0.001;
    check(awake() && rst === 1'b0, "released in the evaluation, the latch stays clear until eval falls");
    #1000;
    eval = 1'b0;
    #0.001;
    check(asleep(), "asleep once eval falls after the reset");
    pd = 1'b0;
    #1;
    check(awake(), "awake at the end");

    repeat (2) @(posedge clk);
    check(wordline_faults == 0, "wordline monitor saw no fault");
    finish_run();
  end

  initial begin
    #(300 * PERIOD);
    check(1'b0, "time-out");
    finish_run();
  end

  // $fatal sets the exit code, and the final block still prints the count last.
  task automatic finish_run();
    if (failed != 0) $fatal(1);
    $finish;
  endtask

  final $display("%0d passed, %0d failed", passed, failed);

endmodule

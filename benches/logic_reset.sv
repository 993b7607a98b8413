// Reset test of column_ctrl: counts the outputs that are unknown at any check after reset.
`timescale 1ns / 1ps

module logic_reset;

  localparam real PERIOD = 1000.0;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        eval = 1'b0;
  logic        test = 1'b0;
  logic        we = 1'b0;
  logic [3:0]  waddr = 4'd0;
  logic        wdata = 1'b0;
  logic        act0 = 1'b0;
  logic        pd = 1'b1;
  logic [15:0] wl;
  logic        pre_n, wen, din, rst, rstb, testb, inj, tdone, sleep, sleepb;
  logic [3:0]  sel, selb;

  logic [33:0] unknown = '0;   // every output bit that was ever unknown at a check
  int          checks = 0;

  column_ctrl dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  function automatic logic [33:0] outputs();
    return {wl, pre_n, wen, din, rst, rstb, sel, selb, testb, inj, tdone, sleep, sleepb};
  endfunction

  task automatic check();
    logic [33:0] now;
    now = outputs();
    for (int bit_index = 0; bit_index < 34; bit_index++)
      if ($isunknown(now[bit_index]))
        unknown[bit_index] = 1'b1;
    checks++;
  endtask

  task automatic check_edges(input int count);
    repeat (count) begin
      @(posedge clk);
      #1 check();
      @(negedge clk);
      #1 check();
    end
  endtask

  task automatic evaluation();
    @(negedge clk);
    eval = 1'b1;
    #1 check();
    #500 act0 = 1'b1;
    #1 check();
    #7500 eval = 1'b0;
    #1 check();
    #500 act0 = 1'b0;
    #1 check();
  endtask

  initial begin
    // POWER-UP IN RESET, NORMAL MODE, PD HIGH
    #(3 * PERIOD);
    check();
    @(negedge clk);
    rst_n = 1'b1;
    #1 check();
    check_edges(2);
    pd = 1'b0;
    #1 check();

    // NORMAL WRITES AND AN EVALUATION
    we    = 1'b1;
    waddr = 4'd5;
    wdata = 1'b1;
    check_edges(2);
    we = 1'b0;
    check_edges(2);
    evaluation();
    check_edges(2);

    // PD IN AN EVALUATION, AN EVALUATION ASLEEP, A RESET ASLEEP
    fork
      evaluation();
      #4000 pd = 1'b1;
    join
    check_edges(2);
    evaluation();
    rst_n = 1'b0;
    #1 check();
    rst_n = 1'b1;
    check_edges(2);
    pd = 1'b0;
    #1 check();

    // TEST MODE WITH PD HIGH: CLEAR, TWO COUNTS AND A RESET IN THE MIDDLE
    pd = 1'b1;
    #1 check();
    test = 1'b1;
    #1 check();
    check_edges(20);
    evaluation();
    check_edges(2);
    evaluation();
    rst_n = 1'b0;
    #1 check();
    check_edges(2);
    rst_n = 1'b1;
    check_edges(20);

    // POWER-UP IN RESET WITH TEST HIGH, THEN BACK TO NORMAL MODE
    rst_n = 1'b0;
    #1 check();
    rst_n = 1'b1;
    check_edges(4);
    test = 1'b0;
    #1 check();
    check_edges(2);
    pd = 1'b0;
    #1 check();
    check_edges(2);

    $display("checks = %0d", checks);
    $display("unknown_outputs = %0d", $countones(unknown));
    $finish;
  end

endmodule

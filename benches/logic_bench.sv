// Self-checking testbench of column_ctrl inside the column model: normal mode, the test sequence and power-down.
`timescale 1ns / 1ps

module logic_bench;

  localparam real CLOCK      = 1000.0;   // ns
  localparam real PERIOD     = 10000.0;  // evaluation period
  localparam real HIGH       = 8000.0;   // EVAL high
  localparam real T0         = 500.0;    // ACT rises after EVAL
  localparam real HOLD_LEAD  = 100.0;    // the ADC holds before EVAL falls
  localparam real RELEASE    = 500.0;    // ACT falls after EVAL
  localparam real TEST_CLOCK = 300.0;    // first clock edge after EVAL falls in test mode
  localparam int  LONG_RESET = 20;       // clocks with EVAL low after TEST rises and after the recovery
  localparam int  SEED       = 20261225;

  localparam real SUPPLY     = 1.2;
  localparam real REFERENCE  = 0.75;
  localparam real TOLERANCE  = 0.25;     // LSB
  localparam real PARKED     = 0.1e-3;   // V, VOUT against VCM asleep, well inside OFFSET
  localparam real PARK_TIME  = 2000.0;   // ns from sleep to the parked check

  logic        CLK = 1'b0;
  logic        EVAL = 1'b0;
  logic [15:0] ACT = 16'd0;
  logic        RST_N = 1'b1;
  logic [3:0]  WADDR = 4'd0;
  logic        WDATA = 1'b0;
  logic        WE = 1'b0;
  logic        TEST = 1'b0;
  logic        PD = 1'b0;
  logic        TDONE;
  real         VDD = SUPPLY;
  real         VCM = REFERENCE;
  real         VOUT, TPIN;

  cim_column_model dut (.*);

  int failures = 0;
  int checks = 0;
  int seed = SEED;
  logic [15:0] written = 16'd0;   // the weights as the bench wrote them

  task automatic check(input bit condition, input string what);
    checks++;
    if (!condition) begin
      failures++;
      $display("FAIL at %t: %s", $realtime, what);
    end
  endtask

  function automatic real lsb();
    return dut.GAIN * VDD / 48.0;
  endfunction

  function automatic real level(input int count);
    return VCM + dut.OFFSET - count * lsb();
  endfunction

  function automatic bit near(input real value, input real target, input real tolerance);
    return value > target - tolerance && value < target + tolerance;
  endfunction

  // MONITORS
  // Sampled every 10 ns between the bench's events: a raised wordline needs a write cycle with CLK and EVAL low, the
  // column awake and one row, and never meets a raised activation on its own row. RST is the inverse of EVAL, and high
  // asleep.
  initial begin
    #5;
    forever begin
      #10;
      if (dut.wl !== 16'd0)
        check(!CLK && !EVAL && dut.wen === 1'b1 && dut.sleep === 1'b0 && $onehot(dut.wl) && (dut.wl & ACT) === 16'd0,
              $sformatf("wordlines %h with CLK %b, EVAL %b, sleep %b, ACT %h", dut.wl, CLK, EVAL, dut.sleep, ACT));
      if (RST_N && dut.rst !== (!EVAL || dut.sleep === 1'b1))
        check(1'b0, $sformatf("RST %b with EVAL %b and sleep %b", dut.rst, EVAL, dut.sleep));
    end
  end

  // BENCH ACTIONS
  task automatic clocks(input int count);
    repeat (count) begin
      CLK = 1'b1;
      #(CLOCK / 2) CLK = 1'b0;
      #(CLOCK / 2);
    end
  endtask

  // Inputs lead the rising edge by 50 ns; the clock after the last write ends its cycle.
  task automatic request_write(input logic [3:0] row, input logic value);
    WE    = 1'b1;
    WADDR = row;
    WDATA = value;
    #50 clocks(1);
    WE = 1'b0;
  endtask

  task automatic write(input logic [3:0] row, input logic value);
    request_write(row, value);
    written[row] = value;
  endtask

  task automatic end_writes();
    #50 clocks(1);
  endtask

  // One evaluation, read at the hold. In test mode the tester clocks the reset phase from
  // 0.3 us after EVAL falls, so the first wordline rises after ACT has fallen.
  task automatic evaluate(input logic [15:0] rows, input int reset_clocks,
                          output real held, output real pin, output logic [3:0] select);
    real start;
    start = $realtime;
    EVAL = 1'b1;
    #(T0) ACT = rows;
    #(HIGH - T0 - HOLD_LEAD);
    held   = VOUT;
    pin    = TPIN;
    select = dut.sel;
    #(HOLD_LEAD) EVAL = 1'b0;
    fork
      #(RELEASE) ACT = 16'd0;
      if (reset_clocks > 0) begin
        #(TEST_CLOCK);
        clocks(reset_clocks);
      end
    join
    if ($realtime < start + PERIOD)
      #(start + PERIOD - $realtime);
  endtask

  function automatic int ones(input logic [15:0] rows);
    return $countones(rows);
  endfunction

  // NORMAL MODE
  task automatic normal_mode();
    real held, pin;
    logic [3:0] select;
    logic [15:0] rows;

    for (int row = 0; row < 16; row++)
      write(row[3:0], $urandom(seed) & 1);
    end_writes();
    check(dut.weights === written, $sformatf("weights %h after writing %h", dut.weights, written));
    #(PERIOD - HIGH);

    for (int step = 0; step < 12; step++) begin
      rows = $urandom(seed);
      evaluate(rows, 0, held, pin, select);
      check(held > level(ones(written & rows)) - TOLERANCE * lsb() && held < level(ones(written & rows)) + TOLERANCE * lsb(),
            $sformatf("normal count %0d reads %.4f V", ones(written & rows), held));
      check(select === 4'b0000 && pin == dut.TPIN_IDLE, "mux off in normal mode");
    end

    // a write between evaluations changes the next count
    write(4'd7, !written[7]);
    end_writes();
    #(PERIOD - HIGH);
    evaluate(16'hffff, 0, held, pin, select);
    check(held > level(ones(written)) - TOLERANCE * lsb() && held < level(ones(written)) + TOLERANCE * lsb(),
          $sformatf("count %0d after one more write reads %.4f V", ones(written), held));
  endtask

  // TEST SEQUENCE
  // Each step: the mux select, the value expected at TPIN, and the clocks the tester gives in
  // its reset phase.
  task automatic test_step(input string name, input logic [3:0] expected_select, input real expected,
                           input int reset_clocks);
    real held, pin;
    logic [3:0] select;
    evaluate(16'hffff, reset_clocks, held, pin, select);
    check(select === expected_select, $sformatf("%s: mux select %b, expected %b", name, select, expected_select));
    check(pin > expected - TOLERANCE * lsb() && pin < expected + TOLERANCE * lsb(),
          $sformatf("%s: TPIN %.4f V, expected %.4f V", name, pin, expected));
  endtask

  task automatic test_mode();
    real held, pin;
    logic [3:0] select;

    TEST = 1'b1;
    #50 clocks(LONG_RESET);
    check(dut.weights === 16'd0, $sformatf("weights %h after the clear", dut.weights));
    check(TDONE === 1'b0, "TDONE low while the sequence runs");
    #(PERIOD - HIGH);

    for (int count = 0; count <= 16; count++) begin
      test_step($sformatf("count %0d", count), 4'b0001, level(count), count < 16 ? 2 : 0);
      check(dut.weights === 16'((17'd1 << (count < 16 ? count + 1 : 16)) - 1),
            $sformatf("thermometer code %h after count %0d", dut.weights, count));
    end

    test_step("VCM", 4'b0010, VCM, 0);
    test_step("VRZ", 4'b0100, dut.VRZ + dut.VRZ_SHIFT, 0);
    test_step("NB", 4'b1000, dut.NB + dut.NB_SHIFT, 0);
    check(dut.weights === 16'hffff, "every weight one through the mux steps");
    test_step("recovery", 4'b0001, level(16), LONG_RESET);
    #(PERIOD - HIGH);
    check(dut.weights === 16'd0, $sformatf("weights %h after the second clear", dut.weights));
    check(TDONE === 1'b0, "TDONE low before the injection");
    test_step("injection", 4'b0001, level(1), 0);
    check(TDONE === 1'b1, "TDONE high after the injection evaluation");

    // the write port is the bench's again, and the injection is disarmed
    written = 16'd0;
    write(4'd9, 1'b1);
    end_writes();
    #(PERIOD - HIGH);
    evaluate(16'hffff, 0, held, pin, select);
    check(pin > level(1) - TOLERANCE * lsb() && pin < level(1) + TOLERANCE * lsb(),
          $sformatf("bench write after TDONE reads %.4f V at TPIN", pin));
    check(dut.inject === 1'b0, "injection disarmed after TDONE");

    TEST = 1'b0;
    #1 check(dut.sel === 4'b0000 && TDONE === 1'b0, "mux off and TDONE low once TEST falls");
  endtask

  // POWER-DOWN
  task automatic expect_parked(input string when);
    check(dut.sleep === 1'b1 && dut.rst === 1'b1, $sformatf("%s: asleep with the reset switch closed", when));
    check(near(VOUT, VCM, PARKED), $sformatf("%s: VOUT %.5f V parked at VCM", when, VOUT));
  endtask

  task automatic expect_count(input real held, input logic [15:0] rows, input string when);
    check(near(held, level(ones(written & rows)), TOLERANCE * lsb()),
          $sformatf("%s: count %0d reads %.4f V", when, ones(written & rows), held));
  endtask

  task automatic power_down();
    real held, pin, lead;
    logic [3:0] select;
    logic [15:0] rows;

    // a pattern with row 0 set, so that an evaluation of every row never reads count 0
    for (int row = 0; row < 16; row++)
      write(row[3:0], row == 0 || ($urandom(seed) & 1));
    end_writes();
    #(PERIOD - HIGH);

    // asleep with EVAL low: writes ignored, evaluations read VCM
    PD = 1'b1;
    #(PARK_TIME);
    expect_parked("PD with EVAL low");
    request_write(4'd0, 1'b0);
    request_write(4'd1, !written[1]);
    end_writes();
    check(dut.weights === written, $sformatf("weights %h after writes asleep, %h written", dut.weights, written));
    for (int step = 0; step < 3; step++) begin
      evaluate(16'hffff, 0, held, pin, select);
      check(near(held, VCM, PARKED), $sformatf("evaluation asleep reads %.5f V", held));
    end
    expect_parked("after evaluations asleep");

    // awake again once the wake time has passed, the pattern kept
    PD = 1'b0;
    #(dut.WAKE_AT_BIAS * 1e9);
    check(dut.weights === written, $sformatf("weights %h after the sleep, %h written", dut.weights, written));
    for (int step = 0; step < 4; step++) begin
      rows = $urandom(seed);
      evaluate(rows, 0, held, pin, select);
      expect_count(held, rows, "after the sleep");
    end

    // PD rising in an evaluation: held right, then parked once EVAL falls
    rows = $urandom(seed) | 16'h0001;
    fork
      evaluate(rows, 0, held, pin, select);
      begin
        #(HIGH / 2) PD = 1'b1;
        #(HIGH / 2 - 1) check(dut.sleep === 1'b0, "PD in an evaluation: awake until EVAL falls");
        #2 check(dut.sleep === 1'b1, "PD in an evaluation: asleep once EVAL falls");
      end
    join
    expect_count(held, rows, "PD in an evaluation");
    expect_parked("after the evaluation that PD met");

    // an evaluation whose t0 comes half the wake time after PD falls reads VCM + OFFSET, the next one reads right
    lead = dut.WAKE_AT_BIAS * 1e9 / 2 - T0;
    rows = 16'hffff;
    if (lead > 0) begin
      PD = 1'b0;
      #(lead) evaluate(rows, 0, held, pin, select);
    end else
      fork
        evaluate(rows, 0, held, pin, select);
        #(-lead) PD = 1'b0;
      join
    check(near(held, level(0), TOLERANCE * lsb()), $sformatf("t0 inside the wake reads %.4f V, not count %0d",
                                                             held, ones(written)));
    evaluate(rows, 0, held, pin, select);
    expect_count(held, rows, "t0 after the wake");

    // the tester owns the column: PD high through the whole test sequence, asleep once TEST falls
    PD = 1'b1;
    #(PARK_TIME);
    expect_parked("PD before test mode");
    test_mode();
    #(PARK_TIME);
    expect_parked("TEST falling with PD high");
    PD = 1'b0;
    #(dut.WAKE_AT_BIAS * 1e9);
    evaluate(16'hffff, 0, held, pin, select);
    expect_count(held, 16'hffff, "awake after test mode");
  endtask

  initial begin
    $timeformat(-9, 0, " ns", 0);
    #1 RST_N = 1'b0;
    #(3 * CLOCK) RST_N = 1'b1;
    #(CLOCK);
    normal_mode();
    test_mode();
    normal_mode();
    power_down();

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule

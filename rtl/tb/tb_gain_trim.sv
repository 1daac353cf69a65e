`timescale 1ns / 1ps

module tb_gain_trim;

  localparam int K      = 1201;             // the design's own K and offset, checked below
  localparam int OFFSET = 9;

  logic        clk        = 1'b0;
  logic        fb_clk     = 1'b0;
  logic        rst_n      = 1'b1;
  logic        start      = 1'b0;
  logic [15:0] band_count = '0;
  logic [11:0] fb_count;
  logic        cal;
  logic        busy;
  logic        done;
  logic [2:0]  status;
  logic [3:0]  trim;
  logic [15:0] count;

  fb_counter #(.WIDTH(12)) counter (.ref_clk(clk), .fb_clk(fb_clk), .rst_n(rst_n), .count(fb_count));

  gain_trim dut (.clk(clk), .rst_n(rst_n), .start(start), .band_count(band_count), .fine_log2(4'd8),
                          .fb_count(fb_count), .cal(cal), .busy(busy), .done(done), .status(status),
                          .trim(trim), .count(count));

  always #2 clk = ~clk;

  // CHECK COUNTERS
  int checks;
  int trim_failures;
  int status_failures;
  int cal_failures;
  int count_failures;
  int codes_seen[16];

  function automatic int failures();
    return trim_failures + status_failures + cal_failures + count_failures;
  endfunction

  task automatic fail(inout int counter, input string check, input string message);
    counter++;
    if (failures() <= 10)
      $display("FAIL %s: %s at %0t", check, message, $time);
  endtask

  // OSCILLATOR
  // The band runs at 3.99 GHz, and CAL adds the step under test. 512 reference cycles hold
  // 128 FB counts for each GHz.
  real band_ghz = 3.99;
  real step_ghz = 0.73;
  bit  dead     = 1'b0;

  initial begin
    real frequency;
    #1.3;
    forever begin
      frequency = band_ghz + (cal ? step_ghz : 0.0);
      if (dead) begin
        #4;
      end else begin
        fb_clk = 1'b1;
        #(8.0 / frequency);
        fb_clk = 1'b0;
        #(8.0 / frequency);
      end
    end
  end

  // ONE TRIM
  task automatic run_trim(output int cycles);
    @(negedge clk);
    band_count = 16'($rtoi(band_ghz * 128.0 + 0.5));
    start      = 1'b1;
    @(negedge clk);
    start  = 1'b0;
    cycles = 1;
    while (!done && cycles < 2000) begin
      checks++;
      if (cycles > 1 && cycles < 8 + 256 && !cal)
        fail(cal_failures, "cal", $sformatf("CAL low in cycle %0d of the count", cycles));
      @(negedge clk);
      cycles++;
    end
    @(negedge clk);
    checks++;
    if (cal || busy || done)
      fail(cal_failures, "cal", "CAL, busy or done still high after the trim");
  endtask

  // Expected code from the reported count: u = round(K / step), T = u - OFFSET within 0 to 15.
  task automatic check_step(input real step);
    int cycles;
    int difference;
    int rounded;
    int expected;
    real ideal;
    step_ghz = step;
    run_trim(cycles);
    difference = int'(count) - int'(band_count);
    rounded    = difference > 0 ? (2 * K + difference) / (2 * difference) : 1000;
    expected   = rounded < OFFSET ? 0 : (rounded > OFFSET + 15 ? 15 : rounded - OFFSET);
    ideal      = step * 128.0;
    checks += 4;
    if (real'(difference) < ideal - 3.0 || real'(difference) > ideal + 3.0)
      fail(count_failures, "count", $sformatf("step %.3f GHz: counted %0d, expected %.1f", step, difference, ideal));
    if (int'(trim) != expected)
      fail(trim_failures, "trim", $sformatf("step %0d: T = %0d, expected %0d", difference, trim, expected));
    if ((status == 3'd5) != (rounded < OFFSET || rounded > OFFSET + 15) || (status != 3'd5 && status != 3'd2))
      fail(status_failures, "status", $sformatf("step %0d: status %0d", difference, status));
    if (cycles > 8 + 256 + 20)
      fail(status_failures, "status", $sformatf("trim took %0d cycles", cycles));
    codes_seen[trim]++;
  endtask

  // CASES
  int cycles;
  int covered;

  initial begin
    #0.5 rst_n = 1'b0;
    #1 rst_n = 1'b1;
    repeat (4) @(posedge clk);

    checks++;
    if (dut.K != K || dut.OFFSET != OFFSET)
      fail(trim_failures, "trim", $sformatf("the design's K and offset are %0d and %0d, this testbench expects %0d and %0d",
                                            dut.K, dut.OFFSET, K, OFFSET));

    // Nominal step gives the nominal code
    check_step(0.73);
    checks++;
    if (trim < 4'd3 || trim > 4'd5 || status != 3'd2)
      fail(trim_failures, "trim", $sformatf("nominal step: T = %0d, status %0d", trim, status));

    // Sweep through the trim range and past both ends
    for (int i = 0; i <= 70; i++)
      check_step(0.3 + 0.02 * real'(i));
    covered = 0;
    foreach (codes_seen[code])
      covered += codes_seen[code] > 0;
    // A 256-cycle count moves the normalised step by two, so some codes near T = 15 are skipped.
    checks++;
    if (covered < 10 || codes_seen[0] == 0 || codes_seen[15] == 0)
      fail(trim_failures, "trim", $sformatf("%0d of 16 codes reached", covered));

    // A larger step gives a smaller current, so the product stays constant
    check_step(0.8);
    cycles = int'(trim);
    check_step(1.6);
    checks++;
    if (int'(trim) >= cycles)
      fail(trim_failures, "trim", "T did not fall as the step grew");

    // A cell that lowers the frequency is outside the range
    step_ghz = -0.1;
    run_trim(cycles);
    checks += 2;
    if (status != 3'd5 || trim != 4'd15)
      fail(status_failures, "status", $sformatf("negative step: status %0d, T = %0d", status, trim));

    // FB does not toggle
    dead = 1'b1;
    run_trim(cycles);
    checks++;
    if (status != 3'd4)
      fail(status_failures, "status", $sformatf("dead FB: status %0d", status));
    dead = 1'b0;

    $display("check trim: %0d failures (%0d of 16 codes reached)", trim_failures, covered);
    $display("check status: %0d failures", status_failures);
    $display("check cal: %0d failures", cal_failures);
    $display("check count: %0d failures", count_failures);
    if (failures() == 0) begin
      $display("tb_gain_trim PASS: %0d checks", checks);
      $finish;
    end else begin
      $fatal(1, "tb_gain_trim FAIL: %0d failures in %0d checks", failures(), checks);
    end
  end

endmodule

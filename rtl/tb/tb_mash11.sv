`timescale 1ns / 1ps

module tb_mash11;

  localparam int     WIDTH  = 24;
  localparam longint ONE    = 64'sd1 << WIDTH;
  localparam int     LENGTH = 20000;

  logic              clk    = 1'b0;
  logic              rst_n  = 1'b1;
  logic              enable = 1'b0;
  logic [WIDTH-1:0]  x      = '0;
  logic signed [2:0] y;

  mash11 #(.WIDTH(WIDTH)) dut (.clk(clk), .rst_n(rst_n), .enable(enable), .x(x), .y(y));

  always #2 clk = ~clk;

  // CHECK COUNTERS
  int     checks;
  int     range_failures;
  int     mean_failures;
  int     first_sum_failures;
  int     second_sum_failures;
  int     idle_failures;
  int     reset_failures;
  longint first_sum;                          // running sum of y - x, in units of 2**-WIDTH
  longint second_sum;                         // running sum of first_sum
  longint largest_second_sum;
  longint sum_y;
  int     cycles;

  function automatic int failures();
    return range_failures + mean_failures + first_sum_failures + second_sum_failures
         + idle_failures + reset_failures;
  endfunction

  task automatic report(input string check, input string message);
    if (failures() <= 10)
      $display("FAIL %s: %s at %0t", check, message, $time);
  endtask

  // RESET
  task automatic restart();
    @(negedge clk);
    rst_n  = 1'b0;
    enable = 1'b0;
    #1;
    checks++;
    if (y !== 3'sd0) begin
      reset_failures++;
      report("reset", $sformatf("y = %b during reset", y));
    end
    @(negedge clk);
    rst_n      = 1'b1;
    first_sum  = 0;
    second_sum = 0;
    sum_y      = 0;
    cycles     = 0;
  endtask

  // ONE REFERENCE CYCLE
  task automatic cycle(input logic [WIDTH-1:0] value, input logic on);
    @(negedge clk);
    x      = value;
    enable = on;
    @(posedge clk);
    #1;
    checks++;
    if ($isunknown(y) || y < -3'sd1 || y > 3'sd2) begin
      range_failures++;
      report("range", $sformatf("y = %b", y));
    end
    if (!on) begin
      checks++;
      if (y !== 3'sd0) begin
        idle_failures++;
        report("idle", $sformatf("y = %0d with the modulator stopped", y));
      end
      return;
    end
    first_sum  += longint'(y) * ONE - longint'(value);
    second_sum += first_sum;
    sum_y      += longint'(y);
    cycles++;
    checks += 2;
    if (first_sum <= -ONE || first_sum >= ONE) begin
      first_sum_failures++;
      report("first_sum", $sformatf("sum of y - x = %0d / 2**%0d", first_sum, WIDTH));
    end
    // From reset the twice-summed error is exactly -a2[n], so it must stay in (-1, 0].
    if (second_sum <= -ONE || second_sum > 0) begin
      second_sum_failures++;
      report("second_sum", $sformatf("twice-summed y - x = %0d / 2**%0d", second_sum, WIDTH));
    end
    if (second_sum < largest_second_sum)
      largest_second_sum = second_sum;
  endtask

  // MEAN OVER A RUN FROM RESET
  // From reset the sum of y - x is -(a2[n] - a2[n-1]), under one LSB of y in size, so the mean is within 1/cycles.
  task automatic check_mean(input logic [WIDTH-1:0] value);
    longint error;
    error = sum_y * ONE - longint'(cycles) * longint'(value);
    checks++;
    if (error <= -ONE || error >= ONE) begin
      mean_failures++;
      report("mean", $sformatf("x = %0d: sum of y %0d over %0d cycles", value, sum_y, cycles));
    end
  endtask

  task automatic constant(input logic [WIDTH-1:0] value);
    restart();
    repeat (LENGTH) cycle(value, 1'b1);
    check_mean(value);
  endtask

  // RANDOM CASES
  // A plain LCG is used instead of $urandom, so that Icarus and Verilator draw the same cases.
  int unsigned seed;

  function automatic int unsigned draw();
    seed = seed * 32'd1664525 + 32'd1013904223;
    return seed >> 8;
  endfunction

  // CASES
  logic [WIDTH-1:0] values[$];
  logic [WIDTH-1:0] value;

  initial begin
    largest_second_sum = 0;
    #0.5 rst_n = 1'b0;
    #0.5;
    checks++;
    if (y !== 3'sd0) begin
      reset_failures++;
      report("reset", "y not cleared by rst_n before the first clock");
    end

    // Constant inputs
    // 5368709 and 2684355 are the fractions of the offsets -1.68 and -0.84
    values = '{24'd0, 24'd1, 24'h800000, 24'hffffff, 24'd5368709, 24'd2684355, 24'h555555, 24'h000100};
    seed = 21;
    repeat (8) values.push_back(24'(draw()));
    foreach (values[i]) constant(values[i]);

    // Slow ramp up and down over the whole fraction
    restart();
    for (int n = 0; n < 65536; n++) cycle(24'(n << 8), 1'b1);
    for (int n = 65535; n >= 0; n--) cycle(24'(n << 8), 1'b1);

    // Slowly varying input with a random walk
    restart();
    value = 24'h400000;
    for (int n = 0; n < 50000; n++) begin
      value = value + 24'(int'(draw() % 2001) - 1000);
      cycle(value, 1'b1);
    end

    // Stop and restart, which must hold the state and give y = 0 while stopped
    restart();
    for (int burst = 0; burst < 200; burst++) begin
      repeat (1 + burst % 37) cycle(24'd5368709, 1'b1);
      repeat (1 + burst % 5) cycle(24'd5368709, 1'b0);
    end

    // Asynchronous reset in the middle of a run
    restart();
    repeat (100) cycle(24'h123456, 1'b1);
    #0.5 rst_n = 1'b0;
    #0.1;
    checks++;
    if (y !== 3'sd0) begin
      reset_failures++;
      report("reset", "y not cleared at once by rst_n");
    end
    rst_n = 1'b1;

    $display("check range: %0d failures", range_failures);
    $display("check mean: %0d failures", mean_failures);
    $display("check first_sum: %0d failures", first_sum_failures);
    $display("check second_sum: %0d failures (largest magnitude %0d / 2**%0d)", second_sum_failures,
             -largest_second_sum, WIDTH);
    $display("check idle: %0d failures", idle_failures);
    $display("check reset: %0d failures", reset_failures);
    if (failures() == 0) begin
      $display("tb_mash11 PASS: %0d checks", checks);
      $finish;
    end else begin
      $fatal(1, "tb_mash11 FAIL: %0d failures in %0d checks", failures(), checks);
    end
  end

endmodule

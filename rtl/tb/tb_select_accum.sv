`timescale 1ns / 1ps

module tb_select_accum;

  localparam int PHASES = 21;

  logic              clk   = 1'b0;
  logic              rst_n = 1'b1;
  logic signed [2:0] k     = '0;
  logic [4:0]        sel;

  select_accum dut (.clk(clk), .rst_n(rst_n), .k(k), .sel(sel));

  always #2 clk = ~clk;

  int checks;
  int failures;
  int expected;
  bit covered[PHASES][8];                     // start code by k code
  int covered_count;

  task automatic check(input string message);
    checks++;
    if ($isunknown(sel) || int'(sel) != expected) begin
      failures++;
      if (failures <= 10)
        $display("FAIL %s: sel = %0d, expected %0d at %0t", message, sel, expected, $time);
    end
  endtask

  // ONE REFERENCE CYCLE
  task automatic cycle(input logic signed [2:0] value);
    int start;
    @(negedge clk);
    k     = value;
    start = expected;
    covered[start][int'($unsigned(value))] = 1'b1;
    @(posedge clk);
    #1;
    expected = (start + int'(value) + PHASES) % PHASES;
    check($sformatf("%0d + %0d", start, value));
  endtask

  // RANDOM CASES
  // A plain LCG is used instead of $urandom, so that Icarus and Verilator draw the same cases.
  int unsigned seed;

  function automatic int unsigned draw();
    seed = seed * 32'd1664525 + 32'd1013904223;
    return seed >> 8;
  endfunction

  initial begin
    #0.5 rst_n = 1'b0;
    #0.5;
    expected = 0;
    check("reset before the first clock");
    @(negedge clk);
    rst_n = 1'b1;

    // Constant steps from reset, every code
    for (int code = -4; code <= 3; code++) begin
      @(negedge clk);
      rst_n = 1'b0;
      k     = '0;
      #0.5;
      expected = 0;
      check("reset");
      rst_n = 1'b1;
      repeat (3 * PHASES) cycle(3'(code));
    end

    // Random steps, then every start code must have met every k code
    seed = 7;
    repeat (20000) cycle(3'(draw()));

    covered_count = 0;
    foreach (covered[start, code]) covered_count += covered[start][code];
    $display("check coverage: %0d of %0d start and step pairs", covered_count, PHASES * 8);
    if (covered_count != PHASES * 8)
      failures++;

    if (failures == 0) begin
      $display("tb_select_accum PASS: %0d checks", checks);
      $finish;
    end else begin
      $fatal(1, "tb_select_accum FAIL: %0d failures in %0d checks", failures, checks);
    end
  end

endmodule

`timescale 1ns / 1ps

module tb_fb_counter;

  localparam int WIDTH = 12;

  logic             ref_clk = 1'b0;
  logic             fb_clk  = 1'b0;
  logic             rst_n   = 1'b1;
  logic [WIDTH-1:0] count;

  fb_counter #(.WIDTH(WIDTH)) dut (.ref_clk(ref_clk), .fb_clk(fb_clk), .rst_n(rst_n), .count(count));

  always #2 ref_clk = ~ref_clk;

  // CHECK COUNTERS
  int checks;
  int unknown_failures;
  int latency_failures;
  int step_failures;
  int reset_failures;

  function automatic int failures();
    return unknown_failures + latency_failures + step_failures + reset_failures;
  endfunction

  task automatic report(input string check, input string message);
    if (failures() <= 10)
      $display("FAIL %s: %s at %0t", check, message, $time);
  endtask

  // FB EDGES
  // REF rises at 4 n + 2 ns and falls at 4 n. FB edges may coincide with rising REF edges, the
  // case of lock, but keep clear of falling ones, where the first synchroniser stage samples.
  real edges[$];
  int  seen;                                  // edges counted into the expected value so far
  int  shape;                                 // 0 stopped, 1 on the REF edges, 2 periodic, 3 jittered
  real fb_period;
  bit  generating;

  int unsigned seed;

  function automatic int unsigned draw();
    seed = seed * 32'd1664525 + 32'd1013904223;
    return seed >> 8;
  endfunction

  function automatic real clear_of_sampling(input real when);
    real phase;
    phase = when - 4.0 * $floor(when / 4.0);
    if (phase < 0.2)
      return when + 0.25;
    if (phase > 3.8)
      return when - 0.25;
    return when;
  endfunction

  initial begin
    real next;
    real edge_time;
    forever begin
      wait (generating && shape != 0);
      next = 4.0 * $ceil($realtime / 4.0) + 2.0 + (shape == 2 ? 0.7 : 0.0);
      while (generating) begin
        case (shape)
          2:       edge_time = clear_of_sampling(next);
          3:       edge_time = next + (real'(draw() % 3001) - 1500.0) / 1000.0;
          default: edge_time = next;
        endcase
        #(edge_time - $realtime);
        if (!generating)
          break;
        fb_clk = 1'b1;
        edges.push_back($realtime);
        #1.0 fb_clk = 1'b0;
        next = next + (shape == 2 ? fb_period : 4.0);
      end
    end
  end

  // EXPECTED COUNT
  // The count seen at a rising REF edge was sampled at the falling edge 1.5 cycles before it.
  // The first two FB edges after reset release the FB reset synchroniser and are not counted.
  function automatic int expected_at(input real rising);
    while (seen < edges.size() && edges[seen] < rising - 6.0)
      seen++;
    return seen < 2 ? 0 : (seen - 2) % (1 << WIDTH);
  endfunction

  task automatic run_case(input int pattern, input real period, input int cycles);
    int previous;
    int expected;
    @(negedge ref_clk);
    rst_n = 1'b0;
    #0.5;
    checks++;
    if (count !== '0) begin
      reset_failures++;
      report("reset", $sformatf("count = %h during reset", count));
    end
    edges.delete();
    seen      = 0;
    shape     = pattern;
    fb_period = period;
    #1 rst_n = 1'b1;
    generating = 1'b1;
    previous   = 0;
    repeat (cycles) begin
      // the value that the next rising edge will take in
      @(posedge ref_clk);
      #3.9;
      checks++;
      if ($isunknown(count)) begin
        unknown_failures++;
        report("unknown", "count has unknown bits");
        continue;
      end
      expected = expected_at($realtime + 0.1);
      if (int'(count) != expected) begin
        latency_failures++;
        report("latency", $sformatf("pattern %0d: count %0d, expected %0d", pattern, count, expected));
      end
      if (((int'(count) - previous) & ((1 << WIDTH) - 1)) > 2) begin
        step_failures++;
        report("step", $sformatf("count moved from %0d to %0d in one cycle", previous, count));
      end
      previous = int'(count);
    end
    generating = 1'b0;
    #10;
  endtask

  initial begin
    seed = 11;
    run_case(0, 4.0, 200);
    run_case(1, 4.0, 5000);
    run_case(2, 3.64, 2000);
    run_case(2, 4.4, 2000);
    run_case(3, 4.0, 3000);

    $display("check unknown: %0d failures", unknown_failures);
    $display("check latency: %0d failures", latency_failures);
    $display("check step: %0d failures", step_failures);
    $display("check reset: %0d failures", reset_failures);
    if (failures() == 0) begin
      $display("tb_fb_counter PASS: %0d checks", checks);
      $finish;
    end else begin
      $fatal(1, "tb_fb_counter FAIL: %0d failures in %0d checks", failures(), checks);
    end
  end

endmodule

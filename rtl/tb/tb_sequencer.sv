`timescale 1ns / 1ps

module tb_sequencer;

  localparam logic [3:0] RESET = 4'd0, BIAS = 4'd1, RING_START = 4'd2, PREPARE = 4'd3, SEARCH = 4'd4,
                         TRIM = 4'd5, CLOSE = 4'd6, LOCKING = 4'd7, LOCKED = 4'd8, FAILED = 4'd9;

  logic        clk           = 1'b0;
  logic        rst_n         = 1'b0;
  logic        enable        = 1'b1;
  logic        recal_enable  = 1'b1;
  logic        start         = 1'b0;
  logic        trim_override = 1'b0;
  logic [15:0] bias_wait     = 16'd20;
  logic        search_done   = 1'b0;
  logic [2:0]  search_status = 3'd2;
  logic        trim_done     = 1'b0;
  logic [2:0]  trim_status   = 3'd2;
  logic        lock_found    = 1'b0;
  logic        lock_lost     = 1'b0;
  logic [3:0]  state;
  logic [2:0]  cal_status;
  logic        search_start;
  logic        trim_start;
  logic        lock_enable;
  logic        pd;
  logic        hold;
  logic        preset;
  logic        en;
  logic        rstb;

  sequencer #(.LOCK_TIMEOUT(500)) dut (.*);

  always #2 clk = ~clk;

  int checks;
  int output_failures;
  int sequence_failures;

  task automatic fail(inout int counter, input string check, input string message);
    counter++;
    if (output_failures + sequence_failures <= 10)
      $display("FAIL %s: %s at %0t", check, message, $time);
  endtask

  function automatic logic closed(input logic [3:0] value);
    return value == CLOSE || value == LOCKING || value == LOCKED;
  endfunction

  // OUTPUTS FOLLOW THE STATE TABLE ONE CYCLE LATER
  logic [3:0] state_before = RESET;
  int         search_starts;
  int         trim_starts;
  int         rstb_falls;
  logic       rstb_before = 1'b0;

  always @(posedge clk) begin
    #0.5;
    if (rst_n) begin
      checks++;
      if (pd !== (state_before == RESET) || hold !== (state_before <= RING_START)
          || preset !== !closed(state_before) || en !== closed(state_before)
          || rstb !== (state_before >= SEARCH))
        fail(output_failures, "outputs", $sformatf("state %0d gave pd %b hold %b preset %b en %b rstb %b",
                                                   state_before, pd, hold, preset, en, rstb));
      search_starts += search_start;
      trim_starts   += trim_start;
      rstb_falls    += rstb_before && !rstb;
    end
    state_before = state;
    rstb_before  = rstb;
  end

  task automatic wait_state(input logic [3:0] wanted, input int limit, input string name);
    int cycles;
    cycles = 0;
    while (state != wanted && cycles < limit) begin
      @(negedge clk);
      cycles++;
    end
    checks++;
    if (state != wanted)
      fail(sequence_failures, "sequence", $sformatf("%s: state %0d, expected %0d", name, state, wanted));
  endtask

  // One-cycle pulses on the inputs
  localparam int START_IN = 0, SEARCH_DONE_IN = 1, TRIM_DONE_IN = 2, LOCK_FOUND_IN = 3, LOCK_LOST_IN = 4;

  task automatic pulse(input int which);
    @(negedge clk);
    case (which)
      START_IN:       start       = 1'b1;
      SEARCH_DONE_IN: search_done = 1'b1;
      TRIM_DONE_IN:   trim_done   = 1'b1;
      LOCK_FOUND_IN:  lock_found  = 1'b1;
      default:        lock_lost   = 1'b1;
    endcase
    @(negedge clk);
    start       = 1'b0;
    search_done = 1'b0;
    trim_done   = 1'b0;
    lock_found  = 1'b0;
    lock_lost   = 1'b0;
  endtask

  task automatic expect_status(input logic [2:0] expected, input string name);
    checks++;
    if (cal_status != expected)
      fail(sequence_failures, "sequence", $sformatf("%s: status %0d, expected %0d", name, cal_status, expected));
  endtask

  initial begin
    @(negedge clk);
    rst_n = 1'b0;
    #0.5;
    checks++;
    if (!(pd && hold && preset && !en && !rstb && state == RESET))
      fail(output_failures, "outputs", "controls during reset");
    @(negedge clk);
    rst_n = 1'b1;

    // Power-up to lock
    wait_state(BIAS, 3, "power-up");
    wait_state(RING_START, 30, "bias wait");
    wait_state(PREPARE, 10, "ring start");
    wait_state(SEARCH, 10, "prepare");
    expect_status(3'd1, "search");
    pulse(SEARCH_DONE_IN);
    wait_state(TRIM, 2, "trim");
    pulse(TRIM_DONE_IN);
    wait_state(LOCKING, 3, "close");
    expect_status(3'd2, "closed");
    checks++;
    if (!lock_enable)
      fail(sequence_failures, "sequence", "lock detector not enabled");
    pulse(LOCK_FOUND_IN);
    wait_state(LOCKED, 2, "lock");
    checks++;
    if (search_starts != 1 || trim_starts != 1)
      fail(sequence_failures, "sequence", $sformatf("%0d search and %0d trim starts", search_starts, trim_starts));

    // Loss of lock recalibrates, asserting RSTB again
    pulse(LOCK_LOST_IN);
    wait_state(PREPARE, 2, "recalibration");
    wait_state(SEARCH, 10, "recalibration search");
    checks++;
    if (rstb_falls != 1 || search_starts != 2)
      fail(sequence_failures, "sequence", $sformatf("%0d RSTB pulses, %0d searches", rstb_falls, search_starts));

    // With the trim overridden the search closes the loop directly
    trim_override = 1'b1;
    pulse(SEARCH_DONE_IN);
    wait_state(LOCKING, 3, "trim override");
    trim_override = 1'b0;
    pulse(LOCK_FOUND_IN);
    wait_state(LOCKED, 2, "lock");

    // Without recalibration, loss of lock waits for lock again
    recal_enable = 1'b0;
    pulse(LOCK_LOST_IN);
    wait_state(LOCKING, 2, "loss without recalibration");
    checks++;
    if (rstb_falls != 1)
      fail(sequence_failures, "sequence", "RSTB asserted without recalibration");

    // No lock within the time-out fails the calibration
    wait_state(FAILED, 600, "lock time-out");
    expect_status(3'd6, "lock time-out");

    // A failed search stops with its code, START recalibrates
    pulse(START_IN);
    wait_state(SEARCH, 12, "start command");
    search_status = 3'd3;
    pulse(SEARCH_DONE_IN);
    wait_state(FAILED, 2, "no bracket");
    expect_status(3'd3, "no bracket");
    search_status = 3'd2;

    // A failed trim stops with its code
    pulse(START_IN);
    wait_state(SEARCH, 12, "start command");
    pulse(SEARCH_DONE_IN);
    wait_state(TRIM, 2, "trim");
    trim_status = 3'd5;
    pulse(TRIM_DONE_IN);
    wait_state(FAILED, 2, "trim range");
    expect_status(3'd5, "trim range");
    repeat (20) @(negedge clk);
    checks++;
    if (state != FAILED)
      fail(sequence_failures, "sequence", "left FAILED without a command");

    // Clearing ENABLE powers down from any state
    @(negedge clk);
    enable = 1'b0;
    wait_state(RESET, 2, "disable");
    repeat (5) @(negedge clk);
    checks++;
    if (!pd)
      fail(output_failures, "outputs", "PD low while disabled");

    $display("check outputs: %0d failures", output_failures);
    $display("check sequence: %0d failures", sequence_failures);
    if (output_failures + sequence_failures == 0) begin
      $display("tb_sequencer PASS: %0d checks", checks);
      $finish;
    end else begin
      $fatal(1, "tb_sequencer FAIL: %0d failures in %0d checks", output_failures + sequence_failures, checks);
    end
  end

endmodule

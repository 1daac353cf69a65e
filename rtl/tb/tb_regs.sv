`timescale 1ns / 1ps

module tb_regs;

  logic        clk     = 1'b0;
  logic        rst_n   = 1'b1;
  logic        psel    = 1'b0;
  logic        penable = 1'b0;
  logic        pwrite  = 1'b0;
  logic [7:0]  paddr   = '0;
  logic [31:0] pwdata  = '0;
  logic [31:0] prdata;
  logic        pready;
  logic        pslverr;

  logic        enable;
  logic        recal_enable;
  logic        spread_enable;
  logic        start;
  logic        band_override;
  logic [5:0]  band_value;
  logic        trim_override;
  logic [3:0]  trim_value;
  logic        sel_override;
  logic [4:0]  sel_value;
  logic [24:0] spread_depth;
  logic [15:0] spread_ramp;
  logic [3:0]  coarse_log2;
  logic [3:0]  fine_log2;
  logic [15:0] bias_wait;
  logic [15:0] cal_target;

  logic [3:0]  state       = 4'd9;
  logic        locked      = 1'b1;
  logic [2:0]  cal_status  = 3'd5;
  logic [5:0]  band_chosen = 6'd45;
  logic [3:0]  trim_chosen = 4'd11;
  logic [15:0] band_count  = 16'd509;
  logic [15:0] cal_count   = 16'd537;

  regs dut (.*);

  always #2 clk = ~clk;

  int checks;
  int failures;

  task automatic check(input logic condition, input string message);
    checks++;
    if (!condition) begin
      failures++;
      if (failures <= 10)
        $display("FAIL %s at %0t", message, $time);
    end
  endtask

  // APB3 TRANSFERS
  task automatic apb_write(input logic [7:0] address, input logic [31:0] data, input logic error);
    @(negedge clk);
    psel   = 1'b1;
    pwrite = 1'b1;
    paddr  = address;
    pwdata = data;
    @(negedge clk);
    penable = 1'b1;
    #0.5;
    check(pready === 1'b1 && pslverr === error, $sformatf("write %h: pready %b pslverr %b", address, pready, pslverr));
    @(negedge clk);
    psel    = 1'b0;
    penable = 1'b0;
    pwrite  = 1'b0;
  endtask

  task automatic apb_read(input logic [7:0] address, input logic [31:0] expected, input logic error);
    @(negedge clk);
    psel   = 1'b1;
    pwrite = 1'b0;
    paddr  = address;
    @(negedge clk);
    penable = 1'b1;
    #0.5;
    check(pready === 1'b1 && pslverr === error, $sformatf("read %h: pready %b pslverr %b", address, pready, pslverr));
    check(prdata === expected, $sformatf("read %h: %h, expected %h", address, prdata, expected));
    @(negedge clk);
    psel    = 1'b0;
    penable = 1'b0;
  endtask

  // START PULSE
  int start_cycles = 0;

  always @(posedge clk)
    if (start === 1'b1)
      start_cycles++;

  initial begin
    #0.5 rst_n = 1'b0;
    #1 rst_n = 1'b1;

    // Reset values
    apb_read(8'h00, 32'h0000_0003, 1'b0);
    apb_read(8'h04, 32'h0000_0000, 1'b0);
    apb_read(8'h08, 32'd28185723, 1'b0);
    apb_read(8'h0C, 32'd4000, 1'b0);
    apb_read(8'h10, {16'd250, 8'd0, 4'd8, 4'd7}, 1'b0);
    apb_read(8'h14, 32'd8172, 1'b0);
    check(enable && recal_enable && !spread_enable && !start, "control fields after reset");

    // Status and counts come from their inputs
    apb_read(8'h18, {4'd0, 4'd11, 2'd0, 6'd45, 5'd0, 3'd5, 3'd0, 1'b1, 4'd9}, 1'b0);
    apb_read(8'h1C, {16'd537, 16'd509}, 1'b0);

    // Every field written and read back, the rest reading 0
    apb_write(8'h00, 32'hFFFF_FFF6, 1'b0);
    apb_read(8'h00, 32'h0000_0006, 1'b0);
    check(!enable && recal_enable && spread_enable, "CTRL fields after writing 6");
    apb_write(8'h04, 32'hFFFF_FFFF, 1'b0);
    apb_read(8'h04, 32'h003F_1F7F, 1'b0);
    check(band_override && band_value == 6'd63 && trim_override && trim_value == 4'd15
          && sel_override && sel_value == 5'd31, "OVERRIDE fields after writing ones");
    apb_write(8'h04, {10'd0, 1'b1, 5'd25, 3'd0, 1'b0, 4'd9, 1'b0, 1'b1, 6'd17}, 1'b0);
    check(sel_override && sel_value == 5'd25 && !trim_override && trim_value == 4'd9
          && band_override && band_value == 6'd17, "OVERRIDE with an illegal SEL code");
    apb_write(8'h08, 32'hFFFF_FFFF, 1'b0);
    apb_read(8'h08, 32'h01FF_FFFF, 1'b0);
    apb_write(8'h0C, 32'h1234_5678, 1'b0);
    apb_read(8'h0C, 32'h0000_5678, 1'b0);
    apb_write(8'h10, 32'hABCD_EF96, 1'b0);
    apb_read(8'h10, 32'hABCD_0096, 1'b0);
    check(coarse_log2 == 4'd6 && fine_log2 == 4'd9 && bias_wait == 16'hABCD, "CAL_CONFIG fields");
    apb_write(8'h14, 32'h0001_2000, 1'b0);
    apb_read(8'h14, 32'h0000_2000, 1'b0);
    check(spread_depth == 25'h1FF_FFFF && spread_ramp == 16'h5678 && cal_target == 16'h2000, "spread and target fields");

    // START is one cycle long and reads 0
    start_cycles = 0;
    apb_write(8'h00, 32'h0000_000F, 1'b0);
    repeat (3) @(posedge clk);
    check(start_cycles == 1, $sformatf("START high for %0d cycles", start_cycles));
    apb_read(8'h00, 32'h0000_0007, 1'b0);

    // Read-only and unmapped addresses
    apb_write(8'h18, 32'hFFFF_FFFF, 1'b1);
    apb_write(8'h1C, 32'hFFFF_FFFF, 1'b1);
    apb_write(8'h20, 32'hFFFF_FFFF, 1'b1);
    apb_write(8'h02, 32'h0000_0000, 1'b1);
    apb_read(8'h0C, 32'h0000_5678, 1'b0);
    apb_read(8'h00, 32'h0000_0007, 1'b0);
    apb_read(8'h24, 32'h0000_0000, 1'b1);
    apb_read(8'hFC, 32'h0000_0000, 1'b1);

    // Reset in the middle restores the defaults
    @(negedge clk);
    rst_n = 1'b0;
    #1 rst_n = 1'b1;
    apb_read(8'h04, 32'h0000_0000, 1'b0);
    apb_read(8'h08, 32'd28185723, 1'b0);

    $display("check registers: %0d failures", failures);
    if (failures == 0) begin
      $display("tb_regs PASS: %0d checks", checks);
      $finish;
    end else begin
      $fatal(1, "tb_regs FAIL: %0d failures in %0d checks", failures, checks);
    end
  end

endmodule

`timescale 1ns / 1ps

module tb_reset;

  logic        ref_clk = 1'b0;
  logic        fb_clk  = 1'b0;
  logic        rst_n   = 1'b1;
  logic        psel    = 1'b0;
  logic        penable = 1'b0;
  logic        pwrite  = 1'b0;
  logic [7:0]  paddr   = '0;
  logic [31:0] pwdata  = '0;
  logic [31:0] prdata;
  logic        pready;
  logic        pslverr;
  logic        pd;
  logic        hold;
  logic        preset;
  logic        en;
  logic [5:0]  band;
  logic        cal;
  logic [3:0]  trim;
  logic [4:0]  sel;
  logic        rstb;
  logic        locked;

  banspread_logic dut (.*);

  // CLOCKS
  // FB runs near 3.99 GHz / 16 and is not aligned with REF.
  always #2 ref_clk = ~ref_clk;

  initial begin
    #0.7;
    forever #2.005 fb_clk = ~fb_clk;
  end

  // SAMPLES
  task automatic sample(input int index);
    $display("sample %0d prdata %b", index, prdata);
    $display("sample %0d pready %b", index, pready);
    $display("sample %0d pslverr %b", index, pslverr);
    $display("sample %0d pd %b", index, pd);
    $display("sample %0d hold %b", index, hold);
    $display("sample %0d preset %b", index, preset);
    $display("sample %0d en %b", index, en);
    $display("sample %0d band %b", index, band);
    $display("sample %0d cal %b", index, cal);
    $display("sample %0d trim %b", index, trim);
    $display("sample %0d sel %b", index, sel);
    $display("sample %0d rstb %b", index, rstb);
    $display("sample %0d locked %b", index, locked);
  endtask

  // Three cycles after reset, then through the bias wait, the band search and the trim
  initial begin
    repeat (5) @(posedge ref_clk);
    #1 rst_n = 1'b0;
    repeat (5) @(posedge ref_clk);
    #1 rst_n = 1'b1;
    repeat (3) @(posedge ref_clk);
    #1 sample(0);
    repeat (47) @(posedge ref_clk);
    #1 sample(1);
    repeat (450) @(posedge ref_clk);
    #1 sample(2);
    repeat (1500) @(posedge ref_clk);
    #1 sample(3);
    repeat (3000) @(posedge ref_clk);
    #1 sample(4);
    $display("reset bench done");
    $finish;
  end

endmodule

// Logic top whose lock flag and trim code are registers without reset.
`timescale 1ns / 1ps

module banspread_logic (
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic        fb_clk,
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [7:0]  paddr,
    input  logic [31:0] pwdata,
    output logic [31:0] prdata,
    output logic        pready,
    output logic        pslverr,
    output logic        pd,
    output logic        hold,
    output logic        preset,
    output logic        en,
    output logic [5:0]  band,
    output logic        cal,
    output logic [3:0]  trim,
    output logic [4:0]  sel,
    output logic        rstb,
    output logic        locked
);

  assign prdata  = '0;
  assign pready  = 1'b1;
  assign pslverr = 1'b0;
  assign pd      = !rst_n;
  assign hold    = 1'b0;
  assign preset  = 1'b1;
  assign en      = 1'b0;
  assign band    = 6'd32;
  assign cal     = 1'b0;
  assign sel     = '0;
  assign rstb    = rst_n;

  always_ff @(posedge ref_clk) begin
    locked <= locked;
    trim   <= trim + 1'b1;
  end

endmodule

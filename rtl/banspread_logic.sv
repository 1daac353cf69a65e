// Start-up, calibration, lock and spread logic of the clock generator.
`timescale 1ns / 1ps

module banspread_logic (
    input  logic        ref_clk,           // REF from refbuf, clocks all logic but the FB counter
    input  logic        rst_n,             // asynchronous assert, synchronous release
    input  logic        fb_clk,            // FB from div16, clocks only the Gray counter
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [7:0]  paddr,
    input  logic [31:0] pwdata,
    output logic [31:0] prdata,
    output logic        pready,
    output logic        pslverr,
    output logic        pd,                // bias power-down
    output logic        hold,              // ring start switches
    output logic        preset,            // VCTRL held at VMID, loop open
    output logic        en,                // pump enable
    output logic [5:0]  band,
    output logic        cal,               // 16-unit calibration cell
    output logic [3:0]  trim,              // T[3:0], Icp = (10 + T) x 3.3 uA
    output logic [4:0]  sel,
    output logic        rstb,              // clears the mux retime register
    output logic        locked
);

  assign prdata  = '0;
  assign pready  = 1'b1;
  assign pslverr = 1'b0;
  assign pd      = 1'b1;
  assign hold    = 1'b1;
  assign preset  = 1'b1;
  assign en      = 1'b0;
  assign band    = 6'd32;
  assign cal     = 1'b0;
  assign trim    = 4'd5;
  assign sel     = '0;
  assign rstb    = 1'b0;
  assign locked  = 1'b0;

endmodule

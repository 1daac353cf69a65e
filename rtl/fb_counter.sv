// Gray counter on FB, read into the REF domain as a binary count.
`timescale 1ns / 1ps

module fb_counter #(
    parameter int WIDTH = 12
) (
    input  logic             ref_clk,
    input  logic             fb_clk,
    input  logic             rst_n,
    output logic [WIDTH-1:0] count           // FB rising edges, modulo 2**WIDTH
);

  logic [1:0]       fb_reset_sync;
  logic [WIDTH-1:0] binary;
  logic [WIDTH-1:0] gray;
  logic [WIDTH-1:0] first_stage;
  logic [WIDTH-1:0] second_stage;

  // FB RESET RELEASE
  always_ff @(posedge fb_clk or negedge rst_n) begin
    if (!rst_n)
      fb_reset_sync <= '0;
    else
      fb_reset_sync <= {fb_reset_sync[0], 1'b1};
  end

  // GRAY COUNTER
  always_ff @(posedge fb_clk or negedge rst_n) begin
    if (!rst_n) begin
      binary <= '0;
      gray   <= '0;
    end else if (fb_reset_sync[1]) begin
      binary <= binary + 1'b1;
      gray   <= (binary + 1'b1) ^ ((binary + 1'b1) >> 1);
    end
  end

  // SYNCHRONISER
  // In lock the FB and REF rising edges coincide, so the first stage samples on the falling
  // edge of REF, half a period away from every change of the Gray code.
  always_ff @(negedge ref_clk or negedge rst_n) begin
    if (!rst_n)
      first_stage <= '0;
    else
      first_stage <= gray;
  end

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n)
      second_stage <= '0;
    else
      second_stage <= first_stage;
  end

  // GRAY TO BINARY
  for (genvar i = 0; i < WIDTH; i++) begin : gray_to_binary
    assign count[i] = ^(second_stage >> i);
  end

endmodule

// Bench sequencer that steps the phase select through a fixed walk, one code for each divider period.
`timescale 1ns / 1ps

module select_walk (
    input  logic       fb,
    input  logic       rst_n,
    output logic [4:0] sel
);

  localparam int LENGTH = 38;

  int first = 0;  // +first=N starts the walk part-way, so that a long walk can run in pieces
  int index;

  initial begin
    void'($value$plusargs("first=%d", first));
    index = first;
  end

  always_ff @(posedge fb or negedge rst_n) begin
    if (!rst_n) index <= first;
    else if (index < LENGTH - 1) index <= index + 1;
  end

  // WALK
  // Every 5-bit code once and every step from -3 to +2, the codes 21 to 31 standing for input 0.
  function automatic logic [4:0] walk(int at);
    case (at)
      0: walk = 5'd0;
      1: walk = 5'd2;
      2: walk = 5'd4;
      3: walk = 5'd6;
      4: walk = 5'd8;
      5: walk = 5'd10;
      6: walk = 5'd12;
      7: walk = 5'd14;
      8: walk = 5'd16;
      9: walk = 5'd18;
      10: walk = 5'd20;
      11: walk = 5'd21;
      12: walk = 5'd22;
      13: walk = 5'd23;
      14: walk = 5'd24;
      15: walk = 5'd25;
      16: walk = 5'd26;
      17: walk = 5'd27;
      18: walk = 5'd28;
      19: walk = 5'd29;
      20: walk = 5'd30;
      21: walk = 5'd31;
      22: walk = 5'd1;
      23: walk = 5'd19;
      24: walk = 5'd17;
      25: walk = 5'd15;
      26: walk = 5'd13;
      27: walk = 5'd11;
      28: walk = 5'd9;
      29: walk = 5'd7;
      30: walk = 5'd5;
      31: walk = 5'd3;
      32: walk = 5'd2;
      33: walk = 5'd1;
      34: walk = 5'd0;
      35: walk = 5'd18;
      36: walk = 5'd19;
      37: walk = 5'd0;
      default: walk = 5'd0;
    endcase
  endfunction

  assign sel = walk(index);

endmodule

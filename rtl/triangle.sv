// Down-spread triangle of the phase offset, starting and stopping at its top.
`timescale 1ns / 1ps

module triangle (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               enable,        // cleared on loss of lock, stops the triangle at once
    input  logic               request,       // spread wanted, honoured at the top
    input  logic [24:0]        depth,         // phase steps at the bottom, 24 fractional bits
    input  logic [15:0]        ramp,          // reference cycles from top to bottom
    output logic signed [25:0] offset,
    output logic               running
);

  typedef enum logic [1:0] {IDLE, DIVIDE, DOWN, UP} phase_t;

  phase_t      phase;
  logic [24:0] depth_latched;
  logic [15:0] ramp_latched;
  logic [24:0] quotient;
  logic [15:0] remainder;
  logic [4:0]  bit_index;
  logic [15:0] fraction;                      // Bresenham remainder of depth / ramp
  logic [15:0] cycle;
  logic [24:0] magnitude;
  logic [16:0] trial;
  logic [16:0] fraction_sum;
  logic [24:0] increment;

  // DIVIDER STEP
  assign trial = {remainder, depth_latched[bit_index]};

  // RAMP STEP
  // The remainder of depth / ramp is spread over the ramp, one extra LSB at a time, so the
  // bottom lands on the depth exactly and the top on zero.
  assign fraction_sum = {1'b0, fraction} + {1'b0, remainder};
  assign increment    = quotient + 25'(fraction_sum >= {1'b0, ramp_latched});

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase         <= IDLE;
      depth_latched <= '0;
      ramp_latched  <= '0;
      quotient      <= '0;
      remainder     <= '0;
      bit_index     <= '0;
      fraction      <= '0;
      cycle         <= '0;
      magnitude     <= '0;
    end else if (!enable) begin
      phase     <= IDLE;
      magnitude <= '0;
    end else begin
      case (phase)
        IDLE: begin
          magnitude <= '0;
          if (request && ramp != 0) begin
            depth_latched <= depth;
            ramp_latched  <= ramp;
            quotient      <= '0;
            remainder     <= '0;
            bit_index     <= 5'd24;
            phase         <= DIVIDE;
          end
        end

        DIVIDE: begin
          if (trial >= {1'b0, ramp_latched}) begin
            remainder           <= 16'(trial - {1'b0, ramp_latched});
            quotient[bit_index] <= 1'b1;
          end else begin
            remainder <= 16'(trial);
          end
          if (bit_index == 0) begin
            fraction <= '0;
            cycle    <= '0;
            phase    <= DOWN;
          end
          bit_index <= bit_index - 1'b1;
        end

        DOWN: begin
          magnitude <= magnitude + increment;
          fraction  <= 16'(fraction_sum >= {1'b0, ramp_latched} ? fraction_sum - {1'b0, ramp_latched} : fraction_sum);
          cycle     <= cycle + 1'b1;
          if (cycle == ramp_latched - 1'b1) begin
            cycle    <= '0;
            fraction <= '0;
            phase    <= UP;
          end
        end

        UP: begin
          magnitude <= magnitude - increment;
          fraction  <= 16'(fraction_sum >= {1'b0, ramp_latched} ? fraction_sum - {1'b0, ramp_latched} : fraction_sum);
          cycle     <= cycle + 1'b1;
          if (cycle == ramp_latched - 1'b1) begin
            cycle    <= '0;
            fraction <= '0;
            if (request)
              phase <= DOWN;
            else
              phase <= IDLE;
          end
        end

        default: phase <= IDLE;
      endcase
    end
  end

  assign offset  = -$signed({1'b0, magnitude});
  assign running = (phase == DOWN) || (phase == UP);

endmodule

// Start-up and recalibration sequencer of the loop.
`timescale 1ns / 1ps

module sequencer #(
    parameter int HOLD_CYCLES    = 8,
    parameter int PREPARE_CYCLES = 8,
    parameter int LOCK_TIMEOUT   = 4096
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        enable,
    input  logic        recal_enable,
    input  logic        start,
    input  logic        trim_override,
    input  logic [15:0] bias_wait,
    input  logic        search_done,
    input  logic [2:0]  search_status,
    input  logic        trim_done,
    input  logic [2:0]  trim_status,
    input  logic        lock_found,
    input  logic        lock_lost,
    output logic [3:0]  state,
    output logic [2:0]  cal_status,
    output logic        search_start,
    output logic        trim_start,
    output logic        lock_enable,
    output logic        pd,
    output logic        hold,
    output logic        preset,
    output logic        en,
    output logic        rstb
);

  localparam logic [3:0] RESET      = 4'd0;
  localparam logic [3:0] BIAS       = 4'd1;
  localparam logic [3:0] RING_START = 4'd2;
  localparam logic [3:0] PREPARE    = 4'd3;
  localparam logic [3:0] SEARCH     = 4'd4;
  localparam logic [3:0] TRIM       = 4'd5;
  localparam logic [3:0] CLOSE      = 4'd6;
  localparam logic [3:0] LOCKING    = 4'd7;
  localparam logic [3:0] LOCKED     = 4'd8;
  localparam logic [3:0] FAILED     = 4'd9;

  localparam logic [2:0] STATUS_NONE    = 3'd0;
  localparam logic [2:0] STATUS_RUNNING = 3'd1;
  localparam logic [2:0] STATUS_DONE    = 3'd2;
  localparam logic [2:0] STATUS_NO_LOCK = 3'd6;

  logic [15:0] timer;

  // STATE
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state        <= RESET;
      timer        <= '0;
      cal_status   <= STATUS_NONE;
      search_start <= 1'b0;
      trim_start   <= 1'b0;
    end else begin
      search_start <= 1'b0;
      trim_start   <= 1'b0;
      timer        <= timer + 1'b1;

      if (!enable) begin
        state <= RESET;
        timer <= '0;
      end else if (start && state > RING_START) begin
        state <= PREPARE;
        timer <= '0;
      end else begin
        case (state)
          RESET: begin
            state <= BIAS;
            timer <= '0;
          end

          BIAS:
            if (timer >= bias_wait) begin
              state <= RING_START;
              timer <= '0;
            end

          RING_START:
            if (timer == 16'(HOLD_CYCLES - 1)) begin
              state <= PREPARE;
              timer <= '0;
            end

          PREPARE:
            if (timer == 16'(PREPARE_CYCLES - 1)) begin
              state        <= SEARCH;
              cal_status   <= STATUS_RUNNING;
              search_start <= 1'b1;
            end

          // CALIBRATION
          SEARCH:
            if (search_done) begin
              if (search_status != STATUS_DONE) begin
                state      <= FAILED;
                cal_status <= search_status;
              end else if (trim_override) begin
                state      <= CLOSE;
                cal_status <= STATUS_DONE;
              end else begin
                state      <= TRIM;
                trim_start <= 1'b1;
              end
            end

          TRIM:
            if (trim_done) begin
              if (trim_status != STATUS_DONE) begin
                state      <= FAILED;
                cal_status <= trim_status;
              end else begin
                state      <= CLOSE;
                cal_status <= STATUS_DONE;
              end
            end

          // CLOSED LOOP
          CLOSE: begin
            state <= LOCKING;
            timer <= '0;
          end

          LOCKING:
            if (lock_found) begin
              state <= LOCKED;
            end else if (timer == 16'(LOCK_TIMEOUT - 1)) begin
              state      <= FAILED;
              cal_status <= STATUS_NO_LOCK;
            end

          LOCKED:
            if (lock_lost) begin
              state <= recal_enable ? PREPARE : LOCKING;
              timer <= '0;
            end

          FAILED: ;

          default: state <= RESET;
        endcase
      end
    end
  end

  // OUTPUTS BY STATE
  // The controls of the analog blocks are registered, a cycle after the state, so that they never glitch.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      pd     <= 1'b1;
      hold   <= 1'b1;
      preset <= 1'b1;
      en     <= 1'b0;
      rstb   <= 1'b0;
    end else begin
      pd     <= state == RESET;
      hold   <= state <= RING_START;
      preset <= !(state == CLOSE || state == LOCKING || state == LOCKED);
      en     <= state == CLOSE || state == LOCKING || state == LOCKED;
      rstb   <= state >= SEARCH;
    end
  end

  assign lock_enable = state == LOCKING || state == LOCKED;

endmodule

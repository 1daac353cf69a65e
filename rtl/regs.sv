// APB3 register block of the clock generator, clocked by REF.
`timescale 1ns / 1ps

module regs (
    input  logic        clk,
    input  logic        rst_n,

    // APB3
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [7:0]  paddr,
    input  logic [31:0] pwdata,
    output logic [31:0] prdata,
    output logic        pready,
    output logic        pslverr,

    // CONTROL
    output logic        enable,
    output logic        recal_enable,
    output logic        spread_enable,
    output logic        start,             // one cycle, from a write of 1 to CTRL.START
    output logic        band_override,
    output logic [5:0]  band_value,
    output logic        trim_override,
    output logic [3:0]  trim_value,
    output logic        sel_override,
    output logic [4:0]  sel_value,
    output logic [24:0] spread_depth,      // phase steps per cycle, 24 fractional bits
    output logic [15:0] spread_ramp,       // reference cycles down, and again up
    output logic [3:0]  coarse_log2,
    output logic [3:0]  fine_log2,
    output logic [15:0] bias_wait,
    output logic [15:0] cal_target,        // FB counts per 512 reference cycles, 4 fractional bits

    // STATUS
    input  logic [3:0]  state,
    input  logic        locked,
    input  logic [2:0]  cal_status,
    input  logic [5:0]  band_chosen,
    input  logic [3:0]  trim_chosen,
    input  logic [15:0] band_count,
    input  logic [15:0] cal_count
);

  // ADDRESSES
  localparam logic [7:0] ADDR_CTRL          = 8'h00;
  localparam logic [7:0] ADDR_OVERRIDE      = 8'h04;
  localparam logic [7:0] ADDR_SPREAD_DEPTH  = 8'h08;
  localparam logic [7:0] ADDR_SPREAD_PERIOD = 8'h0C;
  localparam logic [7:0] ADDR_CAL_CONFIG    = 8'h10;
  localparam logic [7:0] ADDR_CAL_TARGET    = 8'h14;
  localparam logic [7:0] ADDR_STATUS        = 8'h18;
  localparam logic [7:0] ADDR_COUNTS        = 8'h1C;

  // RESET VALUES
  localparam logic [24:0] DEPTH_RESET  = 25'd28185723;  // 1.68 steps, 0.5 % down
  localparam logic [15:0] RAMP_RESET   = 16'd4000;
  localparam logic [15:0] BIAS_RESET   = 16'd250;
  localparam logic [15:0] TARGET_RESET = 16'd8172;      // 3.99 GHz over 4.0 GHz, times 16 x 512

  logic write;
  logic read;
  logic mapped;
  logic writable;

  assign write  = psel && penable && pwrite;
  assign read   = psel && !pwrite;
  assign pready = 1'b1;

  always_comb begin
    case (paddr)
      ADDR_CTRL, ADDR_OVERRIDE, ADDR_SPREAD_DEPTH, ADDR_SPREAD_PERIOD, ADDR_CAL_CONFIG, ADDR_CAL_TARGET: begin
        mapped   = 1'b1;
        writable = 1'b1;
      end
      ADDR_STATUS, ADDR_COUNTS: begin
        mapped   = 1'b1;
        writable = 1'b0;
      end
      default: begin
        mapped   = 1'b0;
        writable = 1'b0;
      end
    endcase
  end

  assign pslverr = psel && penable && (!mapped || (pwrite && !writable));

  // WRITES
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      enable        <= 1'b1;
      recal_enable  <= 1'b1;
      spread_enable <= 1'b0;
      start         <= 1'b0;
      band_override <= 1'b0;
      band_value    <= '0;
      trim_override <= 1'b0;
      trim_value    <= '0;
      sel_override  <= 1'b0;
      sel_value     <= '0;
      spread_depth  <= DEPTH_RESET;
      spread_ramp   <= RAMP_RESET;
      coarse_log2   <= 4'd7;
      fine_log2     <= 4'd8;
      bias_wait     <= BIAS_RESET;
      cal_target    <= TARGET_RESET;
    end else begin
      start <= 1'b0;
      if (write) begin
        case (paddr)
          ADDR_CTRL: begin
            enable        <= pwdata[0];
            recal_enable  <= pwdata[1];
            spread_enable <= pwdata[2];
            start         <= pwdata[3];
          end
          ADDR_OVERRIDE: begin
            band_value    <= pwdata[5:0];
            band_override <= pwdata[6];
            trim_value    <= pwdata[11:8];
            trim_override <= pwdata[12];
            sel_value     <= pwdata[20:16];
            sel_override  <= pwdata[21];
          end
          ADDR_SPREAD_DEPTH:  spread_depth <= pwdata[24:0];
          ADDR_SPREAD_PERIOD: spread_ramp  <= pwdata[15:0];
          ADDR_CAL_CONFIG: begin
            coarse_log2 <= pwdata[3:0];
            fine_log2   <= pwdata[7:4];
            bias_wait   <= pwdata[31:16];
          end
          ADDR_CAL_TARGET: cal_target <= pwdata[15:0];
          default: ;
        endcase
      end
    end
  end

  // READS
  always_comb begin
    prdata = '0;
    if (read) begin
      case (paddr)
        ADDR_CTRL:          prdata = {29'd0, spread_enable, recal_enable, enable};
        ADDR_OVERRIDE:      prdata = {10'd0, sel_override, sel_value, 3'd0, trim_override, trim_value,
                                      1'b0, band_override, band_value};
        ADDR_SPREAD_DEPTH:  prdata = {7'd0, spread_depth};
        ADDR_SPREAD_PERIOD: prdata = {16'd0, spread_ramp};
        ADDR_CAL_CONFIG:    prdata = {bias_wait, 8'd0, fine_log2, coarse_log2};
        ADDR_CAL_TARGET:    prdata = {16'd0, cal_target};
        ADDR_STATUS:        prdata = {4'd0, trim_chosen, 2'd0, band_chosen, 5'd0, cal_status, 3'd0, locked, state};
        ADDR_COUNTS:        prdata = {cal_count, band_count};
        default:            prdata = '0;
      endcase
    end
  end

endmodule

// Logic bench wrapper run inside ngspice, with an APB3 master, the mux phase and a cycle trace.
`timescale 1ns / 1ps

module logic_cosim (
    input  logic        ref_clk,
    input  logic        fb_clk,
    output logic        pd,
    output logic        hold,
    output logic        preset,
    output logic        en,
    output logic [5:0]  band,
    output logic        cal,
    output logic [3:0]  trim,
    output logic        rstb,
    output logic        locked,
    output logic [23:0] shift          // unwrapped mux phase in steps, two's complement
);

  localparam int PHASES = 21;
  localparam logic [7:0] ADDR_STATUS = 8'h18;
  localparam int WRITE = 1;
  localparam int RESET = 2;

  logic        rst_n;
  logic        psel;
  logic        penable;
  logic        pwrite;
  logic [7:0]  paddr;
  logic [31:0] pwdata;
  logic [31:0] prdata;
  logic        pready;
  logic        pslverr;
  logic [4:0]  sel;

  banspread_logic dut (
      .ref_clk (ref_clk),
      .rst_n   (rst_n),
      .fb_clk  (fb_clk),
      .psel    (psel),
      .penable (penable),
      .pwrite  (pwrite),
      .paddr   (paddr),
      .pwdata  (pwdata),
      .prdata  (prdata),
      .pready  (pready),
      .pslverr (pslverr),
      .pd      (pd),
      .hold    (hold),
      .preset  (preset),
      .en      (en),
      .band    (band),
      .cal     (cal),
      .trim    (trim),
      .sel     (sel),
      .rstb    (rstb),
      .locked  (locked)
  );

  // CASE FILE
  // Each line of case.txt is "cycle kind address data": kind 1 writes data at address, kind 2
  // holds rst_n low for data cycles. Lines must be in cycle order.
  integer case_file;
  integer trace_file;
  integer fields;
  integer next_cycle;
  integer next_kind;
  integer next_address;
  integer next_data;
  integer cycle;
  integer reset_left;
  logic   pending;

  task automatic read_line;
    fields = $fscanf(case_file, "%d %d %h %h\n", next_cycle, next_kind, next_address, next_data);
    pending = (fields == 4);
    if (fields != 4 && !$feof(case_file)) begin
      $display("logic_cosim: unreadable line in case.txt");
      $fdisplay(trace_file, "error unreadable case line");
      pending = 1'b0;
    end
  endtask

  initial begin
    trace_file = $fopen("trace.txt", "w");
    $fdisplay(trace_file, "cycle time_ns rst_n pd hold preset en band cal trim sel rstb locked status pslverr shift");
    case_file = $fopen("case.txt", "r");
    if (case_file == 0) begin
      $fdisplay(trace_file, "error no case.txt");
      pending = 1'b0;
    end else begin
      read_line();
    end
    cycle      = 0;
    reset_left = 2;
    rst_n      = 1'b0;
    psel       = 1'b0;
    penable    = 1'b0;
    pwrite     = 1'b0;
    paddr      = ADDR_STATUS;
    pwdata     = '0;
  end

  // APB3 MASTER
  // Between the case's writes the master reads STATUS, so every second cycle has a fresh copy.
  // Bus and reset change on the falling edge of REF to keep clear of the logic's own edge.
  logic [31:0] status;
  logic        bus_error;

  always @(negedge ref_clk) begin
    if (psel && penable) begin
      if (!pwrite)
        status <= prdata;
      bus_error <= pslverr;
      psel    <= 1'b0;
      penable <= 1'b0;
    end else if (psel) begin
      penable <= 1'b1;
    end else if (pending && next_cycle <= cycle && next_kind == WRITE) begin
      psel    <= 1'b1;
      pwrite  <= 1'b1;
      paddr   <= next_address[7:0];
      pwdata  <= next_data[31:0];
      read_line();
    end else begin
      psel   <= 1'b1;
      pwrite <= 1'b0;
      paddr  <= ADDR_STATUS;
    end

    if (pending && next_cycle <= cycle && next_kind == RESET) begin
      reset_left = next_data;
      read_line();
    end
    if (reset_left > 0) begin
      rst_n <= 1'b0;
      reset_left = reset_left - 1;
    end else begin
      rst_n <= 1'b1;
    end
  end

  // MUX PHASE
  // The retime register of the mux takes SEL half a reference period after the REF edge that
  // changed it, reads codes 21 to 31 as phase 0, and is cleared while RSTB is low. Each move is
  // unwrapped into -10 to +10 steps, so 20 to 0 is one step up.
  logic signed [23:0] phase;
  logic [4:0]         applied;
  logic [4:0]         code;
  integer             move;

  initial begin
    phase     = '0;
    applied   = '0;
    status    = '0;
    bus_error = 1'b0;
  end

  always @(negedge ref_clk) begin
    code = (!rstb || sel >= 5'(PHASES)) ? 5'd0 : sel;
    move = int'(code) - int'(applied);
    if (move > PHASES / 2)
      move = move - PHASES;
    else if (move < -(PHASES / 2))
      move = move + PHASES;
    phase   <= phase + 24'(move);
    applied <= code;
  end

  assign shift = phase;

  // TRACE
  always @(posedge ref_clk) begin
    cycle <= cycle + 1;
    $fdisplay(trace_file, "%0d %0.4f %b %b %b %b %b %0d %b %0d %0d %b %b %0h %b %0d", cycle, $realtime, rst_n,
              pd, hold, preset, en, band, cal, trim, sel, rstb, locked, status, bus_error, phase);
    $fflush(trace_file);
  end

endmodule

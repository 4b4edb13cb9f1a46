// One fast-mode calibration of the offset search, whose switching sets the flow's power figure.

`timescale 1ns/1ps

module offset_search_activity_tb;

  localparam int  SLICES    = 7;
  localparam real LSB       = 25e-3;   // V
  localparam real FAST_HALF = 1.249;   // ns, 400.3 MHz
  localparam int  CAL_LIMIT = 110;     // CLK_CAL cycles from reset release to READY

  // PINS

  logic        CLK_CAL = 1'b0;
  logic        CLK     = 1'b0;
  logic        RST_N   = 1'b0;
  logic        MODE    = 1'b1;
  logic        MODEQ;
  logic        CAL;
  logic [41:0] TRIM;
  logic        READY;
  logic        FAULT;
  logic [6:0]  T;

  // mV, fast-mode offsets within the trim range
  real offset_fast [SLICES] = '{-11.95, 6.35, 0.12, -3.95, 14.20, -21.55, 26.45};

  always #5 CLK_CAL = ~CLK_CAL;
  always #(FAST_HALF) CLK = ~CLK;

  // DEVICE AND COMPARATORS

  offset_search dut (
    .CLK_CAL (CLK_CAL),
    .RST_N   (RST_N),
    .MODE    (MODE),
    .CLK     (CLK),
    .T       (T),
    .MODEQ   (MODEQ),
    .CAL     (CAL),
    .TRIM    (TRIM),
    .READY   (READY),
    .FAULT   (FAULT)
  );

  // CAL holds each slice's input on its own reference through the whole calibration.
  for (genvar k = 0; k < SLICES; k++) begin : slice
    real reference = (k - 3) * LSB;

    comparator_model #(.SEED(101 + 7 * k)) comparator (
      .CLK         (CLK),
      .MODE        (MODEQ),
      .TRIM        (TRIM[6*k +: 6]),
      .VID         (reference),
      .VREF        (reference),
      .OFFSET_FAST (offset_fast[k] * 1e-3),
      .OFFSET_LP   (0.0),
      .T           (T[k])
    );
  end

  // CALIBRATION

  // The dump opens as reset is released and closes on the first falling CLK_CAL edge with
  // READY high, so it holds one calibration and nothing after it.
  initial begin
    string vcd;
    int    cycles = 0;

    #32.3 RST_N = 1'b1;
    if ($value$plusargs("vcd=%s", vcd)) begin
      $dumpfile(vcd);
      $dumpvars(0, dut);
    end

    while (READY !== 1'b1 && cycles < CAL_LIMIT) begin
      @(negedge CLK_CAL);
      cycles++;
    end

    if (READY !== 1'b1) $display("READY not high within %0d cycles", CAL_LIMIT);
    $display("calibration_cycles = %0d", cycles);
    $display("fault = %b", FAULT);
    $display("trim = %h", TRIM);
    $finish;
  end

endmodule

// The offset search in use, whose switching sets the flow's power figures: one calibration from
// the release of reset to READY, or the steady state after READY, in fast or low-power mode.
//
//   +mode=fast  CLK at 400 MHz, MODE high (the default)
//   +mode=lp    CLK at 100 MHz, MODE low
//   +window=calibration  the dump holds the calibration (the default)
//   +window=ready        the dump holds READY_CYCLES CLK_CAL cycles that start SETTLE_CYCLES
//                        after READY, while the input swings from beyond one end of full scale
//                        to beyond the other every sample, so that every comparator toggles
//   +vcd=FILE   where the dump goes

`timescale 1ns/1ps

module offset_search_activity_tb;

  localparam int  SLICES        = 7;
  localparam real LSB           = 25e-3;   // V
  localparam real FAST_HALF     = 1.249;   // ns, 400.3 MHz
  localparam real LP_HALF       = 4.99;    // ns, 100.2 MHz, off the CLK_CAL rate as in use
  localparam real SWING         = 150e-3;  // V, beyond full scale (+-100 mV) either way
  localparam int  CAL_LIMIT     = 200;     // CLK_CAL cycles from reset release to READY
  localparam int  SETTLE_CYCLES = 10;
  localparam int  READY_CYCLES  = 200;     // 2 us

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

  // mV, offsets within each mode's trim range
  real offset_fast [SLICES] = '{-11.95, 6.35, 0.12, -3.95, 14.20, -21.55, 26.45};
  real offset_lp   [SLICES] = '{5.10, -8.40, 12.75, -0.35, -16.90, 9.60, -3.20};

  real half = FAST_HALF;
  real vin  = 0.0;   // V, differential input after READY

  always #5 CLK_CAL = ~CLK_CAL;
  always #(half) CLK = ~CLK;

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

  // CAL holds each slice's input on its own reference through the calibration; after it the
  // slices see the converter's input.
  for (genvar k = 0; k < SLICES; k++) begin : slice
    real reference = (k - 3) * LSB;

    comparator_model #(.SEED(101 + 7 * k)) comparator (
      .CLK         (CLK),
      .MODE        (MODEQ),
      .TRIM        (TRIM[6*k +: 6]),
      .VID         (CAL ? reference : vin),
      .VREF        (reference),
      .OFFSET_FAST (offset_fast[k] * 1e-3),
      .OFFSET_LP   (offset_lp[k] * 1e-3),
      .T           (T[k])
    );
  end

  // The input moves while the comparators track (CLK low), once a sample.
  always @(negedge CLK)
    if (READY === 1'b1) vin = vin > 0.0 ? -SWING : SWING;

  // RUN

  // The calibration dump opens as reset is released and closes on the first falling CLK_CAL
  // edge with READY high. The steady-state dump opens on a falling CLK_CAL edge and closes
  // READY_CYCLES cycles later, so it spans whole CLK_CAL periods.
  initial begin
    string vcd, mode, window;
    int    cycles = 0;
    logic  dump;

    if (!$value$plusargs("mode=%s", mode)) mode = "fast";
    if (!$value$plusargs("window=%s", window)) window = "calibration";
    if (mode != "fast" && mode != "lp") $fatal(1, "mode is fast or lp, not %s", mode);
    if (window != "calibration" && window != "ready") $fatal(1, "window is calibration or ready, not %s", window);
    dump = $value$plusargs("vcd=%s", vcd);
    if (mode == "lp") begin
      MODE = 1'b0;
      half = LP_HALF;
    end

    #32.3 RST_N = 1'b1;
    if (dump && window == "calibration") begin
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

    if (window == "ready") begin
      repeat (SETTLE_CYCLES) @(negedge CLK_CAL);
      if (dump) begin
        $dumpfile(vcd);
        $dumpvars(0, dut);
      end
      repeat (READY_CYCLES) @(negedge CLK_CAL);
      $display("ready_cycles = %0d", READY_CYCLES);
      $display("ready_at_end = %b", READY);
      $display("trim_at_end = %h", TRIM);
    end
    $finish;
  end

endmodule

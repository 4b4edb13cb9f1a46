// Real-number model of the sumflash converter: reference ladder and seven comparators.

`timescale 1ns/1ps

module sumflash_model #(parameter int SEED = 1) (
  input  logic        CLK,                // latch phase high
  input  logic        MODE,               // the analog's MODEQ
  input  logic        CAL,                // ties every comparator's inputs to its own references
  input  logic [41:0] TRIM,               // slice k: SIGN at 6k+5, B4..B0 at 6k+4..6k
  input  real         VIP,
  input  real         VIN,
  input  real         VREFP,              // V, at the pins
  input  real         VREFN,
  input  real         OFFSET_FAST [7],    // V, input-referred offset of each comparator at zero trim
  input  real         OFFSET_LP   [7],
  output logic [6:0]  T                   // thermometer code
);

  localparam int SLICES = 7;

  // LADDER
  // Eight equal segments from VREFN to VREFP; slice k compares with TAP(k+1) and TAP(7-k), so its
  // threshold is (k - 3)/4 of the span, (k - 3) x 25 mV at 100 mV.

  function automatic real tap(input real top, input real bottom, input int j);
    return bottom + (top - bottom) * j / 8.0;
  endfunction

  // COMPARATORS

  for (genvar k = 0; k < SLICES; k++) begin : slice
    real reference, difference;

    always @* begin
      reference  = tap(VREFP, VREFN, k + 1) - tap(VREFP, VREFN, 7 - k);
      difference = CAL ? reference : VIP - VIN;
    end

    comparator_model #(.SEED(SEED * SLICES + k)) comparator (
      .CLK         (CLK),
      .MODE        (MODE),
      .TRIM        (TRIM[6*k +: 6]),
      .VID         (difference),
      .VREF        (reference),
      .OFFSET_FAST (OFFSET_FAST[k]),
      .OFFSET_LP   (OFFSET_LP[k]),
      .T           (T[k])
    );
  end

endmodule

// Delay of the comparator model on the delay bench's steps, centre and outermost slices.

`timescale 1ns/1ps

module delay_tb;

  localparam real LSB   = 0.025;
  localparam real OVER  = 0.002;
  localparam real OUTER = 0.075;

  // SETTINGS
  // The model's CLK is the slice's CLKL, which lags the bench's clock source by the clock driver.

  real   fclk, rise_delay, fall_delay, period;
  string offsets;
  logic  mode = 1'b1;
  int    mode_value;
  real   offset_fast [7];
  real   offset_lp   [7];

  `include "offsets.svh"

  initial begin
    if (!$value$plusargs("fclk=%f", fclk)) $fatal(1, "delay_tb: +fclk missing");
    if (!$value$plusargs("clock_rise=%f", rise_delay)) $fatal(1, "delay_tb: +clock_rise missing");
    if (!$value$plusargs("clock_fall=%f", fall_delay)) $fatal(1, "delay_tb: +clock_fall missing");
    if (!$value$plusargs("offsets=%s", offsets)) $fatal(1, "delay_tb: +offsets missing");
    read_offsets(offsets);
    if ($value$plusargs("mode=%d", mode_value)) mode = mode_value != 0;
    period = 1.0e9 / fclk;
  end

  // CLOCK
  // CLK falls at n periods and rises half a period later at the source, so every track half
  // starts there, as in the transistor bench.

  logic clk = 1'b0;

  initial begin
    #0;
    #(period / 2 + rise_delay * 1e9);
    forever begin
      clk = 1'b1;
      #(period / 2 - rise_delay * 1e9 + fall_delay * 1e9);
      clk = 1'b0;
      #(period / 2 - fall_delay * 1e9 + rise_delay * 1e9);
    end
  end

  // STEPS
  // From 1 LSB on the far side of the threshold to 2 mV past it, as the third track half starts,
  // on the centre slice (3) and the outermost one (6).

  real threshold [4] = '{0.0, 0.0, OUTER, OUTER};
  real start     [4] = '{-LSB, LSB, -LSB, LSB};
  real finish    [4] = '{OVER, -OVER, OVER, -OVER};
  real vid [4];
  real offset [4];
  int  slice_of [4] = '{3, 3, 6, 6};
  logic [3:0] t;

  initial begin
    #0;
    for (int i = 0; i < 4; i++) begin
      vid[i]    = threshold[i] + start[i];
      offset[i] = mode ? offset_fast[slice_of[i]] : offset_lp[slice_of[i]];
    end
    #(2 * period);
    for (int i = 0; i < 4; i++) vid[i] = threshold[i] + finish[i];
  end

  for (genvar i = 0; i < 4; i++) begin : step
    comparator_model #(.SEED(11 + i)) comparator (
      .CLK         (clk),
      .MODE        (mode),
      .TRIM        (6'd0),
      .VID         (vid[i]),
      .VREF        (threshold[i]),
      .OFFSET_FAST (offset[i]),
      .OFFSET_LP   (offset[i]),
      .T           (t[i])
    );
  end

  // DELAYS
  // From the latch edge of the track half that holds the step to the output's change, within 1.5
  // periods of the step.

  string names [4] = '{"delay_centre_up_ns", "delay_centre_down_ns", "delay_outer_up_ns", "delay_outer_down_ns"};
  real   edge_time = -1.0;
  real   crossed [4] = '{-1.0, -1.0, -1.0, -1.0};
  logic  wanted  [4] = '{1'b1, 1'b0, 1'b1, 1'b0};

  always @(posedge clk)
    if (edge_time < 0.0 && $realtime > 2 * period) edge_time = $realtime;

  for (genvar i = 0; i < 4; i++) begin : watch
    always @(t[i])
      if (edge_time > 0.0 && crossed[i] < 0.0 && t[i] === wanted[i]) crossed[i] = $realtime;
  end

  initial begin
    #0;
    #(3.5 * period);
    for (int i = 0; i < 4; i++)
      if (crossed[i] > 0.0) $display("%s = %.6f", names[i], crossed[i] - edge_time);
      else                  $display("undecided %s", names[i]);
    $finish;
  end

endmodule

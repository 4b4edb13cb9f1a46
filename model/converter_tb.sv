// Records of the converter model: a sine, a ramp or its thresholds, with or without a calibration by the offset search.

`timescale 1ns/1ps

module converter_tb;

  localparam int  SLICES   = 7;
  localparam real LSB      = 0.025;
  localparam real STEP     = 0.0005;    // V, threshold ramp step a sample
  localparam real SPAN     = 0.09;      // V, the threshold ramps run from -SPAN to +SPAN and back
  localparam int  CAL_WAIT = 400;       // CLK_CAL cycles from reset to READY

  // SETTINGS

  string offsets, record, path;
  int    seed, draw_seed, calibrate, samples, cycles, mode_value, file;
  real   fclk, sigma, amplitude, input_step, period;
  logic  mode;
  real   offset_fast [SLICES];
  real   offset_lp   [SLICES];

  `include "offsets.svh"

  // Each slice's offset is the systematic one of the offsets file plus a draw of offset_sigma. The
  // fast-mode offset is the mean of four unit cells and the LP offset that of the one cell left
  // on, so the LP sigma is twice the fast one and the two correlate by a half.
  initial begin
    real unit [4];
    if (!$value$plusargs("offsets=%s", offsets)) $fatal(1, "converter_tb: +offsets missing");
    if (!$value$plusargs("mode=%d", mode_value)) $fatal(1, "converter_tb: +mode missing");
    if (!$value$plusargs("fclk=%f", fclk)) $fatal(1, "converter_tb: +fclk missing");
    if (!$value$plusargs("seed=%d", seed)) $fatal(1, "converter_tb: +seed missing");
    if (!$value$plusargs("offset_sigma=%f", sigma)) $fatal(1, "converter_tb: +offset_sigma missing");
    if (!$value$plusargs("calibrate=%d", calibrate)) $fatal(1, "converter_tb: +calibrate missing");
    if (!$value$plusargs("record=%s", record)) $fatal(1, "converter_tb: +record missing");
    if (record != "thresholds") begin
      if (!$value$plusargs("samples=%d", samples)) $fatal(1, "converter_tb: +samples missing");
      if (!$value$plusargs("amplitude=%f", amplitude)) $fatal(1, "converter_tb: +amplitude missing");
      if (!$value$plusargs("input_step=%f", input_step)) $fatal(1, "converter_tb: +input_step missing");
      if (!$value$plusargs("codes=%s", path)) $fatal(1, "converter_tb: +codes missing");
      if (record == "sine" && !$value$plusargs("cycles=%d", cycles)) $fatal(1, "converter_tb: +cycles missing");
      if (record != "sine" && record != "ramp") $fatal(1, "converter_tb: +record is sine, ramp or thresholds");
    end
    mode   = mode_value != 0;
    period = 1.0e9 / fclk;
    read_offsets(offsets);
    draw_seed = seed;
    for (int k = 0; k < SLICES; k++) begin
      for (int c = 0; c < 4; c++) unit[c] = 2.0 * sigma * $dist_normal(draw_seed, 0, 1000000) / 1.0e6;
      offset_fast[k] += (unit[0] + unit[1] + unit[2] + unit[3]) / 4.0;
      offset_lp[k]   += unit[0];
    end
  end

  // CLOCKS
  // CLK_CAL at 100 MHz; CLK rises half a period after each track half starts.

  logic clk_cal = 1'b0;
  logic clk     = 1'b0;

  always #5 clk_cal = ~clk_cal;

  initial begin
    #0;
    forever begin
      #(period / 2) clk = 1'b1;
      #(period / 2) clk = 1'b0;
    end
  end

  // CONVERTER AND OFFSET SEARCH
  // Without a calibration the search stays in reset and the converter runs at zero trim.

  logic        rst_n = 1'b0;
  logic        modeq, cal, ready, fault;
  logic [41:0] trim;
  logic [6:0]  t;
  real         vid = 0.0;
  real         vip, vin;

  assign vip = 0.85 + 0.5 * vid;
  assign vin = 0.85 - 0.5 * vid;

  offset_search search (
    .CLK_CAL (clk_cal),
    .RST_N   (rst_n),
    .MODE    (mode),
    .CLK     (clk),
    .T       (t),
    .MODEQ   (modeq),
    .CAL     (cal),
    .TRIM    (trim),
    .READY   (ready),
    .FAULT   (fault)
  );

  sumflash_model #(.SEED(1)) converter (
    .CLK         (clk),
    .MODE        (calibrate ? modeq : mode),
    .CAL         (calibrate ? cal : 1'b0),
    .TRIM        (calibrate ? trim : 42'd0),
    .VIP         (vip),
    .VIN         (vin),
    .VREFP       (0.90),
    .VREFN       (0.80),
    .OFFSET_FAST (offset_fast),
    .OFFSET_LP   (offset_lp),
    .T           (t)
  );

  function automatic string codes();
    string text = "";
    logic [5:0] code;
    for (int k = 0; k < SLICES; k++) begin
      code = trim[6*k +: 6];
      text = {text, $sformatf(" %0d", code[5] ? int'(code[4:0]) : -int'(code[4:0]))};
    end
    return text;
  endfunction

  task automatic run_calibration;
    int waited = 0;
    repeat (3) @(negedge clk_cal);
    #2.3 rst_n = 1'b1;
    while (ready !== 1'b1 && waited < CAL_WAIT) begin
      @(negedge clk_cal);
      waited++;
    end
    $display("ready = %0d", ready === 1'b1);
    $display("fault = %0d", fault === 1'b1);
    $display("trims:%s", codes());
  endtask

  // THRESHOLDS
  // The input steps as each track half starts and the word that a latch edge leaves is read at
  // the next one. A slice's threshold on a ramp is where its zeros end; the mean of the rising and
  // the falling ramp takes out the preamplifier's lag.

  real crossing [SLICES];   // V, each slice's threshold on the last ramp

  task automatic ramp(input real start, input real finish);
    int  steps;
    int  zeros [SLICES];
    real direction;
    steps     = $rtoi((finish > start ? finish - start : start - finish) / STEP + 0.5);
    direction = finish > start ? 1.0 : -1.0;
    for (int k = 0; k < SLICES; k++) zeros[k] = 0;
    @(negedge clk) vid = start;
    repeat (4) @(negedge clk);
    @(posedge clk);
    for (int count = 0; count <= steps + 1; count++) begin
      @(negedge clk) if (count <= steps) vid = start + direction * STEP * count;
      @(posedge clk);
      if (count >= 1)
        for (int k = 0; k < SLICES; k++)
          if (t[k] === (direction > 0 ? 1'b0 : 1'b1)) zeros[k]++;
    end
    for (int k = 0; k < SLICES; k++)
      crossing[k] = start + direction * STEP * (zeros[k] - 0.5);
  endtask

  task automatic thresholds;
    real up [SLICES];
    real error, worst;
    ramp(-SPAN, SPAN);
    for (int k = 0; k < SLICES; k++) up[k] = crossing[k];
    ramp(SPAN, -SPAN);
    worst = 0.0;
    for (int k = 0; k < SLICES; k++) begin
      error = ((up[k] + crossing[k]) / 2.0 - (k - 3) * LSB) / LSB;
      $display("threshold_t%0d_lsb = %.4f", k, error);
      if ((error < 0.0 ? -error : error) > worst) worst = error < 0.0 ? -error : error;
    end
    $display("error_lsb = %.4f", worst);
  endtask

  // SINE AND RAMP RECORDS
  // A sine of cycles periods over the record, or a ramp from -amplitude up, 2 amplitude/samples a
  // sample, held for input_step at a time. The word of each latch edge is read at the next one,
  // from the ninth edge on, and word n is the decision on the input at phase n/samples.

  task automatic words;
    real phase, origin;
    int  count;
    file = $fopen(path, "w");
    if (file == 0) $fatal(1, "converter_tb: cannot write %s", path);
    @(negedge clk);
    origin = $realtime + 7.5 * period;
    fork
      forever begin
        phase = ($realtime - origin) / (period * samples);
        vid = record == "sine" ? amplitude * $sin(2.0 * 3.141592653589793 * cycles * phase)
                               : amplitude * (2.0 * phase - 1.0);
        #(input_step * 1e9);
      end
    join_none
    count = -8;
    while (count < samples) begin
      @(posedge clk);
      if (count >= 0) $fdisplay(file, "%b", t);
      count++;
    end
    $fclose(file);
  endtask

  // SEQUENCE

  initial begin
    #0;
    if (calibrate) run_calibration;
    if (record == "thresholds") thresholds;
    else                        words;
    $finish;
  end

endmodule

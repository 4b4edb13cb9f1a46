`timescale 1ns/1ps

module offset_search_tb;

  localparam int  SLICES    = 7;
  localparam int  BITS      = 5;
  localparam int  FULL      = 31;
  localparam real LSB       = 25e-3;    // V
  localparam real FAST_HALF = 1.249;    // ns, 400.3 MHz
  localparam real LP_HALF   = 4.994;    // ns, 100.1 MHz
  localparam int  CAL_LIMIT = 110;      // CLK_CAL cycles from reset release to READY
  localparam int  DRAWS     = 10;       // random offset sets, each calibrated in both modes
  localparam int  DRAW_SEED = 20251;

  // PINS

  logic        CLK_CAL     = 1'b0;
  logic        CLK         = 1'b0;
  logic        RST_N       = 1'b1;
  logic        MODE        = 1'b1;
  logic        clk_enable  = 1'b0;
  real         clk_half    = FAST_HALF;
  real         vin         = 0.0;       // V, VIP - VIN while CAL is low

  logic        MODEQ;
  logic        CAL;
  logic [41:0] TRIM;
  logic        READY;
  logic        FAULT;
  logic [6:0]  T;
  logic [6:0]  model_t;
  logic [6:0]  pattern_t   = '0;
  logic        use_pattern = 1'b0;

  real offset_fast [SLICES];
  real offset_lp   [SLICES];
  real vref        [SLICES];

  always #5 CLK_CAL = ~CLK_CAL;

  // CLK stops at whatever level it has, as a gated clock would.
  always begin
    #(clk_half);
    if (clk_enable) CLK = ~CLK;
  end

  // MODEL PARAMETERS

  // The bench reads the model's own file, so the predicted codes come from the trim weights
  // that the comparators use and not from the search.
  string params_path;
  real   weight [2][BITS];   // V, trim bit weight by MODEQ
  real   noise  [2];         // V rms, input-referred, by MODEQ
  real   gain   [2];         // first stage gain, by MODEQ
  real   swing  [2];         // V, first stage output limit, by MODEQ
  int    params_found = 0;

  function automatic void take_parameter(input string name, input real value);
    for (int b = 0; b < BITS; b++) begin
      if (name == $sformatf("trim_weight%0d_fast", b)) begin weight[1][b] = value; params_found++; end
      if (name == $sformatf("trim_weight%0d_lp", b))   begin weight[0][b] = value; params_found++; end
    end
    if (name == "noise_fast") begin noise[1] = value; params_found++; end
    if (name == "noise_lp")   begin noise[0] = value; params_found++; end
    if (name == "stage1_gain_fast")  begin gain[1]  = value; params_found++; end
    if (name == "stage1_gain_lp")    begin gain[0]  = value; params_found++; end
    if (name == "stage1_swing_fast") begin swing[1] = value; params_found++; end
    if (name == "stage1_swing_lp")   begin swing[0] = value; params_found++; end
  endfunction

  task automatic read_parameters;
    int    file;
    string line;
    string name;
    real   value;

    if (!$value$plusargs("model_params=%s", params_path)) params_path = "model/params/typ.txt";
    file = $fopen(params_path, "r");
    if (file == 0) $fatal(1, "cannot open %s", params_path);
    while (!$feof(file)) begin
      line = "";
      void'($fgets(line, file));
      if ($sscanf(line, "%s = %f", name, value) == 2) take_parameter(name, value);
    end
    $fclose(file);
    if (params_found != 2 * BITS + 6)
      $fatal(1, "%s gives %0d of the %0d parameters that the bench reads",
             params_path, params_found, 2 * BITS + 6);
  endtask

  // PREDICTION

  function automatic real correction(input logic mode, input int magnitude);
    real sum = 0.0;
    for (int b = 0; b < BITS; b++)
      if (magnitude[b]) sum += weight[mode][b];
    return sum;
  endfunction

  function automatic real trim_range(input logic mode);
    return correction(mode, FULL);
  endfunction

  // An offset within this of the range's end may or may not end at full scale.
  function automatic real margin(input logic mode);
    return 4.0 * noise[mode];
  endfunction

  // The trim current enters after the first stage's limit, so the model trips where the
  // correction equals the offset compressed by that limit.
  function automatic real trimmed_size(input logic mode, input real offset);
    real size = offset < 0.0 ? -offset : offset;
    return swing[mode] / gain[mode] * $tanh(gain[mode] * size / swing[mode]);
  endfunction

  // Signed code (SIGN = 1 positive) of the magnitude whose correction comes closest to the
  // offset without passing it, as the search keeps the original polarity.
  function automatic int predict(input logic mode, input real offset);
    real size = trimmed_size(mode, offset);
    int  best = 0;
    for (int m = 0; m <= FULL; m++)
      if (correction(mode, m) <= size && correction(mode, m) >= correction(mode, best)) best = m;
    return offset > 0.0 ? best : -best;
  endfunction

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

  // CAL ties each slice's input to its own reference, as the cal switches do.
  for (genvar k = 0; k < SLICES; k++) begin : slice
    initial vref[k] = (k - 3) * LSB;

    comparator_model #(.SEED(101 + 7 * k)) comparator (
      .CLK         (CLK),
      .MODE        (MODEQ),
      .TRIM        (TRIM[6*k +: 6]),
      .VID         (CAL ? vref[k] : vin),
      .VREF        (vref[k]),
      .OFFSET_FAST (offset_fast[k]),
      .OFFSET_LP   (offset_lp[k]),
      .T           (model_t[k])
    );
  end

  // VOTE PATTERNS

  // Slice k sees ones[k] ones in every 8 consecutive CLK_CAL cycles, whatever the window's
  // phase. T changes on the falling edge, away from the synchroniser's sampling edge.
  int   ones [SLICES] = '{0, 3, 4, 5, 8, 4, 6};
  int   phase         = 0;

  always @(negedge CLK_CAL) begin
    phase = (phase + 1) % 8;
    for (int k = 0; k < SLICES; k++) pattern_t[k] = phase < ones[k];
  end

  assign T = use_pattern ? pattern_t : model_t;

  // FAILURE COUNTS

  int    failures       = 0;
  int    check_failures = 0;
  int    codes_checked  = 0;
  string check_name     = "startup";

  function automatic void fail(input string message);
    failures++;
    check_failures++;
    $display("  %0.1f ns, %s: %s", $realtime, check_name, message);
  endfunction

  task automatic start_check(input string name);
    check_name     = name;
    check_failures = 0;
    codes_checked  = 0;
  endtask

  task automatic end_check;
    string codes = "";
    if (codes_checked > 0) codes = $sformatf(", %0d codes", codes_checked);
    if (check_failures == 0) $display("check %s: pass%s", check_name, codes);
    else $display("check %s: FAIL, %0d failures%s", check_name, check_failures, codes);
  endtask

  // UNKNOWN OUTPUTS

  logic [45:0] outputs;
  logic [45:0] unknown_seen = '0;
  logic        armed        = 1'b0;   // set by the first reset

  assign outputs = {FAULT, READY, CAL, MODEQ, TRIM};

  always @(outputs or CLK_CAL)
    if (armed)
      for (int i = 0; i < 46; i++)
        if ($isunknown(outputs[i])) unknown_seen[i] = 1'b1;

  // SEQUENCE MONITOR

  logic        last_modeq  = 1'b0;
  logic        last_ready  = 1'b0;
  logic        last_cal    = 1'b0;
  logic [41:0] last_trim   = '0;
  logic        cal_mode    = 1'b0;   // MODEQ while CAL is high
  logic        ready_mode  = 1'b0;   // MODEQ of the last completed calibration
  int          bias_cycles = 0;      // since reset or the last change of MODEQ

  always @(negedge CLK_CAL)
    if (armed) begin
      bias_cycles = RST_N !== 1'b1 || MODEQ !== last_modeq ? 0 : bias_cycles + 1;
      if (MODEQ !== last_modeq && (READY !== 1'b0 || CAL !== 1'b0))
        fail("MODEQ changed without READY and CAL falling on the same edge");
      if (CAL === 1'b1 && last_cal !== 1'b1) begin
        cal_mode = MODEQ;
        if (bias_cycles < 16)
          fail($sformatf("CAL rose %0d cycles after the mode was set", bias_cycles));
        if (TRIM !== '0) fail("TRIM not zero as CAL rose");
      end
      if (READY === 1'b1 && last_ready === 1'b1 && TRIM !== last_trim)
        fail("TRIM changed while READY was high");
      if (CAL === 1'b1 && MODEQ !== cal_mode)
        fail("MODEQ changed while CAL was high");
      if (READY === 1'b1 && last_ready !== 1'b1) begin
        if (last_cal !== 1'b1) fail("READY rose without a calibration");
        ready_mode = cal_mode;
      end
      if (READY === 1'b1 && MODEQ !== ready_mode)
        fail("READY high while MODEQ differs from the calibrated mode");
      if (READY === 1'b1 && CAL === 1'b1)
        fail("READY and CAL both high");
      last_modeq = MODEQ;
      last_ready = READY;
      last_cal   = CAL;
      last_trim  = TRIM;
    end

  // States and decisions in which a mode change took effect, by the encoding of the state and
  // decision registers
  logic [4:0] states_hit    = '0;
  logic [5:0] decisions_hit = '0;

  always @(posedge CLK_CAL)
    if (dut.reset_n === 1'b1 && dut.mode_change === 1'b1) begin
      states_hit[dut.state] = 1'b1;
      if (dut.state == dut.SEARCH) decisions_hit[dut.decision] = 1'b1;
    end

  // CLOCK GATES
  // Rising edges of the search's gated clock and of the CLK divider's, counted from zero by
  // the case that needs them

  int search_edges  = 0;
  int divider_edges = 0;

  always @(posedge dut.search_clock) search_edges++;
  always @(posedge dut.divider_clock) divider_edges++;

  // STIMULUS HELPERS

  task automatic set_clock(input logic fast, input logic enable);
    clk_half   = fast ? FAST_HALF : LP_HALF;
    clk_enable = enable;
  endtask

  // Offsets as shares of each mode's trim range
  real fast_share   [SLICES] = '{-0.43, 0.23, 0.004, -0.14, 0.51, -0.77, 0.90};
  real lp_share     [SLICES] = '{0.71, -0.46, -0.03, 0.27, 0.88, -0.59, 0.08};
  real beyond_share [SLICES] = '{0.15, -1.35, 1.20, -0.60, 1.50, -1.15, 0.45};

  task automatic set_offsets(input logic beyond);
    for (int k = 0; k < SLICES; k++) begin
      offset_fast[k] = (beyond ? beyond_share[k] : fast_share[k]) * trim_range(1'b1);
      offset_lp[k]   = (beyond ? beyond_share[k] : lp_share[k]) * trim_range(1'b0);
    end
  endtask

  // Uniform within the range less the margin, so that no code may end at full scale
  int draw_seed = DRAW_SEED;

  function automatic real draw(input logic mode);
    return (trim_range(mode) - margin(mode)) * $dist_uniform(draw_seed, -1000000, 1000000) / 1.0e6;
  endfunction

  task automatic draw_offsets;
    for (int k = 0; k < SLICES; k++) begin
      offset_fast[k] = draw(1'b1);
      offset_lp[k]   = draw(1'b0);
    end
  endtask

  // Reset is asserted and released away from the CLK_CAL edges, as an external pin would be.
  task automatic assert_reset;
    @(posedge CLK_CAL);
    #2.3 RST_N = 1'b0;
    armed = 1'b1;
    #0.5;
    if (outputs !== 46'd0) fail("outputs not cleared within 0.5 ns of RST_N falling");
  endtask

  task automatic release_reset;
    repeat (3) @(posedge CLK_CAL);
    #3.7;
    if (outputs !== 46'd0) fail("outputs not held at zero during reset");
    RST_N = 1'b1;
  endtask

  // Pins change on the falling edge, away from the sampling edge.
  task automatic cycles(input int count);
    repeat (count) @(negedge CLK_CAL);
  endtask

  // MODE and the CLK rate change together, as in use; MODEQ must follow within four cycles.
  task automatic change_mode(input logic mode, input logic clock_on, input string state);
    MODE = mode;
    set_clock(mode, clock_on);
    cycles(4);
    if (MODEQ !== mode)
      fail($sformatf("no restart after MODE %s in %s", mode ? "rose" : "fell", state));
  endtask

  typedef enum int {PIN_READY, PIN_CAL} pin_t;

  function automatic logic pin(input pin_t which);
    return which == PIN_READY ? READY : CAL;
  endfunction

  // Waits, counting CLK_CAL cycles in waited, until the pin is at level or waited reaches limit.
  task automatic wait_level(input pin_t which, input logic level, input int limit,
                            inout int waited);
    while (pin(which) !== level && waited < limit) begin
      @(negedge CLK_CAL);
      waited++;
    end
  endtask

  task automatic wait_ready(input int limit, output int taken);
    taken = 0;
    wait_level(PIN_READY, 1'b1, limit, taken);
    if (READY !== 1'b1) fail($sformatf("READY not high within %0d cycles", limit));
  endtask

  task automatic wait_cal_rise(input int limit);
    int waited = 0;
    wait_level(PIN_CAL, 1'b0, limit, waited);
    wait_level(PIN_CAL, 1'b1, limit, waited);
    if (CAL !== 1'b1) fail($sformatf("CAL not high within %0d cycles", limit));
  endtask

  // Waits until the search is three cycles into the given decision (5 for the sign).
  task automatic wait_decision(input int decision, input int limit);
    int waited = 0;
    while (!(dut.state == dut.SEARCH && dut.decision == decision && dut.count == 3)
           && waited < limit) begin
      @(negedge CLK_CAL);
      waited++;
    end
    if (waited >= limit) fail($sformatf("decision %0d not reached within %0d cycles", decision, limit));
  endtask

  // READY must stay low for the whole wait.
  task automatic hold_not_ready(input int count);
    repeat (count) begin
      @(negedge CLK_CAL);
      if (READY !== 1'b0) fail("READY high while CLK was stopped");
    end
  endtask

  // CODE CHECKS

  int on_prediction [2] = '{0, 0};   // codes equal to the prediction, by mode
  int one_step_off  [2] = '{0, 0};
  int longest           = 0;         // CLK_CAL cycles of the longest calibration

  // Within the range a code must lie within one step of the prediction. Beyond it the code must
  // be full scale with the offset's polarity. FAULT must be high exactly when a code is at full
  // scale.
  task automatic check_codes;
    logic  at_full_scale = 1'b0;
    string found_list    = "";
    string due_list      = "";

    for (int k = 0; k < SLICES; k++) begin
      logic [5:0] code;
      real        offset;
      real        size;
      int         found;
      int         due;

      // Icarus 13 reports an indexed part-select as unknown, so the code is copied first.
      code   = TRIM[6*k +: 6];
      offset = MODEQ ? offset_fast[k] : offset_lp[k];
      size   = trimmed_size(MODEQ, offset);
      found  = code[5] ? code[4:0] : -int'(code[4:0]);
      due    = predict(MODEQ, offset);
      codes_checked++;
      found_list = {found_list, $sformatf(" %0d", found)};
      due_list   = {due_list, $sformatf(" %0d", due)};

      if ($isunknown(code)) begin
        fail($sformatf("slice %0d code unknown", k));
      end else begin
        if (code[4:0] == FULL) at_full_scale = 1'b1;
        if (size > trim_range(MODEQ) + margin(MODEQ)) begin
          if (code !== {offset > 0.0, 5'd31})
            fail($sformatf("slice %0d offset %0.2f mV beyond the range, code %0d, expected %0d",
                           k, offset * 1e3, found, offset > 0.0 ? FULL : -FULL));
        end else if (found > due + 1 || found < due - 1) begin
          fail($sformatf("slice %0d offset %0.2f mV, code %0d, predicted %0d",
                         k, offset * 1e3, found, due));
        end else if (found == due) begin
          on_prediction[MODEQ]++;
        end else begin
          one_step_off[MODEQ]++;
        end
      end
    end

    $display("codes %s %s:%s, predicted%s", check_name, MODEQ ? "fast" : "LP", found_list,
             due_list);
    if (FAULT !== at_full_scale)
      fail($sformatf("FAULT %b with %0s code at full scale", FAULT, at_full_scale ? "a" : "no"));
    if (READY !== 1'b1) fail("READY low at the code check");
    if (CAL !== 1'b0) fail("CAL high after calibration");
  endtask

  task automatic calibrate_after_reset(input logic fast);
    int taken;
    MODE = fast;
    set_clock(fast, 1'b1);
    assert_reset;
    release_reset;
    wait_ready(CAL_LIMIT + 40, taken);
    if (taken > longest) longest = taken;
    if (taken > CAL_LIMIT) fail($sformatf("calibration took %0d cycles", taken));
    if (MODEQ !== fast) fail("MODEQ does not follow MODE");
    check_codes;
  endtask

  // A mode change after READY: READY falls within four cycles and the new mode's codes follow.
  task automatic recalibrate_in(input logic fast);
    int taken;
    change_mode(fast, 1'b1, "DONE");
    if (READY !== 1'b0) fail("READY high four cycles after the mode change");
    wait_ready(CAL_LIMIT + 40, taken);
    if (taken > longest) longest = taken;
    if (taken > CAL_LIMIT) fail($sformatf("calibration after the mode change took %0d cycles", taken));
    check_codes;
  endtask

  // Fast mode, CLK running through reset; CLK stops run_cycles CLK_CAL cycles after CAL rises.
  task automatic stop_clock_in_search(input int run_cycles);
    MODE = 1'b1;
    set_clock(1'b1, 1'b1);
    assert_reset;
    release_reset;
    wait_cal_rise(40);
    cycles(run_cycles);
    clk_enable = 1'b0;
  endtask

  // CLK runs again: the search restarts and ends with the codes of the offsets, without FAULT.
  task automatic restart_clock;
    int taken;
    clk_enable = 1'b1;
    wait_ready(CAL_LIMIT, taken);
    check_codes;
  endtask

  // CASES

  initial begin
    int taken;

    read_parameters;
    $display("model parameters %s: trim range %0.2f mV fast, %0.2f mV LP", params_path,
             trim_range(1'b1) * 1e3, trim_range(1'b0) * 1e3);

    // Random offsets within the range, calibrated from reset in one mode and after a mode
    // change in the other
    start_check("random_offsets");
    for (int i = 0; i < DRAWS; i++) begin
      draw_offsets;
      calibrate_after_reset(i % 2 == 0);
      recalibrate_in(i % 2 != 0);
    end
    $display("  fast: %0d codes on the prediction, %0d one step off", on_prediction[1],
             one_step_off[1]);
    $display("  LP: %0d codes on the prediction, %0d one step off", on_prediction[0],
             one_step_off[0]);
    $display("  longest calibration %0d cycles", longest);
    end_check;

    // Offsets beyond the trim range in both polarities and both modes
    start_check("beyond_range");
    set_offsets(1'b1);
    calibrate_after_reset(1'b1);
    if (FAULT !== 1'b1) fail("FAULT low with offsets beyond the range, fast");
    calibrate_after_reset(1'b0);
    if (FAULT !== 1'b1) fail("FAULT low with offsets beyond the range, LP");
    set_offsets(1'b0);
    end_check;

    // CLK absent when reset is released
    start_check("clock_absent_at_reset");
    MODE = 1'b1;
    set_clock(1'b1, 1'b0);
    assert_reset;
    release_reset;
    hold_not_ready(60);
    if (FAULT !== 1'b1) fail("FAULT low with CLK absent");
    if (CAL !== 1'b1)   fail("CAL low while waiting for CLK");
    if (TRIM !== '0)    fail("TRIM moved without CLK");
    hold_not_ready(100);
    set_clock(1'b1, 1'b1);
    wait_ready(CAL_LIMIT, taken);
    check_codes;
    end_check;

    // CLK stops during the magnitude bits
    start_check("clock_stop_mid_search");
    stop_clock_in_search(30);
    cycles(30);
    if (FAULT !== 1'b1) fail("FAULT low 30 cycles after CLK stopped");
    if (TRIM !== '0)    fail("TRIM not cleared for the restart");
    hold_not_ready(100);
    restart_clock;
    end_check;

    // CLK stops half a cycle before the B1 decision, so the B0 samples are stale and the
    // time-out has not yet expired when B0 is decided.
    start_check("clock_stop_last_decision");
    stop_clock_in_search(60);
    hold_not_ready(100);
    if (FAULT !== 1'b1) fail("FAULT low after CLK stopped");
    restart_clock;
    end_check;

    // The comparators' outputs are replaced by fixed patterns. Five or more ones of eight read
    // positive, three or fewer negative, and a tie of four sets SIGN = 0 and keeps no
    // magnitude bit.
    start_check("majority_vote");
    use_pattern = 1'b1;
    MODE = 1'b1;
    set_clock(1'b1, 1'b1);
    assert_reset;
    release_reset;
    wait_ready(CAL_LIMIT, taken);
    for (int k = 0; k < SLICES; k++) begin
      logic [5:0] code;
      logic [5:0] expected;
      code     = TRIM[6*k +: 6];
      expected = ones[k] == 4 ? 6'd0 : {ones[k] > 4, 5'd31};
      codes_checked++;
      if (code !== expected)
        fail($sformatf("slice %0d with %0d ones of 8, code %b, expected %b",
                       k, ones[k], code, expected));
    end
    if (FAULT !== 1'b1) fail("FAULT low with codes at full scale");
    use_pattern = 1'b0;
    end_check;

    // MODE changes in DONE, BIAS, CLOCK, SEARCH and CONFIRM
    start_check("mode_change_every_state");
    states_hit = '0;
    calibrate_after_reset(1'b1);

    change_mode(1'b0, 1'b1, "DONE");
    if (READY !== 1'b0) fail("READY high after MODE fell in DONE");

    cycles(6);
    change_mode(1'b1, 1'b0, "BIAS");

    cycles(60);
    if (FAULT !== 1'b1) fail("FAULT low with CLK stopped");
    change_mode(1'b0, 1'b0, "CLOCK");
    if (FAULT !== 1'b0) fail("FAULT high after MODE fell in CLOCK");

    cycles(30);
    set_clock(1'b0, 1'b1);
    cycles(40);
    change_mode(1'b1, 1'b1, "SEARCH");
    if (CAL !== 1'b0) fail("CAL high after MODE rose in SEARCH");

    // CLK stops late in B0, so CONFIRM waits for the time-out while MODE falls.
    wait_cal_rise(40);
    cycles(65);
    clk_enable = 1'b0;
    cycles(8);
    change_mode(1'b0, 1'b0, "CONFIRM");
    if (READY !== 1'b0) fail("READY high after MODE fell in CONFIRM");
    set_clock(1'b0, 1'b1);
    wait_ready(CAL_LIMIT, taken);
    check_codes;
    if (states_hit !== 5'b11111) fail($sformatf("mode changes hit states %b", states_hit));
    end_check;

    // MODE changes in the sign decision and in every magnitude decision, each change restarting
    // the search in the other mode
    start_check("mode_change_every_decision");
    decisions_hit = '0;
    change_mode(1'b1, 1'b1, "DONE");
    for (int d = 5; d >= 0; d--) begin
      wait_decision(d, CAL_LIMIT);
      change_mode(~MODE, 1'b1, $sformatf("decision %0d", d));
      if (READY !== 1'b0 || CAL !== 1'b0 || TRIM !== '0)
        fail($sformatf("READY %b, CAL %b, TRIM %0s after MODE changed in decision %0d", READY,
                       CAL, TRIM === '0 ? "zero" : "not zero", d));
    end
    wait_ready(CAL_LIMIT, taken);
    check_codes;
    if (decisions_hit !== 6'b111111)
      fail($sformatf("mode changes hit decisions %b", decisions_hit));
    end_check;

    // After READY the search's registers and the CLK divider stop while the comparators keep
    // deciding, and a MODE change still recalibrates: 300 cycles after READY with CLK running,
    // and after CLK stopped in DONE, where the search must wait with FAULT high.
    start_check("hold_after_ready");
    calibrate_after_reset(1'b0);
    cycles(2);
    search_edges  = 0;
    divider_edges = 0;
    cycles(300);
    if (search_edges != 0 || divider_edges != 0)
      fail($sformatf("%0d search and %0d divider clock edges in 300 cycles after READY",
                     search_edges, divider_edges));
    recalibrate_in(1'b1);
    cycles(300);
    clk_enable = 1'b0;
    cycles(100);
    change_mode(1'b0, 1'b0, "DONE");
    if (READY !== 1'b0) fail("READY high after MODE fell in DONE with CLK stopped");
    cycles(40);
    if (FAULT !== 1'b1) fail("FAULT low 40 cycles after a mode change with CLK stopped");
    if (CAL !== 1'b1)   fail("CAL low while waiting for CLK");
    hold_not_ready(100);
    set_clock(1'b0, 1'b1);
    wait_ready(CAL_LIMIT, taken);
    check_codes;
    end_check;

    // Reset asserted during the search
    start_check("reset_mid_search");
    MODE = 1'b0;
    set_clock(1'b0, 1'b1);
    assert_reset;
    release_reset;
    wait_cal_rise(40);
    cycles(25);
    if (TRIM === '0) fail("TRIM still zero before the reset");
    assert_reset;
    release_reset;
    wait_ready(CAL_LIMIT, taken);
    check_codes;
    end_check;

    // Every output known from the first reset on
    start_check("unknown_after_reset");
    for (int i = 0; i < 46; i++)
      if (unknown_seen[i]) fail($sformatf("output bit %0d unknown after reset", i));
    end_check;

    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", $countones(unknown_seen));
    $finish;
  end

  initial begin
    #2ms;
    $fatal(1, "testbench timed out");
  end

endmodule

// Real-number model of one sumflash comparator: preamplifier, trim DAC, latch and SR latch.

`timescale 1ns/1ps

module comparator_model #(parameter int SEED = 1) (
  input  logic       CLK,          // latch phase high (CLK high latches, CLK low tracks and resets)
  input  logic       MODE,         // 1 fast, 0 low-power (the analog's MODEQ)
  input  logic [5:0] TRIM,         // SIGN, B4..B0 of this slice
  input  real        VID,          // V, differential input VIP - VIN
  input  real        VREF,         // V, this slice's reference difference (k - 3) x 25 mV nominal
  input  real        OFFSET_FAST,  // V, input-referred offset at zero trim, fast mode
  input  real        OFFSET_LP,    // V, the same in LP
  output logic       T             // the SR latch output: 1 when VID - VREF + offset - trim > 0
);

  localparam int STAGES = 4;
  localparam int BITS   = 5;

  // PARAMETERS, INDEX 1 FAST AND 0 LP

  real gain   [2][STAGES];   // small-signal stage gain
  real tau    [2][STAGES];   // s, stage time constant
  real swing  [2][STAGES];   // V, differential output limit, I_tail R_L
  real weight [2][BITS];     // V, input-referred trim weight of each magnitude bit
  real trim_tau [2];         // s, trim settling
  real noise    [2];         // V rms, input-referred
  real latch_t0;             // s, latch delay at a large input
  real latch_tau;            // s, regeneration time constant
  real latch_swing;          // V, stage-4 signal that the latch resolves in latch_t0
  real sr_delay;             // s, SR latch
  real time_step;            // s, integration step

  // PARAMETER FILE
  // One "name = value" a line in SI units, "#" starts a comment. A line that does not parse, a
  // name that is not used and a name that is missing all stop the run.

  string names  [$];
  real   values [$];
  bit    used   [$];

  function automatic real param(input string name);
    for (int i = 0; i < names.size(); i++)
      if (names[i] == name) begin
        used[i] = 1'b1;
        return values[i];
      end
    $fatal(1, "comparator_model: parameter %s missing", name);
    return 0.0;
  endfunction

  function automatic string suffix(input int m);
    return m ? "_fast" : "_lp";
  endfunction

  initial begin
    string path, line, name, equals;
    real   value;
    int    file, count, number;

    if (!$value$plusargs("model_params=%s", path)) path = "model/params/typ.txt";
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "comparator_model: cannot open %s", path);
    number = 0;
    while ($fgets(line, file)) begin
      number++;
      for (int i = 0; i < line.len(); i++)
        if (line[i] == "#") begin
          line = line.substr(0, i - 1);
          break;
        end
      if (line.len() == 0) continue;
      name   = "";
      equals = "";
      count  = $sscanf(line, "%s %s %f", name, equals, value);
      if (count <= 0 && name == "") continue;
      if (count != 3 || equals != "=") $fatal(1, "comparator_model: %s line %0d unparsed: %s", path, number, line);
      names.push_back(name);
      values.push_back(value);
      used.push_back(1'b0);
    end
    $fclose(file);

    for (int m = 0; m < 2; m++) begin
      for (int k = 0; k < STAGES; k++) begin
        gain[m][k]  = param($sformatf("stage%0d_gain%s", k + 1, suffix(m)));
        tau[m][k]   = param($sformatf("stage%0d_tau%s", k + 1, suffix(m)));
        swing[m][k] = param($sformatf("stage%0d_swing%s", k + 1, suffix(m)));
      end
      for (int b = 0; b < BITS; b++)
        weight[m][b] = param($sformatf("trim_weight%0d%s", b, suffix(m)));
      trim_tau[m] = param({"trim_tau", suffix(m)});
      noise[m]    = param({"noise", suffix(m)});
    end
    latch_t0    = param("latch_t0");
    latch_tau   = param("latch_tau");
    latch_swing = param("latch_swing");
    sr_delay    = param("srlatch_delay");
    time_step   = param("time_step");

    for (int i = 0; i < names.size(); i++)
      if (!used[i]) $fatal(1, "comparator_model: %s sets unknown parameter %s", path, names[i]);
  end

  // STATE

  real v [STAGES];           // V, differential stage outputs
  real correction = 0.0;     // V, settled part of the trim, input-referred
  int  seed       = SEED;
  int  edge_count = 0;

  initial begin
    for (int k = 0; k < STAGES; k++) v[k] = 0.0;
    T = 1'b1;                // power-up state of the SR latch
  end

  // TRIM DAC TARGET

  function automatic real trim_target(input logic [5:0] code, input int m);
    real sum = 0.0;
    for (int b = 0; b < BITS; b++)
      if (code[b]) sum += weight[m][b];
    return code[5] ? sum : -sum;
  endfunction

  // PREAMPLIFIER AND TRIM
  // Each stage relaxes towards its limited gain times its input:
  //   tau_k dv_k/dt = -v_k + L_k tanh(A_k v_(k-1) / L_k)
  // The trim current enters the first stage's loads after its pair, so it adds -A_1 c to the
  // first stage's target without passing its limit. Exact exponential steps keep every step
  // size stable.

  initial begin
    real x, target, dt;
    int  m;
    #0;
    dt = time_step * 1e9;
    forever begin
      #(dt);
      m = MODE ? 1 : 0;
      correction += (trim_target(TRIM, m) - correction) * (1.0 - $exp(-time_step / trim_tau[m]));
      x = VID - VREF + (MODE ? OFFSET_FAST : OFFSET_LP);
      for (int k = 0; k < STAGES; k++) begin
        target = swing[m][k] * $tanh(gain[m][k] * x / swing[m][k]);
        if (k == 0) target -= gain[m][0] * correction;
        x = v[k];            // input of the next stage, taken before this update
        v[k] += (target - v[k]) * (1.0 - $exp(-time_step / tau[m][k]));
      end
    end
  end

  // LATCH AND SR LATCH
  // The latch resolves the sign of stage 4 at the edge, with the input noise carried there by
  // the small-signal gain, in latch_t0 + latch_tau ln(latch_swing / |v4|). A decision that
  // does not come before CLK falls is lost and the SR latch keeps its state.

  always @(posedge CLK) begin
    real total_gain, sample, magnitude, regeneration;
    int  m, this_edge;
    m = MODE ? 1 : 0;
    total_gain = 1.0;
    for (int k = 0; k < STAGES; k++) total_gain *= gain[m][k];
    sample = v[STAGES-1] + total_gain * noise[m] * $dist_normal(seed, 0, 1000000) / 1.0e6;
    regeneration = latch_t0;
    magnitude = sample < 0.0 ? -sample : sample;
    if (magnitude < latch_swing)
      regeneration += latch_tau * $ln(latch_swing / (magnitude + 1.0e-30));
    edge_count++;
    this_edge = edge_count;
    if (regeneration < 1.0e-6)
      fork
        decide(this_edge, sample > 0.0, regeneration);
      join_none
  end

  task automatic decide(input int this_edge, input logic positive, input real regeneration);
    #(regeneration * 1e9);
    if (CLK && edge_count == this_edge)
      T <= #(sr_delay * 1e9) positive;
  endtask

endmodule

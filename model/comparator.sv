// Real-number model of one sumflash comparator: preamplifier with equalisers, trim DAC, latch and SR latch.

`timescale 1ns/1ps

module comparator_model #(parameter int SEED = 1) (
  input  logic       CLK,          // latch phase high (CLK high latches, CLK low tracks)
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

  real input_tau [2];           // s, the input network: source, cal switches and the DDA's gates
  real gain      [2][STAGES];   // stage gain in track
  real tau       [2][STAGES];   // s, stage time constant in track
  real swing     [2][STAGES];   // V, differential output limit
  real equalised [2][STAGES];   // gain and time constant with the equaliser on, as a share of track
  real weight    [2][BITS];     // V, input-referred trim weight of each magnitude bit
  real trim_tau  [2];           // s, trim settling
  real trim_delay [2];          // s, dead time before the trim current moves
  real noise     [2];           // V rms, input-referred
  real kick      [2];           // V, peak of the transient that the release leaves on stage 4
  real kick_time [2];           // s, half the time from the release to that peak
  real release_delay [2];       // s, CLK fall to release, after a negative and a positive decision
  real latch_t0;                // s, latch decision at a large input
  real latch_tau;               // s, regeneration time constant
  real latch_swing;             // V, stage-4 signal that the latch resolves in latch_t0
  real latch_offset;            // V, at the latch input
  real sr_delay [2];            // s, SR latch, T falling and T rising
  real time_step;               // s, integration step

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
      input_tau[m] = param({"input_tau", suffix(m)});
      for (int k = 0; k < STAGES; k++) begin
        gain[m][k]      = param($sformatf("stage%0d_gain%s", k + 1, suffix(m)));
        tau[m][k]       = param($sformatf("stage%0d_tau%s", k + 1, suffix(m)));
        swing[m][k]     = param($sformatf("stage%0d_swing%s", k + 1, suffix(m)));
        equalised[m][k] = param($sformatf("stage%0d_equalised%s", k + 1, suffix(m)));
      end
      for (int b = 0; b < BITS; b++)
        weight[m][b] = param($sformatf("trim_weight%0d%s", b, suffix(m)));
      trim_tau[m]  = param({"trim_tau", suffix(m)});
      trim_delay[m] = param({"trim_delay", suffix(m)});
      noise[m]     = param({"noise", suffix(m)});
      kick[m]      = param({"equaliser_kick", suffix(m)});
      kick_time[m] = param({"equaliser_kick_time", suffix(m)});
    end
    release_delay[0] = param("equaliser_release_low");
    release_delay[1] = param("equaliser_release_high");
    latch_t0     = param("latch_t0");
    latch_tau    = param("latch_tau");
    latch_swing  = param("latch_swing");
    latch_offset = param("latch_offset");
    sr_delay[0]  = param("srlatch_fall");
    sr_delay[1]  = param("srlatch_rise");
    time_step    = param("time_step");

    for (int i = 0; i < names.size(); i++)
      if (!used[i]) $fatal(1, "comparator_model: %s sets unknown parameter %s", path, names[i]);
  end

  // STATE

  real v1 = 0.0, v2 = 0.0, v3 = 0.0, v4 = 0.0;   // V, differential stage outputs
  real correction = 0.0;     // V, settled part of the trim, input-referred
  real trim_goal  = 0.0;     // V, what the present code and mode settle to
  bit  shorted    = 1'b0;    // equalisers on, from a decision to their release in track
  bit  positive   = 1'b0;    // the last decision
  real released   = -1.0;    // ns, time of the last release
  int  seed       = SEED;
  int  edge_count = 0;

  initial T = 1'b1;          // power-up state of the SR latch

  // TRIM DAC TARGET

  function automatic real trim_target(input logic [5:0] code, input logic mode);
    real sum = 0.0;
    for (int b = 0; b < BITS; b++)
      if (code[b]) sum += weight[mode ? 1 : 0][b];
    return code[5] ? sum : -sum;
  endfunction

  // the weights are read at time 0, so a change at time 0 waits for them; a code then reaches
  // the first stage after the dead time of its mode, which is kept for every change in flight
  always @(TRIM or MODE) begin
    #0;
    trim_goal <= #(trim_delay[MODE ? 1 : 0] * 1e9) trim_target(TRIM, MODE);
  end

  // PREAMPLIFIER AND TRIM
  // The input network passes the input through one pole to the DDA's gates, and each stage
  // relaxes towards its limited gain times its input:
  //   tau_k dv_k/dt = -v_k + L_k tanh(A_k v_(k-1) / L_k)
  // An equaliser across the outputs scales both the gain and the time constant by its share e_k.
  // The trim current enters the first stage's loads after its pair, so it adds -A_1 c to the
  // first stage's target without passing its limit. Each step solves a stage exactly for its
  // input held at the mean over the step, which keeps a step of a few picoseconds accurate.
  // The coefficients are kept by mode and equaliser state in flat arrays and the stages are
  // written out, which ran a record three times faster in Icarus than a loop over the stages.

  real slope [16];           // A_k / L_k
  real limit [16];           // e L_k
  real decay [16];           // exp(-step / (e tau_k))
  real trim_gain [4];        // e A_1
  real trim_decay [2];
  real input_decay [2];

  initial begin
    real x, gates, mean, target, next, dt;
    int  m, base;

    #0;
    dt = time_step * 1e9;
    for (int n = 0; n < 2; n++) begin
      for (int e = 0; e < 2; e++) begin
        base = 4 * (2 * n + e);
        for (int k = 0; k < STAGES; k++) begin
          slope[base + k] = gain[n][k] / swing[n][k];
          limit[base + k] = (e ? equalised[n][k] : 1.0) * swing[n][k];
          decay[base + k] = $exp(-time_step / ((e ? equalised[n][k] : 1.0) * tau[n][k]));
        end
        trim_gain[2 * n + e] = (e ? equalised[n][0] : 1.0) * gain[n][0];
      end
      trim_decay[n]  = $exp(-time_step / trim_tau[n]);
      input_decay[n] = $exp(-time_step / input_tau[n]);
    end
    gates     = 0.0;
    trim_goal = trim_target(TRIM, MODE);
    forever begin
      #(dt);
      m = MODE ? 1 : 0;
      base = 4 * (2 * m + shorted);
      correction = trim_goal + (correction - trim_goal) * trim_decay[m];
      x      = VID - VREF + (MODE ? OFFSET_FAST : OFFSET_LP);
      next   = x + (gates - x) * input_decay[m];
      mean   = 0.5 * (gates + next);
      gates  = next;
      target = limit[base] * $tanh(slope[base] * mean) - trim_gain[2 * m + shorted] * correction;
      next   = target + (v1 - target) * decay[base];
      mean   = 0.5 * (v1 + next);
      v1     = next;
      target = limit[base + 1] * $tanh(slope[base + 1] * mean);
      next   = target + (v2 - target) * decay[base + 1];
      mean   = 0.5 * (v2 + next);
      v2     = next;
      target = limit[base + 2] * $tanh(slope[base + 2] * mean);
      next   = target + (v3 - target) * decay[base + 2];
      mean   = 0.5 * (v3 + next);
      v3     = next;
      target = limit[base + 3] * $tanh(slope[base + 3] * mean);
      v4     = target + (v4 - target) * decay[base + 3];
    end
  end

  // LATCH AND SR LATCH
  // The latch resolves the sign of stage 4 at the edge, less its own offset and with the input
  // noise carried there by the small-signal gain, in latch_t0 + latch_tau ln(latch_swing / |v4|).
  // A decision that does not come before CLK falls is lost, and the SR latch keeps its state.
  // Once the latch has decided the equalisers short every stage until the reset has raised both
  // latch outputs in track, which takes longer after a positive decision. Their release couples
  // into the outputs unequally, which leaves k (s/2tau)^2 exp(2 - s/tau) on stage 4, s after it.

  always @(posedge CLK) begin
    real total_gain, sample, magnitude, regeneration, since;
    int  m, this_edge;
    m = MODE ? 1 : 0;
    total_gain = 1.0;
    for (int k = 0; k < STAGES; k++) total_gain *= gain[m][k];
    sample = v4 - latch_offset + total_gain * noise[m] * $dist_normal(seed, 0, 1000000) / 1.0e6;
    if (released >= 0.0) begin
      since = ($realtime - released) * 1e-9 / kick_time[m];
      sample += kick[m] * 0.25 * since * since * $exp(2.0 - since);
    end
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

  task automatic decide(input int this_edge, input logic decision, input real regeneration);
    #(regeneration * 1e9);
    if (CLK && edge_count == this_edge) begin
      shorted  = 1'b1;
      positive = decision;
      if (T !== decision) T <= #(sr_delay[decision] * 1e9) decision;
    end
  endtask

  always @(negedge CLK)
    if (shorted)
      fork
        release_equalisers(edge_count, release_delay[positive]);
      join_none

  task automatic release_equalisers(input int this_edge, input real delay);
    #(delay * 1e9);
    if (shorted && edge_count == this_edge) begin
      shorted  = 1'b0;
      released = $realtime;
    end
  endtask

endmodule

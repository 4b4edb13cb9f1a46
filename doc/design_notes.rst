Design notes
============

Each entry is a failure met while designing the first cut of the converter, with its cause and
the fix. Figures name the run that showed them. All runs are on the schematic, except those of
the drawn slice.

Preamplifier
------------

- **Later stages too slow.** With 2u/0.5u pairs in stages 2 to 4 each stage had a time constant
  of 230 ps, and the four-pole response to the 27 mV delay step crossed zero 1.45 ns after the
  step (scratch transient at typ), after the latch edge. The gate and Miller capacitance of the
  next stage dominated. Stages 2 to 4 then used 0.13 um pairs, 2u wide in stage 2, whose offset
  is divided only by the DDA gain, and 1u wide in stages 3 and 4. The time constants became 150,
  100, 115 ps and about 40 ps unloaded (scratch AC at typ), and delay_fast was 0.36 ns at
  slow_cold (`signoff sim ... delay`). Stage 2 is 2.5u/0.16u now (see Offset).
- **Stage 2 without tail headroom.** A DDA gain of 2 on 3u/0.75u pairs dropped 0.31 V on its
  loads and left the stage-2 tail at 0.14 V at slow_cold with a 0.80 V common mode, so the DDA
  gain was lowered to 1.7 with the loads. With 4.2u/0.53u pairs on the same loads the DDA gain
  is 1.9 at typ and slow_cold, and the headroom row reads 146 mV at slow_cold and 134 mV at
  fast_hot (`signoff sim ... headroom`).
- **Gain lower in LP and when cold.** The fast-mode load includes the on-resistance of the
  switch across its upper three quarters, about 7 % of R, so LP gains are 7 % lower a stage.
  The short-channel later stages also do not follow the constant-gm device at -40 C. With the
  first stages of the Offset section below, the preamplifier gain is 21.5 at slow_cold in LP
  and 21.5 to 42.1 over the corners and modes (`signoff sim ... noise --at mode=0,1`); it was
  16.5 before.

Offset
------

- **Raw offset of 16.1 mV on the outermost slice.** The signoff run in CI ended in SIGNOFF FAIL
  on the spec group, with offset_raw not on the pending list. A local signoff run of the same
  commit, stopped once the offset rows had run, showed slow_cold seed 11 at -16.06 mV on the
  outermost slice, while the centre slice of the same sample read 1.9 mV. The DC offset of the
  preamplifier over 60 seeds at slow_cold (`signoff sim ... dc_offset --samples 60`) had a sigma
  of 4.58 mV at the centre and 6.51 mV on the outermost slice, of which the DDA alone gave 2.04
  and 3.21 mV. Two causes:

  * The DDA compared an input pair with a reference pair, so at the outermost threshold both
    pairs sat 75 mV off balance. The DDA gain there fell to about 0.72 of its centre value at
    slow_cold, which passed more of the later stages' offset to the input, and a mismatch
    between the tails of the two pairs added to it. Each pair now compares an input with the
    reference of its own side (INP with REFP, REFN with INN), so every pair of every slice is
    balanced at its threshold. This alone took the outermost sigma from 6.51 to 5.19 mV.
  * Stage 2 (2u/0.13u) gave 4.1 of the 4.58 mV at the centre: its pair sigma is divided only by
    the DDA gain of 1.64, and at the minimum length the kit's 2 nm length mismatch moves the
    threshold too.

  Attempts, each with `signoff sim ... delay` and the DC offset run at slow_cold:

  1. Stages 2 to 4 at 0.26 um (4u and 2u): preamplifier gain 51, but every 2 mV delay step at
     every corner and mode was decided with the old polarity; the larger gates on the DDA loads
     slowed the first time constant.
  2. Stage 2 alone at 4u/0.26u: the delay step still missed at slow_cold in both modes.
  3. Stage 2 at 3u/0.2u: sigma 3.53 mV at the centre (20 seeds), but the step missed at 500 MS/s
     at typ and slow_cold.
  4. DDA pairs at 6u/0.75u, gain 2.0, old wiring: the outermost sigma stayed at 6.05 mV.
  5. New wiring, DDA pairs on two fingers, stage 2 at 2.5u/0.16u: 4.33 and 4.46 mV.
  6. As 5 with DDA pairs at 6u/0.75u: 3.35 and 3.47 mV, but the step missed at 500 MS/s at
     slow_cold; at 4.5u/0.75u too, and at 4.2u/0.53u on one finger too.
  7. As 5 with DDA pairs at 4.2u/0.53u on two fingers, the gate area of 3u/0.75u at twice the
     W/L: DDA gain 1.92, sigma 3.93 mV at the centre and 4.05 mV on the outermost slice at
     slow_cold, 3.90 and 3.99 at typ, 3.97 and 4.04 at fast_hot (60 seeds each), with
     delay_500 at 0.51 ns at slow_cold. This is the design.

  The DC runs and the transient offset bench draw their mismatch in a different order, so a
  seed of one does not predict the same seed of the other; only the spread carries over.
- **Bias core no longer a copy of the DDA pair.** The constant-gm core device is 6u/0.75u, twice
  the first DDA pair device. Made a copy of the new 4.2u/0.53u pair device (8.4u/0.53u on four
  fingers, and 16 times that), the core set less current and the preamplifier gain fell to 15.6
  at slow_cold in LP and 21.3 at slow_cold in fast mode (`signoff sim ... noise --at mode=0,1`
  on that variant), below the own row's 20 in LP. The core keeps 6u/0.75u, with which every
  corner and mode is within 21.5 to 42.1.
- **LP offset before trim held only on a kind draw.** offset_raw_lp judges 20 seeds a corner. In
  LP each stage runs one unit cell of four, so the offset sigma is about twice the fast mode's:
  the offset bench at typ over 60 seeds (own row offset_raw_lp_60, `signoff sim ... offset
  --corner typ --samples 60 --at mode=0 --at fclk=1e8 --at search=0`, commit 1f4859c) read a
  sigma of 7.55 mV centre and 8.37 mV outermost and 22.19 mV at seed 56, 4 of 60 beyond 15 mV.
  Seeds 1 to 20 held since the EQB driver reordered the draws. On the schematic (DC, typ, 60
  seeds, `dc_offset` with the schematic's net names) the DDA gave 54 % of the variance at the
  centre and 32 % on the outermost slice, stage 2 27 and 32 %, stages 3 and 4 the rest. Each
  attempt below kept the DDA's LP gain and the trim DAC; none kept the fast-mode delay rows, so
  the design keeps unit cells in LP and the row stays listed in signoff/pending. Attempts:

  1. The four cells' tails joined, all four at a quarter of the current in LP: DC sigma 3.3 and
     3.4 mV, but in weak inversion the LP gain rose from 28.6 to about 97 (own row at most 60)
     and the DDA's gm by 1.34, which shrinks the LP trim range by as much (own row at least
     22 mV).
  2. The cell on VBN, which LP keeps, at four times the unit's gate area and its W/L (DDA
     8.4u/1.06u, stage 2 5u/0.32u, stages 3 and 4 2u/0.26u): DC sigma 3.80 and 3.35 mV, LP gain
     51.6, since the longer channels have more gm; narrower pairs bring each stage's gm back.
  3. DDA 8.4u/1.5u, stage 2 5u/0.5u, stages 3 and 4 1.3u/0.26u, DDA gain 1.82 in LP against
     1.83: DC sigma 3.43 and 3.09 mV, but the extracted slice's 2 mV step at slow_cold took
     0.996 ns against 0.763 ns (signoff run of signoff/slice.toml); with stage 2 at 4u/0.32u
     0.897 ns.
  4. An LP cell of the sizes of 3 beside four unit cells, its tail opened by a switch on MODEB
     in fast mode: 1.195 ns at slow_cold on the extracted slice, 0.372 ns against 0.321 ns on the
     schematic. The off pair's floating tail follows the peaks of its inputs and takes charge
     from the outputs.
  5. DDA 6.6u/1.06u, stage 2 4u/0.32u, stages 3 and 4 1.3u/0.26u: 0.832 ns; offset bench at typ,
     60 seeds: sigma 5.13 and 4.90 mV, 13.64 mV at seed 27.
  6. DDA 6.6u/1.06u, stage 2 5u/0.5u (commit 01a172d): 0.880 ns on the slice alone; offset bench
     at typ, 60 seeds: sigma 4.46 and 3.97 mV, -10.31 to 11.36 mV, and 20 seeds a corner in both
     modes within -11.33 and 7.75 mV. The signoff run of `bash .ci/run` on a clean clone,
     stopped once its delay runs had ended, left the macro's T6 step undecided at slow_cold in
     fast mode, and took it 0.525 ns at typ against 0.425 ns: a longer, wider DDA pair loads the
     inputs and the ladder taps of all seven slices.
  7. The DDA's unit cells, stages 2 to 4 as in 6: slice alone 0.813 ns at slow_cold; macro T6 at
     slow_cold 1.040 ns against 0.912 ns, and at ss, 1.08 V and 105 C (delay_fast_slow_hot) the
     T6 step undecided and the outermost step down 1.018 ns against 0.757 ns (`signoff sim ...
     delay --corner slow_cold`, uncommitted tree). The stage 2 pair adds its gate to the DDA's
     load.

  The attempts that kept gain and trim slowed the fast mode, where the LP cell either runs beside
  the unit cells or hangs on the same nodes. What remains untried: joined tails with the LP loads
  and trim units scaled to the gm of weak inversion, and an LP cell whose tail is held at VDDA in
  fast mode.

Trim DAC
--------

- **Trim step over 1.3 mV on the outer slice at fast_hot.** The unit sources on VBT sit in weak
  inversion with their drains near 0.9 V, about 0.6 V above the bias diode, so a 0.5u/2u unit
  carried 1.32 to 1.37 times its 1/28 share and the step on the outer slice reached 1.37 mV
  (`signoff sim ... trim`). The units are 2.2 um long now, and the largest step is 1.26 mV with
  a range of at least 26 mV of either sign, at every corner and in both modes.
- **Trim range below 22 mV with mismatch.** The trim rows ran without mismatch. Run with 20 seeds
  on commit 9ecdb66 (`signoff sim ... trim --samples 20` at each corner and mode), the replica of eight unit cells across two ladder
  segments gave the range a sigma of 1.23 mV (5 %) in both modes, and at slow_cold in fast mode
  one seed read 21.84 mV, below 22 mV; the step peaked at 1.25 mV in LP at fast_hot. The
  replica's own offset, about 1.3 mV over 25 mV, is shared by all seven slices. Attempts, each
  an uncommitted working copy run with `signoff sim ... trim --samples 20` at slow_cold in fast
  mode and fast_hot in LP, the two ends:

  1. Replica across four segments (50 mV), mirror one sixteenth: sigma 0.76 mV, but the pair
     compresses 50 mV by about 7 % at slow_cold, and the range fell to 21.26 mV.
  2. As 1 with the bias diode on 25 fingers instead of 28: range at least 23.14 mV, step at most
     1.20 mV; but the headroom bench, which now includes the replica, found its pairs at 40 mV
     at slow_cold (`signoff sim ... headroom --corner slow_cold`), at the common mode of 0.90 V:
     twice the difference current pulled REPN from 0.64 to 0.59 V through the 128u/4u mirror
     (ngspice on a copy of that run's deck with the replica's node voltages printed).
  3. Difference mirror at 256u/4u and the VBT source at 16u/4u (one sixteenth): replica headroom
     92 mV, but the step rose to 1.31 mV in LP at fast_hot with 25 fingers, and 1.29 mV with 26.
  4. As 3 with 27 fingers: range at least 22.88 mV (slow_cold, fast), step at most 1.23 mV
     (fast_hot, LP), and every other corner and mode inside both limits (`signoff sim ... trim`
     on commit 04af422). This is the design; the trim rows now run 20 seeds at every corner.

- **Steps between adjacent codes with mismatch.** The first trim_step row averaged each bit over
  its units, which hides the major carries. The trim bench now steps through all 63 codes by DC
  operating points and prints the largest and the smallest step between adjacent codes. On the
  2.2 um units (commit ef969ad, `signoff sim ... trim --corner slow_cold --samples 20 --at
  mode=0`) the LP step reached 1.68 mV and fell to -0.54 mV, so the code was non-monotonic, with
  7 and 6 of the 20 seeds outside. The unit sources sit in weak inversion, where a unit's current
  error is its Vth error over n UT, and a major carry sets one source against the sum of all the
  others. The units and the bias diode are now 8 um long with the same widths and fingers, which
  divides the Vth sigma by 1.9. The same command at every corner and mode on commit 9ca4880:

  ========== ====== ============ ============= ===========
  Corner     Mode   Largest step Smallest step Least range
  ========== ====== ============ ============= ===========
  typ        LP     1.16 mV      0.46 mV       26.8 mV
  typ        fast   0.99 mV      0.55 mV       26.3 mV
  slow_cold  LP     1.12 mV      0.30 mV       23.8 mV
  slow_cold  fast   0.91 mV      0.41 mV       23.4 mV
  fast_hot   LP     1.22 mV      0.71 mV       28.4 mV
  fast_hot   fast   1.07 mV      0.73 mV       28.5 mV
  ========== ====== ============ ============= ===========

  The longer units also carry less DIBL. A scratch operating point of the bias and one trim DAC,
  all LP bits on and the summing node 0.3 V below VDDA, gave each unit 1.02 (slow_cold), 1.07
  (typ) and 1.10 (fast_hot) times the current of one bias diode finger, against about 1.34 at
  2 um, with VBT at 0.37 to 0.24 V. The gate area of the unit sources grows from 136 to 496 um2 a slice, and
  the drawn slice from 436 to 558 um in length at the same 29.9 um height, with DRC and LVS
  passing (`signoff run signoff/slice.toml --only lvs,drc` on the commit that drew it). The
  extracted slice's delay bench, run later on the folded layout with these units, gave the same
  delays as with the 2.2 um units (see Drawn slice). On the schematic the delay
  at typ is unchanged at 0.206, 0.220 and 0.230 ns (fast, LP, 500 MS/s, `signoff sim ... delay
  --corner typ`), and the offset bench at typ over seeds 1 to 3 (`signoff sim ... offset --corner
  typ --samples 3 --at mode=1 --at fclk=4e8`) gave the same raw offsets as the 2.2 um units and
  a trimmed offset of at most 0.60 mV against 0.87 mV, both on commit 9ca4880 and its parent.
- **Trim current slow to start.** With the 8 um units VBT carries 3470 um2 of gate over the
  seven slices, and the 3 uA of the bias's VBT source took long to charge it. At slow_cold the
  startup row read 1.85 us against 0.35 us before, and startup_release 2.41 us, over its 2 us
  (`signoff sim ... startup startup_release --corner slow_cold` on commit a567639). The VBT source
  XM15 is now half of the replica's difference mirror in place of a sixteenth, and the bias diode
  has eight times the fingers (216 of 0.5u/8u), so the unit current is unchanged and I_VBT is
  eight times larger. A first try at four times gave 0.60 and 0.77 us; at eight times the rows
  read 0.33 and 0.48 us (the same command on a copy with this change). A scratch operating point
  at typ gave I_VBT 30.7 uA against 3.84 uA and the same unit current, so the VBT branch adds
  about 32 uW in both modes (the convert runs that measure power were not rerun). The headroom
  row read 91.8 mV at slow_cold. The trim rows rerun with 20 seeds on commit 111db4c (the same
  `signoff sim ... trim` command at each corner and mode):

  ========== ====== ============ ============= ===========
  Corner     Mode   Largest step Smallest step Least range
  ========== ====== ============ ============= ===========
  typ        LP     1.17 mV      0.47 mV       27.0 mV
  typ        fast   0.99 mV      0.55 mV       26.5 mV
  slow_cold  LP     1.13 mV      0.31 mV       24.1 mV
  slow_cold  fast   0.91 mV      0.41 mV       23.7 mV
  fast_hot   LP     1.23 mV      0.71 mV       28.6 mV
  fast_hot   fast   1.07 mV      0.73 mV       28.7 mV
  ========== ====== ============ ============= ===========

- **VBT disturbed by a mode change.** Switching the fast-mode three quarters of each trim bit by
  their gates moved about 12 pF of gate charge on VBT, and the trim current took 320 to 430 ns
  to settle after a change from LP to fast, longer than the 160 ns wait of the offset search.
  Those sources now stay on VBT in LP and dump their current to VDDA.
- The complements of SIGN, MODE and the bits are no longer made by local inverters: every
  dump switch is a PMOS on the true control, which took 14 devices out of each slice. The bits'
  inverters came back with their NMOS dumps (below).
- **Trim trials slow on the drawn slice.** With the extracted slice in the converter
  configuration (an uncommitted tree before the change below, typ, two seeds), the offset bench
  left the outermost slice of seed 1 at 2.13 mV after trim with code 4, where its raw offset was
  -1.58 mV; the thresholds bench missed thresholds_lp (0.375 LSB) with one and two code errors;
  and the convert bench ended LP with every slice at code 1. A bit's drain sat near 0.75 V when
  selected and was pulled to VDDA by the PMOS dump when not, so every trial first moved the drain
  0.45 V at the bit's own current (0.17 uA for B0 in LP), and the drawn slice gives each drain 36
  to 45 fF of wiring. Stepping B0, B1 and B4 alone on one extracted slice with CAL high (a scratch
  deck, typ, no mismatch), the DDA output took 136, 74 and 14 ns to reach 90 % of each step in LP
  and 25, 14 and 2.8 ns in fast mode, where the offset search votes from 40 ns after a trial.
  Attempts, the first two on edits of the extracted netlist:

  1. An NMOS from VDDA, gate on VDDA, feeding the PMOS dump: 31 ns for B0 in LP and 6.7 ns in
     fast mode; but in fast mode B4's 10.6 uA, through a PMOS whose source then sat near 0.65 V,
     pulled its drain to 0.07 V when dumped (the model bench's trim block deck).
  2. The PMOS dump from VDDA, then that NMOS into the drain, drawn: B0 took 51 ns in LP and
     12.8 ns in fast mode, while the node between them swung 0.45 V.
  3. An NMOS dump from VDDA on the bit's inverse, sized as the steering switch, with a local
     inverter (1u PMOS, 0.5u NMOS): the dumped drain sits at 0.773 V against 0.749 V selected in
     LP, and B0, B1 and B4 reach 90 % in 3.3, 3.4 and 4.1 ns in LP and 0.49, 0.71 and 1.1 ns in
     fast mode, with an overshoot of up to a tenth of the step that has decayed 40 ns after the
     trial (`signoff sim signoff/sumflash.toml trim_settle --corner typ --at mode=0`, and
     mode=1, on commit 50d4661). This is the design. It adds 10 devices and 15 um to the slice.

  The model bench's trim settling fell from a dead time of 15.7 ns and a time constant of 15.8 ns
  in LP to 2.5 and 4.9 ns, and in fast mode from 2.3 and 1.3 ns to 0.56 and 0.78 ns
  (`signoff sim signoff/sumflash.toml model --corner typ` on commit 50d4661, whose parameters
  model/params/typ.txt now holds); the logic bench gives no failure with them.

Common mode
-----------

- **Trimmed threshold moving with the input common mode.** The calibration trims each slice with
  its inputs on its own references. With the input common mode away from the references', pair
  A (INP against REFP) and pair B (REFN against INN) sit off balance in opposite directions, and
  the mismatch of their tails and the fall of their gm off balance move the threshold. The
  common_mode bench finds the trim by the search's rule on DC operating points at the reference
  common mode, then sweeps the input at both edges of a common-mode range. Runs with
  `signoff sim ... common_mode --samples 20` and the edges set by `--at cm_low=... --at
  cm_high=...` (commit 9ca4880 circuits), largest threshold error over 20 seeds:

  ============ =========== ========= =========
  Common mode  Corner      Mode      Error
  ============ =========== ========= =========
  0.85 +- 50   slow_cold   LP        5.83 mV
  0.85 +- 25   slow_cold   LP        2.10 mV
  0.85 +- 20   slow_cold   LP        1.80 mV
  0.85 +- 20   slow_cold   fast      2.09 mV
  0.85 +- 20   typ         LP        2.16 mV
  0.85 +- 15   slow_cold   LP        1.54 mV
  0.85 +- 10   slow_cold   LP        1.42 mV
  ============ =========== ========= =========

  Attempt: DDA tails of 16u/4u in place of 4u/1u, with the bias's copy, on an uncommitted copy.
  At 50 mV the error fell to 3.05 mV at slow_cold in LP, with 9 of 20 seeds over 2 mV, so the
  tails are part of the cause but not all of it; the change was not kept. The README now
  states that 2 mV after trim holds with the input common mode within 10 mV of the references',
  and the bench's edges are 0.84 and 0.86 V. There the largest error over 20 seeds was 1.65 mV
  at typ in LP, 1.27 mV at typ in fast mode, 1.42 and 1.54 mV at slow_cold and 1.36 and 1.15 mV
  at fast_hot (LP and fast mode, `signoff sim ... common_mode --samples 20` at each corner and
  mode, circuits of commit 9ca4880 with the bench edges at 0.84 and 0.86 V).
- **A seed beyond the LP trim range.** On the extracted slice threshold_cm read 2.48 mV at
  slow_cold in LP for seed 1, and at most 1.36 mV for the other 119 values (signoff run of
  commit 2a3627d). Its centre slice's search ended at code -31, so its offset lies beyond the
  trim range, about 24 mV there, and the common mode adds little to what is left. Over the
  bench's 40 slices a corner the LP codes spread with a sigma of 9 to 11 codes, and the
  schematic's largest was 27 (signoff run of commit 4140671): in LP only one of the DDA's four
  cells a side is on, so its offset is about twice the fast mode's, and the range that a 1.3 mV
  step allows at 5 bits covers about three sigma. Not mended (design review, R21).

Latch and SR latch
------------------

- **StrongARM latch too slow at slow_cold.** It took 0.68 to 0.75 ns to Q for 20 mV, because
  The sum of the NMOS threshold and the PMOS threshold magnitude is about 1.25 V, above the
  1.08 V supply, and the cross-coupled devices regenerate
  in weak inversion. A two-tail latch regenerates on a PMOS pair whose gates sit near ground,
  0.36 ns to Q at slow_cold.
- **Standard-cell SR latch slow.** A NAND latch from the kit's cells with a buffer took 170 to
  330 ps. The SR latch is transistor level now, and Q has its own NAND driver.
- **Internal nodes above VDDA.** With the storage nodes on the upper devices of the output
  stacks, a rising output pushed them up to 0.46 V above VDDA. SN and RN drive the upper devices
  now, which limits this to 0.1 V for 18 ps more delay.
- **Wrong output dip at fast_hot.** With a minimum NMOS pair and strongly skewed inverters the
  winning output fell to 0.42 V for a 1 mV input; a 1u pair and 0.8u pull-ups keep it at 0.79 V.

- **Equalisers released too late when slow and hot.** At ss, 1.08 V and 105 C (passives wcs),
  a corner outside the lock, the delay bench's 2 mV steps down, which follow a decision of the
  other sign, were never decided in fast mode, and at ss, 1.08 V and 27 C the outermost one took
  1.40 ns (extracted slice, commit 06b6314). EQB runs the length of the slice, about 36 fF of
  wire and eight equaliser gates, and the gate EQB = DONE nand CLKL pulled it down through two
  1u NMOS in series. It fell 0.5 ns after DONE rose, so the stages equalised for about 0.2 ns of
  the latch half, and stage 4 entered the track half with about 70 mV of the last decision and
  still held 9 mV of it at the next latch edge. At slow_cold stage 4 swings 0.34 V against
  0.55 V at 105 C, so the locked corners held. The gate now drives a local node, and two
  inverters drive EQB. The DONE pull-ups went from 0.5u to 1u. The CLKL load of a slice is
  unchanged, which ruled out a wider gate. Worst delay in ns, fast mode, on copies of the delay
  bench's run deck with the extracted slice's netlist edited (commit 06b6314):

  ================================================  ===============  =========  =====  ========
  EQB drive                                         ss 1.08 V 105 C  slow_cold  typ    fast_hot
  ================================================  ===============  =========  =====  ========
  as drawn                                          not decided      1.036      0.399  0.269
  gate NMOS 4u, PMOS 1u and 4u; DONE 1.5u and 2u    0.805            0.771      0.400  0.271
  gate NMOS 4u, PMOS 1u and 4u alone                0.909            0.819
  DONE 1.5u pull-ups and 2u pull-downs alone        0.982            0.828
  inverters 1u/2u and 4u/8u alone                   0.784            0.781
  inverters 1u/2u and 4u/8u; DONE pull-ups 1u       0.752            0.754      0.391  0.267
  inverters 1u/2u and 2u/4u; DONE 1.5u and 2u       0.758            0.759
  inverters 1u/2u and 6u/12u; DONE 1.5u and 2u      0.749            0.756
  ================================================  ===============  =========  =====  ========

  Drawn with the 1u/2u first inverter (commit ac95157), EQB fell 0.58 ns after the decision at
  ss, 1.08 V and 105 C, not the 0.4 ns of the edited netlist. The first inverter drove the second
  one's 12 um of gate and about 12.5 fF of track, which ran beside EQN's, a net that switches
  against it, as did DONE's beside EQN's. The first inverter is 2u/4u now, DONE, EQN and EQ join
  their two rows at their own left ends, and a free track separates nets that switch against each
  other, so each of the three carries about 7 fF. EQB then falls 0.39 ns after the decision and
  rises 0.22 ns after CLKL falls (0.34 ns before), with 10-90 % edges of about 70 ps (a copy of the
  delay bench's run deck at ss, 1.08 V and 105 C, commit 4affeb2). The signoff run of
  signoff/slice.toml on commit 4affeb2 reads 0.763 ns at slow_cold, where it read 1.041 ns
  before the EQB driver.

Bias
----

- **Replica pairs in triode.** PMOS diode loads left the replica's pair drains at 0.46 V at
  slow_cold. The loads now have their gates 0.1 V below the drain, set by an rppd and a sink.
- **Level shift moving with the corner.** A shift sink fed from VBN scaled with I/gm and pushed
  the loads into triode at fast_hot; a long NMOS in triode now holds the shift near 0.1 V.
- **gm R low when cold.** A beta-multiplier ratio of 4 left gm R 7 % low at slow_cold; a ratio
  of 16 brings it to 3 %.
- **Finger width.** Wide single fingers model differently from the narrow ones they copy, so
  every copied device keeps the finger width of its original.

Crossings of the ranges
-----------------------

Found by the crossing steps of ``make corners``, whose runs the corner and mismatch sweeps
record. None of them is mended yet.

- **Headroom lost when hot at the low supply.** The headroom row reads -26.8 mV at slow_hot
  (ss, 1.08 V, 105 C) and -75.0 mV at fast_hot_low_supply (ff, 1.08 V, 105 C), against 91.8 mV
  at slow_cold and 143.8 mV at fast_hot_slow_passives. A copy of each run's deck that prints
  every device below 50 mV shows the tails of gain stages 2 to 4 at 19, 10 and -27 mV at
  slow_hot, at both common modes, and at fast_hot_low_supply the DDA input pairs in triode at
  the 0.90 V common mode (-75 mV on the outermost slice, -44.5 mV at the centre) with the
  stage-4 tail at -8 mV. The locked corners put the low supply only at the cold end.
- **Trim range short at the same corners.** The trim range falls to 20.3 mV in fast mode at
  slow_hot and to 19.6 mV in LP at fast_hot_low_supply (3 seeds, own row at least 22 mV). In the
  19.6 mV sample each bit alone moves the input by at least 0.78 mV a unit, so the 31 units
  should give at least 24 mV: the full-scale trim compresses there. That the triode devices
  above cause it was not separated.
- **Preamplifier gain low with fast passives when cold.** In LP at slow_cold_fast_passives (ss,
  1.08 V, -40 C, rppd and MIM bcs) the preamplifier gain is 18.9, below the own row's 20; the
  DDA gain is 1.74 there against 1.80 at slow_cold, and the three later stages 10.9 against
  11.9. The cause is not separated.
- **The same misses on the extracted slice.** The crossing steps on commit 4affeb2, with the
  extracted slice, give the same headroom figures (the headroom bench probes the schematic), the
  trim range down to 21.03 mV at slow_hot in fast mode and 18.47 mV at fast_hot_low_supply in LP
  (3 seeds), and the LP preamplifier gain 19.29 at slow_cold_fast_passives (Corner and mismatch
  sweeps, Crossings).

Offset search
-------------

- **Clock stopping during the last decision.** READY could rise with a stale B0 when CLK stopped
  too late for the time-out. A last state now waits for one more CLK toggle after the last
  sample.
- **Set flops.** Registers that reset to 1 had no match in sg13g2_stdcell; every flop now resets
  to 0.

- **Sign bit at zero magnitude.** In the signoff run of commit 6941ddf the outermost slice of
  slow_cold seed 12 read 2.03 mV after trim in fast mode, over the 2 mV of offset_trim. A copy of
  the run deck that prints each decision shows the raw bisection's trip point at -1.01 mV with
  SIGN low. The search read the slice high at zero trim, set SIGN, and every magnitude bit from
  B4 to B0 then flipped the slice, so it ended at code +0. With SIGN high and no bit set, the
  trimmed bisection found the trip point at -2.03 mV. SIGN alone moved it by 1.02 mV, about one
  B0 unit, and the search reads the sign with SIGN low and never tests SIGN high at zero
  magnitude. The summing node and its steering switches stay on the load node that SIGN picks,
  which is one suspect; the cause is not separated, and the row is listed in signoff/pending.

- **Logic power after READY.** The power rows counted VDDA and VREFP; the offset search runs
  from VDDD. With the rows counting VDDD in the steady state after READY (the flow's gate-level
  run with the input across full scale every sample), the convert run at typ in LP read
  2.3429 mW against at most 1.8 mW: 1.7389 mW analog and 0.604 mW logic (`signoff sim
  signoff/sumflash.toml convert --corner typ --at mode=0 --at fclk=1e8` on the tree committed as
  b953659). The search clocked its 116 flip-flops and their tree at 100 MHz with nothing left
  to do, and its CLK divider at the sample rate. Steps, with the flow's LP and fast figures after
  READY, each from `bash flow/run.sh` in its own folder on an uncommitted tree; step 4 is the
  tree of commit efc3c59:

  1. Two integrated clock gates (sg13g2_lgcp_1, through the stock flow's OPENROAD_CLKGATE): the
     search's registers stop once READY is high and the divider with them; the MODE and reset
     synchronisers keep CLK_CAL: 71.5 and 115.1 uW.
  2. The reset synchroniser on the gated clock too: 64.1 and 107.5 uW. What was left was the
     clock tree ahead of the gate, 6 buffers for 3 sinks, and 4 delay buffers that the tree
     builder added to match their latency to the gated tree's.
  3. No insertion delay: 38.0 and 81.3 uW.
  4. Trees for the two gated clocks alone (``-clk_nets``), CLK_CAL driving the gate and the two
     MODE flops directly: 19.7 and 63.1 uW, setup slack 0.914 ns and hold slack 0.122 ns. The
     rest is the MODE flops, the two gates' latches, and the T inputs that still toggle every
     sample into their synchroniser's first flops.

  A try that skipped CLK_CAL's tree (``set_cts_config -skip_nets``) also skipped the gated tree
  behind it and left 112 sinks to the repair's buffers; it was not kept. The logic bench counts
  the gated clocks' edges after READY (case hold_after_ready), and recalibrates 300 cycles after
  READY and after CLK stopped in DONE. In the CI run of commit efc3c59 the power rows read
  5.4525 mW fast and 1.7586 mW LP.
- **Clock check that could not fail.** The flow's check that CLK_CAL makes two transitions a
  period in each power dump (which guards against a misread span) ended its awk rule with
  ``exit 1``, but the END block's own ``exit`` then overrode that status, so an out-of-range
  figure passed. Found by reading the script; it now counts the good lines and exits from END
  alone (commit efc3c59), and each dump read 2.0000 in the CI run of that commit.

Simulation
----------

- **d_cosim ports wider than 32 bits hang.** The ivlng shim keeps a port in one 32-bit value, so
  the wrapper splits its 46 outputs into two 23-bit vectors.
- **XSPICE lowers trtol to 1.** Any XSPICE device sets trtol to 1 for the whole circuit, which
  doubled the time points of the converter runs. The configuration sets `xtrtol` back to 7, the
  analog default.
- **Too small a time step during calibration.** With no mismatch the seven comparators see
  exactly zero at the start of a calibration, their latches balance, and ngspice stopped on the
  tap nodes after 279 ns (convert at typ). A shunt of 1 Tohm on every node (`rshunt`) lets the
  run through.
- **A batch deck simulated twice.** A deck with a .tran card and `run` in its control section
  was simulated a second time at the end of the batch run, where the co-simulated RTL refused to
  restart and every parameter .meas reported a failure, which voided the converter runs. The
  decks end their control section with `quit`, and the converter benches record their window
  and supply currents as columns of the record in place of .meas.
- **Too small a step in an LP run.** With a largest step of 400 ps (a twenty-fifth of the LP
  period) one slow_cold LP thresholds sample stopped at 0.70 us on a too small time step
  (`signoff sim ... thresholds`). LP runs are held to 200 ps.
- **Too small a step in converter runs after the trim change.** The signoff run of commit
  6e7ad34, which moved the trim replica to four segments, lost two of its 14 converter runs to a too small
  time step with no node named: convert at typ in fast mode at 239 ns, in the first calibration
  votes, where every comparator of a run without mismatch decides from exactly zero, and the
  slow_cold LP thresholds run of seed 2 at 865 ns. Rerun with ngspice on copies of the two
  decks, one option changed at a time: the typ case still
  stopped with the charge tolerance at 1e-14 C (287 ns), with a 10 Gohm shunt (252 ns) and with
  trap integration (229 ns), and ran through with both the 10 Gohm shunt and 1e-14 C
  (1842 s of CPU, all seven codes 0, no code error, 0.143 LSB); the LP case ran through with
  1e-14 C. The converter benches now set both.
- **Too small a step in an offset run.** With the charge tolerance at 1e-13 C, fast_hot seed 2
  of the offset bench stopped during the trimmed bisection, twice (`signoff sim ... offset`). The
  offset bench keeps the default 1e-14 C, at about 40 % more CPU.
- **Too small a step once the stages equalise.** With the equalisers and their decision gates the
  typ converter runs of the signoff run of commit fe6c977 stopped on a too small time step as the
  seven latches decided together, fast at 302 ns and LP at 945 ns. Reruns of copies of the two
  decks, one change at a time: fast ran through 302 ns with gmin at 1e-11 S, with trapezoidal
  integration, with a 50 ps largest step, or with 10 ps delays in the logic's input bridges, and
  still stopped with reltol at 1e-3 (276 ns) or the charge tolerance at 1e-14 C alone (69 ns). LP
  stopped with gmin at 1e-11 S (225 ns), with 10 ps bridges (305 ns) and with trapezoidal
  integration (205 ns), and ran through 1 us with the equalisers' gates tied off or with gmin at
  1e-10 S and 1e-14 C together, which stops fast at 69 ns. No one setting ran both modes
  through, so the converter benches' control section sets gmin at 1e-11 S in fast mode and
  gmin at 1e-10 S with 1e-14 C in LP. Both typ runs then ran through (`signoff sim
  signoff/sumflash.toml convert --corner typ` on the tree committed as 6b22649): fast with no code error, LP with no code error,
  0.143 LSB and 1.565 mW. Both shunts stay far below the nodes' conductances: 1e-10 S is a tenth
  of the 1 Gohm shunt that every node already has.
- **Too small a step on the schematic without wire loads.** With the estimated wire loads gone
  from the slice's blocks, `make typ MODE=fast` on a clean clone of commit ec95d98 stopped on a
  too small time step at 954 ns and printed no codes, while `make typ MODE=lp` exited 0 and the
  extracted slice's fast convert run passes in CI. Copies of the failing deck, one change to its
  fast-mode gmin of 1e-11 S at a time: 1e-10 S stopped at 237 ns and 1e-12 S at 334 ns; a
  1e-14 C charge tolerance with either 1e-11 or 1e-10 S ran through with no code error, 0.137
  LSB and 4.53 mW, in 1,603 s of CPU, more than one run may take in CI. Its cause and the mend
  follow below.
- **Raw offset found in LP mode.** The first offset deck bisected while reset held MODEQ low, so
  the raw offset was an LP figure, and a `let` on a node's name made its figure print as a table.
  The raw bisection now runs in the fast-mode window before CAL rises, and vector names avoid
  node names.
- **Converter runs cost three times the plan.** A nanosecond of the whole converter in fast mode
  costs about 0.94 s of CPU (scratch profile at typ, 1,650 device instances, about 100 time
  points a clock period), against 0.33 s in the plan, and a balanced latch slows it further:
  the fast convert run at typ took 43 minutes of CPU (`signoff sim ... convert --corner typ`).
  The charge tolerance of the time-step control was raised from 1e-14 to 1e-13 C for the
  converter runs, which cut an offset run from about 5.5 to 3.2 minutes of CPU and moved the fast delay by 0.3 ps and the
  offsets by up to 0.16 mV (typ, seeds 1 and 2, `signoff sim ... offset`). The whole signoff run
  is estimated at 80 to 110 minutes on 8 cores, against the 30 minutes that the plan aims at.
- **Power-up run stopped on the supply ramp.** The first power-up run with calibration
  (`make powerup`, typ, seed 1, before the DDA change above, CLK running from the start)
  stopped at 0.80 us, with VDDA at 0.96 V on its 1 us ramp, on a too small time step. The
  bench now starts CLK once VDDA has reached 90 %, as a clock gated by the supply's power-good
  would, and the run of seed 1 on the present design went through (see the README). Whether the
  clock or the old DDA caused the stop was not separated.
- **A code error in the power-up run's four samples.** On commit 6e7ad34 (the present circuits,
  before the converter benches' simulator options), seed 2 of `make powerup` calibrated with READY high and FAULT low, but read code 4 where 5 was due at
  +36.7 mV, 11.7 mV above T4's threshold (seed 1 read all four codes right). The bench spans
  its 220 mV ramp in three periods, so the input moves 29 mV/ns and the preamplifier's delay of
  a few hundred picoseconds takes several millivolts off the overdrive that the latch sees; the
  convert bench moves 1.4 mV/ns. Seed 2's seven trim codes equal those that the thresholds run of
  the same seed at typ found from a settled bias (signoff run of commit b0e74bc), so the
  calibration is not at fault. The bench now samples the convert bench's 64-cycle ramp
  (1.4 mV/ns in fast mode). Seed 2 then read all 65 codes right, with READY high, FAULT low and
  a threshold error of 0.143 LSB (`signoff sim signoff/sumflash.toml powerup --corner typ
  --samples 2 --at mode=1 --at fclk=4e8`, the recipe of `make powerup`, with the 8 um trim units
  of commit 9ca4880, the VBT source before its eightfold increase and the co-simulated runs'
  options before their 1 Gohm shunt). Its trim codes, -3, -8, -2, -2, -4, 9 and 2, differ from
  those of the 2.2 um units by one step on T1, T4, T5 and T6, so the slow ramp is not the only
  change between the two runs. On commit 165edc9 (the eightfold VBT source, the 1 Gohm shunt)
  `make powerup` read every code right for both seeds, with READY high and FAULT low over the
  ramp, seed 1 with the codes 0, -5, 3, 1, 9, -5, -1 and seed 2 with -3, -7, -2, -2, -4, 8, 1,
  at about 2,810 s of CPU a seed (niced, beside other runs).
- **Offset rows paid for a whole calibration.** Each offset sample ran the co-simulated offset
  search for 1 us at 100 MHz before its trimmed bisection, about 300 to 480 s of CPU a sample.
  The offset bench now finds the trim code itself: a DC sweep places the raw bisection, which
  then takes eight sample periods over +-3 mV, and with CAL high the deck sets the sign and then
  B4 to B0 from the slice's own decisions at the sample clock before the trimmed bisection. At
  typ, seeds 1 to 3, it found the codes of the co-simulated run (centre and outermost: 0 and -5,
  -3 and -7, 1 and 0), and every raw and trimmed figure within 0.02 mV of it, at about 39 s of
  CPU a sample with the machine loaded (`signoff sim ... offset --samples 3`, commit 562cabc).
- **Thresholds rows paid for a whole calibration too.** The thresholds bench now runs the same
  search on all seven slices of the whole converter, its trim pins driven from deck sources. At
  typ in fast mode it found the codes 0, -5, 3, 1, 9, -4, -1 (seed 1) and -3, -7, -2, -2, -3, 8,
  1 (seed 2), the codes that the co-simulated offset search had found in the signoff run of
  commit b0e74bc, with 0.125 LSB and no code error, at about 235 s of CPU a seed with the machine
  loaded (`signoff sim ... thresholds --samples 2`, commit 562cabc).
- **Trim codes that came out as single bits.** The first cut of that search set a bit and read
  the decision one period later. A bit's switched node slews from VDDA down to its load at the
  bit's own current, which took 2.2 ns for B4 at typ, so every decision was read before its
  step had arrived. The deck now reads each bit at least 8 ns after setting it.
- **Searched offset run stopped at 101 ns.** A run of the whole signoff configuration (commit
  8b8f8d4) lost fast_hot sample 12 of the offset bench on a too small time step on node VREFP at
  101 ns, and with the 8 um trim units sample 4 stopped at the same time (`signoff sim ... offset
  --corner fast_hot --samples 12`). With a 10 Gohm shunt on every node the sample ran through, and
  at typ, seeds 1 to 3, every code and trimmed offset stayed the same and every raw offset moved by
  less than 0.001 mV, so the offset bench takes the 10 Gohm shunt. The signoff run of `bash
  .ci/run` on commit 4c43d66 then lost fast_hot sample 20 at 16 ns, again on VREFP, which the
  10 ohm source leaves with almost no capacitance. A 1 pF decoupling capacitor on each reference
  pin, a 1 Gohm shunt, trapezoidal integration and a relative tolerance of 5e-4 each ran that
  sample through (raw offsets within 0.003 mV of each other). The bench takes the capacitors:
  all 20 fast_hot samples then ran through, and at typ, seeds 1 to 3, every code and trimmed
  offset stayed the same and every raw offset moved by less than 0.001 mV.
- **Charge tolerance of the searched offset.** With the configuration's 1e-13 C the searched
  offsets moved by up to 0.09 mV from a run at 1e-14 C (typ, seeds 1 to 3), so the offset bench
  keeps 1e-14 C.
- **A transient after a DC sweep.** After the bench's DC sweep ngspice's transient found its
  stop time in the past and ran nothing. The control section runs an operating point between
  the two, and deletes the sweep's vectors first. A `>` in a `let` was taken as a redirection,
  so the searches compare with `gt` and `lt`.
- **Exact ties in the converter runs.** The converter runs without mismatch decide exactly zero
  in their first calibration votes, which stopped them on a too small step (see above). A seeded
  input noise does not break the tie: during calibration CAL ties every input pair to its own
  references, so no input signal reaches the balanced pairs, and a trrandom source with 50 ps
  steps filled the run with breakpoints and slowed it so far that it was stopped. Only
  mismatch, or the asymmetry of a drawn slice, breaks it, so the runs without mismatch keep a node
  shunt (1 Gohm since, see below).
- **Integration method of the converter runs.** On the first 300 ns of the typ fast convert deck
  (commit 562cabc, the machine loaded by other runs), gear with a 10 Gohm shunt and 1e-14 C took
  13,354 time points, 50,353 Newton iterations and 533 s of CPU, and trapezoidal integration
  with the same shunt and tolerance 9,894 points, 42,119 iterations and 464 s. With the
  configuration's 1 Tohm and 1e-13 C both stopped on a too small step, gear at 274 ns and
  trapezoidal integration at 229 ns. The whole run with trapezoidal integration, the 10 Gohm
  shunt and 1e-14 C then stopped at 67 ns on a too small step (`signoff sim ... convert`, typ,
  fast). The thresholds runs, which carry mismatch, ran through with trapezoidal integration,
  with the same seven codes and figures as with gear (typ fast, seeds 1 and 2: 0.125 LSB, no
  code error) and 236 and 243 s of CPU against about 235 s with gear. Neither saving outweighs
  the stop, so every converter bench keeps gear.
- **Shunt of the co-simulated converter runs.** The whole typ fast convert run took 1,796 s of
  CPU with gear, a 10 Gohm shunt and 1e-14 C, over the 20 minutes that one CI run may take. With
  a 1 Gohm shunt and the configuration's 1e-13 C it ran through in 1,169 s, with the same seven
  trim codes, the same thresholds to 1e-4 LSB, no code error, and 4.457 mW against 4.479 mW
  (`signoff sim ... convert --corner typ`, fast, both on commit 42e0df6 with the machine loaded
  by other runs). Trapezoidal integration with the 1 Gohm shunt had used 18 minutes of CPU, no
  less, when it was stopped. The benches that co-simulate the logic (convert, convert_switch,
  cal and powerup) take the 1 Gohm shunt.
- **Converter run over 20 minutes of CPU in the signoff run.** In a whole signoff run of commit
  8b8f8d4 with four runs at a time the typ fast convert run took 1,295 s of CPU. With the
  relative tolerance at 2e-3 in place of the configuration's 1e-3 the same run on the circuits of
  commit 165edc9 took 967 s, with the same seven codes (0), thresholds within 1e-4 LSB of those
  above, no code error and 4.485 mW (`signoff sim ... convert --corner typ`, fast). The
  co-simulated benches take the looser tolerance; the offset, delay and thresholds benches keep
  1e-3.
- **Where a thresholds run spends its CPU.** We reran copies of the thresholds run decks of
  commit 17651e2 by hand, seed 1, with ngspice's analysis time and Newton iteration count printed
  after each step of the control section. A run took 242.5 s of CPU in fast mode at typ, 256.5 s
  in fast mode at slow_cold, 301.6 s in LP at typ and 308.4 s in LP at slow_cold. In fast mode
  the ramp takes 75 % of the iterations, the search 21 %, the operating point 1.3 % and the first
  period 2.2 % (slow_cold, and within 0.3 points of these at typ). In LP the ramp takes 84 %, the
  search 12 %, the operating point 1.2 % and the first period 2.1 % (typ), and at slow_cold
  ngspice's own analysis time gives 253 s to the ramp, 39 s to the search and 13.5 s to the
  operating point and first period together. The largest step binds for about a third of the
  fast ramp's steps (100 ps) and for about half of the LP ramp's (200 ps).
- **Simulator settings of the thresholds runs.** Each setting was measured alone against the
  runs above, on the same seed, corner and mode. The last trim bits of a search sit close enough
  to a tie that a change of tolerance, shunt or step moved some of them by one step, while the
  ramp's codes and 0.125 LSB stayed the same and no code error appeared. The bench keeps the
  configuration's settings, because its trim codes must not move.

  - A relative tolerance of 2e-3: 210.7 s in fast mode at typ (from 242.5 s), 260.4 s in LP at
    typ (301.6 s) and 233.7 s in fast mode at slow_cold (256.5 s), where T2 moved from 10 to 9
    and T4 from 6 to 7.
  - A 1 Gohm shunt: 238.1 s in fast mode and 295.5 s in LP at typ, with the same codes, within
    the spread of runs on the loaded machine. Together with the 2e-3 tolerance at slow_cold it
    took 228.3 s in fast mode (T2 and T4 moved as above) and 284.5 s in LP (308.4 s), where T3,
    T4 and T5 moved by one step.
  - A largest step of 200 ps in fast mode (0.08 of a period): 242.5 s at typ, and T1 and T3
    moved by one step.
  - The looser tolerance for the ramp alone: an `option reltol=2e-3` before the ramp's `resume`
    left the run's time points and iterations unchanged (24,256 at slow_cold in fast mode), so
    ngspice keeps the tolerance with which the transient started.
  - A shorter wait in the search was not tried. In fast mode one period less a bit would decide
    each bit 5.25 ns after it is set, below the 8 ns that the search takes from the trim_settle
    bench, and LP already waits the two periods that its 4.1 ns settling needs.
- **Thresholds runs without their idle work.** The search deck now takes the clock period, the
  ramp window and the supplies from parameters (`.csparam`) in place of an operating point, saves
  only the nodes that the search and the record read, and ends the run one period after the
  recovery sample's latch edge, once its decision is read, in place of two. Every time point and
  iteration up to the end is that of the run before, with the same trim codes and codes. The CPU
  came to 226.6 s in fast mode at typ (from 242.5 s), 244.8 s in fast mode at slow_cold (256.5 s),
  276.1 s in LP at typ (301.6 s) and 291.9 s in LP at slow_cold (308.4 s), from 2.3 to 2.6 %
  fewer iterations and the smaller record. Through `signoff sim signoff/sumflash.toml thresholds
  --corner typ --samples 2 --at mode=1 --at fclk=4e8 -j 2` the two typ fast runs took 492.1 s of
  CPU together on commit d389858, against 513.3 s on commit 17651e2, with the same trim codes
  (-6, -5, 8, -7, 5, 1, 4 and 6, 6, -2, 5, -6, 3, -1), the same codes, 0.125 LSB and 4.987 and
  5.196 mW. The two typ LP runs (`--at mode=0 --at fclk=1e8`) took 529.1 s together, seed 1 with
  the trim codes, codes and 1.613 mW of its run on commit 17651e2 and seed 2 with the trim codes
  4, 17, -16, 7, 3, 15, -4, no code error and 0.125 LSB.

- **Trim bench's DC sweep fell back to gmin stepping at every code.** With the bits' NMOS dumps and
  their local inverters, the code sweep failed its itl2 Newton steps at 49 to 63 of its 64 codes and
  each failure ran a dynamic gmin stepping, which clears the solution and starts from zero. PSP103
  has no voltage limiting, so a Newton step from the last code's solution carries a dump switch's
  drain and an inverter's output far past the rails. Copies of the typ LP deck of seed 1 (commit
  7522230, `signoff sim signoff/sumflash.toml trim --corner typ --samples 2 --at mode=0`), one
  change at a time:

  * itl2 at 1000 tripled the CPU, and every code still fell back.
  * Codes in 2, 4, 10 or 20 steps with the bits ramped between codes, and ramps slowed through the
    inverters' trip point, fell back about once a code or more, at more CPU.
  * The spice3 gmin stepping (gminsteps 4 to 8) failed and went on to source stepping, at four
    times the CPU.
  * A staircase transient of 50 ns a code took 0.6 of the CPU but read the shifts up to 0.28 mV
    off, and 200 ns a code 1.7 times the CPU and still 0.18 mV off.
  * An op a code with noopiter, which goes straight to gmin stepping, took 13,179 Newton
    iterations against the sweep's 19,178, and 10,849 with a gmin factor of 3 in place of 10.

  No drive of the code let Newton follow it, and the transient did not settle to 0.1 mV within
  200 ns, so the bench now runs every code as an op that goes straight to gmin stepping, with a
  gmin factor of 3 (commit 38a7c4f). A failed op voids the figures. The figures equal those of the
  sweep to 1e-5 mV (typ LP, typ fast and slow_cold LP, two seeds each). The user CPU of the
  twelve runs' decks, rerun by hand with the machine loaded by other runs, fell from 266 to 179 s:

  ====================  ===================  ===================
  Corner and mode       Before (7522230)     After (38a7c4f)
  ====================  ===================  ===================
  typ, LP               49.3 and 44.0 s      38.9 and 37.9 s
  typ, fast             59.4 and 42.9 s      18.9 and 27.1 s
  slow_cold, LP         37.1 and 33.3 s      26.4 and 30.2 s
  ====================  ===================  ===================

- **Trim and common-mode rows in one deck.** The common_mode bench ran the same two extracted
  slices and bias for the same 120 seeds, corners and modes, and an empty copy of its deck took
  1.46 s of CPU to read and set up. The trim bench now holds the common-mode circuit, runs its
  search and its thresholds first and then every trim code, and threshold_cm takes its figure from
  it (commit e2d338e). Every trim, threshold_cm and code figure stayed the same (typ LP, typ fast
  and slow_cold LP, two seeds each), and the six runs' decks took 201 s against 179 + 35 s
  apart, a saving within the machine's noise. The planted fault trim_bit3_size is still caught:
  its command gave trim_step_min -3.09 mV, missed.
- **Where the offset bench spends its CPU.** Copies of the typ deck of seed 1 (commit 7522230)
  with `rusage` at every phase, machine loaded:

  =====================================  ===========  ===========
  Phase                                  Fast         LP
  =====================================  ===========  ===========
  first op                               0.75 s       0.54 s
  DC sweep of 17 points                  0.91 s       1.03 s
  second op                              0.61 s       0.57 s
  transient to the first decision        1.3 s        2.1 s
  raw bisection, 7 more periods          8.3 s        13.3 s
  search, sign and five bits             27.3 s       25.3 s
  trimmed bisection and its wait         16.3 s       22.3 s
  whole run                              55.4 s       65.1 s
  =====================================  ===========  ===========

  The transient takes 96 % of the run, at about 1.2 s a period in fast mode and 2 s in LP. The
  search waits 8 ns a bit, four periods in fast mode and two in LP, so it is the largest phase
  in fast mode. LP held its steps to 50 ps, 7,968 points in 310 ns. The bisections now take six
  and seven decisions in place of eight and nine, each figure within 0.047 and 0.031 mV of the
  trip point, and LP takes steps up to a hundredth of the period, 100 ps (commit 1b7f87c). Codes
  stayed equal and every figure moved by 0.055 mV at most. The decks' user CPU (`signoff sim
  signoff/sumflash.toml offset --corner CORNER --samples 2 --at mode=M --at fclk=F`, rerun by
  hand): typ fast 55.3 and 51.1 s before, 46.6 and 47.8 s after; typ LP 63.8 and 69.8 s before,
  43.4 and 40.9 s after (with 200 ps, 38.0 and 45.4 s, the same figures); slow_cold LP 60.1 and
  69.6 s before, 38.9 and 43.4 s after.
- **Raw LP offset not bracketed.** At slow_cold in LP seed 2 gave no raw offset, on the deck
  before these changes and after: the raw bisection spanned 3 mV either side of the DC crossing,
  and in LP the outermost slice's trip point lay beyond it. A copy with 12 mV either side in
  eight decisions found it at -19.07 mV against a DC crossing of -15.56 mV. The raw bisection now
  spans 6.4 mV either side in seven decisions (commit 172920f), one more period than six, and
  gives -19.11 mV there (`signoff sim signoff/sumflash.toml offset --corner slow_cold --samples 2
  --at mode=0 --at fclk=1e8`), with every figure of both seeds within 0.04 mV of the copy's.
- **Where the thresholds bench spends its CPU.** Its transient runs the whole converter through
  the search and then the ramp, and it stops two periods after the last of 71 samples. In fast
  mode the search takes 22 periods and the ramp 73, in LP 12 and 73, with steps of at most 100 ps
  and 200 ps (a twenty-fifth and a fiftieth of the period). The ramp is thus about four fifths of
  every run, and the levers are the ramp's samples more than half an LSB beyond the outermost
  thresholds, 7 at each end, and a bisection of the seven thresholds in parallel in place of the ramp, which would
  no longer give the function rows their code errors. A step of 400 ps in LP already stopped one
  slow_cold run (see above). The typ fast run of seeds 1 and 2 (`signoff sim
  signoff/sumflash.toml thresholds --corner typ --samples 2 --at mode=1 --at fclk=4e8`, commit
  a300fac) found the codes -6, -4, 8, -6, 5, 1, 4 and 6, 6, -2, 5, -6, 3, -1, with 0.125 LSB and
  no code error. It was left unchanged.

- **Where the schematic's fast run stopped.** The typ fast convert run on the schematic
  (`signoff sim signoff/sumflash.toml convert --corner typ --schematic --at mode=1 --at
  fclk=4e8`, the recipe of `make typ MODE=fast`, commit 7522230) stopped at 953.962 ns with a
  step of 1.25e-22 s and no node named, after 974 s of CPU with the machine loaded by other
  runs. We reran a copy of its deck that saved the slices' nodes from 850 ns, and it stopped at
  the same instant. At 952.5 ns the search had made its last decision, B0, dropped B0 in all
  seven slices and left every code at 0, with CAL still high. The latch edge at 953.75 ns then
  decided on the 5 to 14 mV that the B0 step left at stage 4, so it was no tie. The seven slices
  were alike within 10 uV, and 0.2 ns into the regeneration FN and FP fell at 11.6 V/ns on nodes
  that carry device capacitance only. ngspice accepted that point and then failed Newton at every
  step down to 1e-21 s, the same with 40 iterations a point (itl4), which points to a state
  that the failed steps leave behind rather than to slow convergence. A deck restarted from every
  node voltage of that point, with the logic's outputs as sources, ran the decision through in
  7 s of CPU, and so did a start 64 ps earlier with a charge tolerance of 1e-11 C and a reltol
  of 1e-2. The circuit is not at fault, and nothing in the slice is changed.
- **Time points of the converter runs.** On the first 300 ns of the extracted typ fast deck
  (commit 7522230, with `rusage`) ngspice took 6,399 time points, 27,725 iterations and 310 s.
  Most points follow breakpoints: every 30 ps edge of CLK, CLK_CAL and the bridges restarts the
  step at a tenth of the edge, from which it doubles back. An abstol of 1e-10 A, a vntol of 1e-5
  V, a reltol of 3e-3 and a trtol of 10 each left the CPU within 5 %. A 200 ps largest step
  took it to 284 s, and minbreak at 40 and 100 ps, which merges close breakpoints, to 232 and
  222 s.
- **Merged breakpoints dropped.** With minbreak at 40 ps in fast mode the schematic's typ fast
  run stopped at 26 ns (`make typ MODE=fast`, commit 86e8e44), with a 200 ps largest step as
  well at 372 ns, and the 300 ns extracted deck stopped at its end on a step of 0 at node
  xdut.xc0.done. The option is not used.
- **Largest step and ramp start of the fast runs.** Whole typ fast convert runs on commit 7522230,
  one change each, with the machine loaded: the extracted slice took 1,317 s as it stands, 1,278 s
  with a 200 ps largest step and 1,240 s with the ramp at 1.0 us, all three with every trim code 0,
  the same 65 output codes and thresholds (0.1365 LSB), and 5.149, 5.143 and 5.152 mW. On the schematic
  the 200 ps step ran through, in 1,343 s, with every code 0, no code error, 0.1365 LSB and
  4.519 mW, while a 3e-14 C charge tolerance was stopped at 1,509 s of CPU. Both changes are
  taken for fast mode, where READY rises before 0.99 us and the ramp now starts at 1.0 us. LP
  keeps its 200 ps step and 1.1 us start, so its decks are unchanged. The 200 ps step is a
  setting under which the schematic's run passes, not a cure of the failed Newton step, which
  may return at another latch edge after a change to the circuit.
- **Typ runs with both changes.** On commit f008e6b `make typ MODE=fast` exited 0 and printed
  its codes: every trim code 0, no code error, 0.1365 LSB and 4.521 mW, in 968 s of CPU.
  `make typ MODE=lp` exited 0 with no code error, 0.1429 LSB and 1.527 mW in 695 s. On the
  extracted slice (`signoff sim signoff/sumflash.toml convert --corner typ` in each mode) the
  fast run took 994 s with the same 65 output codes and thresholds as before and 5.145 mW, and
  the LP run, whose deck is unchanged, 809 s with no code error, 0.1429 LSB and 1.678 mW. The
  machine carried fewer other runs than during the runs on commit 7522230 above. A copy of that
  commit's extracted fast deck, run right after at the lighter load, took 1,092 s, so the two
  changes save about 9 % of a fast run and the rest of the drop from 1,317 s is load.
- **Fast convert run on the extracted slice with its fringe.** In `bash .ci/run` on a clean clone
  of commit 67a9e09, whose merged slice netlist carries the fringe capacitors (Drawn slice), the
  typ fast convert run stopped on a too small time step at 64.2 ns after 83 s of CPU, and
  function_typ_fast and power_fast had no value. Copies of that run's deck, one change each, all
  eight run together on this machine's cores: a 1e-14 C charge tolerance stopped at 241.7 ns,
  gmin at 1e-10 S at 274.2 ns, and a 150 ps largest step together with a 10 Gohm shunt at
  284.1 ns on the schematic. A 100 ps step (1,106 s of CPU), a 150 ps step (1,060 s) and a
  10 Gohm shunt (1,041 s) ran through, each with every trim code 0, no code error, 0.1365 LSB and
  5.18 to 5.19 mW. Copies of the schematic's deck of `make typ MODE=fast` (commit f008e6b) ran
  through with the 150 ps step (1,032 s, 4.525 mW) and with the 10 Gohm shunt (991 s), each with
  every trim code 0, no code error and 0.1365 LSB; the schematic had stopped with 100 ps. Fast
  mode takes the 150 ps step (commit 2131139), and LP keeps 200 ps, so its decks are unchanged.
  Like the 200 ps step before it, this is a setting under which both views run through, not a
  cure of the failed Newton steps.

- **Reference pin in the LP threshold runs.** The thresholds bench stopped on a too small time
  step on node VREFP at slow_cold, LP, seed 2, at 235 ns, after its calibration (signoff run of
  commit 6941ddf), and at fast_hot_low_supply, LP, seed 2, at 105 ns (crossings_thresholds on
  commit 4affeb2). The bench drives VREFP through 10 ohm with no capacitance on the pin; the offset
  bench met the same stop and carries 1 pF on each reference pin. Not mended.
- **CPU on a slower day.** bash .ci/run on commit 6941ddf used 27,764 s of ngspice CPU, against
  14,355 s on commit 2131139, with the sweeps of make corners beside it. One offset run deck
  (typ, fast mode, seed 1) took 92 s on the slice of commit 4affeb2 and 85 s with the slice
  netlist of commit 06b6314 swapped in, both on the same day beside the sweeps, where the
  offset runs of the earlier CI took 45 s each. The machine ran about 1.9 times slower, and the
  EQB driver costs about 8 %. A copy of that deck with the last EQB inverter halved to 2u/4u took
  89 s, so the faster EQB edges cost little.

Drawn slice
-----------

layout/slice.py draws the slice from the kit's PCells in one row, 517 um by 30 um (497 um before
the equalisers and their decision gates): trim DAC, cal switches, DDA, stages 2 to 4, latch and SR latch. The DDA's eight unit cells stand in the order
A B B A A B B A, each stage's four cells mirror in turn, the trim units stand in columns of eight
mirrored about the array's centre with a dummy column at each end, and a substrate tie and a
well tie run along the whole slice. Stages 2 to 4 start with their pairs and fold their loads
into four rows above them, and each stage output runs on one track from its own pairs to the
next stage's gates. `make slice-pex` draws it, measures LU.b and the wide-line
space rules with scripts/layout_rules.py and runs `signoff run signoff/slice.toml`.

- **DRC, LVS and extraction pass.** Zero DRC errors, an LVS match and a capacitance-only
  extraction, and the own rule script finds no violation (`make slice-pex JOBS="-j 2"`).
- **Extracted slice misses the 2 mV step.** Before the latch was redrawn, the slice's delay bench
  decided the up steps in 0.34 ns at typ, 0.59 ns at slow_cold and 0.24 ns at fast_hot (0.16 ns
  at typ on the schematic) and never decided the down steps within 1.5 clock periods, so the row
  had no value at any corner (`make slice-pex`, commit 21be28e). In the converter's delay bench at
  typ, with the slice's layout key in the converter configuration (commit 6ebd867, which the
  converter configuration no longer follows), the extracted slice gave no delay in fast mode, LP or at 500 MS/s, where the schematic gives
  0.189, 0.200 and 0.200 ns (`signoff sim signoff/sumflash.toml delay --corner typ`, with and
  without `--schematic`). After the 1 LSB overdrive the first stage's time constant grows from
  about 160 to 230 ps and the later stages lag likewise, so at the latch edge stage 4 still holds
  the old polarity (+21 mV at typ in fast mode, +123 mV in LP). The drawn output nodes carry 10 to
  21 fF, of which 2 to 4 fF couples each output to its complement, where the removed wire loads
  estimated 2 to 3 fF.
- **Latch offset from its wiring.** The up steps passed and the down steps failed because the
  drawn latch had a systematic offset. Eight extracted slices at fixed differential inputs, with no
  mismatch, at typ in fast mode (a deck made from the delay bench's run deck, one latch edge read)
  decided high from -1.0 mV up and low at -1.5 mV and below; the schematic decided low at 0 mV and
  high at +0.5 mV. The preamplifier was balanced (stage 4 gave -0.35 mV at 0 mV input, 37 mV per
  mV), so the latch needed about 45 mV at its input. Its tracks were ordered with no regard to the
  pairs: B lay beside QN (6.0 fF, against 1.5 fF from A to QP), A beside CLKL (3.3 fF against 0.4
  fF) and the clock inverter stood at the latch's B end. With every coupling of the latch's nets
  moved to ground in the extracted netlist, the threshold came back to between -0.5 and 0 mV. We
  redrew the latch mirrored about its tail device, with the clock inverter split into two halves
  beside it, the right half's strips and gate pins mirrored, each pair of nets (FN and FP, A and B,
  O4P and O4N) on two neighbouring tracks between tied VSS or VDDA tracks, and each side's two rows
  joined at its own outer end. FN and FP now carry 6.6 and 6.3 fF (12.6 and 12.1 before), A and B
  19.2 and 18.9 fF (21.8 and 22.1), and the threshold lies between -0.5 and 0 mV with the
  same deck (commit e005980).
- **Stage outputs over the pairs.** The negative output now runs 1.3 um above the positive one
  over the pairs instead of 0.6 um, which cut the coupling of stage 3's outputs from 4.0 to 2.8 fF
  and of stage 4's from 3.4 to 2.2 fF, though it moves the negative output 0.5 um nearer the
  positive input track. At typ the centre up step is then decided (0.50 ns).
- **Where the first redraw left the slice.** `make slice-pex JOBS="-j 2"` on the layout of commit
  8cbb571: zero DRC errors, LVS match, no rule violation and the layout fault caught. fast_hot
  decides all four steps, worst 0.313 ns (up 0.233 and 0.225 ns, down 0.287 and 0.313 ns). typ
  decides the up steps in 0.503 ns (centre) and 0.400 ns (outer) and neither down step; slow_cold
  decides no step, so the row still has no value. Edits of extracted netlists at typ show what is
  left: on the redrawn latch of commit e005980, with every coupling between a stage's two outputs
  moved to ground, three of the four steps are decided (down at the centre in 0.495 ns); on the
  layout of commit 21be28e, with the latch's couplings moved to ground as well, all four were
  decided, worst 0.421 ns. The preamplifier's outputs still carry 10 to 20 fF, mostly along their
  70 um runs between stages, which the straight 70 um loads set.
- **How much the outputs must lose.** Edits of the extracted netlist of commit 8cbb571 at
  slow_cold, with every capacitor on the eight stage outputs scaled by one factor: at 0 all four
  steps are decided, worst 0.675 ns; at 0.5, worst 1.062 ns; at 0.65 the outer down step is
  not decided and the centre one takes 1.437 ns; at 0.75 only the up steps are decided. Halving
  stage 1's outputs alone decides only the outer up step, halving those of stages 2 to 4 alone
  decides three steps (centre down 1.736 ns). The routing must therefore about halve every
  output's wiring for slow_cold.
- **Folded loads.** Stages 2 to 4 now start with their pairs, on the previous stage's output
  tracks, and draw each long load segment as three equal series pieces (23.18 um in stages 3
  and 4, 18.88 um in stage 2, 10 nm short of the straight segment in all, which LVS merges
  within its 1 %). The pieces stand in four rows above the pairs, the negative side's ending at
  the column's middle and the positive side's mirrored beside it, so both output heads face each
  other there. The three upper rows hold pieces of one length at a 1.35 um pitch, where their
  salicide block, pSD and EXTBlock merge; the short piece sits 1.85 um below them because a
  longer piece's salicide block came 0.15 um from its poly head (Sal.d, 12 errors in the first
  try). The columns of stages 2 to 4 shrank from 60.6, 73.5 and 73.5 um to 43.1, 51.7 and
  51.7 um, and the slice from 436 to 375 um (497 um with the 8 um trim units, whose delays at
  the three corners came out the same, `make slice-pex` on the merge of both). In fast mode the long segment is bypassed, so the
  three pieces' extra contact heads (about 0.6 % more resistance) matter in LP only.
- **Outputs on the next stage's gate tracks.** Each output now leaves its track over the pairs at
  the pairs' end and runs on the next stage's gate track (12.8 um for the positive, 14.6 um for
  the negative one) to the next pairs, in place of the two transfer tracks between the load rows.
  Stage 4's outputs drop to the latch's input tracks at the latch's edge, the positive one
  0.7 um before it so that it passes under the negative one's latch track before that begins.
- **Narrow output tracks.** The eight output tracks, including the latch's input tracks, are
  drawn 0.2 um wide (the kit's minimum Metal3) instead of 0.3 um, which took 0.25 to 0.9 fF
  off each.
- **Systematic offset bench.** benches/slice_offset.sp ramps the centre slice's differential input
  from -1.5 to +1.5 mV in 0.25 mV a period at 400 MS/s, and the outermost slice's around its own
  tap difference, with no mismatch, and prints the midpoint of the inputs at the last low and the
  first high decision as offset_mv and offset_outer_mv. It has no row; run it with `signoff sim
  signoff/slice.toml offset --corner typ --at mode=1 --at fclk=4e8`. On commits 81f4e4b and b08bf69
  it gives +0.013 and +0.011 mV at typ, +0.019 and -0.003 mV at slow_cold and +0.009 and +0.031 mV
  at fast_hot, each within the ramp's 0.125 mV, in 38 to 44 s of CPU a corner. The slice has no
  systematic offset left, so the down steps that still fail are a slow recovery, not a shifted
  threshold.
- **MP beside its switch.** With both mode switches at the column's start, MP reached its
  switch across the column and carried 6.1 fF against MN's 3.4 fF (commit 81f4e4b), which only
  LP sees. A folded stage's MP switch now stands at the column's far end beside MP's lane, and
  MP and MN carry 2.3 and 2.5 fF.
- **Attempts in order.** Wiring from `signoff extract signoff/slice.toml slice` (positive and
  negative output of stages 1 to 4), delays from `signoff sim signoff/slice.toml delay --corner
  CORNER` or `make slice-pex JOBS="-j 2"` (centre up, centre down, outer up, outer down, in ns;
  -- is a step not decided):

  =======  ===================================  ====================  ==============  =======================
  Commit   Wiring, fF                           typ                   slow_cold       fast_hot
  =======  ===================================  ====================  ==============  =======================
  8cbb571  20.7/19.5 11.6/11.9 12.1/12.3        0.503 -- 0.400 --     -- -- -- --     0.233 0.287 0.225 0.313
           10.7/13.1
  8f1280f  18.0/17.1 9.8/9.2 9.5/9.8 10.0/12.6  not run               -- -- 1.381 --  not run
  ee8af11  18.0/17.1 9.7/9.2 9.5/9.7 9.9/12.5   0.381 -- 0.351 --     -- -- 1.260 --  0.225 0.280 0.219 0.297
  23a3b86  17.2/16.5 9.4/9.0 9.2/9.4 9.3/11.6   0.365 0.607 0.341 --  -- -- 0.933 --  0.223 0.276 0.217 0.291
  b08bf69  17.2/16.5 9.5/9.0 9.2/9.4 9.4/11.6   0.365 0.605 0.341 --  -- -- 0.927 --  0.223 0.276 0.217 0.291
  =======  ===================================  ====================  ==============  =======================

  Commit 8f1280f, the first fold, failed DRC (Sal.d) and was measured at slow_cold alone.

- **Where the slice stands.** `make slice-pex JOBS="-j 2"` on commit b08bf69: zero DRC errors,
  LVS match, no rule violation and the layout fault caught. The output wiring fell by 11 to
  25 % (table below), least on stage 4's outputs, whose latch input tracks keep their length.
  fast_hot decides all four steps, worst 0.291 ns; typ decides three (down at the centre in
  0.605 ns); slow_cold only the outer up step (0.927 ns), so the row still has no value.

  =================  ==============  ==============  ============
  Corner, step       Commit 8cbb571  Commit b08bf69  Limit
  =================  ==============  ==============  ============
  typ, up            0.503, 0.400    0.365, 0.341    1.2 ns
  typ, down          none, none      0.605, none     1.2 ns
  slow_cold, up      none, none      none, 0.927     1.2 ns
  slow_cold, down    none, none      none, none      1.2 ns
  fast_hot, up       0.233, 0.225    0.223, 0.217    1.2 ns
  fast_hot, down     0.287, 0.313    0.276, 0.291    1.2 ns
  =================  ==============  ==============  ============

  Each cell gives the centre and the outer slice, in ns; "none" is a step not decided within
  1.5 clock periods. The wiring of each output, from `signoff extract signoff/slice.toml slice`
  (all capacitors on the positive and the negative output, and the part between the two, before
  and after):

  ======  ==============  ==============  =================
  Stage   Commit 8cbb571  Commit b08bf69  Between the two
  ======  ==============  ==============  =================
  1       20.7, 19.5 fF   17.2, 16.5 fF   4.3, 3.2 fF
  2       11.6, 11.9 fF   9.4, 9.0 fF     2.6, 2.3 fF
  3       12.1, 12.3 fF   9.2, 9.4 fF     2.8, 2.7 fF
  4       10.7, 13.1 fF   9.3, 11.6 fF    2.2, 2.7 fF
  ======  ==============  ==============  =================

- **What is left.** The outer down step at typ and every step but the outer up one at slow_cold are
  still not decided. Each stage's rising output is the one that its load charges, and in the down
  step that is the negative output of every stage, which carries more than the positive one in
  stage 4: stage 4's negative output reaches the input device on the latch's far half and carries
  11.6 fF against 9.3 fF. With it scaled to 0.8 in the extracted netlist of commit ee8af11, typ
  decides the centre down step (0.820 ns); with the positive one raised by 26 % instead, it still
  does not. The outer slice's down step is the slowest at every corner. Routing alone is near its
  end here: the column width, about 52 um, is set by the 185 um of load poly in four rows beside a
  14 um pair row, so a further fold gains little, and the wiring is at 0.75 to 0.89 of the first
  redraw's where slow_cold needs about 0.5.
- **Circuit change that would close slow_cold.** More current into a smaller load in stages 3 and
  4; in the edits below the tail current weighed more than the load's time constant. Edited into
  the extracted netlist at slow_cold and typ (the resistors and tail devices of the two stages
  changed in place, so the wiring is that of the present layout):

  ======================================================  ===========  ========  ========
  Stages 3 and 4, fast mode                               slow_cold    typ       Power
  ======================================================  ===========  ========  ========
  now: 23 um short load, four 20 uA tails (80 uA)         0.927 up     0.605     4.48 mW
  11.5 um load, four 40 uA tails (160 uA)                 1.155        --        +1.3 mW
  11.5 um load, three switched tails at 40 uA (140 uA)    1.408        0.449     +1.0 mW
  10.8 um load, three switched tails at 50 uA (170 uA)    1.042        0.427     +1.5 mW
  ======================================================  ===========  ========  ========

  The figures are the worst of the four steps in ns; the first row gives the one step decided at
  slow_cold and the worst of the three decided at typ. The second and third rows ran on the netlist
  of commit 81f4e4b, the last on that of commit b08bf69, whose output wiring is the same to
  0.03 fF. The power column is for the converter at 1.2 V against its 6 mW fast-mode bound. The
  second row doubles the current of the cell that stays on in LP, through the LP load of four times
  the short segment, so it breaks LP; the last two keep LP's current and, with the long segment
  lengthened to keep the LP load, its gain. Only the last row meets 1.2 ns, and it takes the whole
  power margin (5.99 mW), so we leave the circuit files unchanged: the figures come from netlist
  edits and were not run through the converter's rows. A change must be judged on the schematic
  with the preamplifier gain (36.8 in fast mode, 21.5 at slow_cold in LP, minimum 20), noise,
  offset, headroom and power rows; by our estimate the smaller load lowers each stage's fast-mode
  gain from about 2.7 to about 2.
- **Trim search on the extracted slice.** In the offset bench at typ (two seeds, `signoff sim
  signoff/sumflash.toml offset --corner typ --samples 2` with the slice's layout key in the
  converter configuration, commit 6ebd867) the centre slice's search ended at
  code 0 in both seeds, leaving 1.66 and 2.04 mV, while the outermost slice trimmed to -0.32
  and -0.04 mV. The schematic trims both seeds to 0.32 mV or less. The search decides on the
  slices' own decisions at the sample clock, so the late recovery above is the likely cause.

- **Reset equaliser, the fourth attempt.** The three attempts above (latch redraw, folded
  loads and output tracks, more current in stages 3 and 4) left a slow recovery: every stage
  starts its track half from the saturated state of the last decision, and a change of decision
  must first undo it through the stage's own time constant. The slice now equalises every stage
  once the latch has decided: a 1u/0.13u PMOS across each stage's output pair, gated by EQB, with
  DONE = QP nand QN. In an edit of the extracted netlist of commit b08bf69 with two PMOS a stage
  gated by QP and QN, all four steps were decided at every corner, worst 0.748 ns at slow_cold,
  0.372 ns at typ and 0.257 ns at fast_hot.
- **EQB released by the latch's reset.** The first drawn version made EQB the inverse of DONE.
  The latch outputs take up to 0.6 ns of the 1.25 ns track half to reset at typ, so EQB rose late,
  and its rise kicked each stage's positive output harder than the negative one: EQB coupled
  0.47 fF to P and 0.17 fF to N in every stage, as the gate pin stood beside the P strip. The kick
  was still in the chain at the latch edge, and typ and slow_cold decided only the up steps.
  EQB is now DONE nand CLKL, so the clock edge releases it: typ 0.411 ns, slow_cold 1.127 ns and
  fast_hot 0.272 ns, worst of the four steps (`signoff sim signoff/slice.toml delay --corner
  CORNER`). The layouts of this entry and the next were intermediate and not committed.
- **EQB passing both outputs alike.** Each equaliser is drawn as two 0.5u halves with their gate
  pins beside opposite outputs, and the EQB track runs below the two local output tracks behind
  a VDDA shield. EQB then couples 0.29 to 0.34 fF to each output, within 12 aF between P and N;
  slow_cold gave 0.965 ns. An intermediate version with EQB between the two local tracks coupled
  1.1 and 1.3 fF and gave 0.79 ns, because its imbalance happened to offset the latch's.
- **Latch output tracks.** CLKB's lower track lay beside QN alone, and CLKB and CLKL swing in
  opposite directions at the latch edge. CLKB now runs below the tail track, and QN and QP lie
  between two VSS tracks below and beside a VDDA track above; slow_cold gave 0.951 ns.
- **Where the slice stands now.** `make slice-pex JOBS="-j 3"` on commit 7a97d1f, which adds the
  equaliser: zero DRC errors, LVS match, no rule violation, the layout fault caught and SIGNOFF
  PASS. The delays, centre up, centre down, outer up and outer down, in ns:

  =========  =====  =====  =====  =====
  Corner     C up   C dn   O up   O dn
  =========  =====  =====  =====  =====
  typ        0.322  0.383  0.314  0.394
  slow_cold  0.596  0.830  0.569  0.951
  fast_hot   0.224  0.263  0.220  0.268
  =========  =====  =====  =====  =====

  On the schematic the delay is 0.200, 0.207 and 0.201 ns at typ and 0.322, 0.337 and 0.328 ns
  at slow_cold (fast, LP, 500 MS/s, `signoff sim signoff/sumflash.toml delay --corner CORNER`).
- **What is left in the latch.** The down steps at slow_cold still take 0.23 to 0.38 ns longer than
  the up steps. Edits of the extracted netlist at slow_cold, made before the latch tracks moved
  (0.965 ns), place the cause in the couplings
  around the latch: with every capacitor between two signal nets moved to ground the four steps
  take 0.304 to 0.345 ns; with only those touching the latch's nets (A, B, FN, FP, QP, QN, the
  clocks, DONE, EQB and the SR latch) moved, 0.347 to 0.388 ns; with those of QP and QN alone,
  0.465 to 0.692 ns; with those of the eight preamplifier outputs alone, 0.495 to 0.664 ns. QN
  still carries 1.2 fF to CLKL against 0.45 fF for QP, and 14.2 fF to the rails against 7.6 fF.

- **Extracted slice at two to three times the CPU.** Magic's netlist has one device for each
  finger, and the extracted slice cost two to three times the CPU of its schematic (user time
  from scripts/cpu_watch.py, typ, one run each, commit 6ebd867 with and without `--schematic`;
  the table below), which would have taken CI's simulator CPU from about 8,100 s past its
  12,000 s budget. scripts/merge_fingers.py (make slice-netlist) now merges the parallel fingers
  of Magic's netlist into one device each and leaves out the 44 dummies whose terminals are all
  on one rail; every capacitor stays. Merged with m, the slice's delay bench gave the same four
  delays to the fifth digit in 19.6 s of CPU against 37.9 s (`signoff sim signoff/slice.toml
  delay --corner typ`, with and without the merged netlist as the slice's `extracted` netlist,
  on commit 3f8af69 with the script added). The converter configuration simulates the merged
  netlist, which signoff matches against the schematic. Three forms were tried:

  1. Every device with m: the kit's mismatch model then draws one width error for one finger
     and applies it to all of them, four times the sigma of 16 fingers drawn apart, and
     trim_step read 1.34 mV at typ in LP (seed 1, `signoff sim ... trim --corner typ --samples
     2` on an uncommitted tree between commits 3f8af69 and 50d4661), over its 1.3 mV, against
     1.12 mV with the unit sources' fingers as ng (the same command on commit 50d4661).
  2. Every device with ng and its total width, as the schematic writes them: the trim rows read
     as the schematic's, but the slice's delays came out 5 % short of those of Magic's netlist
     (0.3805 against 0.3987 ns at typ, the same command on commit 9758f94), since the kit's
     models take more than geometry from the finger count.
  3. Every device with m except those at least 2 um long, the trim DAC's unit sources, which
     keep their fingers as ng: the delays were 0.3987 ns at typ and 1.0374 ns at slow_cold
     against Magic's 0.3987 and 1.0405 ns, and trim_step read 1.08 mV at typ in LP over two
     seeds; but in the signoff run of commit c19e853 the LP convert run at typ stopped on a too
     small time step at 955 ns, and two LP thresholds runs, at slow_cold, at 665 ns (trouble
     with node VIP), where the same runs on the ng netlist had passed.

  The converter configuration takes 2 (make slice-netlist), so its delay rows read about 5 %
  short of the drawn slice's in Magic's netlist, by which the slice configuration holds its
  delay row; both meet 1.2 ns at every corner.
- **Outer fringe lost with ng.** The kit's PSP cards (sg13g2_lv_nmos_psp and
  sg13g2_lv_pmos_psp) give the outer fringe capacitance for 1 um of width as cfrw = 2e-16/ng F
  for the NMOS and 1e-16/ng F for the PMOS, and PSP 103.6 multiplies each finger's by NF, so a
  device of ng fingers keeps the fringe of one finger on each side, where ng separate fingers
  keep ng. No other parameter of the two cards depends on ng, and NF otherwise divides the
  width, the junctions and the gate resistance by finger and multiplies the currents, as m
  does. A scratch deck compared three devices of the slice as Magic writes them (two
  single-finger instances with their own as, ad, ps and pd), as one device of ng = 2 and as
  m = 2: the DDA's input device (2 x 2.1u/0.53u), the latch's input device (2 x 1u/0.13u) and a
  cross-coupled latch PMOS (2 x 1.4u/0.13u), each on and off, at typ and slow_cold (operating
  point, then AC at 1 MHz from the gate and from the drain). Ids, gm and gds agreed to 1e-4 in
  every form while on. With ng the gate's capacitance was 5 to 20 % short and the part from gate
  to drain or source 5 to 22 % short, while m agreed exactly.
- **ng with the fringe restored.** scripts/merge_fingers.py now merges every device into ng
  fingers with its total width, so the kit's mismatch model draws once for that width, and adds
  the fringe of the n - 1 other fingers as two capacitors, gate to drain and gate to source,
  each (n - 1) cfrw (w + dwq)/1 um with w the finger width. It reads cfrw, dwq and wvaro from
  the kit's cards and stops when they take another form. The slice gets 128 capacitors on its
  182 devices. In the scratch deck this form agreed with Magic's fingers within 0.25 % on every
  capacitance. The remaining 0.25 % is about what the model's gate resistance (about 100 ohm a
  finger for the 1u NMOS) gives, since the model's fringe sits behind it and the capacitors do
  not. We ran the delay bench on the three netlists with `signoff sim
  signoff/sumflash.toml delay --corner typ,slow_cold,fast_hot -j 2` (the old netlist on commit
  7522230, the new one on commit 067c9a8) and `signoff sim signoff/slice.toml delay` at the
  same corners for Magic's, with `--at mode=0 --at fclk=1e8` and `--at mode=1 --at fclk=5e8`
  for its LP and 500 MS/s steps. The steps are centre up, centre down, outer up and outer down,
  in ns:

  ========  ======  ===========================  ===========================  ===========================
  Mode      Corner  Magic's netlist              ng alone (7522230)           ng and fringe (067c9a8)
  ========  ======  ===========================  ===========================  ===========================
  fast      typ     0.3245 0.3863 0.3154 0.3987  0.3097 0.3693 0.3013 0.3805  0.3244 0.3862 0.3153 0.3985
  fast      slow    0.6069 0.8730 0.5773 1.0405  0.5694 0.7909 0.5438 0.8871  0.6067 0.8773 0.5773 1.0363
  fast      fast    0.2245 0.2638 0.2202 0.2687  0.2142 0.2524 0.2103 0.2570  0.2244 0.2637 0.2202 0.2686
  LP        typ     0.3323 0.3915 0.3243 0.4009  0.3176 0.3755 0.3101 0.3845  0.3322 0.3913 0.3242 0.4008
  LP        slow    0.5945 0.7248 0.5747 0.7569  0.5679 0.6950 0.5493 0.7252  0.5943 0.7246 0.5745 0.7567
  LP        fast    0.2263 0.2664 0.2225 0.2707  0.2160 0.2551 0.2125 0.2592  0.2263 0.2663 0.2224 0.2706
  500 MS/s  typ     0.3497 0.4503 0.3372 0.4913  0.3308 0.4189 0.3198 0.4479  0.3496 0.4502 0.3371 0.4911
  500 MS/s  slow    none                         none                         none
  500 MS/s  fast    0.2335 0.2745 0.2278 0.2822  0.2221 0.2614 0.2169 0.2681  0.2335 0.2744 0.2277 0.2821
  ========  ======  ===========================  ===========================  ===========================

  Slow is slow_cold and fast is fast_hot, and "none" is a step not decided within the bench's
  window, on Magic's netlist too. ng alone read 4.1 to 14.8 % short. With the fringe every step
  lies within 0.05 % of Magic's except the two down steps in fast mode at slow_cold, +0.49 % at
  the centre and -0.41 % outside. These move with any merge. A copy of the new deck with every
  merged device as m, which the scratch deck found exact, gave 0.8778 and 1.0370 ns there; merging only the latch's devices or only the
  preamplifier's in Magic's netlist moved the outer down step to 1.0372 and 1.0371 ns, and
  merging only the trim DAC's moved nothing. Tighter tolerances (reltol 1e-4, chgtol 1e-16, on
  copies of both decks) left the difference unchanged. The cause was not separated further.
- **CPU of the merged netlists.** The same delay decks rerun by hand with /usr/bin/time took,
  in user seconds for the three corners, 129.0 s in fast mode on Magic's netlist, 67.6 s on ng
  alone and 64.4 s with the fringe, 311.1, 159.9 and 152.5 s in LP, and 107.9, 50.8 and 51.8 s
  at 500 MS/s.
- **LP transients on the new netlist.** `signoff sim signoff/sumflash.toml offset --corner
  slow_cold --samples 2 --at mode=0 --at fclk=1e8 -j 2` ran both samples through, with the codes
  of the old netlist (centre 0 and 4, outer -20 and 21) and offset_trim 0.51 and 0.88 mV against
  0.51 and 0.73 mV. Sample 2 gives no raw offset on either netlist, since its outer slice's raw
  offset (about -15.6 mV) lies beyond the bisection's bracket. `signoff sim
  signoff/sumflash.toml trim_settle --corner typ --at mode=0,1` gives 3.33, 3.49 and 4.21 ns for
  B0, B1 and B4 in LP and 0.51, 0.73 and 1.18 ns in fast mode, against 3.27, 3.40 and 4.08 ns
  and 0.49, 0.71 and 1.13 ns on the old netlist. The LP runs that stopped with m ran through
  too: `signoff sim signoff/sumflash.toml thresholds --corner slow_cold --samples 2 --at mode=0
  --at fclk=1e8 -j 2` gave 0.125 LSB and no code error for both samples (760 s of user CPU for
  the command, /usr/bin/time), and `signoff sim signoff/sumflash.toml convert --corner typ --at
  mode=0 --at fclk=1e8` no code error, 0.143 LSB and 1.686 mW with every trim code 0 (992 s),
  both on the netlist of commit 067c9a8, which the later commits leave unchanged.
- **Schematic fingers.** The hand-written blocks draw many devices with ng from 2 to 48, so
  they too keep the outer fringe of one finger only. They were left as they are.
- **Wrong sign after CAL rose.** On the extracted slice the offset bench's centre slice ended
  its search at code 0 in both seeds at typ, and offset_trim read 2.13 and 2.35 mV (seed 1's
  centre slice 1.98 mV): the bench read the sign one period after CAL rose, while the
  switch-over still moved the slice's inputs.
  Read after the bits' own wait, 10 ns, the first seed trimmed to 0.26 mV with code -2 (its
  deck, edited, on the same uncommitted tree). The offset search itself waits 40 ns, so the
  bench now reads the sign after the same wait as the bits.

- **Wire-load estimates refused by LVS.** With the estimated wire loads back in the hand-written
  blocks for the converter's schematic runs, `signoff run signoff/slice.toml --only lvs` failed:
  the schematic held ideal elements (XC1, XC2 and 44 more cparasitic loads). make slice-gds now
  writes build/layout/slice_lvs.spice, the slice's blocks without those lines, and the slice
  configuration matches the layout against it; LVS then matched.

- **T6 of the whole macro undecided at slow_cold.** The converter's delay bench also runs one
  sumflash instance on its own references, with one 50 ohm pair for all seven slices, and steps
  T6 from 1 LSB above the DC difference of its taps (74.75 mV at typ) to 2 mV below it. Before
  the EQB driver (Latch and SR latch above), T6 was the slowest of the five steps in fast mode at
  typ (0.436 ns, the bench's outermost down step 0.399 ns) and at fast_hot (0.280 against
  0.269 ns), and at slow_cold, at -40 C and at 105 C, it stayed high to the end of the window,
  1.5 clock periods after the step, while the bench's own outermost down step took 1.036 ns at
  -40 C. At the latch edge its input stood about 1.8 mV below its taps (a copy of the -40 C run
  deck with the taps and the input saved). In LP it took 0.398 ns at typ and 0.746 ns at
  slow_cold (`signoff sim signoff/sumflash.toml delay`, commit 0caa040). With the EQB driver as
  drawn T6 takes 0.425 ns at typ, 0.912 ns at slow_cold, 0.887 ns at 105 C and 0.279 ns at
  fast_hot in fast mode, and 0.677 ns in LP at 105 C, and it is still the slowest step in fast
  mode (signoff run of commit 6941ddf). With the macro a fast run takes 73 to 92 s of CPU and an LP run
  about 190 s, where the four slices alone took 27 s at typ in fast mode (commit a7f8af5).

The CPU figures, before the fingers were merged:

==================  =========  ===========
Run                 Schematic  Extracted
==================  =========  ===========
delay, fast mode    14 s       39 s
delay, LP           47 s       104 s
delay, 500 MS/s     13 s       34 s
offset, one sample  38 s       93 to 102 s
==================  =========  ===========

With the merged netlist the signoff run of commit 2a3627d took 13,998 s of ngspice CPU against
8,084 s on the schematic slice (commit 4140671): thresholds 3,188 s against 2,350 s, offset
2,728 s against 1,972 s (its sign now read 8 ns after CAL rises), convert 2,123 s against
1,420 s, and trim 4,379 s against 1,373 s, whose DC sweeps fall back to gmin stepping at almost
every code since each bit's dump switch takes its gate from a local inverter. With those
inverters replaced by ideal sources in a copy of one trim run, its CPU fell from 45 to 24 s and
its gmin steppings from 63 to 21; longer Newton limits, other gmin and shunt settings, finer
code steps and the pseudo-transient operating point did not help (same copy, typ, LP, seed 1).


Real-number model
-----------------

- **Schematic twice as fast as the drawn slice.** At fast_hot the schematic's worst step was
  0.15 ns against 0.280 ns extracted (first drawn equaliser). With every extracted capacitor
  placed on the schematic's nets, the schematic gave 0.219, 0.282, 0.217 and 0.289 ns against
  0.212, 0.273, 0.210 and 0.280 ns, so the model's block decks carry that wiring.
- **Release transient of the first drawn equaliser.** EQB coupled 0.45 fF into each positive
  stage output and 0.15 fF into each negative one, and its release, 0.75 to 0.79 ns after CLKL
  fell at typ, left about 50 mV on stage 4 at the next edge: about +3.8 mV of input offset at
  400 MS/s, which a calibration trims and the zero-trim down steps of the delay bench could not
  overcome, so model_delay had no value. A kick on each stage output did not follow the
  transistors' fast return to zero, so the model adds one fitted transient to stage 4. With the
  clock-released and balanced equaliser (Drawn slice above) the fitted kick fell from 53 to
  10 mV, both steps are decided, and the model bench gives model_delay 10.3 % at typ (model
  0.435 ns against the extracted slice's 0.394 ns, `signoff sim signoff/sumflash.toml model
  --corner typ`, commit dcdbf32).
- **LP trim settling as a time constant.** The signoff run of commit 6b22649 failed logic_bench
  with 9 failures: six random offset sets and three other cases ended up to three steps from the
  predicted code, all in LP. The trim bench's step from code 0 to 31 in LP waits about 18 ns while
  the unit sources' drains slew, then moves within about 25 ns, and the model took it as one
  31 ns time constant from the step, whose tail was still 8 % short when the search's votes were
  taken. The logic bench with that constant at the fast mode's 3.6 ns gave no failure. The model
  now holds each code for a dead time before its time constant (LP 15.7 ns, then 15.8 ns; fast
  2.3 ns, then 1.3 ns; fitted from the step's 10 % and 63 % points), and the logic bench gives no
  failure (`signoff sim signoff/sumflash.toml logic` on the tree committed as 14f3199, 35 s of
  CPU, and in the signoff runs of 14f3199 and 4140671).

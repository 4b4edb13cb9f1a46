Design notes
============

Each entry is a failure met while designing the first cut of the converter, with its cause and
the fix. Figures name the run that showed them. All runs are on the schematic.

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

- **VBT disturbed by a mode change.** Switching the fast-mode three quarters of each trim bit by
  their gates moved about 12 pF of gate charge on VBT, and the trim current took 320 to 430 ns
  to settle after a change from LP to fast, longer than the 160 ns wait of the offset search.
  Those sources now stay on VBT in LP and dump their current to VDDA.
- The complements of SIGN, MODE and the bits are no longer made by local inverters: every
  dump switch is a PMOS on the true control, which took 14 devices out of each slice.

Latch and SR latch
------------------

- **StrongARM latch too slow at slow_cold.** It took 0.68 to 0.75 ns to Q for 20 mV, because
  Vtn + |Vtp| is about 1.25 V, above the 1.08 V supply, and the cross-coupled devices regenerate
  in weak inversion. A two-tail latch regenerates on a PMOS pair whose gates sit near ground,
  0.36 ns to Q at slow_cold.
- **Standard-cell SR latch slow.** A NAND latch from the kit's cells with a buffer took 170 to
  330 ps. The SR latch is transistor level now, and Q has its own NAND driver.
- **Internal nodes above VDDA.** With the storage nodes on the upper devices of the output
  stacks, a rising output pushed them up to 0.46 V above VDDA. SN and RN drive the upper devices
  now, which limits this to 0.1 V for 18 ps more delay.
- **Wrong output dip at fast_hot.** With a minimum NMOS pair and strongly skewed inverters the
  winning output fell to 0.42 V for a 1 mV input; a 1u pair and 0.8u pull-ups keep it at 0.79 V.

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

Offset search
-------------

- **Clock stopping during the last decision.** READY could rise with a stale B0 when CLK stopped
  too late for the time-out. A last state now waits for one more CLK toggle after the last
  sample.
- **Set flops.** Registers that reset to 1 had no match in sg13g2_stdcell; every flop now resets
  to 0.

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
  calibration is not at fault. That this lag accounts for the whole miss was not simulated; a
  slower power-up ramp is not run yet, and the power-up bench is outside CI.

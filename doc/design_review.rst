Design review
=============

The plan was reviewed before design started, and every finding R1 to R12 was fixed in the plan.
A second reading of the plan, with no simulation, added the cases D1 to D4, and a review of the
first landed converter, measured on it, added the cases from R13 on. Faults found later on the
landed converter are F1 on. The table keeps each failing case, its severity, the fix, and the
test or run that covers it in this project. Where that test is not built yet, it is listed in
signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 9 40 30 30

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - R1
     - serious
     - Calibrating with the DDA gates at the common mode nulls the pair offset at zero input
       only. At the outer thresholds both pairs sit at 75 mV, where their slope has fallen, so
       a pair mismatch leaves 0.3 to 0.6 LSB on T0 and T6.
     - CAL ties the input pair of each slice to that slice's own REFP and REFN, so every
       comparator is trimmed at its own threshold. Each DDA pair also compares an input with the
       reference of its own side, so both pairs are balanced at every slice's threshold.
     - thresholds_fast and thresholds_lp at every corner; the offset bench runs the outermost
       slice beside the centre one.
   * - R2
     - serious
     - A trim unit mirrored from a fixed current gives a step of I/gm1, which follows the
       transconductance efficiency over temperature, so the range falls short when cold and the
       step grows when hot.
     - The trim unit comes from a replica of the DDA unit cell across ladder segments (four, see
       D3), so it tracks gm1 over process, temperature and mode.
     - Own rows trim_step and trim_range at every corner in both modes; offset_trim.
   * - R3
     - serious
     - With CLK absent at reset release every vote sees the same stale bit and READY rises with
       full-scale codes.
     - The search starts only after a divided CLK toggle is seen through a synchroniser and
       restarts if it stops. FAULT flags a stopped clock or a code at full scale that still
       shows the original polarity.
     - Bench logic around the real-number comparator model (`signoff sim signoff/sumflash.toml
       logic`, commit a5c7fa2, 0 failures). With CLK absent at reset release, READY stays low and
       FAULT high for 160 cycles with TRIM at zero, and the codes are right once CLK starts. With
       CLK stopping during the magnitude bits, or half a cycle before B1 so that B0 is decided on
       stale samples, FAULT rises, TRIM is cleared and the search restarts to the right codes.
       Offsets beyond the trim range end at full scale with their own polarity and FAULT high, in
       both modes.
   * - R4
     - serious
     - MODE drove the analog directly, so READY stayed high for 180 ns while the analog ran in
       the new mode with the old trims.
     - The logic registers MODE and drives the analog mode as MODEQ. READY drops in the cycle
       in which MODEQ changes.
     - Bench logic (commit a5c7fa2, 0 failures): MODE changes in DONE, BIAS, CLOCK, SEARCH and
       CONFIRM, and in the sign decision and each of B4 to B0. A monitor fails any edge on which
       MODEQ changes while READY or CAL is high, and every restart ends on the model's codes.
       The convert_switch bench
       starts fast, switches to LP and waits for READY before its ramp; for its second
       calibration it is a step of make corners, not of CI, whose LP convert run starts in LP;
       that step has not been run yet (doc/results.rst).
   * - R5
     - serious
     - A ladder of 150 ohm segments fed through 50 ohm loses 8 % of its span.
     - Ladder segments of 750 ohm, reference pins driven from below 10 ohm.
     - thresholds_fast and thresholds_lp, which drive the reference pins through 10 ohm.
   * - R6
     - serious
     - At slow_cold with a 0.75 V input common mode the NMOS pair leaves its tail 20 mV.
     - Input and reference common mode 0.85 V with a tolerance of 50 mV. Every tail and pair
       keeps Vds - Vdsat of at least 50 mV at slow_cold and 0.80 V.
     - Own row headroom at every corner, common mode 0.80 and 0.90 V.
   * - R7
     - serious
     - The DDA loads carry both tails, so a gain near e leaves stage 2 no tail headroom.
     - DDA gain below 2 and later stages near e.
     - Own row headroom; delay_fast at slow_cold.
   * - R8
     - serious
     - With tails from a fixed current the preamplifier gain spans 15 to 200 over the corners,
       so at fast_hot the later stages' offsets are divided by too little.
     - A constant-gm bias on rppd matched to the loads holds every gm R. It is self-biased, so
       its start-up is shown at every corner.
     - startup at every corner; own row preamp_gain at every corner; offset_raw.
   * - R9
     - serious
     - Shared pairs at a quarter of the current move the stage gain by 66 % in LP, and switched
       unit pairs double the LP offset.
     - Unit cells switched with their tails keep gain and common mode. The LP offset is covered
       by the trim range.
     - Own rows trim_step and trim_range in LP; thresholds_lp at every corner.
   * - R10
     - serious
     - The converter runs and planted faults bring CI over 30 minutes.
     - Planted faults aim at short rows, and the offset bench calibrates once per sample and
       holds the code for the trimmed bisection.
     - .ci/run prints the time of every signoff run.
   * - R11
     - minor
     - An offset-sized DDA puts 40 fF on its output, so at 500 MS/s the four-pole output at the
       latch edge has the wrong sign.
     - Short-channel later stages keep the DDA load small.
     - delay_500 (stretch).
   * - R12
     - minor
     - The threshold budget ignored the bench's own half step and a residual of one trim step.
     - Threshold budget 0.18 LSB.
     - thresholds_fast and thresholds_lp.
   * - D1
     - serious
     - Calibration after reset can start before the bias has settled, and the wrong codes are
       held until the next reset.
     - RST_N must stay low for 2 us after VDDA reaches 90 % with the references settled, as
       the README's Use section states.
     - The power-up run (make powerup, outside CI for its hour of CPU): VDDA ramps in 1 us,
       RST_N rises 2 us after 90 %, then a calibration and the convert bench's 64-cycle ramp.
       On commit 165edc9 both seeds at typ held READY high and FAULT low over the ramp and read
       every code right (threshold error 0.143 and 0.137 LSB).
   * - D2
     - serious
     - An offset bench at zero reference difference flatters the trim step and the raw offset,
       while the outer slices can miss 2 mV.
     - The offset bench and the trim bench run the outermost slice on its own ladder taps beside
       the centre slice. They showed the case: with the input pair against the reference pair,
       the outermost slice had a DC offset sigma of 6.5 mV against 4.6 mV at the centre
       (slow_cold, 60 seeds), and one sample passed 15 mV. The DDA pairs now compare each input
       with its own side's reference (see the design notes).
     - offset_raw, offset_trim and own row trim_step; the dc_offset bench over seeds.
   * - D3
     - serious
     - A replica of one unit cell puts its own offset, about 16 % of 25 mV, on the trim unit of
       all seven slices.
     - The replica is eight unit cells in parallel and its current is counted in both power
       rows. With mismatch in the bias and the slices, 20 seeds across two ladder segments gave
       a range sigma of 1.23 mV and one seed at 21.84 mV at slow_cold, below 22 mV, so the
       replica now spans four segments (50 mV), mirrored down by sixteen (see the design notes).
     - Own rows trim_step and trim_range, with 20 mismatch seeds at every corner in both modes;
       power_fast and power_lp.
   * - D4
     - serious
     - A 1 us supply ramp kicks the constant-gm loop on through capacitance, so the startup row
       passes with a start-up circuit that does not work.
     - A second start-up run holds VDDA steady and releases the loop from its zero-current
       state, with the bias loaded by seven slices.
     - Own row startup_release at every corner. With the start-up injector removed the run stays
       dead at typ and slow_cold, so it tells a working start-up from a missing one there. At
       fast_hot leakage starts the core without the injector, so that corner shows nothing
       about it.
   * - R13
     - serious
     - CI cost. The signoff run took 6176 s on 8 cores and about 48,000 s of CPU, and a typ
       fast converter run 1305 s, mostly its 1 us calibration; a 2-core CI machine holds
       14,400 s in its 120 minutes.
     - The offset and thresholds benches find their trims by a search on the slices' own
       decisions at the sample clock (sign, then B4 to B0), in the deck. The co-simulated
       offset search calibrates the transistors at typ in CI and at every corner in make
       corners. The co-simulated runs take a 1 Gohm shunt and a relative tolerance of 2e-3,
       which cut the typ fast run from 1,796 s to 986 s of CPU in the signoff run below
       (design notes, Simulation).
     - .ci/run prints its wall time, the CPU of every signoff run and their sum. On a clean
       clone of commit 14f3199, with the model, the logic bench, the flow and all four planted
       faults, it took 1952 s on 8 cores, 9,055 s of ngspice CPU and 9,552 s for every process,
       with no run over 948 s, and ended SIGNOFF PASS for both configurations; on commit 4140671,
       with the machine otherwise idle, 1607 s and 8,084 s. With the extracted slice in the
       converter configuration and the trim DAC's NMOS dumps (commit 2a3627d) it took 2247 s,
       13,998 s of ngspice CPU and a 1,245 s typ fast convert run, so both CPU bars are missed
       again. With the 60 LP offset runs of the lock, on commit 2131139, after the trim,
       offset, thresholds and convert levers of the design notes (Simulation), it took 14,355 s
       with the longest run at 1,086 s: the per-run bar is met and the total is listed as ci-cpu
       in signoff/pending (README, CI time). On commit 6941ddf, on a day when the machine ran
       about 1.9 times slower, it took 27,764 s with the longest run at 1,907 s.
   * - R14
     - serious
     - The trim_step row averaged each bit over its units. Between adjacent codes, with
       mismatch, the LP step reached 1.68 mV and fell to -0.54 mV at slow_cold (20 seeds), a
       non-monotonic code at the major carries of the weak-inversion unit sources.
     - The trim bench steps through all 63 codes by DC operating points. The unit sources and
       the bias diode are 8 um long in place of 2.2 and 2 um, which divides their Vth sigma by
       1.9, and the bias's VBT source is eight times larger to charge their gates. Largest step
       1.23 mV (fast_hot, LP), smallest 0.31 mV (slow_cold, LP), least range 23.7 mV
       (slow_cold, fast), 20 seeds, schematic, in the signoff run of commit 36575f3.
     - Own rows trim_step, trim_step_min and trim_range, 20 seeds at every corner in both modes;
       the planted fault trim_bit3_size.
   * - R15
     - serious
     - With the input common mode 50 mV from the references', the two DDA pairs of a slice sit
       off balance in opposite directions and their mismatch moves the trimmed threshold, by up
       to 5.83 mV at slow_cold in LP (20 seeds).
     - No circuit fix. DDA tails of 16 times the area (16u/4u) still left 3.05 mV. The README
       states the range in which 2 mV after trim holds, an input common mode within 10 mV of the
       references'. There the largest error is 1.64 mV (typ, LP, 20 seeds, schematic, signoff
       run of commit 36575f3).
     - Own row threshold_cm, 20 seeds at every corner in both modes, with the input common mode
       at 0.84 and 0.86 V.
   * - R16
     - serious
     - `make typ MODE=fast` exits with an error and prints no codes, because `signoff sim`
       judges power_lp on the fast run.
     - The recipe prints the codes first and then requires only its own mode's rows.
     - `make typ MODE=lp` run on commit e0e369e and `make typ MODE=fast` on commit 20086d2 printed
       their codes, ended with their two rows met and exited 0. On commit ec95d98, with the
       estimated wire loads gone from the schematic, `make typ MODE=fast` stopped on a too small
       time step at 954 ns and printed no codes, while `make typ MODE=lp` exited 0; R24 mends
       it.
   * - R17
     - minor
     - The power-up bench judged its four samples on a ramp of 29 mV/ns, while the slice
       decides on its input 0.2 to 0.3 ns before the latch edge; seed 2 read code 4 where 5 was
       due at +36.7 mV.
     - The power-up bench samples the convert bench's 64-cycle ramp, 1.4 mV/ns in fast mode.
     - `make powerup` (outside CI): seed 2 at typ read all 65 codes right with READY high and
       FAULT low (design notes, Simulation), and on commit 165edc9, with the final bias and
       simulator options, both seeds did.
   * - R18
     - minor
     - The power rows count VDDA and the reference, not the logic.
     - The logic's power at 100 MHz from the OpenROAD flow, with the switching of gate-level
       simulations of the routed netlist: one fast-mode calibration beside the power rows, and
       the steady state after READY in each mode inside them (F3).
     - The bench flow and the convert runs in the signoff run of commit efc3c59: 762.1 uW from
       VDDD at typical over a calibration, and 63.1 uW fast and 19.7 uW LP after READY inside
       power_fast (5.45 mW) and power_lp (1.76 mW).
   * - R19
     - serious
     - Found on the drawn slice: the extracted slice decided the down steps late or not at all
       (no value for its delay row at typ and slow_cold), because every stage started its track
       half from the saturated state of the last decision.
     - A reset equaliser on every stage, from the latch's decision to the end of the latch half,
       drawn so that its gate line passes both outputs alike (design notes, Drawn slice).
     - `make slice-pex` on commit 7a97d1f: SIGNOFF PASS for the slice, delay at most 0.951 ns
       (slow_cold), 0.394 ns at typ, 0.268 ns at fast_hot.
   * - R20
     - serious
     - Found on the extracted slice in the converter configuration: a trim bit dumped to VDDA by
       a PMOS swung its drain 0.45 V at its own current through 36 to 45 fF of wiring, and B0
       took 136 ns in LP to settle, where the offset search votes from 40 ns after a trial. The
       convert run's search ended LP with every slice at code 1, and the deck's search missed
       thresholds_lp.
     - Each bit dumps through an NMOS on its inverse, sized as its steering switch, with a
       local inverter, so its drain stays within 25 mV of one level (design notes, Trim DAC).
     - The bench trim_settle on commit 50d4661: B0, B1 and B4 reach 90 % of their steps in 3.3,
       3.4 and 4.1 ns in LP and 0.49, 0.71 and 1.1 ns in fast mode; the offset, thresholds and
       convert rows in the signoff run of commit 2a3627d (README).
   * - R21
     - serious, open
     - In LP the trim codes that the searches find spread with a sigma of about 10 codes
       against a range of 31 (common_mode bench, 20 seeds a corner), so a slice about three
       sigma off lies beyond the trim range: seed 1 at slow_cold ended at code -31 and its
       threshold_cm read 2.48 mV.
     - Not mended: the LP offset before trim, from the DDA's one LP cell of four, or the LP trim
       range, which the 1.3 mV step bounds at 5 bits, must change.
     - signoff/pending, sumflash:spec:threshold_cm (signoff run of commit 2a3627d).
   * - R24
     - serious
     - `make typ MODE=fast` on the hand-written schematic stopped on a too small time step at
       954 ns and printed no codes. ngspice failed Newton at every step down to 1e-21 s, 0.2 ns
       into the regeneration after the search's last decision, on 5 to 14 mV at stage 4, so no
       tie. A restart from the same node voltages decides there in 7 s of CPU, and the circuit is
       not at fault.
     - The converter benches take a largest step of 150 ps in fast mode in place of 100 ps, and
       the fast convert ramp starts at 1.0 us, after READY (design notes, Simulation). A 200 ps
       step ran the schematic through, but the extracted slice with its fringe capacitors then
       stopped at 64 ns. The step is a setting under which both views run through, not a cure
       of the failed Newton steps.
     - On a clean clone of commit 2131139, `make typ MODE=fast`: exit 0, 1,030 s of CPU, no code
       error, 0.137 LSB, 4.52 mW; `make typ MODE=lp`: exit 0, 685 s, no code error, 0.143 LSB,
       1.53 mW. On clean clones of commit 6941ddf, with the EQB driver, and of commit
       efc3c59, with the clock gates, both exit 0 with no code error (0.137 and 0.143 LSB). In
       CI, function_typ_fast and power_fast on the extracted slice.
   * - R25
     - serious
     - The converter configuration's merged slice netlist, one device of ng fingers for each set
       of Magic's parallel fingers, read its delays 4 to 15 % short of Magic's own netlist
       (0.887 against 1.041 ns at slow_cold). The kit's PSP cards give the outer fringe as
       cfrw/ng for 1 um of width, so a device of ng fingers keeps the fringe of one finger only.
       Merged with m the delays agreed, but m draws one mismatch error for one finger's width.
     - scripts/merge_fingers.py keeps ng with the total width and adds the fringe of the other
       fingers as capacitors from gate to drain and from gate to source, read from the kit's
       cards (design notes, Drawn slice).
     - The delay bench of both configurations at typ, slow_cold and fast_hot, in fast mode, LP
       and at 500 MS/s, on commit 067c9a8: every step within 0.05 % of Magic's netlist except
       the fast-mode down steps at slow_cold (+0.49 and -0.41 %); tests/test_merge_fingers.py.
   * - F1
     - minor
     - The delay rows named neither their start, CLKL after the clock driver, nor the input
       source they hold with, though one source pair drives all seven slices.
     - README and datasheet name CLKL's mid-rail edge and at most 50 ohm a side.
     - Documents only.
   * - F2
     - serious
     - At ss, 1.08 V and 105 C EQB fell 0.5 ns after a decision, and a 2 mV step after an
       opposite decision went undecided.
     - Two inverters drive EQB.
     - delay_fast_slow_hot and delay_lp_slow_hot, with the macro's T6 step.
   * - F3
     - serious
     - The power rows left out VDDD; after READY the offset search kept clocking, 0.60 mW in LP.
     - Clock gates stop it once READY is high.
     - power_fast and power_lp with the flow's VDDD after READY; logic case hold_after_ready.
   * - F4
     - serious
     - offset_raw_lp held on 20 seeds by a kind draw; over 60 the LP offset read 22.19 mV.
     - Not mended: larger LP pairs slowed the fast-mode T6 step past its window at ss.
     - offset_raw_lp_60, 60 seeds a corner, listed in signoff/pending.
   * - R22
     - serious
     - In LP every stage runs one unit cell of four, so the offset before trim has about twice
       the fast-mode sigma and may exceed the LP trim range.
     - Not built.
     - Listed in signoff/pending (lp-offset-range and offset_raw_lp_60); offset_raw_lp,
       offset_raw_lp_60 and offset_trim_lp run in CI.
   * - R23
     - serious
     - The first stage recovers slowly from 110 mV beyond the opposite end of full scale.
     - Not built.
     - Listed in signoff/pending (full-scale-recovery); no bench yet.

Corner and mismatch sweeps
==========================

These runs are too long for CI and are made by ``make corners`` and ``make mc`` (mk/sweeps.mk).
Every figure here is from the circuits, benches and configuration of commit 4affeb2, with the
PDK's corner and mismatch models. The converter configuration simulates the slice extracted, as
the merged netlist of ``make slice-netlist``, and the ladder, bias and clock driver as
schematics; signoff sim names those schematics at the end of each log and judges the rows "on
the schematic", so the verdict lines and the Netlist column below say schematic for these runs
too. Commit 6941ddf, which CI ran, changes only the model's parameter file from 4affeb2. The
mismatch draws follow the order of the netlist's devices, so a seed of these runs is not the
same draw as the seed of the same number before the EQB driver was drawn.

Corners
-------

The three corners of the lock are the ones that CI runs. The crossings of the specification's
ranges are in sweeps/crossings.toml, outside signoff/ so that CI does not run them. It includes
signoff/sumflash.toml, so every bench and row of the lock is there, and adds four corners.

.. csv-table::
   :header: "Corner", "MOS", "VDDA", "Temperature", "rppd, MIM, HBT", "Defined in"

   "typ", "tt", "1.20 V", "27 C", "typ", "lock"
   "slow_cold", "ss", "1.08 V", "-40 C", "wcs", "lock"
   "fast_hot", "ff", "1.32 V", "105 C", "bcs", "lock"
   "slow_hot", "ss", "1.08 V", "105 C", "wcs", "crossings"
   "fast_hot_low_supply", "ff", "1.08 V", "105 C", "bcs", "crossings"
   "slow_cold_fast_passives", "ss", "1.08 V", "-40 C", "bcs", "crossings"
   "fast_hot_slow_passives", "ff", "1.32 V", "105 C", "wcs", "crossings"

The locked slow_cold is already slow, cold and at the low supply, so it is that crossing, and
the crossing steps run it again beside the others. slow_hot is added because the lock has no
corner where the low supply meets the hot end.

Steps
-----

Each step is one ``signoff sim`` command. It keeps its log, commit and exit status in
build/sweeps/STEP.log, the CPU of every ngspice run in build/sweeps/STEP.csv (from
scripts/cpu_watch.py) and its runs in build/signoff/sweep.STEP. A step that misses a row or
loses a run does not stop the next one. ``make results`` then rewrites the generated section
below with scripts/results.py. A step may be run for some corners alone, with ``TAG=+NAME``
to keep its record beside the others (``make corners_convert LOCKED_CORNERS=slow_cold
TAG=+slow_cold``).

.. csv-table::
   :header: "Step", "Target", "Benches", "Corners and samples"

   "crossings_short", "corners", "delay, noise, headroom, startup, startup_release", "the five crossing corners, no mismatch"
   "crossings_offset", "corners", "offset", "the five crossing corners, both modes, seeds 1 and 2"
   "crossings_trim", "corners", "trim", "the five crossing corners, seeds 1 to 3, both modes"
   "crossings_thresholds", "corners", "thresholds", "the five crossing corners, seeds 1 and 2, both modes"
   "corners_short", "corners", "delay, noise, headroom, startup, startup_release, offset, trim", "the three locked corners, with the rows' own seeds"
   "corners_thresholds", "corners", "thresholds", "the three locked corners, seeds 1 and 2, both modes"
   "corners_convert", "corners", "convert", "the three locked corners, both modes, no mismatch"
   "corners_convert_switch", "corners", "convert_switch", "the three locked corners, LP after a mode change"
   "mc_offset", "mc", "offset", "typ, both modes, seeds 1 to 200"
   "mc_thresholds", "mc", "thresholds", "typ, both modes, THRESHOLD_SAMPLES seeds (6), another draw with THRESHOLD_SEED"

The convert benches calibrate through the offset search in SystemVerilog, co-simulated with
d_cosim. make corners leaves out cal, dc_offset and powerup, which have their own uses, and the
logic bench, which has no corner.

Crossings
---------

At the five crossing corners the delay, offset, noise and start-up rows are met, and so are the
threshold and code-error rows wherever their runs ran through. Three own rows are missed, all
where the low supply meets the hot end or the passives run against the transistors, as on the
schematic of commit 562cabc. They are not mended, and the design notes (Crossings of the ranges)
keep what is known of their causes.

.. csv-table::
   :header: "Row", "Limit", "Crossing", "Figure", "Elsewhere at the crossings"

   "headroom (own)", "at least 50 mV", "slow_hot", "-26.8 mV", "67.4 to 143.8 mV"
   "headroom (own)", "at least 50 mV", "fast_hot_low_supply", "-75.0 mV", ""
   "trim_range (own), 3 seeds", "at least 22 mV", "fast_hot_low_supply, LP, and slow_hot, fast mode", "18.47 mV, 5 of 30 values below 22 mV", "up to 30.49 mV"
   "preamp_gain (own)", "20 to 60", "slow_cold_fast_passives, LP", "19.29", "21.79 to 44.29"

- The delay after the 2 mV step, the worst of the four slice steps and the macro's T6, is at
  most 0.912 ns in fast mode (slow_cold, T6) and 0.748 ns in LP. The rows delay_fast_slow_hot
  and delay_lp_slow_hot read 0.887 and 0.687 ns. The 500 MS/s stretch step decides nothing
  within its window at slow_cold and slow_hot, and reads 1.207 ns at slow_cold_fast_passives, over
  its 0.95 ns.
- The headroom figures come from the schematic preamplifier and trim DAC, which the EQB driver
  does not change; they equal those of commit 562cabc.
- Offset with seeds 1 and 2 is -5.16 to -2.31 mV before trim in fast mode and -12.28 to
  -9.09 mV in LP, and after trim at most 1.16 mV fast and 1.66 mV LP (slow_cold, seed 1).
- The other trim rows are met. The largest step is 1.14 mV (at most 1.3), and the smallest is
  0.053 mV (slow_hot, fast mode, seed 2), so every code is still monotonic there, though
  barely. The threshold error at the edges of the common-mode range is at most 1.79 mV.
- The whole converter with mismatch (thresholds, seeds 1 and 2) reads 0.125 LSB and no code
  error in every fast-mode run and in 8 of the 10 LP runs. Two LP runs stopped on a too small
  time step on node VREFP: slow_cold seed 2 at 235 ns, as in CI, and fast_hot_low_supply seed 2
  at 105 ns (design notes, Simulation; signoff/pending).

With ``--at mode=0`` a thresholds run judges the fast-mode rows too (thresholds_fast,
function_fast), on the LP run. Their verdict lines in the generated section then carry mode=0 in
their point, and they say nothing of fast mode.

Mismatch at typ
---------------

- Thresholds after calibration over seeds 1 to 6 in each mode: 0.125 LSB for every seed, which
  is the bench's own resolution, and no code error.
- mc_offset was not run in this pass. It is 400 runs, 200 seeds in each mode, and at the speed
  of the day (about 85 s a run) it needs about 34,000 s of CPU. The offset rows of CI hold 20
  seeds at each locked corner in both modes.

Whole converter
---------------

The convert bench calibrates with the offset search co-simulated and then converts a 64-cycle
ramp, with no mismatch, so every trim code is 0.

.. csv-table::
   :header: "Corner", "Mode", "Code errors", "Threshold error", "Power", "CPU"

   "slow_cold", "fast", "0", "0.137 LSB", "3.35 mW", "1772 s"
   "slow_cold", "LP", "0", "0.143 LSB", "1.09 mW", "1477 s"
   "fast_hot", "fast", "0", "0.143 LSB", "8.55 mW", "1800 s"
   "fast_hot", "LP", "0", "0.143 LSB", "2.74 mW", "1366 s"

The power rows bind at typ alone, so their verdicts at the other corners are figures only:
signoff sim prints power_fast and power_lp as missed at fast_hot (8.55 mW against 6 mW, 2.74 mW
against 1.8 mW). The earlier pass read 2.62 and 7.40 mW in fast mode on the schematic of commit
562cabc, which carries neither the drawn wiring nor the trim DAC's NMOS dumps, so the two are not
compared.

What was run
------------

The steps ran on commit 4affeb2 with at most four ngspice runs at a time, one thread each, and
with CI's own run of commit 6941ddf beside most of them; the CPU figures are of a day on which
the machine ran about 1.9 times slower than on the day of the CI run of commit 2131139 (design
notes, Simulation).

- corners_short was started and stopped after its delay runs, because it repeats the offset and
  trim runs that CI makes at the three locked corners; its record is the unfinished step below.
- corners_convert ran at slow_cold and fast_hot, both modes (``LOCKED_CORNERS=slow_cold,fast_hot
  TAG=+slow_cold_fast_hot``). Its typ runs are the ones that CI and ``make typ`` make.
- Not run in this pass: mc_offset (its cost, above), corners_thresholds, which repeats what CI
  runs at the three locked corners, and corners_convert_switch, the LP run through a mode change,
  whose three runs would not have ended within the session.

.. Generated by scripts/results.py from build/sweeps; make results rewrites it up to the end mark.

.. csv-table::
   :header: "Step", "Exit status", "ngspice runs", "CPU"

   "crossings_short", "1", "50", "3552 s"
   "crossings_offset", "0", "20", "1498 s"
   "crossings_trim", "1", "30", "1210 s"
   "crossings_thresholds", "1", "20", "8589 s"
   "mc_thresholds", "0", "12", "5125 s"
   "corners_convert+slow_cold_fast_hot", "1", "4", "6416 s"
   "corners_short", "unfinished", "0", "0 s"

In all 136 ngspice runs and 26390 s of CPU (7.33 hours).

Not run: ``make mc_offset``, ``make corners_convert_switch``, ``make corners_thresholds``.

Crossings, short benches
~~~~~~~~~~~~~~~~~~~~~~~~

Run ``signoff sim sweeps/crossings.toml delay noise headroom startup startup_release --corner slow_cold,slow_hot,fast_hot_low_supply,slow_cold_fast_passives,fast_hot_slow_passives -j 4`` on commit 4affeb2, step ``make crossings_short``.
signoff sim exited with status 1 (a row missed or a run failed).
CPU: 50 ngspice runs, 3552 s of user time, the longest 239 s.

.. csv-table::
   :header: "Row", "Corner and conditions", "Samples", "Least", "Greatest", "Mean and sigma", "Limit", "Netlist"

   "delay_fast", "slow_cold fclk=400000000.0 mode=1", "none", "0.9122 ns", "0.9122 ns", "", "at most 1.2", "schematic"
   "delay_fast", "slow_hot fclk=400000000.0 mode=1", "none", "0.8872 ns", "0.8872 ns", "", "at most 1.2", "schematic"
   "delay_fast", "fast_hot_low_supply fclk=400000000.0 mode=1", "none", "0.4116 ns", "0.4116 ns", "", "at most 1.2", "schematic"
   "delay_fast", "slow_cold_fast_passives fclk=400000000.0 mode=1", "none", "0.7574 ns", "0.7574 ns", "", "at most 1.2", "schematic"
   "delay_fast", "fast_hot_slow_passives fclk=400000000.0 mode=1", "none", "0.2945 ns", "0.2945 ns", "", "at most 1.2", "schematic"
   "delay_lp", "slow_cold fclk=100000000.0 mode=0", "none", "0.7483 ns", "0.7483 ns", "", "at most 4", "schematic"
   "delay_lp", "slow_hot fclk=100000000.0 mode=0", "none", "0.6869 ns", "0.6869 ns", "", "at most 4", "schematic"
   "delay_lp", "fast_hot_low_supply fclk=100000000.0 mode=0", "none", "0.4101 ns", "0.4101 ns", "", "at most 4", "schematic"
   "delay_lp", "slow_cold_fast_passives fclk=100000000.0 mode=0", "none", "0.7286 ns", "0.7286 ns", "", "at most 4", "schematic"
   "delay_lp", "fast_hot_slow_passives fclk=100000000.0 mode=0", "none", "0.2775 ns", "0.2775 ns", "", "at most 4", "schematic"
   "noise_fast", "slow_cold mode=1", "none", "0.2102 mV", "0.2102 mV", "", "at most 1.2, bound at typ alone", "schematic"
   "noise_fast", "slow_hot mode=1", "none", "0.2772 mV", "0.2772 mV", "", "at most 1.2, bound at typ alone", "schematic"
   "noise_fast", "fast_hot_low_supply mode=1", "none", "0.2843 mV", "0.2843 mV", "", "at most 1.2, bound at typ alone", "schematic"
   "noise_fast", "slow_cold_fast_passives mode=1", "none", "0.217 mV", "0.217 mV", "", "at most 1.2, bound at typ alone", "schematic"
   "noise_fast", "fast_hot_slow_passives mode=1", "none", "0.2569 mV", "0.2569 mV", "", "at most 1.2, bound at typ alone", "schematic"
   "startup", "slow_cold", "none", "0.3424 us", "0.3424 us", "", "at most 2", "schematic"
   "startup", "slow_hot", "none", "0.3724 us", "0.3724 us", "", "at most 2", "schematic"
   "startup", "fast_hot_low_supply", "none", "0.2724 us", "0.2724 us", "", "at most 2", "schematic"
   "startup", "slow_cold_fast_passives", "none", "0.3024 us", "0.3024 us", "", "at most 2", "schematic"
   "startup", "fast_hot_slow_passives", "none", "0.1424 us", "0.1424 us", "", "at most 2", "schematic"
   "headroom", "slow_cold", "none", "91.78 mV", "91.78 mV", "", "at least 50", "schematic"
   "headroom", "slow_hot", "none", "-26.81 mV", "-26.81 mV", "", "at least 50", "schematic"
   "headroom", "fast_hot_low_supply", "none", "-74.99 mV", "-74.99 mV", "", "at least 50", "schematic"
   "headroom", "slow_cold_fast_passives", "none", "67.4 mV", "67.4 mV", "", "at least 50", "schematic"
   "headroom", "fast_hot_slow_passives", "none", "143.8 mV", "143.8 mV", "", "at least 50", "schematic"
   "preamp_gain", "slow_cold mode=0", "none", "21.79 ", "21.79 ", "", "at least 20 and at most 60", "schematic"
   "preamp_gain", "slow_cold mode=1", "none", "29.17 ", "29.17 ", "", "at least 20 and at most 60", "schematic"
   "preamp_gain", "slow_hot mode=0", "none", "26.69 ", "26.69 ", "", "at least 20 and at most 60", "schematic"
   "preamp_gain", "slow_hot mode=1", "none", "35.73 ", "35.73 ", "", "at least 20 and at most 60", "schematic"
   "preamp_gain", "fast_hot_low_supply mode=0", "none", "22.32 ", "22.32 ", "", "at least 20 and at most 60", "schematic"
   "preamp_gain", "fast_hot_low_supply mode=1", "none", "30.97 ", "30.97 ", "", "at least 20 and at most 60", "schematic"
   "preamp_gain", "slow_cold_fast_passives mode=0", "none", "19.29 ", "19.29 ", "", "at least 20 and at most 60", "schematic"
   "preamp_gain", "slow_cold_fast_passives mode=1", "none", "27.64 ", "27.64 ", "", "at least 20 and at most 60", "schematic"
   "preamp_gain", "fast_hot_slow_passives mode=0", "none", "40.12 ", "40.12 ", "", "at least 20 and at most 60", "schematic"
   "preamp_gain", "fast_hot_slow_passives mode=1", "none", "44.29 ", "44.29 ", "", "at least 20 and at most 60", "schematic"
   "startup_release", "slow_cold", "none", "0.5167 us", "0.5167 us", "", "at most 2", "schematic"
   "startup_release", "slow_hot", "none", "0.6301 us", "0.6301 us", "", "at most 2", "schematic"
   "startup_release", "fast_hot_low_supply", "none", "0.5251 us", "0.5251 us", "", "at most 2", "schematic"
   "startup_release", "slow_cold_fast_passives", "none", "0.4666 us", "0.4666 us", "", "at most 2", "schematic"
   "startup_release", "fast_hot_slow_passives", "none", "0.5297 us", "0.5297 us", "", "at most 2", "schematic"
   "delay_fast_slow_hot", "slow_cold fclk=400000000.0 mode=1 temp=105", "none", "0.8872 ns", "0.8872 ns", "", "at most 1.2", "schematic"
   "delay_fast_slow_hot", "slow_hot fclk=400000000.0 mode=1 temp=105", "none", "0.8872 ns", "0.8872 ns", "", "at most 1.2", "schematic"
   "delay_fast_slow_hot", "fast_hot_low_supply fclk=400000000.0 mode=1 temp=105", "none", "0.4116 ns", "0.4116 ns", "", "at most 1.2", "schematic"
   "delay_fast_slow_hot", "slow_cold_fast_passives fclk=400000000.0 mode=1 temp=105", "none", "0.7197 ns", "0.7197 ns", "", "at most 1.2", "schematic"
   "delay_fast_slow_hot", "fast_hot_slow_passives fclk=400000000.0 mode=1 temp=105", "none", "0.2945 ns", "0.2945 ns", "", "at most 1.2", "schematic"
   "delay_lp_slow_hot", "slow_cold fclk=100000000.0 mode=0 temp=105", "none", "0.6869 ns", "0.6869 ns", "", "at most 4", "schematic"
   "delay_lp_slow_hot", "slow_hot fclk=100000000.0 mode=0 temp=105", "none", "0.6869 ns", "0.6869 ns", "", "at most 4", "schematic"
   "delay_lp_slow_hot", "fast_hot_low_supply fclk=100000000.0 mode=0 temp=105", "none", "0.4101 ns", "0.4101 ns", "", "at most 4", "schematic"
   "delay_lp_slow_hot", "slow_cold_fast_passives fclk=100000000.0 mode=0 temp=105", "none", "0.669 ns", "0.669 ns", "", "at most 4", "schematic"
   "delay_lp_slow_hot", "fast_hot_slow_passives fclk=100000000.0 mode=0 temp=105", "none", "0.2775 ns", "0.2775 ns", "", "at most 4", "schematic"

signoff's verdicts on the rows of this step, as printed:

::

   row delay_fast, met on the schematic: 0.91219 ns (at most 1.2) at slow_cold fclk=400000000.0 mode=1; 5 values from 0.2945 to 0.91219
   row delay_lp, met on the schematic: 0.74834 ns (at most 4) at slow_cold fclk=100000000.0 mode=0; 5 values from 0.27752 to 0.74834
   row noise_fast, met on the schematic: 0.284251 mV (at most 1.2) at fast_hot_low_supply mode=1; 5 values from 0.21018 to 0.28425
   row startup, met on the schematic: 0.37238 us (at most 2) at slow_hot; 5 values from 0.14238 to 0.37238
   row delay_500, not measured: 2 of 5 runs gave no value: at slow_cold fclk=500000000.0 mode=1, the measure cross_od, cross_top found nothing, and other figures rest on it; see build/signoff/sweep.crossings_short/spec/delay/slow_cold_fclk_500000000.0_mode_1/run.log
   row headroom, missed on the schematic: -74.99167 mV (at least 50) at fast_hot_low_supply; 5 values from -74.992 to 143.84, 2 outside
   row preamp_gain, missed on the schematic: 19.29008 (at least 20, at most 60) at slow_cold_fast_passives mode=0; 10 values from 19.29 to 44.291, 1 outside
   row startup_release, met on the schematic: 0.63012 us (at most 2) at slow_hot; 5 values from 0.46663 to 0.63012
   row delay_fast_slow_hot, met on the schematic: 0.887243 ns (at most 1.2) at slow_cold fclk=400000000.0 mode=1 temp=105; 5 values from 0.2945 to 0.88724
   row delay_lp_slow_hot, met on the schematic: 0.68686 ns (at most 4) at slow_cold fclk=100000000.0 mode=0 temp=105; 5 values from 0.27752 to 0.68686

Every figure that the benches printed, by point, as signoff sim summarised it:

::

   delay slow_cold fclk=400000000.0 mode=1: top_threshold_mv=74.77, edge=6.4551e-09, before_cu=0.0036917, before_cd=1.1072, before_ou=0.0036917, before_od=1.107, cross_cu=7.0192e-09, cross_cd=7.1829e-09, cross_ou=7.0002e-09, cross_od=7.2177e-09, edge_top=6.4626e-09, before_top=1.1068, cross_top=7.3748e-09, delay_centre_up_ns=0.5641, delay_centre_down_ns=0.72788, delay_outer_up_ns=0.5451, delay_outer_down_ns=0.76268, delay_top_down_ns=0.91219, delay_ns=0.91219
   delay slow_hot fclk=400000000.0 mode=1: top_threshold_mv=74.774, edge=6.4585e-09, before_cu=0.0038964, before_cd=1.1073, before_ou=0.0038964, before_od=1.1073, cross_cu=7.0094e-09, cross_cd=7.1659e-09, cross_ou=6.9912e-09, cross_od=7.216e-09, edge_top=6.4668e-09, before_top=1.107, cross_top=7.354e-09, delay_centre_up_ns=0.55088, delay_centre_down_ns=0.70744, delay_outer_up_ns=0.53266, delay_outer_down_ns=0.75749, delay_top_down_ns=0.88724, delay_ns=0.88724
   delay fast_hot_low_supply fclk=400000000.0 mode=1: top_threshold_mv=74.726, edge=6.3896e-09, before_cu=0.0051055, before_cd=1.0881, before_ou=0.0051055, before_od=1.0881, cross_cu=6.7138e-09, cross_cd=6.7759e-09, cross_ou=6.7081e-09, cross_od=6.7872e-09, edge_top=6.3952e-09, before_top=1.0876, cross_top=6.8068e-09, delay_centre_up_ns=0.32417, delay_centre_down_ns=0.38628, delay_outer_up_ns=0.31851, delay_outer_down_ns=0.39761, delay_top_down_ns=0.41162, delay_ns=0.41162
   delay slow_cold_fast_passives fclk=400000000.0 mode=1: top_threshold_mv=74.722, edge=6.4532e-09, before_cu=0.0039141, before_cd=1.1077, before_ou=0.003914, before_od=1.1077, cross_cu=6.9953e-09, cross_cd=7.124e-09, cross_ou=6.974e-09, cross_od=7.1614e-09, edge_top=6.4608e-09, before_top=1.1073, cross_top=7.2181e-09, delay_centre_up_ns=0.54204, delay_centre_down_ns=0.67079, delay_outer_up_ns=0.52078, delay_outer_down_ns=0.70819, delay_top_down_ns=0.75736, delay_ns=0.75736
   delay fast_hot_slow_passives fclk=400000000.0 mode=1: top_threshold_mv=74.774, edge=6.3556e-09, before_cu=0.005363, before_cd=1.3266, before_ou=0.005363, before_od=1.3266, cross_cu=6.5875e-09, cross_cd=6.6255e-09, cross_ou=6.5836e-09, cross_od=6.6296e-09, edge_top=6.3595e-09, before_top=1.3265, cross_top=6.654e-09, delay_centre_up_ns=0.232, delay_centre_down_ns=0.26997, delay_outer_up_ns=0.22808, delay_outer_down_ns=0.27403, delay_top_down_ns=0.2945, delay_ns=0.2945
   delay slow_cold fclk=100000000.0 mode=0: top_threshold_mv=74.77, edge=2.5205e-08, before_cu=0.0040172, before_cd=1.0859, before_ou=0.0040172, before_od=1.0859, cross_cu=2.5798e-08, cross_cd=2.5925e-08, cross_ou=2.578e-08, cross_od=2.5953e-08, edge_top=2.5213e-08, before_top=1.0855, cross_top=2.595e-08, delay_centre_up_ns=0.59327, delay_centre_down_ns=0.71965, delay_outer_up_ns=0.57478, delay_outer_down_ns=0.74834, delay_top_down_ns=0.7378, delay_ns=0.74834
   delay slow_hot fclk=100000000.0 mode=0: top_threshold_mv=74.774, edge=2.5209e-08, before_cu=0.0043234, before_cd=1.0858, before_ou=0.0043234, before_od=1.0858, cross_cu=2.5772e-08, cross_cd=2.5874e-08, cross_ou=2.5756e-08, cross_od=2.5895e-08, edge_top=2.5217e-08, before_top=1.0854, cross_top=2.5894e-08, delay_centre_up_ns=0.56346, delay_centre_down_ns=0.66568, delay_outer_up_ns=0.54772, delay_outer_down_ns=0.68686, delay_top_down_ns=0.67687, delay_ns=0.68686
   delay fast_hot_low_supply fclk=100000000.0 mode=0: top_threshold_mv=74.726, edge=2.514e-08, before_cu=0.00517, before_cd=1.0866, before_ou=0.00517, before_od=1.0866, cross_cu=2.5472e-08, cross_cd=2.5537e-08, cross_ou=2.5469e-08, cross_od=2.555e-08, edge_top=2.5145e-08, before_top=1.0861, cross_top=2.5553e-08, delay_centre_up_ns=0.33219, delay_centre_down_ns=0.39706, delay_outer_up_ns=0.3293, delay_outer_down_ns=0.41009, delay_top_down_ns=0.40826, delay_ns=0.41009
   delay slow_cold_fast_passives fclk=100000000.0 mode=0: top_threshold_mv=74.722, edge=2.5203e-08, before_cu=0.0042579, before_cd=1.0866, before_ou=0.0042579, before_od=1.0866, cross_cu=2.5781e-08, cross_cd=2.59e-08, cross_ou=2.576e-08, cross_od=2.5932e-08, edge_top=2.5211e-08, before_top=1.0861, cross_top=2.5916e-08, delay_centre_up_ns=0.57731, delay_centre_down_ns=0.69684, delay_outer_up_ns=0.55658, delay_outer_down_ns=0.72861, delay_top_down_ns=0.70545, delay_ns=0.72861
   delay fast_hot_slow_passives fclk=100000000.0 mode=0: top_threshold_mv=74.774, edge=2.5106e-08, before_cu=0.0053751, before_cd=1.3269, before_ou=0.0053751, before_od=1.3269, cross_cu=2.5339e-08, cross_cd=2.5378e-08, cross_ou=2.5335e-08, cross_od=2.5381e-08, edge_top=2.511e-08, before_top=1.3267, cross_top=2.5387e-08, delay_centre_up_ns=0.23296, delay_centre_down_ns=0.2721, delay_outer_up_ns=0.22963, delay_outer_down_ns=0.27563, delay_top_down_ns=0.27752, delay_ns=0.27752
   noise slow_cold mode=1: preamp_gain=29.167, dda_gain=1.9152, noise_mv=0.21018
   noise slow_hot mode=1: preamp_gain=35.732, dda_gain=1.7414, noise_mv=0.27723
   noise fast_hot_low_supply mode=1: preamp_gain=30.969, dda_gain=1.587, noise_mv=0.28425
   noise slow_cold_fast_passives mode=1: preamp_gain=27.638, dda_gain=1.8831, noise_mv=0.21703
   noise fast_hot_slow_passives mode=1: preamp_gain=44.291, dda_gain=1.9273, noise_mv=0.25695
   startup slow_cold: vfinal=1.078, tailfinal=1.2616e-05, switchedfinal=1.2615e-05, slicesfinal=0.0018306, trimfinal=3.7906e-06, biasfinal=0.00018187, loadfinal=5.6097e-06, dropfinal=0.023185, diffplus=1.3961e-06, diffminus=-1.3961e-06, inplus=0.01, inminus=-0.01, settle_us=0.34238, tail_ua=12.616, gm_r=0.57702, bias_ua=181.87
   startup slow_hot: vfinal=1.0767, tailfinal=2.1415e-05, switchedfinal=2.1415e-05, slicesfinal=0.0029815, trimfinal=3.8311e-06, biasfinal=0.00027051, loadfinal=1.0051e-05, dropfinal=0.042487, diffplus=1.3124e-06, diffminus=-1.3124e-06, inplus=0.01, inminus=-0.01, settle_us=0.37238, tail_ua=21.415, gm_r=0.55473, bias_ua=270.51
   startup fast_hot_low_supply: vfinal=1.0754, tailfinal=2.9963e-05, switchedfinal=2.9962e-05, slicesfinal=0.0041597, trimfinal=4.9998e-06, biasfinal=0.00037227, loadfinal=1.414e-05, dropfinal=0.049068, diffplus=1.6834e-06, diffminus=-1.6834e-06, inplus=0.01, inminus=-0.01, settle_us=0.27238, tail_ua=29.963, gm_r=0.58417, bias_ua=372.27
   startup slow_cold_fast_passives: vfinal=1.0774, tailfinal=1.6003e-05, switchedfinal=1.6002e-05, slicesfinal=0.0023069, trimfinal=4.4389e-06, biasfinal=0.00022418, loadfinal=7.1834e-06, dropfinal=0.024388, diffplus=1.6363e-06, diffminus=-1.6363e-06, inplus=0.01, inminus=-0.01, settle_us=0.30238, tail_ua=16.003, gm_r=0.55553, bias_ua=224.18
   startup fast_hot_slow_passives: vfinal=1.3159, tailfinal=2.5435e-05, switchedfinal=2.5434e-05, slicesfinal=0.0036796, trimfinal=4.6575e-06, biasfinal=0.00032575, loadfinal=1.1967e-05, dropfinal=0.050585, diffplus=1.5007e-06, diffminus=-1.5007e-06, inplus=0.01, inminus=-0.01, settle_us=0.14238, tail_ua=25.435, gm_r=0.63434, bias_ua=325.75
   delay slow_cold fclk=500000000.0 mode=1: the measure cross_od, cross_top found nothing, and other figures rest on it; see build/signoff/sweep.crossings_short/spec/delay/slow_cold_fclk_500000000.0_mode_1/run.log
   delay slow_hot fclk=500000000.0 mode=1: the measure cross_cd, cross_od, cross_top found nothing, and other figures rest on it; see build/signoff/sweep.crossings_short/spec/delay/slow_hot_fclk_500000000.0_mode_1/run.log
   delay fast_hot_low_supply fclk=500000000.0 mode=1: top_threshold_mv=74.726, edge=5.1396e-09, before_cu=0.0048749, before_cd=1.0946, before_ou=0.004875, before_od=1.0946, cross_cu=5.477e-09, cross_cd=5.5501e-09, cross_ou=5.4695e-09, cross_od=5.5668e-09, edge_top=5.1452e-09, before_top=1.0943, cross_top=5.631e-09, delay_centre_up_ns=0.3374, delay_centre_down_ns=0.41045, delay_outer_up_ns=0.32992, delay_outer_down_ns=0.42721, delay_top_down_ns=0.48582, delay_ns=0.48582
   delay slow_cold_fast_passives fclk=500000000.0 mode=1: top_threshold_mv=74.722, edge=5.2032e-09, before_cu=0.0035385, before_cd=1.1129, before_ou=0.0035384, before_od=1.1129, cross_cu=5.789e-09, cross_cd=6.0416e-09, cross_ou=5.7637e-09, cross_od=6.1533e-09, edge_top=5.2105e-09, before_top=1.1123, cross_top=6.4178e-09, delay_centre_up_ns=0.58581, delay_centre_down_ns=0.83835, delay_outer_up_ns=0.56044, delay_outer_down_ns=0.95011, delay_top_down_ns=1.2073, delay_ns=1.2073
   delay fast_hot_slow_passives fclk=500000000.0 mode=1: top_threshold_mv=74.774, edge=5.1056e-09, before_cu=0.0053112, before_cd=1.3286, before_ou=0.0053112, before_od=1.3286, cross_cu=5.3457e-09, cross_cd=5.3886e-09, cross_ou=5.3411e-09, cross_od=5.3948e-09, edge_top=5.1095e-09, before_top=1.3285, cross_top=5.5289e-09, delay_centre_up_ns=0.24016, delay_centre_down_ns=0.28304, delay_outer_up_ns=0.23555, delay_outer_down_ns=0.2893, delay_top_down_ns=0.41941, delay_ns=0.41941
   headroom slow_cold: headroom_mv=91.784
   headroom slow_hot: headroom_mv=-26.811
   headroom fast_hot_low_supply: headroom_mv=-74.992
   headroom slow_cold_fast_passives: headroom_mv=67.401
   headroom fast_hot_slow_passives: headroom_mv=143.84
   noise slow_cold mode=0: preamp_gain=21.789, dda_gain=1.7959, noise_mv=0.20168
   noise slow_hot mode=0: preamp_gain=26.687, dda_gain=1.6315, noise_mv=0.26652
   noise fast_hot_low_supply mode=0: preamp_gain=22.321, dda_gain=1.3306, noise_mv=0.29069
   noise slow_cold_fast_passives mode=0: preamp_gain=19.29, dda_gain=1.7379, noise_mv=0.21122
   noise fast_hot_slow_passives mode=0: preamp_gain=40.116, dda_gain=1.8891, noise_mv=0.23812
   startup_release slow_cold: vfinal=1.078, tailfinal=1.2616e-05, switchedfinal=1.2615e-05, slicesfinal=0.0018321, trimfinal=3.7906e-06, biasfinal=0.00018187, loadfinal=5.6097e-06, dropfinal=0.023185, diffplus=1.3961e-06, diffminus=-1.3961e-06, inplus=0.01, inminus=-0.01, settle_us=0.51674, tail_ua=12.616, gm_r=0.57702, bias_ua=181.87
   startup_release slow_hot: vfinal=1.0766, tailfinal=2.1415e-05, switchedfinal=2.1414e-05, slicesfinal=0.0030365, trimfinal=3.831e-06, biasfinal=0.00027051, loadfinal=1.0051e-05, dropfinal=0.042486, diffplus=1.3123e-06, diffminus=-1.3123e-06, inplus=0.01, inminus=-0.01, settle_us=0.63012, tail_ua=21.415, gm_r=0.55472, bias_ua=270.51
   startup_release fast_hot_low_supply: vfinal=1.0752, tailfinal=2.9961e-05, switchedfinal=2.9959e-05, slicesfinal=0.0043883, trimfinal=4.9992e-06, biasfinal=0.00037223, loadfinal=1.4139e-05, dropfinal=0.049064, diffplus=1.6833e-06, diffminus=-1.6833e-06, inplus=0.01, inminus=-0.01, settle_us=0.52512, tail_ua=29.961, gm_r=0.58414, bias_ua=372.23
   startup_release slow_cold_fast_passives: vfinal=1.0774, tailfinal=1.6003e-05, switchedfinal=1.6002e-05, slicesfinal=0.0023069, trimfinal=4.4389e-06, biasfinal=0.00022418, loadfinal=7.1834e-06, dropfinal=0.024388, diffplus=1.6363e-06, diffminus=-1.6363e-06, inplus=0.01, inminus=-0.01, settle_us=0.46663, tail_ua=16.003, gm_r=0.55553, bias_ua=224.18
   startup_release fast_hot_slow_passives: vfinal=1.3154, tailfinal=2.5432e-05, switchedfinal=2.5431e-05, slicesfinal=0.0042005, trimfinal=4.6569e-06, biasfinal=0.00032569, loadfinal=1.1966e-05, dropfinal=0.050578, diffplus=1.5006e-06, diffminus=-1.5006e-06, inplus=0.01, inminus=-0.01, settle_us=0.52967, tail_ua=25.432, gm_r=0.63429, bias_ua=325.69
   delay slow_cold fclk=400000000.0 mode=1 temp=105: top_threshold_mv=74.774, edge=6.4585e-09, before_cu=0.0038964, before_cd=1.1073, before_ou=0.0038964, before_od=1.1073, cross_cu=7.0094e-09, cross_cd=7.1659e-09, cross_ou=6.9912e-09, cross_od=7.216e-09, edge_top=6.4668e-09, before_top=1.107, cross_top=7.354e-09, delay_centre_up_ns=0.55088, delay_centre_down_ns=0.70744, delay_outer_up_ns=0.53266, delay_outer_down_ns=0.75749, delay_top_down_ns=0.88724, delay_ns=0.88724
   delay slow_hot fclk=400000000.0 mode=1 temp=105: top_threshold_mv=74.774, edge=6.4585e-09, before_cu=0.0038964, before_cd=1.1073, before_ou=0.0038964, before_od=1.1073, cross_cu=7.0094e-09, cross_cd=7.1659e-09, cross_ou=6.9912e-09, cross_od=7.216e-09, edge_top=6.4668e-09, before_top=1.107, cross_top=7.354e-09, delay_centre_up_ns=0.55088, delay_centre_down_ns=0.70744, delay_outer_up_ns=0.53266, delay_outer_down_ns=0.75749, delay_top_down_ns=0.88724, delay_ns=0.88724
   delay fast_hot_low_supply fclk=400000000.0 mode=1 temp=105: top_threshold_mv=74.726, edge=6.3896e-09, before_cu=0.0051055, before_cd=1.0881, before_ou=0.0051055, before_od=1.0881, cross_cu=6.7138e-09, cross_cd=6.7759e-09, cross_ou=6.7081e-09, cross_od=6.7872e-09, edge_top=6.3952e-09, before_top=1.0876, cross_top=6.8068e-09, delay_centre_up_ns=0.32417, delay_centre_down_ns=0.38628, delay_outer_up_ns=0.31851, delay_outer_down_ns=0.39761, delay_top_down_ns=0.41162, delay_ns=0.41162
   delay slow_cold_fast_passives fclk=400000000.0 mode=1 temp=105: top_threshold_mv=74.726, edge=6.4566e-09, before_cu=0.0040968, before_cd=1.1082, before_ou=0.0040968, before_od=1.1082, cross_cu=6.9852e-09, cross_cd=7.1129e-09, cross_ou=6.9671e-09, cross_od=7.1504e-09, edge_top=6.4649e-09, before_top=1.1078, cross_top=7.1846e-09, delay_centre_up_ns=0.52855, delay_centre_down_ns=0.65631, delay_outer_up_ns=0.51046, delay_outer_down_ns=0.69381, delay_top_down_ns=0.7197, delay_ns=0.7197
   delay fast_hot_slow_passives fclk=400000000.0 mode=1 temp=105: top_threshold_mv=74.774, edge=6.3556e-09, before_cu=0.005363, before_cd=1.3266, before_ou=0.005363, before_od=1.3266, cross_cu=6.5875e-09, cross_cd=6.6255e-09, cross_ou=6.5836e-09, cross_od=6.6296e-09, edge_top=6.3595e-09, before_top=1.3265, cross_top=6.654e-09, delay_centre_up_ns=0.232, delay_centre_down_ns=0.26997, delay_outer_up_ns=0.22808, delay_outer_down_ns=0.27403, delay_top_down_ns=0.2945, delay_ns=0.2945
   delay slow_cold fclk=100000000.0 mode=0 temp=105: top_threshold_mv=74.774, edge=2.5209e-08, before_cu=0.0043234, before_cd=1.0858, before_ou=0.0043234, before_od=1.0858, cross_cu=2.5772e-08, cross_cd=2.5874e-08, cross_ou=2.5756e-08, cross_od=2.5895e-08, edge_top=2.5217e-08, before_top=1.0854, cross_top=2.5894e-08, delay_centre_up_ns=0.56346, delay_centre_down_ns=0.66568, delay_outer_up_ns=0.54772, delay_outer_down_ns=0.68686, delay_top_down_ns=0.67687, delay_ns=0.68686
   delay slow_hot fclk=100000000.0 mode=0 temp=105: top_threshold_mv=74.774, edge=2.5209e-08, before_cu=0.0043234, before_cd=1.0858, before_ou=0.0043234, before_od=1.0858, cross_cu=2.5772e-08, cross_cd=2.5874e-08, cross_ou=2.5756e-08, cross_od=2.5895e-08, edge_top=2.5217e-08, before_top=1.0854, cross_top=2.5894e-08, delay_centre_up_ns=0.56346, delay_centre_down_ns=0.66568, delay_outer_up_ns=0.54772, delay_outer_down_ns=0.68686, delay_top_down_ns=0.67687, delay_ns=0.68686
   delay fast_hot_low_supply fclk=100000000.0 mode=0 temp=105: top_threshold_mv=74.726, edge=2.514e-08, before_cu=0.00517, before_cd=1.0866, before_ou=0.00517, before_od=1.0866, cross_cu=2.5472e-08, cross_cd=2.5537e-08, cross_ou=2.5469e-08, cross_od=2.555e-08, edge_top=2.5145e-08, before_top=1.0861, cross_top=2.5553e-08, delay_centre_up_ns=0.33219, delay_centre_down_ns=0.39706, delay_outer_up_ns=0.3293, delay_outer_down_ns=0.41009, delay_top_down_ns=0.40826, delay_ns=0.41009
   delay slow_cold_fast_passives fclk=100000000.0 mode=0 temp=105: top_threshold_mv=74.726, edge=2.5207e-08, before_cu=0.0045407, before_cd=1.0865, before_ou=0.0045407, before_od=1.0865, cross_cu=2.5753e-08, cross_cd=2.5853e-08, cross_ou=2.5737e-08, cross_od=2.5876e-08, edge_top=2.5215e-08, before_top=1.086, cross_top=2.5864e-08, delay_centre_up_ns=0.5467, delay_centre_down_ns=0.64663, delay_outer_up_ns=0.5303, delay_outer_down_ns=0.66903, delay_top_down_ns=0.64877, delay_ns=0.66903
   delay fast_hot_slow_passives fclk=100000000.0 mode=0 temp=105: top_threshold_mv=74.774, edge=2.5106e-08, before_cu=0.0053751, before_cd=1.3269, before_ou=0.0053751, before_od=1.3269, cross_cu=2.5339e-08, cross_cd=2.5378e-08, cross_ou=2.5335e-08, cross_od=2.5381e-08, edge_top=2.511e-08, before_top=1.3267, cross_top=2.5387e-08, delay_centre_up_ns=0.23296, delay_centre_down_ns=0.2721, delay_outer_up_ns=0.22963, delay_outer_down_ns=0.27563, delay_top_down_ns=0.27752, delay_ns=0.27752

Crossings, offset
~~~~~~~~~~~~~~~~~

Run ``signoff sim sweeps/crossings.toml offset --corner slow_cold,slow_hot,fast_hot_low_supply,slow_cold_fast_passives,fast_hot_slow_passives --samples 2 -j 4`` on commit 4affeb2, step ``make crossings_offset``.
signoff sim exited with status 0 (every row met and every run finished).
CPU: 20 ngspice runs, 1498 s of user time, the longest 87 s.

.. csv-table::
   :header: "Row", "Corner and conditions", "Samples", "Least", "Greatest", "Mean and sigma", "Limit", "Netlist"

   "offset_raw", "slow_cold fclk=400000000.0 mode=1", "2, seeds 1 to 2", "-3.57 mV (seed 1)", "-2.571 mV (seed 2)", "", "at least -15 and at most 15", "schematic"
   "offset_raw", "slow_hot fclk=400000000.0 mode=1", "2, seeds 1 to 2", "-5.007 mV (seed 1)", "-2.467 mV (seed 2)", "", "at least -15 and at most 15", "schematic"
   "offset_raw", "fast_hot_low_supply fclk=400000000.0 mode=1", "2, seeds 1 to 2", "-5.159 mV (seed 1)", "-2.31 mV (seed 2)", "", "at least -15 and at most 15", "schematic"
   "offset_raw", "slow_cold_fast_passives fclk=400000000.0 mode=1", "2, seeds 1 to 2", "-3.737 mV (seed 1)", "-2.586 mV (seed 2)", "", "at least -15 and at most 15", "schematic"
   "offset_raw", "fast_hot_slow_passives fclk=400000000.0 mode=1", "2, seeds 1 to 2", "-4.651 mV (seed 1)", "-2.708 mV (seed 2)", "", "at least -15 and at most 15", "schematic"
   "offset_trim", "slow_cold fclk=400000000.0 mode=1", "2, seeds 1 to 2", "0.09375 mV (seed 1)", "0.4688 mV (seed 2)", "", "at most 2", "schematic"
   "offset_trim", "slow_hot fclk=400000000.0 mode=1", "2, seeds 1 to 2", "0.2188 mV (seed 1)", "0.4688 mV (seed 2)", "", "at most 2", "schematic"
   "offset_trim", "fast_hot_low_supply fclk=400000000.0 mode=1", "2, seeds 1 to 2", "0.4688 mV (seed 1)", "1.156 mV (seed 2)", "", "at most 2", "schematic"
   "offset_trim", "slow_cold_fast_passives fclk=400000000.0 mode=1", "2, seeds 1 to 2", "0.2188 mV (seed 1)", "0.4688 mV (seed 2)", "", "at most 2", "schematic"
   "offset_trim", "fast_hot_slow_passives fclk=400000000.0 mode=1", "2, seeds 1 to 2", "0.5312 mV (seed 2)", "0.7812 mV (seed 1)", "", "at most 2", "schematic"
   "offset_raw_lp", "slow_cold fclk=100000000.0 mode=0", "2, seeds 1 to 2", "-11.91 mV (seed 1)", "-11.89 mV (seed 2)", "", "at least -15 and at most 15", "schematic"
   "offset_raw_lp", "slow_hot fclk=100000000.0 mode=0", "2, seeds 1 to 2", "-11.86 mV (seed 2)", "-11.42 mV (seed 1)", "", "at least -15 and at most 15", "schematic"
   "offset_raw_lp", "fast_hot_low_supply fclk=100000000.0 mode=0", "2, seeds 1 to 2", "-12.28 mV (seed 2)", "-11.47 mV (seed 1)", "", "at least -15 and at most 15", "schematic"
   "offset_raw_lp", "slow_cold_fast_passives fclk=100000000.0 mode=0", "2, seeds 1 to 2", "-11.51 mV (seed 2)", "-11.23 mV (seed 1)", "", "at least -15 and at most 15", "schematic"
   "offset_raw_lp", "fast_hot_slow_passives fclk=100000000.0 mode=0", "2, seeds 1 to 2", "-10.45 mV (seed 2)", "-9.095 mV (seed 1)", "", "at least -15 and at most 15", "schematic"
   "offset_trim_lp", "slow_cold fclk=100000000.0 mode=0", "2, seeds 1 to 2", "0.4062 mV (seed 2)", "1.656 mV (seed 1)", "", "at most 2", "schematic"
   "offset_trim_lp", "slow_hot fclk=100000000.0 mode=0", "2, seeds 1 to 2", "0.5938 mV (seed 2)", "0.6562 mV (seed 1)", "", "at most 2", "schematic"
   "offset_trim_lp", "fast_hot_low_supply fclk=100000000.0 mode=0", "2, seeds 1 to 2", "0.1562 mV (seed 1)", "0.3438 mV (seed 2)", "", "at most 2", "schematic"
   "offset_trim_lp", "slow_cold_fast_passives fclk=100000000.0 mode=0", "2, seeds 1 to 2", "0.1562 mV (seed 1)", "0.1562 mV (seed 1)", "", "at most 2", "schematic"
   "offset_trim_lp", "fast_hot_slow_passives fclk=100000000.0 mode=0", "2, seeds 1 to 2", "0.03125 mV (seed 1)", "0.7188 mV (seed 2)", "", "at most 2", "schematic"

signoff's verdicts on the rows of this step, as printed:

::

   row offset_raw, met on the schematic: -5.15899 mV (at least -15, at most 15) at fast_hot_low_supply fclk=400000000.0 mode=1 sample 1; 10 values from -5.159 to -2.3105
   row offset_trim, met on the schematic: 1.15625 mV (at most 2) at fast_hot_low_supply fclk=400000000.0 mode=1 sample 2; 10 values from 0.09375 to 1.1562
   row offset_raw_lp, met on the schematic: -12.2794 mV (at least -15, at most 15) at fast_hot_low_supply fclk=100000000.0 mode=0 sample 2; 10 values from -12.279 to -9.0945
   row offset_trim_lp, met on the schematic: 1.65625 mV (at most 2) at slow_cold fclk=100000000.0 mode=0 sample 1; 10 values from 0.03125 to 1.6562

Every figure that the benches printed, by point, as signoff sim summarised it:

::

   offset slow_cold fclk=400000000.0 mode=1 mismatch: cross_c=-0.001041..0.0029365(sigma 0.00281), cross_o=-0.0028204..-0.0026214(sigma 0.000141), code_centre=-3..2(sigma 3.54), code_outer=2..4(sigma 1.41), offset_raw_centre_mv=-1.791..2.9865(sigma 3.38), offset_raw_outer_mv=-3.5704..-2.5714(sigma 0.706), offset_raw_mv=-3.5704..-2.5714(sigma 0.706), offset_trim_centre_mv=-0.03125..0.03125(sigma 0.0442), offset_trim_outer_mv=-0.46875..-0.09375(sigma 0.265), offset_trim_mv=0.09375..0.46875(sigma 0.265)
   offset slow_hot fclk=400000000.0 mode=1 mismatch: cross_c=-0.0012572..0.0030903(sigma 0.00307), cross_o=-0.0042575..-0.0026169(sigma 0.00116), code_centre=-3..2(sigma 3.54), code_outer=2..5(sigma 2.12), offset_raw_centre_mv=-2.0072..3.0403(sigma 3.57), offset_raw_outer_mv=-5.0075..-2.4669(sigma 1.8), offset_raw_mv=-5.0075..-2.4669(sigma 1.8), offset_trim_centre_mv=-0.03125..0.09375(sigma 0.0884), offset_trim_outer_mv=-0.46875..-0.21875(sigma 0.177), offset_trim_mv=0.21875..0.46875(sigma 0.177)
   offset fast_hot_low_supply fclk=400000000.0 mode=1 mismatch: cross_c=-0.0013355..0.0032053(sigma 0.00321), cross_o=-0.004709..-0.0022605(sigma 0.00173), code_centre=-3..1(sigma 2.83), code_outer=1..5(sigma 2.83), offset_raw_centre_mv=-1.6855..3.1553(sigma 3.42), offset_raw_outer_mv=-5.159..-2.3105(sigma 2.01), offset_raw_mv=-5.159..-2.3105(sigma 2.01), offset_trim_centre_mv=-0.84375..0.34375(sigma 0.84), offset_trim_outer_mv=-1.1562..-0.46875(sigma 0.486), offset_trim_mv=0.46875..1.1562(sigma 0.486)
   offset slow_cold_fast_passives fclk=400000000.0 mode=1 mismatch: cross_c=-0.0010225..0.0029805(sigma 0.00283), cross_o=-0.0029867..-0.002636(sigma 0.000248), code_centre=-3..2(sigma 3.54), code_outer=2..4(sigma 1.41), offset_raw_centre_mv=-1.7725..3.0305(sigma 3.4), offset_raw_outer_mv=-3.7367..-2.586(sigma 0.814), offset_raw_mv=-3.7367..-2.586(sigma 0.814), offset_trim_centre_mv=-0.03125..0.03125(sigma 0.0442), offset_trim_outer_mv=-0.46875..-0.21875(sigma 0.177), offset_trim_mv=0.21875..0.46875(sigma 0.177)
   offset fast_hot_slow_passives fclk=400000000.0 mode=1 mismatch: cross_c=-0.0011492..0.0029587(sigma 0.0029), cross_o=-0.0045008..-0.0026577(sigma 0.0013), code_centre=-3..1(sigma 2.83), code_outer=2..4(sigma 1.41), offset_raw_centre_mv=-1.2992..2.9087(sigma 2.98), offset_raw_outer_mv=-4.6508..-2.7077(sigma 1.37), offset_raw_mv=-4.6508..-2.7077(sigma 1.37), offset_trim_centre_mv=-0.40625..0.15625(sigma 0.398), offset_trim_outer_mv=-0.78125..-0.53125(sigma 0.177), offset_trim_mv=0.53125..0.78125(sigma 0.177)
   offset slow_cold fclk=100000000.0 mode=0 mismatch: cross_c=-0.0096447..-0.0089646(sigma 0.000481), cross_o=-0.00075405..0.0036287(sigma 0.0031), code_centre=13..16(sigma 2.12), code_outer=-4..-0(sigma 2.83), offset_raw_centre_mv=-11.915..-11.895(sigma 0.0141), offset_raw_outer_mv=-0.80405..3.5787(sigma 3.1), offset_raw_mv=-11.915..-11.895(sigma 0.0141), offset_trim_centre_mv=-0.40625..1.6562(sigma 1.46), offset_trim_outer_mv=0.21875..0.65625(sigma 0.309), offset_trim_mv=0.40625..1.6562(sigma 0.884)
   offset slow_hot fclk=100000000.0 mode=0 mismatch: cross_c=-0.010111..-0.0092655(sigma 0.000598), cross_o=-0.0002431..0.0025603(sigma 0.00198), code_centre=13, code_outer=-3..-0(sigma 2.12), offset_raw_centre_mv=-11.861..-11.416(sigma 0.315), offset_raw_outer_mv=0.6069..2.5103(sigma 1.35), offset_raw_mv=-11.861..-11.416(sigma 0.315), offset_trim_centre_mv=0.53125..0.65625(sigma 0.0884), offset_trim_outer_mv=0.40625..0.59375(sigma 0.133), offset_trim_mv=0.59375..0.65625(sigma 0.0442)
   offset fast_hot_low_supply fclk=100000000.0 mode=0 mismatch: cross_c=-0.011329..-0.01052(sigma 0.000572), cross_o=0.00083231..0.0036658(sigma 0.002), code_centre=13, code_outer=-4..-1(sigma 2.12), offset_raw_centre_mv=-12.279..-11.47(sigma 0.572), offset_raw_outer_mv=0.78231..3.5158(sigma 1.93), offset_raw_mv=-12.279..-11.47(sigma 0.572), offset_trim_centre_mv=-0.34375..-0.09375(sigma 0.177), offset_trim_outer_mv=-0.15625..0.15625(sigma 0.221), offset_trim_mv=0.15625..0.34375(sigma 0.133)
   offset slow_cold_fast_passives fclk=100000000.0 mode=0 mismatch: cross_c=-0.0097594..-0.0093819(sigma 0.000267), cross_o=-0.00055386..0.0037414(sigma 0.00304), code_centre=13, code_outer=-4..-0(sigma 2.83), offset_raw_centre_mv=-11.509..-11.232(sigma 0.196), offset_raw_outer_mv=-0.60386..3.4914(sigma 2.9), offset_raw_mv=-11.509..-11.232(sigma 0.196), offset_trim_centre_mv=-0.15625, offset_trim_outer_mv=0.09375..0.15625(sigma 0.0442), offset_trim_mv=0.15625
   offset fast_hot_slow_passives fclk=100000000.0 mode=0 mismatch: cross_c=-0.0094004..-0.0074445(sigma 0.00138), cross_o=-0.00047645..0.0011296(sigma 0.00114), code_centre=9..11(sigma 1.41), code_outer=-2..-0(sigma 1.41), offset_raw_centre_mv=-10.45..-9.0945(sigma 0.959), offset_raw_outer_mv=-0.52645..1.0796(sigma 1.14), offset_raw_mv=-10.45..-9.0945(sigma 0.959), offset_trim_centre_mv=-0.03125..0.71875(sigma 0.53), offset_trim_outer_mv=-0.09375..0.03125(sigma 0.0884), offset_trim_mv=0.03125..0.71875(sigma 0.486)

Crossings, trim
~~~~~~~~~~~~~~~

Run ``signoff sim sweeps/crossings.toml trim --corner slow_cold,slow_hot,fast_hot_low_supply,slow_cold_fast_passives,fast_hot_slow_passives --samples 3 -j 4`` on commit 4affeb2, step ``make crossings_trim``.
signoff sim exited with status 1 (a row missed or a run failed).
CPU: 30 ngspice runs, 1210 s of user time, the longest 63 s.

.. csv-table::
   :header: "Row", "Corner and conditions", "Samples", "Least", "Greatest", "Mean and sigma", "Limit", "Netlist"

   "trim_step", "slow_cold mode=0", "3, seeds 1 to 3", "0.9241 mV (seed 3)", "1.047 mV (seed 1)", "0.9854 and 0.0617 mV", "at most 1.3", "schematic"
   "trim_step", "slow_cold mode=1", "3, seeds 1 to 3", "0.8598 mV (seed 3)", "0.8914 mV (seed 2)", "0.871 and 0.0177 mV", "at most 1.3", "schematic"
   "trim_step", "slow_hot mode=0", "3, seeds 1 to 3", "0.9692 mV (seed 3)", "1.025 mV (seed 1)", "1.002 and 0.0289 mV", "at most 1.3", "schematic"
   "trim_step", "slow_hot mode=1", "3, seeds 1 to 3", "0.9262 mV (seed 1)", "0.9524 mV (seed 2)", "0.9378 and 0.0134 mV", "at most 1.3", "schematic"
   "trim_step", "fast_hot_low_supply mode=0", "3, seeds 1 to 3", "0.9946 mV (seed 3)", "1.125 mV (seed 1)", "1.047 and 0.0689 mV", "at most 1.3", "schematic"
   "trim_step", "fast_hot_low_supply mode=1", "3, seeds 1 to 3", "0.977 mV (seed 1)", "1.011 mV (seed 2)", "0.9973 and 0.0179 mV", "at most 1.3", "schematic"
   "trim_step", "slow_cold_fast_passives mode=0", "3, seeds 1 to 3", "0.9217 mV (seed 3)", "1.033 mV (seed 1)", "0.9776 and 0.0557 mV", "at most 1.3", "schematic"
   "trim_step", "slow_cold_fast_passives mode=1", "3, seeds 1 to 3", "0.8615 mV (seed 3)", "0.8892 mV (seed 2)", "0.8708 and 0.016 mV", "at most 1.3", "schematic"
   "trim_step", "fast_hot_slow_passives mode=0", "3, seeds 1 to 3", "1.052 mV (seed 3)", "1.135 mV (seed 1)", "1.094 and 0.0416 mV", "at most 1.3", "schematic"
   "trim_step", "fast_hot_slow_passives mode=1", "3, seeds 1 to 3", "1.028 mV (seed 3)", "1.051 mV (seed 2)", "1.037 and 0.0118 mV", "at most 1.3", "schematic"
   "trim_range", "slow_cold mode=0", "3, seeds 1 to 3", "25.19 mV (seed 1)", "25.89 mV (seed 3)", "25.65 and 0.403 mV", "at least 22", "schematic"
   "trim_range", "slow_cold mode=1", "3, seeds 1 to 3", "24.63 mV (seed 1)", "25.33 mV (seed 2)", "25.04 and 0.367 mV", "at least 22", "schematic"
   "trim_range", "slow_hot mode=0", "3, seeds 1 to 3", "27.04 mV (seed 1)", "27.83 mV (seed 3)", "27.5 and 0.415 mV", "at least 22", "schematic"
   "trim_range", "slow_hot mode=1", "3, seeds 1 to 3", "21.03 mV (seed 2)", "23.3 mV (seed 1)", "22.06 and 1.15 mV", "at least 22", "schematic"
   "trim_range", "fast_hot_low_supply mode=0", "3, seeds 1 to 3", "18.47 mV (seed 2)", "21.08 mV (seed 3)", "19.46 and 1.41 mV", "at least 22", "schematic"
   "trim_range", "fast_hot_low_supply mode=1", "3, seeds 1 to 3", "24.02 mV (seed 3)", "24.99 mV (seed 1)", "24.46 and 0.487 mV", "at least 22", "schematic"
   "trim_range", "slow_cold_fast_passives mode=0", "3, seeds 1 to 3", "25.25 mV (seed 1)", "25.98 mV (seed 2)", "25.73 and 0.418 mV", "at least 22", "schematic"
   "trim_range", "slow_cold_fast_passives mode=1", "3, seeds 1 to 3", "24.66 mV (seed 1)", "25.37 mV (seed 2)", "25.08 and 0.373 mV", "at least 22", "schematic"
   "trim_range", "fast_hot_slow_passives mode=0", "3, seeds 1 to 3", "29.48 mV (seed 1)", "30.34 mV (seed 3)", "30.03 and 0.481 mV", "at least 22", "schematic"
   "trim_range", "fast_hot_slow_passives mode=1", "3, seeds 1 to 3", "29.77 mV (seed 1)", "30.49 mV (seed 2)", "30.21 and 0.389 mV", "at least 22", "schematic"
   "trim_step_min", "slow_cold mode=0", "3, seeds 1 to 3", "0.4668 mV (seed 3)", "0.6575 mV (seed 1)", "0.5807 and 0.101 mV", "at least 0", "schematic"
   "trim_step_min", "slow_cold mode=1", "3, seeds 1 to 3", "0.5237 mV (seed 3)", "0.6067 mV (seed 1)", "0.5556 and 0.0448 mV", "at least 0", "schematic"
   "trim_step_min", "slow_hot mode=0", "3, seeds 1 to 3", "0.6201 mV (seed 3)", "0.757 mV (seed 1)", "0.6997 and 0.0711 mV", "at least 0", "schematic"
   "trim_step_min", "slow_hot mode=1", "3, seeds 1 to 3", "0.05257 mV (seed 2)", "0.09958 mV (seed 1)", "0.07206 and 0.0245 mV", "at least 0", "schematic"
   "trim_step_min", "fast_hot_low_supply mode=0", "3, seeds 1 to 3", "0.3258 mV (seed 2)", "0.4253 mV (seed 3)", "0.3669 and 0.0519 mV", "at least 0", "schematic"
   "trim_step_min", "fast_hot_low_supply mode=1", "3, seeds 1 to 3", "0.4233 mV (seed 2)", "0.543 mV (seed 1)", "0.477 and 0.0608 mV", "at least 0", "schematic"
   "trim_step_min", "slow_cold_fast_passives mode=0", "3, seeds 1 to 3", "0.4835 mV (seed 3)", "0.668 mV (seed 1)", "0.5922 and 0.0965 mV", "at least 0", "schematic"
   "trim_step_min", "slow_cold_fast_passives mode=1", "3, seeds 1 to 3", "0.524 mV (seed 3)", "0.6039 mV (seed 1)", "0.5546 and 0.0431 mV", "at least 0", "schematic"
   "trim_step_min", "fast_hot_slow_passives mode=0", "3, seeds 1 to 3", "0.7335 mV (seed 3)", "0.8625 mV (seed 1)", "0.8168 and 0.0723 mV", "at least 0", "schematic"
   "trim_step_min", "fast_hot_slow_passives mode=1", "3, seeds 1 to 3", "0.8023 mV (seed 3)", "0.8578 mV (seed 1)", "0.8239 and 0.0297 mV", "at least 0", "schematic"
   "threshold_cm", "slow_cold mode=0", "3, seeds 1 to 3", "0.6469 mV (seed 2)", "0.8901 mV (seed 1)", "0.7678 and 0.122 mV", "at most 2", "schematic"
   "threshold_cm", "slow_cold mode=1", "3, seeds 1 to 3", "0.2103 mV (seed 3)", "0.9479 mV (seed 2)", "0.6136 and 0.374 mV", "at most 2", "schematic"
   "threshold_cm", "slow_hot mode=0", "3, seeds 1 to 3", "0.4195 mV (seed 2)", "1.11 mV (seed 1)", "0.8014 and 0.351 mV", "at most 2", "schematic"
   "threshold_cm", "slow_hot mode=1", "3, seeds 1 to 3", "0.2988 mV (seed 3)", "0.7426 mV (seed 2)", "0.4644 and 0.242 mV", "at most 2", "schematic"
   "threshold_cm", "fast_hot_low_supply mode=0", "3, seeds 1 to 3", "1.035 mV (seed 2)", "1.788 mV (seed 3)", "1.309 and 0.417 mV", "at most 2", "schematic"
   "threshold_cm", "fast_hot_low_supply mode=1", "3, seeds 1 to 3", "0.9077 mV (seed 2)", "1.078 mV (seed 3)", "0.9699 and 0.0939 mV", "at most 2", "schematic"
   "threshold_cm", "slow_cold_fast_passives mode=0", "3, seeds 1 to 3", "0.4448 mV (seed 2)", "1.343 mV (seed 3)", "0.8908 and 0.449 mV", "at most 2", "schematic"
   "threshold_cm", "slow_cold_fast_passives mode=1", "3, seeds 1 to 3", "0.3745 mV (seed 3)", "0.7274 mV (seed 1)", "0.543 and 0.177 mV", "at most 2", "schematic"
   "threshold_cm", "fast_hot_slow_passives mode=0", "3, seeds 1 to 3", "0.2962 mV (seed 1)", "1.308 mV (seed 3)", "0.6776 and 0.55 mV", "at most 2", "schematic"
   "threshold_cm", "fast_hot_slow_passives mode=1", "3, seeds 1 to 3", "0.516 mV (seed 3)", "0.991 mV (seed 1)", "0.7252 and 0.242 mV", "at most 2", "schematic"

signoff's verdicts on the rows of this step, as printed:

::

   row trim_step, met on the schematic: 1.13536 mV (at most 1.3) at fast_hot_slow_passives mode=0 sample 1; 30 values from 0.85977 to 1.1354
   row trim_range, missed on the schematic: 18.472 mV (at least 22) at fast_hot_low_supply mode=0 sample 2; 30 values from 18.472 to 30.486, 5 outside
   row trim_step_min, met on the schematic: 0.05257193 mV (at least 0) at slow_hot mode=1 sample 2; 30 values from 0.052572 to 0.8625
   row threshold_cm, met on the schematic: 1.788277 mV (at most 2) at fast_hot_low_supply mode=0 sample 3; 30 values from 0.21026 to 1.7883

Every figure that the benches printed, by point, as signoff sim summarised it:

::

   trim slow_cold mode=0 mismatch: threshold_error_mv=0.64694..0.8901(sigma 0.122), trim_centre=-14..16(sigma 15), trim_outer=-27..12(sigma 19.9), trim_step_mv=0.92409..1.0474(sigma 0.0617), trim_step_min_mv=0.46682..0.65748(sigma 0.101), trim_range_mv=25.187..25.889(sigma 0.403)
   trim slow_cold mode=1 mismatch: threshold_error_mv=0.21026..0.9479(sigma 0.374), trim_centre=-5..4(sigma 4.93), trim_outer=-4..-2(sigma 1.15), trim_step_mv=0.85977..0.89138(sigma 0.0177), trim_step_min_mv=0.52371..0.60673(sigma 0.0448), trim_range_mv=24.629..25.33(sigma 0.367)
   trim slow_hot mode=0 mismatch: threshold_error_mv=0.41945..1.1096(sigma 0.351), trim_centre=-14..13(sigma 13.5), trim_outer=-26..12(sigma 19.4), trim_step_mv=0.96921..1.0248(sigma 0.0289), trim_step_min_mv=0.62007..0.75703(sigma 0.0711), trim_range_mv=27.038..27.833(sigma 0.415)
   trim slow_hot mode=1 mismatch: threshold_error_mv=0.2988..0.74255(sigma 0.242), trim_centre=-5..4(sigma 5.2), trim_outer=-4..-2(sigma 1.15), trim_step_mv=0.92621..0.9524(sigma 0.0134), trim_step_min_mv=0.052572..0.09958(sigma 0.0245), trim_range_mv=21.028..23.299(sigma 1.15)
   trim fast_hot_low_supply mode=0 mismatch: threshold_error_mv=1.0346..1.7883(sigma 0.417), trim_centre=-18..11(sigma 14.5), trim_outer=-31..19(sigma 25.5), trim_step_mv=0.99456..1.1251(sigma 0.0689), trim_step_min_mv=0.32579..0.42527(sigma 0.0519), trim_range_mv=18.472..21.081(sigma 1.41)
   trim fast_hot_low_supply mode=1 mismatch: threshold_error_mv=0.90773..1.0779(sigma 0.0939), trim_centre=-5..4(sigma 5.2), trim_outer=-4..-2(sigma 1), trim_step_mv=0.97705..1.0108(sigma 0.0179), trim_step_min_mv=0.42327..0.54301(sigma 0.0608), trim_range_mv=24.025..24.988(sigma 0.487)
   trim slow_cold_fast_passives mode=0 mismatch: threshold_error_mv=0.44477..1.3432(sigma 0.449), trim_centre=-15..16(sigma 15.5), trim_outer=-27..12(sigma 19.9), trim_step_mv=0.92171..1.0332(sigma 0.0557), trim_step_min_mv=0.48354..0.66795(sigma 0.0965), trim_range_mv=25.248..25.977(sigma 0.418)
   trim slow_cold_fast_passives mode=1 mismatch: threshold_error_mv=0.37455..0.72738(sigma 0.177), trim_centre=-5..4(sigma 4.93), trim_outer=-4..-3(sigma 0.577), trim_step_mv=0.86152..0.88921(sigma 0.016), trim_step_min_mv=0.52403..0.6039(sigma 0.0431), trim_range_mv=24.662..25.371(sigma 0.373)
   trim fast_hot_slow_passives mode=0 mismatch: threshold_error_mv=0.29618..1.308(sigma 0.55), trim_centre=-11..13(sigma 12), trim_outer=-23..8(sigma 15.9), trim_step_mv=1.0522..1.1354(sigma 0.0416), trim_step_min_mv=0.73346..0.8625(sigma 0.0723), trim_range_mv=29.478..30.342(sigma 0.481)
   trim fast_hot_slow_passives mode=1 mismatch: threshold_error_mv=0.51597..0.99097(sigma 0.242), trim_centre=-4..3(sigma 4.04), trim_outer=-4..-2(sigma 1), trim_step_mv=1.0278..1.0506(sigma 0.0118), trim_step_min_mv=0.80233..0.85778(sigma 0.0297), trim_range_mv=29.766..30.486(sigma 0.389)

Crossings, thresholds
~~~~~~~~~~~~~~~~~~~~~

Run ``signoff sim sweeps/crossings.toml thresholds --corner slow_cold,slow_hot,fast_hot_low_supply,slow_cold_fast_passives,fast_hot_slow_passives --samples 2 -j 4`` on commit 4affeb2, step ``make crossings_thresholds``.
signoff sim exited with status 1 (a row missed or a run failed).
CPU: 20 ngspice runs, 8589 s of user time, the longest 552 s.

.. csv-table::
   :header: "Row", "Corner and conditions", "Samples", "Least", "Greatest", "Mean and sigma", "Limit", "Netlist"

   "thresholds_fast", "slow_cold fclk=400000000.0 mode=1", "2, seeds 1 to 2", "0.125 LSB (seed 1)", "0.125 LSB (seed 1)", "", "at most 0.25", "schematic"
   "thresholds_fast", "slow_hot fclk=400000000.0 mode=1", "2, seeds 1 to 2", "0.125 LSB (seed 1)", "0.125 LSB (seed 1)", "", "at most 0.25", "schematic"
   "thresholds_fast", "fast_hot_low_supply fclk=400000000.0 mode=1", "2, seeds 1 to 2", "0.125 LSB (seed 1)", "0.125 LSB (seed 1)", "", "at most 0.25", "schematic"
   "thresholds_fast", "slow_cold_fast_passives fclk=400000000.0 mode=1", "2, seeds 1 to 2", "0.125 LSB (seed 1)", "0.125 LSB (seed 1)", "", "at most 0.25", "schematic"
   "thresholds_fast", "fast_hot_slow_passives fclk=400000000.0 mode=1", "2, seeds 1 to 2", "0.125 LSB (seed 1)", "0.125 LSB (seed 1)", "", "at most 0.25", "schematic"
   "function_fast", "slow_cold fclk=400000000.0 mode=1", "2, seeds 1 to 2", "0 samples (seed 1)", "0 samples (seed 1)", "", "at most 0", "schematic"
   "function_fast", "slow_hot fclk=400000000.0 mode=1", "2, seeds 1 to 2", "0 samples (seed 1)", "0 samples (seed 1)", "", "at most 0", "schematic"
   "function_fast", "fast_hot_low_supply fclk=400000000.0 mode=1", "2, seeds 1 to 2", "0 samples (seed 1)", "0 samples (seed 1)", "", "at most 0", "schematic"
   "function_fast", "slow_cold_fast_passives fclk=400000000.0 mode=1", "2, seeds 1 to 2", "0 samples (seed 1)", "0 samples (seed 1)", "", "at most 0", "schematic"
   "function_fast", "fast_hot_slow_passives fclk=400000000.0 mode=1", "2, seeds 1 to 2", "0 samples (seed 1)", "0 samples (seed 1)", "", "at most 0", "schematic"

signoff's verdicts on the rows of this step, as printed:

::

   row thresholds_fast, met on the schematic: 0.125 LSB (at most 0.25) at slow_cold fclk=400000000.0 mode=1 sample 1; 10 values from 0.125 to 0.125
   row thresholds_lp, not measured: 2 of 10 runs gave no value: at slow_cold fclk=100000000.0 mode=0 sample 2, ngspice: doAnalyses: TRAN:  Timestep too small; time = 2.35308e-07, timestep = 2.5e-22: trouble with node "vrefp"; see build/signoff/sweep.crossings_thresholds/spec/thresholds/slow_cold_fclk_100000000.0_mode_0_sample_2/run.log
   row function_fast, met on the schematic: 0 samples (at most 0) at slow_cold fclk=400000000.0 mode=1 sample 1; 10 values from 0 to 0
   row function_lp, not measured: 2 of 10 runs gave no value: at slow_cold fclk=100000000.0 mode=0 sample 2, ngspice: doAnalyses: TRAN:  Timestep too small; time = 2.35308e-07, timestep = 2.5e-22: trouble with node "vrefp"; see build/signoff/sweep.crossings_thresholds/spec/thresholds/slow_cold_fclk_100000000.0_mode_0_sample_2/run.log

Every figure that the benches printed, by point, as signoff sim summarised it:

::

   thresholds slow_cold fclk=400000000.0 mode=1 mismatch: trim_code_0=-3..2(sigma 3.54), trim_code_1=2..4(sigma 1.41), trim_code_2=4..5(sigma 0.707), trim_code_3=-6..0(sigma 4.24), trim_code_4=0..3(sigma 2.12), trim_code_5=-8..-1(sigma 4.95), trim_code_6=-0..5(sigma 3.54), threshold_t0_lsb=0.125, threshold_t1_lsb=0.125, threshold_t2_lsb=0.125, threshold_t3_lsb=0.125, threshold_t4_lsb=0.125, threshold_t5_lsb=0.125, threshold_t6_lsb=0.125, error_lsb=0.125, code_errors=0, power_mw=3.2094..3.3625(sigma 0.108)
   thresholds slow_hot fclk=400000000.0 mode=1 mismatch: trim_code_0=-3..2(sigma 3.54), trim_code_1=2..5(sigma 2.12), trim_code_2=2..4(sigma 1.41), trim_code_3=-6..2(sigma 5.66), trim_code_4=1..3(sigma 1.41), trim_code_5=-8..-1(sigma 4.95), trim_code_6=-0..5(sigma 3.54), threshold_t0_lsb=0.125, threshold_t1_lsb=0.125, threshold_t2_lsb=0.125, threshold_t3_lsb=0.125, threshold_t4_lsb=0.125, threshold_t5_lsb=0.125, threshold_t6_lsb=0.125, error_lsb=0.125, code_errors=0, power_mw=4.5736..4.7121(sigma 0.0979)
   thresholds fast_hot_low_supply fclk=400000000.0 mode=1 mismatch: trim_code_0=-3..2(sigma 3.54), trim_code_1=2..5(sigma 2.12), trim_code_2=2..3(sigma 0.707), trim_code_3=-6..2(sigma 5.66), trim_code_4=1..2(sigma 0.707), trim_code_5=-9..-2(sigma 4.95), trim_code_6=-1..4(sigma 3.54), threshold_t0_lsb=0.125, threshold_t1_lsb=0.125, threshold_t2_lsb=0.125, threshold_t3_lsb=0.125, threshold_t4_lsb=0.125, threshold_t5_lsb=0.125, threshold_t6_lsb=0.125, error_lsb=0.125, code_errors=0, power_mw=5.9993..6.1774(sigma 0.126)
   thresholds slow_cold_fast_passives fclk=400000000.0 mode=1 mismatch: trim_code_0=-3..2(sigma 3.54), trim_code_1=2..4(sigma 1.41), trim_code_2=3..5(sigma 1.41), trim_code_3=-6..0(sigma 4.24), trim_code_4=0..3(sigma 2.12), trim_code_5=-8..-1(sigma 4.95), trim_code_6=-0..5(sigma 3.54), threshold_t0_lsb=0.125, threshold_t1_lsb=0.125, threshold_t2_lsb=0.125, threshold_t3_lsb=0.125, threshold_t4_lsb=0.125, threshold_t5_lsb=0.125, threshold_t6_lsb=0.125, error_lsb=0.125, code_errors=0, power_mw=3.7476..3.925(sigma 0.125)
   thresholds fast_hot_slow_passives fclk=400000000.0 mode=1 mismatch: trim_code_0=-3..1(sigma 2.83), trim_code_1=2..4(sigma 1.41), trim_code_2=2..3(sigma 0.707), trim_code_3=-6..1(sigma 4.95), trim_code_4=1..2(sigma 0.707), trim_code_5=-7..-1(sigma 4.24), trim_code_6=-0..4(sigma 2.83), threshold_t0_lsb=0.125, threshold_t1_lsb=0.125, threshold_t2_lsb=0.125, threshold_t3_lsb=0.125, threshold_t4_lsb=0.125, threshold_t5_lsb=0.125, threshold_t6_lsb=0.125, error_lsb=0.125, code_errors=0, power_mw=7.032..7.2349(sigma 0.143)
   thresholds slow_cold fclk=100000000.0 mode=0 mismatch: 1 of 2 runs failed: ngspice: doAnalyses: TRAN:  Timestep too small; time = 2.35308e-07, timestep = 2.5e-22: trouble with node "vrefp"; see build/signoff/sweep.crossings_thresholds/spec/thresholds/slow_cold_fclk_100000000.0_mode_0_sample_2/run.log
   thresholds slow_hot fclk=100000000.0 mode=0 mismatch: trim_code_0=13, trim_code_1=-3..-0(sigma 2.12), trim_code_2=-11..7(sigma 12.7), trim_code_3=-0..9(sigma 6.36), trim_code_4=0, trim_code_5=-3..7(sigma 7.07), trim_code_6=-3..0(sigma 2.12), threshold_t0_lsb=0.125, threshold_t1_lsb=0.125, threshold_t2_lsb=0.125, threshold_t3_lsb=0.125, threshold_t4_lsb=0.125, threshold_t5_lsb=0.125, threshold_t6_lsb=0.125, error_lsb=0.125, code_errors=0, power_mw=1.4576..1.5098(sigma 0.0369)
   thresholds fast_hot_low_supply fclk=100000000.0 mode=0 mismatch: 1 of 2 runs failed: ngspice: doAnalyses: TRAN:  Timestep too small; time = 1.05417e-07, timestep = 2.5e-22: trouble with node "vrefp"; see build/signoff/sweep.crossings_thresholds/spec/thresholds/fast_hot_low_supply_fclk_100000000.0_mode_0_sample_2/run.log
   thresholds slow_cold_fast_passives fclk=100000000.0 mode=0 mismatch: trim_code_0=13, trim_code_1=-4..0(sigma 2.83), trim_code_2=-10..7(sigma 12), trim_code_3=0..8(sigma 5.66), trim_code_4=0, trim_code_5=-2..6(sigma 5.66), trim_code_6=-3..1(sigma 2.83), threshold_t0_lsb=0.125, threshold_t1_lsb=0.125, threshold_t2_lsb=0.125, threshold_t3_lsb=0.125, threshold_t4_lsb=0.125, threshold_t5_lsb=0.125, threshold_t6_lsb=0.125, error_lsb=0.125, code_errors=0, power_mw=1.2236..1.2909(sigma 0.0476)
   thresholds fast_hot_slow_passives fclk=100000000.0 mode=0 mismatch: trim_code_0=9..11(sigma 1.41), trim_code_1=-2..0(sigma 1.41), trim_code_2=-10..7(sigma 12), trim_code_3=-0..6(sigma 4.24), trim_code_4=-1..1(sigma 1.41), trim_code_5=-2..4(sigma 4.24), trim_code_6=-2..-0(sigma 1.41), threshold_t0_lsb=0.125, threshold_t1_lsb=0.125, threshold_t2_lsb=0.125, threshold_t3_lsb=0.125, threshold_t4_lsb=0.125, threshold_t5_lsb=0.125, threshold_t6_lsb=0.125, error_lsb=0.125, code_errors=0, power_mw=2.2265..2.3015(sigma 0.053)

Mismatch, thresholds at typ
~~~~~~~~~~~~~~~~~~~~~~~~~~~

Run ``signoff sim signoff/sumflash.toml thresholds --corner typ --samples 6 --seed 0 -j 4`` on commit 4affeb2, step ``make mc_thresholds``.
signoff sim exited with status 0 (every row met and every run finished).
CPU: 12 ngspice runs, 5125 s of user time, the longest 479 s.

.. csv-table::
   :header: "Row", "Corner and conditions", "Samples", "Least", "Greatest", "Mean and sigma", "Limit", "Netlist"

   "thresholds_fast", "typ fclk=400000000.0 mode=1", "6, seeds 1 to 6", "0.125 LSB (seed 1)", "0.125 LSB (seed 1)", "0.125 and 0 LSB", "at most 0.25", "schematic"
   "thresholds_lp", "typ fclk=100000000.0 mode=0", "6, seeds 1 to 6", "0.125 LSB (seed 1)", "0.125 LSB (seed 1)", "0.125 and 0 LSB", "at most 0.25", "schematic"
   "function_fast", "typ fclk=400000000.0 mode=1", "6, seeds 1 to 6", "0 samples (seed 1)", "0 samples (seed 1)", "0 and 0 samples", "at most 0", "schematic"
   "function_lp", "typ fclk=100000000.0 mode=0", "6, seeds 1 to 6", "0 samples (seed 1)", "0 samples (seed 1)", "0 and 0 samples", "at most 0", "schematic"

signoff's verdicts on the rows of this step, as printed:

::

   row thresholds_fast, met on the schematic: 0.125 LSB (at most 0.25) at typ fclk=400000000.0 mode=1 sample 1; 6 values from 0.125 to 0.125
   row thresholds_lp, met on the schematic: 0.125 LSB (at most 0.25) at typ fclk=100000000.0 mode=0 sample 1; 6 values from 0.125 to 0.125
   row function_fast, met on the schematic: 0 samples (at most 0) at typ fclk=400000000.0 mode=1 sample 1; 6 values from 0 to 0
   row function_lp, met on the schematic: 0 samples (at most 0) at typ fclk=100000000.0 mode=0 sample 1; 6 values from 0 to 0

Every figure that the benches printed, by point, as signoff sim summarised it:

::

   thresholds typ fclk=400000000.0 mode=1 mismatch: trim_code_0=-3..2(sigma 1.86), trim_code_1=-6..4(sigma 3.72), trim_code_2=-7..4(sigma 4.07), trim_code_3=-6..3(sigma 3.43), trim_code_4=-5..7(sigma 4.02), trim_code_5=-11..6(sigma 7.03), trim_code_6=-6..6(sigma 4.13), threshold_t0_lsb=0.125, threshold_t1_lsb=0.125, threshold_t2_lsb=0.125, threshold_t3_lsb=0.125, threshold_t4_lsb=0.125, threshold_t5_lsb=0.125, threshold_t6_lsb=0.125, error_lsb=0.125, code_errors=0, power_mw=5.2004..5.4424(sigma 0.0884)
   thresholds typ fclk=100000000.0 mode=0 mismatch: trim_code_0=-8..11(sigma 8.25), trim_code_1=-4..13(sigma 6.35), trim_code_2=-20..12(sigma 12.4), trim_code_3=-11..16(sigma 9.4), trim_code_4=-11..4(sigma 5.04), trim_code_5=-5..9(sigma 5.13), trim_code_6=-16..9(sigma 8.85), threshold_t0_lsb=0.125, threshold_t1_lsb=0.125, threshold_t2_lsb=0.125, threshold_t3_lsb=0.125, threshold_t4_lsb=0.125, threshold_t5_lsb=0.125, threshold_t6_lsb=0.125, error_lsb=0.125, code_errors=0, power_mw=1.6663..1.7483(sigma 0.0308)

Whole converter, convert, slow_cold_fast_hot
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Run ``signoff sim signoff/sumflash.toml convert --corner slow_cold,fast_hot -j 4`` on commit 4affeb2, step ``make corners_convert``.
signoff sim exited with status 1 (a row missed or a run failed).
CPU: 4 ngspice runs, 6416 s of user time, the longest 1800 s.

.. csv-table::
   :header: "Row", "Corner and conditions", "Samples", "Least", "Greatest", "Mean and sigma", "Limit", "Netlist"

   "power_fast", "slow_cold fclk=400000000.0 mode=1", "none", "3.353 mW", "3.353 mW", "", "at most 6, bound at typ alone", "schematic"
   "power_fast", "fast_hot fclk=400000000.0 mode=1", "none", "8.545 mW", "8.545 mW", "", "at most 6, bound at typ alone", "schematic"
   "power_lp", "slow_cold fclk=100000000.0 mode=0", "none", "1.093 mW", "1.093 mW", "", "at most 1.8, bound at typ alone", "schematic"
   "power_lp", "fast_hot fclk=100000000.0 mode=0", "none", "2.736 mW", "2.736 mW", "", "at most 1.8, bound at typ alone", "schematic"
   "function_typ_fast", "slow_cold fclk=400000000.0 mode=1", "none", "0 samples", "0 samples", "", "at most 0, bound at typ alone", "schematic"
   "function_typ_fast", "fast_hot fclk=400000000.0 mode=1", "none", "0 samples", "0 samples", "", "at most 0, bound at typ alone", "schematic"
   "function_typ_lp", "slow_cold fclk=100000000.0 mode=0", "none", "0 samples", "0 samples", "", "at most 0, bound at typ alone", "schematic"
   "function_typ_lp", "fast_hot fclk=100000000.0 mode=0", "none", "0 samples", "0 samples", "", "at most 0, bound at typ alone", "schematic"

signoff's verdicts on the rows of this step, as printed:

::

   row power_fast, missed on the schematic: 8.5452 mW (at most 6) at fast_hot fclk=400000000.0 mode=1; 2 values from 3.3526 to 8.5452, 1 outside
   row power_lp, missed on the schematic: 2.736 mW (at most 1.8) at fast_hot fclk=100000000.0 mode=0; 2 values from 1.0927 to 2.736, 1 outside
   row function_typ_fast, met on the schematic: 0 samples (at most 0) at slow_cold fclk=400000000.0 mode=1; 2 values from 0 to 0
   row function_typ_lp, met on the schematic: 0 samples (at most 0) at slow_cold fclk=100000000.0 mode=0; 2 values from 0 to 0

Every figure that the benches printed, by point, as signoff sim summarised it:

::

   convert slow_cold fclk=400000000.0 mode=1: trim_code_0=0, trim_code_1=0, trim_code_2=0, trim_code_3=0, trim_code_4=0, trim_code_5=0, trim_code_6=0, threshold_t0_lsb=0.1365, threshold_t1_lsb=0.1143, threshold_t2_lsb=0.0921, threshold_t3_lsb=0.0699, threshold_t4_lsb=0.092, threshold_t5_lsb=0.1143, threshold_t6_lsb=0.1365, error_lsb=0.1365, code_errors=0, power_mw=3.3526
   convert fast_hot fclk=400000000.0 mode=1: trim_code_0=-0, trim_code_1=-0, trim_code_2=-0, trim_code_3=-0, trim_code_4=-0, trim_code_5=-0, trim_code_6=-0, threshold_t0_lsb=0.1365, threshold_t1_lsb=0.1143, threshold_t2_lsb=0.0921, threshold_t3_lsb=0.0699, threshold_t4_lsb=0.092, threshold_t5_lsb=0.1143, threshold_t6_lsb=0.1429, error_lsb=0.1429, code_errors=0, power_mw=8.5452
   convert slow_cold fclk=100000000.0 mode=0: trim_code_0=0, trim_code_1=0, trim_code_2=0, trim_code_3=0, trim_code_4=0, trim_code_5=0, trim_code_6=0, threshold_t0_lsb=0.1365, threshold_t1_lsb=0.1143, threshold_t2_lsb=0.0921, threshold_t3_lsb=0.0698, threshold_t4_lsb=0.0921, threshold_t5_lsb=0.1143, threshold_t6_lsb=0.1429, error_lsb=0.1429, code_errors=0, power_mw=1.0927
   convert fast_hot fclk=100000000.0 mode=0: trim_code_0=-0, trim_code_1=-0, trim_code_2=-0, trim_code_3=-0, trim_code_4=-0, trim_code_5=-0, trim_code_6=-0, threshold_t0_lsb=0.1365, threshold_t1_lsb=0.1143, threshold_t2_lsb=0.0921, threshold_t3_lsb=0.0698, threshold_t4_lsb=0.0921, threshold_t5_lsb=0.1143, threshold_t6_lsb=0.1429, error_lsb=0.1429, code_errors=0, power_mw=2.736

Locked corners, short benches
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Run ``signoff sim signoff/sumflash.toml delay noise headroom startup startup_release offset trim --corner typ,slow_cold,fast_hot -j 4`` on commit 4affeb2, step ``make corners_short``.
The log has no exit status, so the step did not finish.

.. End of the generated section.

Real-number model records
-------------------------

The long records run on the model after a calibration by rtl/offset_search.sv, on the
parameters that the model bench fitted at typ (model/params/typ.txt), with the offsets of a
mismatch draw of 3.9 mV sigma around the systematic ones. All three ran on commit 6941ddf, whose
parameters the model bench fitted on the slice of commit 4affeb2.

.. csv-table::
   :header: "Command", "Record", "Result"

   "make model-linearity", "ramp of +-110 mV, 16384 samples fast, 8192 LP, seed 1", "fast: DNL 0.043 LSB, INL 0.034 LSB; LP: DNL 0.051 LSB, INL 0.031 LSB; no bubble"
   "make model-spectrum", "16384 samples, 8191 cycles at 400 MS/s, seed 1", "SINAD 19.92 dB, ENOB 3.02, SFDR 26.1 dB, no bubble"
   "make model-calibration SEEDS=50", "seeds 1 to 50, each from reset in fast mode and in LP", "READY in 50 of 50 and FAULT in none, both modes; threshold error after calibration mean 0.041 LSB and at most 0.060 LSB fast (seed 35), mean 0.043 LSB and at most 0.070 LSB LP (seed 2)"

Drawn slice
-----------

The signoff run of signoff/slice.toml in `bash .ci/run` on commit 6941ddf: SIGNOFF PASS for the
slice configuration, with zero DRC errors, an LVS match, a capacitance extraction and the layout
fault caught. The delay of the extracted slice after the 2 mV step in fast mode, in ns (centre up,
centre down, outer up, outer down): typ 0.325, 0.383, 0.317, 0.394; slow_cold 0.564, 0.722,
0.545, 0.763; fast_hot 0.226, 0.265, 0.222, 0.269, against at most 1.2 ns.

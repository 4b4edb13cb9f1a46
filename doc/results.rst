Corner and mismatch sweeps
==========================

These runs are too long for CI and are made by ``make corners`` and ``make mc`` (mk/sweeps.mk).
Every figure here is from the schematic view of the circuits, benches and configuration of
commit 562cabc, with the PDK's corner and mismatch models. The commits that the runs name
change none of spice/, benches/, meas/, rtl/ or the configuration; they add the sweeps and
narrow one line of the pending list. The slice was not drawn at 562cabc, so no figure here
comes from an extracted layout, and the delay rows here stay those of the schematic once the
slice is drawn. Since 562cabc the trim unit sources, the bias's VBT source and the offset and
converter benches' simulator settings have changed (see the design notes); these sweeps were not
rerun on them.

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
   "crossings_offset", "corners", "offset", "the five crossing corners, seeds 1 and 2"
   "crossings_trim", "corners", "trim", "the five crossing corners, seeds 1 to 3, both modes"
   "crossings_thresholds", "corners", "thresholds", "the five crossing corners, seeds 1 and 2, both modes"
   "corners_short", "corners", "delay, noise, headroom, startup, startup_release, offset, trim", "the three locked corners, with the rows' own seeds"
   "corners_thresholds", "corners", "thresholds", "the three locked corners, seeds 1 and 2, both modes"
   "corners_convert", "corners", "convert", "the three locked corners, both modes, no mismatch"
   "corners_convert_switch", "corners", "convert_switch", "the three locked corners, LP after a mode change"
   "mc_offset", "mc", "offset", "typ, fast mode, seeds 1 to 200"
   "mc_thresholds", "mc", "thresholds", "typ, both modes, THRESHOLD_SAMPLES seeds (6), another draw with THRESHOLD_SEED"

The convert benches calibrate through the offset search in SystemVerilog, co-simulated with
d_cosim. make corners leaves out cal, dc_offset and powerup, which have their own uses, and the
logic bench, which has no corner.

Crossings
---------

At the five crossing corners the delay, offset, noise and start-up rows are met, three own
rows are missed, and all three misses sit where the low supply meets the hot end or the
passives run against the transistors. They are not mended, and the design notes keep what is
known of their causes.

.. csv-table::
   :header: "Row", "Limit", "Crossing", "Figure", "Elsewhere at the crossings"

   "headroom (own)", "at least 50 mV", "slow_hot", "-26.8 mV", "67.4 to 143.8 mV"
   "headroom (own)", "at least 50 mV", "fast_hot_low_supply", "-75.0 mV", ""
   "trim_range (own), 3 seeds", "at least 22 mV", "slow_hot, fast mode", "20.34 to 22.80 mV", "23.79 to 34.57 mV"
   "trim_range (own), 3 seeds", "at least 22 mV", "fast_hot_low_supply, LP", "19.61 to 21.51 mV", ""
   "preamp_gain (own)", "20 to 60", "slow_cold_fast_passives, LP", "18.93", "21.46 to 44.29"

- The headroom misses are devices whose Vds falls below Vdsat. At slow_hot the tails of gain stages 2 to 4 sit at
  19, 10 and -27 mV, and at fast_hot_low_supply the DDA input pairs are in triode at the 0.90 V
  common mode (-75 mV on the outermost slice) with the stage-4 tail at -8 mV. These device
  figures come from ngspice on copies of the two runs' headroom decks, changed only to print
  every device below 50 mV.
- The trim range misses are at the same two corners: the full-scale trim compresses there,
  while each bit alone still moves the input by 0.78 to 1.14 mV a unit.
- The preamplifier gain miss is in LP with fast passives when cold. Fast mode reads 27.6 there.
- Offset before trim is 4.60 to 7.75 mV and after trim at most 1.13 mV at every crossing, with
  two seeds, so the offset search still reaches its 2 mV there although the trim range is
  short.
- The whole converter with mismatch (thresholds, seeds 1 and 2) calibrates and converts at the
  three crossing cases where the misses are, fast_hot_low_supply in both modes, slow_hot in fast
  mode and slow_cold_fast_passives in LP: 0.125 LSB and no code error in every run.
- An earlier command, ``signoff sim sweeps/crossings.toml delay offset noise headroom startup
  startup_release`` at the same five corners with ``--samples 2 -j 3`` on commit 562cabc with
  the crossings configuration of 7e81991, gave the same nominal figures and ran the short
  benches with mismatch too: headroom -32.1 to -12.8 mV at slow_hot and -77.6 to -66.7 mV at
  fast_hot_low_supply over seeds 1 and 2. Its ten delay runs with mismatch failed because the
  delay deck has no mode or clock of its own outside a row's conditions, which is why the
  crossing steps now give offset and trim alone their seeds. It used 1336 s of CPU in 94 runs.

With ``--at mode=0`` a thresholds run judges the fast-mode rows too (thresholds_fast,
function_fast), on the LP run. Their verdict lines in the generated section then carry mode=0 in
their point, and they say nothing of fast mode.

Mismatch at typ
---------------

- Offset over 200 seeds in fast mode: before trim -10.35 to 11.51 mV, with a sigma of 3.82 mV on
  the centre slice and 3.91 mV on the outermost one, and after trim at most 1.45 mV (mean
  0.66 mV). The offset rows take the larger of the two slices for each seed. Both are within
  the specification's 15 mV and 2 mV.
- Thresholds after calibration over seeds 1 to 4 and 10001 and 10002 in each mode: 0.125 LSB
  for every seed, which is the bench's own resolution, and no code error.

Whole converter
---------------

The convert bench calibrates with the offset search co-simulated and then converts a 64-cycle
ramp, with no mismatch, so every trim code is 0.

.. csv-table::
   :header: "Corner", "Mode", "Code errors", "Threshold error", "Power", "CPU"

   "slow_cold", "fast", "0", "0.143 LSB", "2.62 mW", "1532 s"
   "slow_cold", "LP", "0", "0.165 LSB", "0.91 mW", "759 s"
   "fast_hot", "fast", "0", "0.143 LSB", "7.40 mW", "1461 s"
   "fast_hot", "LP", "0", "0.143 LSB", "2.45 mW", "739 s"

The power rows bind at typ alone, so their verdicts at the other corners are figures only:
signoff sim prints power_fast and power_lp as missed at fast_hot (7.40 mW against 6 mW, 2.45 mW
against 1.8 mW).

What was run
------------

The steps in the generated section ran with at most three ngspice runs at a time, one thread
each, and used 18909 s of CPU in 303 runs. The earlier crossing command above added 1336 s in 94
runs, and the two headroom decks printed by device a few seconds each.

Some steps ran for part of their corners or seeds, with a tag:

- corners_convert at slow_cold and at fast_hot, both modes. Its typ runs are the ones that CI
  and ``make typ`` make, and were not run here.
- crossings_thresholds at the crossing cases of the misses alone (fast_hot_low_supply in both
  modes, slow_hot in fast mode, slow_cold_fast_passives in LP), one mode a run, so 8 of its 20
  runs.
- mc_thresholds as seeds 1 to 4 (``THRESHOLD_SAMPLES=4``) and the other draw of seeds 10001 and
  10002 (``THRESHOLD_SAMPLES=2 THRESHOLD_SEED=1``), 6 seeds a mode in all, in place of one
  6-seed command.

Not run in this pass: corners_short and corners_thresholds, which repeat what CI runs at the
three locked corners on every landing, and corners_convert_switch, the LP run through a mode
change, at any corner.

.. Generated by scripts/results.py from build/sweeps; make results rewrites it up to the end mark.

.. csv-table::
   :header: "Step", "Exit status", "ngspice runs", "CPU"

   "crossings_short", "1", "39", "528 s"
   "crossings_offset", "0", "10", "350 s"
   "crossings_trim", "1", "30", "148 s"
   "crossings_thresholds+fast_hot_low_supply_fast", "0", "2", "486 s"
   "crossings_thresholds+fast_hot_low_supply_lp", "0", "2", "551 s"
   "crossings_thresholds+slow_cold_fast_passives_lp", "0", "2", "517 s"
   "crossings_thresholds+slow_hot_fast", "0", "2", "408 s"
   "mc_offset", "0", "200", "8574 s"
   "mc_thresholds", "0", "8", "1873 s"
   "mc_thresholds+seed1", "0", "4", "983 s"
   "corners_convert+fast_hot", "1", "2", "2200 s"
   "corners_convert+slow_cold", "0", "2", "2291 s"

In all 303 ngspice runs and 18909 s of CPU (5.25 hours).

Not run: ``make corners_convert_switch``, ``make corners_short``, ``make corners_thresholds``.

Crossings, short benches
~~~~~~~~~~~~~~~~~~~~~~~~

Run ``signoff sim sweeps/crossings.toml delay noise headroom startup startup_release --corner slow_cold,slow_hot,fast_hot_low_supply,slow_cold_fast_passives,fast_hot_slow_passives -j 1`` on commit 7e81991, step ``make crossings_short``.
signoff sim exited with status 1 (a row missed or a run failed).
CPU: 39 ngspice runs, 528 s of user time, the longest 52 s.

.. csv-table::
   :header: "Row", "Corner and conditions", "Samples", "Least", "Greatest", "Mean and sigma", "Limit", "Netlist"

   "delay_fast", "slow_cold fclk=400000000.0 mode=1", "none", "0.3422 ns", "0.3422 ns", "", "at most 1.2", "schematic"
   "delay_fast", "slow_hot fclk=400000000.0 mode=1", "none", "0.3283 ns", "0.3283 ns", "", "at most 1.2", "schematic"
   "delay_fast", "fast_hot_low_supply fclk=400000000.0 mode=1", "none", "0.2114 ns", "0.2114 ns", "", "at most 1.2", "schematic"
   "delay_fast", "slow_cold_fast_passives fclk=400000000.0 mode=1", "none", "0.3198 ns", "0.3198 ns", "", "at most 1.2", "schematic"
   "delay_fast", "fast_hot_slow_passives fclk=400000000.0 mode=1", "none", "0.1585 ns", "0.1585 ns", "", "at most 1.2", "schematic"
   "delay_lp", "slow_cold fclk=100000000.0 mode=0", "none", "0.4147 ns", "0.4147 ns", "", "at most 4", "schematic"
   "delay_lp", "slow_hot fclk=100000000.0 mode=0", "none", "0.3657 ns", "0.3657 ns", "", "at most 4", "schematic"
   "delay_lp", "fast_hot_low_supply fclk=100000000.0 mode=0", "none", "0.2217 ns", "0.2217 ns", "", "at most 4", "schematic"
   "delay_lp", "slow_cold_fast_passives fclk=100000000.0 mode=0", "none", "0.3479 ns", "0.3479 ns", "", "at most 4", "schematic"
   "delay_lp", "fast_hot_slow_passives fclk=100000000.0 mode=0", "none", "0.1665 ns", "0.1665 ns", "", "at most 4", "schematic"
   "noise_fast", "slow_cold mode=1", "none", "0.2717 mV", "0.2717 mV", "", "at most 1.2, bound at typ alone", "schematic"
   "noise_fast", "slow_hot mode=1", "none", "0.3554 mV", "0.3554 mV", "", "at most 1.2, bound at typ alone", "schematic"
   "noise_fast", "fast_hot_low_supply mode=1", "none", "0.3658 mV", "0.3658 mV", "", "at most 1.2, bound at typ alone", "schematic"
   "noise_fast", "slow_cold_fast_passives mode=1", "none", "0.2834 mV", "0.2834 mV", "", "at most 1.2, bound at typ alone", "schematic"
   "noise_fast", "fast_hot_slow_passives mode=1", "none", "0.3264 mV", "0.3264 mV", "", "at most 1.2, bound at typ alone", "schematic"
   "startup", "slow_cold", "none", "0.3474 us", "0.3474 us", "", "at most 2", "schematic"
   "startup", "slow_hot", "none", "0.3124 us", "0.3124 us", "", "at most 2", "schematic"
   "startup", "fast_hot_low_supply", "none", "0.2074 us", "0.2074 us", "", "at most 2", "schematic"
   "startup", "slow_cold_fast_passives", "none", "0.3024 us", "0.3024 us", "", "at most 2", "schematic"
   "startup", "fast_hot_slow_passives", "none", "0.05 us", "0.05 us", "", "at most 2", "schematic"
   "delay_500", "slow_cold fclk=500000000.0 mode=1", "none", "0.5011 ns", "0.5011 ns", "", "at most 0.95 (stretch)", "schematic"
   "delay_500", "slow_hot fclk=500000000.0 mode=1", "none", "0.3867 ns", "0.3867 ns", "", "at most 0.95 (stretch)", "schematic"
   "delay_500", "fast_hot_low_supply fclk=500000000.0 mode=1", "none", "0.2168 ns", "0.2168 ns", "", "at most 0.95 (stretch)", "schematic"
   "delay_500", "slow_cold_fast_passives fclk=500000000.0 mode=1", "none", "0.3433 ns", "0.3433 ns", "", "at most 0.95 (stretch)", "schematic"
   "delay_500", "fast_hot_slow_passives fclk=500000000.0 mode=1", "none", "0.1881 ns", "0.1881 ns", "", "at most 0.95 (stretch)", "schematic"
   "headroom", "slow_cold", "none", "91.78 mV", "91.78 mV", "", "at least 50", "schematic"
   "headroom", "slow_hot", "none", "-26.81 mV", "-26.81 mV", "", "at least 50", "schematic"
   "headroom", "fast_hot_low_supply", "none", "-74.99 mV", "-74.99 mV", "", "at least 50", "schematic"
   "headroom", "slow_cold_fast_passives", "none", "67.4 mV", "67.4 mV", "", "at least 50", "schematic"
   "headroom", "fast_hot_slow_passives", "none", "143.8 mV", "143.8 mV", "", "at least 50", "schematic"
   "preamp_gain", "slow_cold mode=0", "none", "21.46 ", "21.46 ", "", "at least 20 and at most 60", "schematic"
   "preamp_gain", "slow_cold mode=1", "none", "29.16 ", "29.16 ", "", "at least 20 and at most 60", "schematic"
   "preamp_gain", "slow_hot mode=0", "none", "26.38 ", "26.38 ", "", "at least 20 and at most 60", "schematic"
   "preamp_gain", "slow_hot mode=1", "none", "35.73 ", "35.73 ", "", "at least 20 and at most 60", "schematic"
   "preamp_gain", "fast_hot_low_supply mode=0", "none", "22.02 ", "22.02 ", "", "at least 20 and at most 60", "schematic"
   "preamp_gain", "fast_hot_low_supply mode=1", "none", "30.97 ", "30.97 ", "", "at least 20 and at most 60", "schematic"
   "preamp_gain", "slow_cold_fast_passives mode=0", "none", "18.93 ", "18.93 ", "", "at least 20 and at most 60", "schematic"
   "preamp_gain", "slow_cold_fast_passives mode=1", "none", "27.64 ", "27.64 ", "", "at least 20 and at most 60", "schematic"
   "preamp_gain", "fast_hot_slow_passives mode=0", "none", "39.68 ", "39.68 ", "", "at least 20 and at most 60", "schematic"
   "preamp_gain", "fast_hot_slow_passives mode=1", "none", "44.29 ", "44.29 ", "", "at least 20 and at most 60", "schematic"
   "startup_release", "slow_cold", "none", "0.5617 us", "0.5617 us", "", "at most 2", "schematic"
   "startup_release", "slow_hot", "none", "0.6051 us", "0.6051 us", "", "at most 2", "schematic"
   "startup_release", "fast_hot_low_supply", "none", "0.4701 us", "0.4701 us", "", "at most 2", "schematic"
   "startup_release", "slow_cold_fast_passives", "none", "0.5016 us", "0.5016 us", "", "at most 2", "schematic"
   "startup_release", "fast_hot_slow_passives", "none", "0.4797 us", "0.4797 us", "", "at most 2", "schematic"

signoff's verdicts on the rows of this step, as printed:

::

   row delay_fast, met on the schematic: 0.34225 ns (at most 1.2) at slow_cold fclk=400000000.0 mode=1; 5 values from 0.15852 to 0.34225
   row delay_lp, met on the schematic: 0.41466 ns (at most 4) at slow_cold fclk=100000000.0 mode=0; 5 values from 0.16654 to 0.41466
   row noise_fast, met on the schematic: 0.3657677 mV (at most 1.2) at fast_hot_low_supply mode=1; 5 values from 0.27168 to 0.36577
   row startup, met on the schematic: 0.34738 us (at most 2) at slow_cold; 5 values from 0.05 to 0.34738
   row delay_500, met on the schematic: 0.501099 ns (at most 0.95) at slow_cold fclk=500000000.0 mode=1; 5 values from 0.18812 to 0.5011
   row headroom, missed on the schematic: -74.99169 mV (at least 50) at fast_hot_low_supply; 5 values from -74.992 to 143.84, 2 outside
   row preamp_gain, missed on the schematic: 18.93012 (at least 20, at most 60) at slow_cold_fast_passives mode=0; 10 values from 18.93 to 44.291, 1 outside
   row startup_release, met on the schematic: 0.60512 us (at most 2) at slow_hot; 5 values from 0.47012 to 0.60512

Every figure that the benches printed, by point, as signoff sim summarised it:

::

   delay slow_cold fclk=400000000.0 mode=1: edge=6.4441e-09, before_cu=2.5462e-06, before_cd=1.0811, before_ou=2.5464e-06, before_od=1.0811, cross_cu=6.7224e-09, cross_cd=6.7748e-09, cross_ou=6.7141e-09, cross_od=6.7863e-09, delay_centre_up_ns=0.27832, delay_centre_down_ns=0.33074, delay_outer_up_ns=0.27007, delay_outer_down_ns=0.34225, delay_ns=0.34225
   delay slow_hot fclk=400000000.0 mode=1: edge=6.4464e-09, before_cu=5.3663e-07, before_cd=1.0818, before_ou=5.3683e-07, before_od=1.0818, cross_cu=6.7174e-09, cross_cd=6.7677e-09, cross_ou=6.7124e-09, cross_od=6.7747e-09, delay_centre_up_ns=0.27098, delay_centre_down_ns=0.32132, delay_outer_up_ns=0.26598, delay_outer_down_ns=0.32832, delay_ns=0.32832
   delay fast_hot_low_supply fclk=400000000.0 mode=1: edge=6.3814e-09, before_cu=8.2384e-06, before_cd=1.0795, before_ou=8.2364e-06, before_od=1.0795, cross_cu=6.5555e-09, cross_cd=6.5889e-09, cross_ou=6.5537e-09, cross_od=6.5928e-09, delay_centre_up_ns=0.17406, delay_centre_down_ns=0.20751, delay_outer_up_ns=0.17223, delay_outer_down_ns=0.21138, delay_ns=0.21138
   delay slow_cold_fast_passives fclk=400000000.0 mode=1: edge=6.4421e-09, before_cu=3.9627e-06, before_cd=1.0803, before_ou=3.963e-06, before_od=1.0809, cross_cu=6.6984e-09, cross_cd=6.7483e-09, cross_ou=6.6916e-09, cross_od=6.7619e-09, delay_centre_up_ns=0.25632, delay_centre_down_ns=0.30619, delay_outer_up_ns=0.24947, delay_outer_down_ns=0.31982, delay_ns=0.31982
   delay fast_hot_slow_passives fclk=400000000.0 mode=1: edge=6.349e-09, before_cu=-3.399e-07, before_cd=1.3196, before_ou=-3.4052e-07, before_od=1.3196, cross_cu=6.4815e-09, cross_cd=6.5052e-09, cross_ou=6.4796e-09, cross_od=6.5075e-09, delay_centre_up_ns=0.13255, delay_centre_down_ns=0.15617, delay_outer_up_ns=0.13062, delay_outer_down_ns=0.15852, delay_ns=0.15852
   delay slow_cold fclk=100000000.0 mode=0: edge=2.5194e-08, before_cu=2.0923e-06, before_cd=1.0799, before_ou=2.0923e-06, before_od=1.0799, cross_cu=2.5526e-08, cross_cd=2.558e-08, cross_ou=2.5508e-08, cross_od=2.5609e-08, delay_centre_up_ns=0.33208, delay_centre_down_ns=0.38604, delay_outer_up_ns=0.31366, delay_outer_down_ns=0.41466, delay_ns=0.41466
   delay slow_hot fclk=100000000.0 mode=0: edge=2.5196e-08, before_cu=3.8276e-07, before_cd=1.0799, before_ou=3.8278e-07, before_od=1.0799, cross_cu=2.5498e-08, cross_cd=2.5549e-08, cross_ou=2.5488e-08, cross_od=2.5562e-08, delay_centre_up_ns=0.30135, delay_centre_down_ns=0.35284, delay_outer_up_ns=0.29199, delay_outer_down_ns=0.36574, delay_ns=0.36574
   delay fast_hot_low_supply fclk=100000000.0 mode=0: edge=2.5131e-08, before_cu=8.611e-06, before_cd=1.0799, before_ou=8.6135e-06, before_od=1.0799, cross_cu=2.5314e-08, cross_cd=2.5348e-08, cross_ou=2.5313e-08, cross_od=2.5353e-08, delay_centre_up_ns=0.1827, delay_centre_down_ns=0.21677, delay_outer_up_ns=0.18125, delay_outer_down_ns=0.22173, delay_ns=0.22173
   delay slow_cold_fast_passives fclk=100000000.0 mode=0: edge=2.5192e-08, before_cu=3.4183e-06, before_cd=1.0799, before_ou=3.4183e-06, before_od=1.0799, cross_cu=2.5477e-08, cross_cd=2.5527e-08, cross_ou=2.5467e-08, cross_od=2.554e-08, delay_centre_up_ns=0.28444, delay_centre_down_ns=0.33499, delay_outer_up_ns=0.27459, delay_outer_down_ns=0.34791, delay_ns=0.34791
   delay fast_hot_slow_passives fclk=100000000.0 mode=0: edge=2.5099e-08, before_cu=-6.808e-08, before_cd=1.3199, before_ou=-6.8756e-08, before_od=1.3199, cross_cu=2.5238e-08, cross_cd=2.5262e-08, cross_ou=2.5235e-08, cross_od=2.5266e-08, delay_centre_up_ns=0.13898, delay_centre_down_ns=0.1629, delay_outer_up_ns=0.13637, delay_outer_down_ns=0.16654, delay_ns=0.16654
   noise slow_cold mode=1: preamp_gain=29.165, dda_gain=1.9152, noise_mv=0.27168
   noise slow_hot mode=1: preamp_gain=35.73, dda_gain=1.7414, noise_mv=0.35539
   noise fast_hot_low_supply mode=1: preamp_gain=30.967, dda_gain=1.587, noise_mv=0.36577
   noise slow_cold_fast_passives mode=1: preamp_gain=27.635, dda_gain=1.8831, noise_mv=0.2834
   noise fast_hot_slow_passives mode=1: preamp_gain=44.291, dda_gain=1.9273, noise_mv=0.32644
   startup slow_cold: vfinal=1.078, tailfinal=1.2616e-05, switchedfinal=1.2615e-05, slicesfinal=0.0018343, trimfinal=4.5253e-06, biasfinal=0.00015986, loadfinal=5.6098e-06, dropfinal=0.023185, diffplus=1.3961e-06, diffminus=-1.3961e-06, inplus=0.01, inminus=-0.01, settle_us=0.34738, tail_ua=12.616, gm_r=0.57702, bias_ua=159.86
   startup slow_hot: vfinal=1.0767, tailfinal=2.1415e-05, switchedfinal=2.1415e-05, slicesfinal=0.002978, trimfinal=4.6707e-06, biasfinal=0.0002479, loadfinal=1.0052e-05, dropfinal=0.042488, diffplus=1.3124e-06, diffminus=-1.3124e-06, inplus=0.01, inminus=-0.01, settle_us=0.31238, tail_ua=21.416, gm_r=0.55473, bias_ua=247.9
   startup fast_hot_low_supply: vfinal=1.0754, tailfinal=2.9963e-05, switchedfinal=2.9962e-05, slicesfinal=0.0041591, trimfinal=6.1695e-06, biasfinal=0.00034285, loadfinal=1.414e-05, dropfinal=0.049068, diffplus=1.6834e-06, diffminus=-1.6834e-06, inplus=0.01, inminus=-0.01, settle_us=0.20738, tail_ua=29.963, gm_r=0.58418, bias_ua=342.85
   startup slow_cold_fast_passives: vfinal=1.0775, tailfinal=1.6003e-05, switchedfinal=1.6002e-05, slicesfinal=0.0023096, trimfinal=5.28e-06, biasfinal=0.00019815, loadfinal=7.1835e-06, dropfinal=0.024388, diffplus=1.6363e-06, diffminus=-1.6363e-06, inplus=0.01, inminus=-0.01, settle_us=0.30238, tail_ua=16.003, gm_r=0.55553, bias_ua=198.15
   startup fast_hot_slow_passives: vfinal=1.316, tailfinal=2.5435e-05, switchedfinal=2.5434e-05, slicesfinal=0.0036917, trimfinal=5.9397e-06, biasfinal=0.00029918, loadfinal=1.1967e-05, dropfinal=0.050585, diffplus=1.5007e-06, diffminus=-1.5007e-06, inplus=0.01, inminus=-0.01, settle_us=0.05, tail_ua=25.435, gm_r=0.63434, bias_ua=299.18
   delay slow_cold fclk=500000000.0 mode=1: edge=5.1941e-09, before_cu=2.4588e-06, before_cd=1.0851, before_ou=2.4595e-06, before_od=1.0851, cross_cu=5.5523e-09, cross_cd=5.6118e-09, cross_ou=5.5195e-09, cross_od=5.6952e-09, delay_centre_up_ns=0.35821, delay_centre_down_ns=0.41778, delay_outer_up_ns=0.32547, delay_outer_down_ns=0.5011, delay_ns=0.5011
   delay slow_hot fclk=500000000.0 mode=1: edge=5.1964e-09, before_cu=-2.5832e-07, before_cd=1.087, before_ou=-2.558e-07, before_od=1.087, cross_cu=5.503e-09, cross_cd=5.5568e-09, cross_ou=5.4888e-09, cross_od=5.5831e-09, delay_centre_up_ns=0.30655, delay_centre_down_ns=0.36042, delay_outer_up_ns=0.29242, delay_outer_down_ns=0.38668, delay_ns=0.38668
   delay fast_hot_low_supply fclk=500000000.0 mode=1: edge=5.1314e-09, before_cu=8.2353e-06, before_cd=1.0796, before_ou=8.2325e-06, before_od=1.0796, cross_cu=5.3098e-09, cross_cd=5.3437e-09, cross_ou=5.3072e-09, cross_od=5.3483e-09, delay_centre_up_ns=0.17841, delay_centre_down_ns=0.21224, delay_outer_up_ns=0.17579, delay_outer_down_ns=0.21683, delay_ns=0.21683
   delay slow_cold_fast_passives fclk=500000000.0 mode=1: edge=5.1921e-09, before_cu=3.9873e-06, before_cd=1.0832, before_ou=3.9883e-06, before_od=1.0839, cross_cu=5.4647e-09, cross_cd=5.5153e-09, cross_ou=5.4542e-09, cross_od=5.5354e-09, delay_centre_up_ns=0.27262, delay_centre_down_ns=0.32322, delay_outer_up_ns=0.26213, delay_outer_down_ns=0.34331, delay_ns=0.34331
   delay fast_hot_slow_passives fclk=500000000.0 mode=1: edge=5.099e-09, before_cu=-4.2764e-07, before_cd=1.3196, before_ou=-4.2809e-07, before_od=1.3196, cross_cu=5.247e-09, cross_cd=5.273e-09, cross_ou=5.2412e-09, cross_od=5.2871e-09, delay_centre_up_ns=0.14803, delay_centre_down_ns=0.17398, delay_outer_up_ns=0.14225, delay_outer_down_ns=0.18812, delay_ns=0.18812
   headroom slow_cold: headroom_mv=91.785
   headroom slow_hot: headroom_mv=-26.811
   headroom fast_hot_low_supply: headroom_mv=-74.992
   headroom slow_cold_fast_passives: headroom_mv=67.402
   headroom fast_hot_slow_passives: headroom_mv=143.84
   noise slow_cold mode=0: preamp_gain=21.46, dda_gain=1.796, noise_mv=0.25998
   noise slow_hot mode=0: preamp_gain=26.382, dda_gain=1.6316, noise_mv=0.34099
   noise fast_hot_low_supply mode=0: preamp_gain=22.016, dda_gain=1.3306, noise_mv=0.37311
   noise slow_cold_fast_passives mode=0: preamp_gain=18.93, dda_gain=1.738, noise_mv=0.27575
   noise fast_hot_slow_passives mode=0: preamp_gain=39.685, dda_gain=1.8891, noise_mv=0.30108
   startup_release slow_cold: vfinal=1.078, tailfinal=1.2616e-05, switchedfinal=1.2615e-05, slicesfinal=0.0018343, trimfinal=4.5253e-06, biasfinal=0.00015986, loadfinal=5.6098e-06, dropfinal=0.023185, diffplus=1.3961e-06, diffminus=-1.3961e-06, inplus=0.01, inminus=-0.01, settle_us=0.56175, tail_ua=12.616, gm_r=0.57702, bias_ua=159.86
   startup_release slow_hot: vfinal=1.0767, tailfinal=2.1415e-05, switchedfinal=2.1415e-05, slicesfinal=0.002978, trimfinal=4.6707e-06, biasfinal=0.0002479, loadfinal=1.0052e-05, dropfinal=0.042488, diffplus=1.3124e-06, diffminus=-1.3124e-06, inplus=0.01, inminus=-0.01, settle_us=0.60512, tail_ua=21.416, gm_r=0.55473, bias_ua=247.9
   startup_release fast_hot_low_supply: vfinal=1.0754, tailfinal=2.9963e-05, switchedfinal=2.9962e-05, slicesfinal=0.0041591, trimfinal=6.1695e-06, biasfinal=0.00034285, loadfinal=1.414e-05, dropfinal=0.049068, diffplus=1.6834e-06, diffminus=-1.6834e-06, inplus=0.01, inminus=-0.01, settle_us=0.47012, tail_ua=29.963, gm_r=0.58418, bias_ua=342.85
   startup_release slow_cold_fast_passives: vfinal=1.0775, tailfinal=1.6003e-05, switchedfinal=1.6002e-05, slicesfinal=0.0023096, trimfinal=5.28e-06, biasfinal=0.00019815, loadfinal=7.1835e-06, dropfinal=0.024388, diffplus=1.6363e-06, diffminus=-1.6363e-06, inplus=0.01, inminus=-0.01, settle_us=0.50163, tail_ua=16.003, gm_r=0.55553, bias_ua=198.15
   startup_release fast_hot_slow_passives: vfinal=1.316, tailfinal=2.5435e-05, switchedfinal=2.5434e-05, slicesfinal=0.0036917, trimfinal=5.9397e-06, biasfinal=0.00029918, loadfinal=1.1967e-05, dropfinal=0.050585, diffplus=1.5007e-06, diffminus=-1.5007e-06, inplus=0.01, inminus=-0.01, settle_us=0.47966, tail_ua=25.435, gm_r=0.63434, bias_ua=299.18

Crossings, offset
~~~~~~~~~~~~~~~~~

Run ``signoff sim sweeps/crossings.toml offset --corner slow_cold,slow_hot,fast_hot_low_supply,slow_cold_fast_passives,fast_hot_slow_passives --samples 2 -j 1`` on commit 39b49f4, step ``make crossings_offset``.
signoff sim exited with status 0 (every row met and every run finished).
CPU: 10 ngspice runs, 350 s of user time, the longest 38 s.

.. csv-table::
   :header: "Row", "Corner and conditions", "Samples", "Least", "Greatest", "Mean and sigma", "Limit", "Netlist"

   "offset_raw", "slow_cold fclk=400000000.0 mode=1", "2, seeds 1 to 2", "5.504 mV (seed 1)", "7.077 mV (seed 2)", "", "at least -15 and at most 15", "schematic"
   "offset_raw", "slow_hot fclk=400000000.0 mode=1", "2, seeds 1 to 2", "4.819 mV (seed 1)", "7.663 mV (seed 2)", "", "at least -15 and at most 15", "schematic"
   "offset_raw", "fast_hot_low_supply fclk=400000000.0 mode=1", "2, seeds 1 to 2", "5.64 mV (seed 1)", "7.747 mV (seed 2)", "", "at least -15 and at most 15", "schematic"
   "offset_raw", "slow_cold_fast_passives fclk=400000000.0 mode=1", "2, seeds 1 to 2", "5.468 mV (seed 1)", "7.058 mV (seed 2)", "", "at least -15 and at most 15", "schematic"
   "offset_raw", "fast_hot_slow_passives fclk=400000000.0 mode=1", "2, seeds 1 to 2", "4.603 mV (seed 1)", "7.51 mV (seed 2)", "", "at least -15 and at most 15", "schematic"
   "offset_trim", "slow_cold fclk=400000000.0 mode=1", "2, seeds 1 to 2", "0.1328 mV (seed 2)", "0.4922 mV (seed 1)", "", "at most 2", "schematic"
   "offset_trim", "slow_hot fclk=400000000.0 mode=1", "2, seeds 1 to 2", "0.1172 mV (seed 1)", "0.3047 mV (seed 2)", "", "at most 2", "schematic"
   "offset_trim", "fast_hot_low_supply fclk=400000000.0 mode=1", "2, seeds 1 to 2", "0.1484 mV (seed 2)", "0.6641 mV (seed 1)", "", "at most 2", "schematic"
   "offset_trim", "slow_cold_fast_passives fclk=400000000.0 mode=1", "2, seeds 1 to 2", "0.1172 mV (seed 2)", "0.4922 mV (seed 1)", "", "at most 2", "schematic"
   "offset_trim", "fast_hot_slow_passives fclk=400000000.0 mode=1", "2, seeds 1 to 2", "0.2422 mV (seed 1)", "1.133 mV (seed 2)", "", "at most 2", "schematic"

signoff's verdicts on the rows of this step, as printed:

::

   row offset_raw, met on the schematic: 7.747316 mV (at least -15, at most 15) at fast_hot_low_supply fclk=400000000.0 mode=1 sample 2; 10 values from 4.6033 to 7.7473
   row offset_trim, met on the schematic: 1.132812 mV (at most 2) at fast_hot_slow_passives fclk=400000000.0 mode=1 sample 2; 10 values from 0.11719 to 1.1328

Every figure that the benches printed, by point, as signoff sim summarised it:

::

   offset slow_cold fclk=400000000.0 mode=1 mismatch: cross_c=0.00025742..0.0034431(sigma 0.00225), cross_o=0.004836..0.0078154(sigma 0.00211), code_centre=-4..-0(sigma 2.83), code_outer=-8..-6(sigma 1.41), offset_raw_centre_mv=-0.10586..3.6189(sigma 2.63), offset_raw_outer_mv=5.5039..7.0771(sigma 1.11), offset_raw_mv=5.5039..7.0771(sigma 1.11), offset_trim_centre_mv=-0.11719..-0.0078125(sigma 0.0773), offset_trim_outer_mv=-0.13281..0.49219(sigma 0.442), offset_trim_mv=0.13281..0.49219(sigma 0.254)
   offset slow_hot fclk=400000000.0 mode=1 mismatch: cross_c=0.00031802..0.0033128(sigma 0.00212), cross_o=0.0042918..0.0082367(sigma 0.00279), code_centre=-3..-0(sigma 2.12), code_outer=-8..-5(sigma 2.12), offset_raw_centre_mv=0.095369..3.4182(sigma 2.35), offset_raw_outer_mv=4.8192..7.6625(sigma 2.01), offset_raw_mv=4.8192..7.6625(sigma 2.01), offset_trim_centre_mv=0.085938..0.30469(sigma 0.155), offset_trim_outer_mv=-0.22656..0.11719(sigma 0.243), offset_trim_mv=0.11719..0.30469(sigma 0.133)
   offset fast_hot_low_supply fclk=400000000.0 mode=1 mismatch: cross_c=0.00030243..0.003339(sigma 0.00215), cross_o=0.0047616..0.0085559(sigma 0.00268), code_centre=-3..-0(sigma 2.12), code_outer=-7..-5(sigma 1.41), offset_raw_centre_mv=0.45477..3.4679(sigma 2.13), offset_raw_outer_mv=5.6405..7.7473(sigma 1.49), offset_raw_mv=5.6405..7.7473(sigma 1.49), offset_trim_centre_mv=0.14844..0.46094(sigma 0.221), offset_trim_outer_mv=0.13281..0.66406(sigma 0.376), offset_trim_mv=0.14844..0.66406(sigma 0.365)
   offset slow_cold_fast_passives fclk=400000000.0 mode=1 mismatch: cross_c=0.00038915..0.0034607(sigma 0.00217), cross_o=0.0048..0.0077959(sigma 0.00212), code_centre=-4..-0(sigma 2.83), code_outer=-8..-6(sigma 1.41), offset_raw_centre_mv=0.025867..3.6365(sigma 2.55), offset_raw_outer_mv=5.468..7.0576(sigma 1.12), offset_raw_mv=5.468..7.0576(sigma 1.12), offset_trim_centre_mv=-0.0078125..0.023438(sigma 0.0221), offset_trim_outer_mv=-0.11719..0.49219(sigma 0.431), offset_trim_mv=0.11719..0.49219(sigma 0.265)
   offset fast_hot_slow_passives fclk=400000000.0 mode=1 mismatch: cross_c=-0.00045074..0.0034569(sigma 0.00276), cross_o=0.0038885..0.0080611(sigma 0.00295), code_centre=-2..-0(sigma 1.41), code_outer=-6..-4(sigma 1.41), offset_raw_centre_mv=-0.087462..3.5155(sigma 2.55), offset_raw_outer_mv=4.6033..7.5103(sigma 2.06), offset_raw_mv=4.6033..7.5103(sigma 2.06), offset_trim_centre_mv=-0.085938..1.1328(sigma 0.862), offset_trim_outer_mv=0.24219..0.52344(sigma 0.199), offset_trim_mv=0.24219..1.1328(sigma 0.63)

Crossings, trim
~~~~~~~~~~~~~~~

Run ``signoff sim sweeps/crossings.toml trim --corner slow_cold,slow_hot,fast_hot_low_supply,slow_cold_fast_passives,fast_hot_slow_passives --samples 3 -j 1`` on commit 7e81991, step ``make crossings_trim``.
signoff sim exited with status 1 (a row missed or a run failed).
CPU: 30 ngspice runs, 148 s of user time, the longest 9 s.

.. csv-table::
   :header: "Row", "Corner and conditions", "Samples", "Least", "Greatest", "Mean and sigma", "Limit", "Netlist"

   "trim_step", "slow_cold mode=0", "3, seeds 1 to 3", "0.9211 mV (seed 1)", "0.995 mV (seed 3)", "0.9641 and 0.0385 mV", "at most 1.3", "schematic"
   "trim_step", "slow_cold mode=1", "3, seeds 1 to 3", "0.8879 mV (seed 3)", "0.9862 mV (seed 2)", "0.9227 and 0.0551 mV", "at most 1.3", "schematic"
   "trim_step", "slow_hot mode=0", "3, seeds 1 to 3", "1.01 mV (seed 1)", "1.071 mV (seed 3)", "1.043 and 0.0308 mV", "at most 1.3", "schematic"
   "trim_step", "slow_hot mode=1", "3, seeds 1 to 3", "0.9781 mV (seed 3)", "1.054 mV (seed 2)", "1.005 and 0.0424 mV", "at most 1.3", "schematic"
   "trim_step", "fast_hot_low_supply mode=0", "3, seeds 1 to 3", "1.01 mV (seed 1)", "1.142 mV (seed 2)", "1.096 and 0.0745 mV", "at most 1.3", "schematic"
   "trim_step", "fast_hot_low_supply mode=1", "3, seeds 1 to 3", "1.03 mV (seed 3)", "1.124 mV (seed 2)", "1.063 and 0.0534 mV", "at most 1.3", "schematic"
   "trim_step", "slow_cold_fast_passives mode=0", "3, seeds 1 to 3", "0.9164 mV (seed 1)", "0.9877 mV (seed 3)", "0.9571 and 0.0367 mV", "at most 1.3", "schematic"
   "trim_step", "slow_cold_fast_passives mode=1", "3, seeds 1 to 3", "0.882 mV (seed 3)", "0.9766 mV (seed 2)", "0.9157 and 0.0529 mV", "at most 1.3", "schematic"
   "trim_step", "fast_hot_slow_passives mode=0", "3, seeds 1 to 3", "1.106 mV (seed 1)", "1.175 mV (seed 3)", "1.151 and 0.0389 mV", "at most 1.3", "schematic"
   "trim_step", "fast_hot_slow_passives mode=1", "3, seeds 1 to 3", "1.13 mV (seed 1)", "1.204 mV (seed 2)", "1.157 and 0.0415 mV", "at most 1.3", "schematic"
   "trim_range", "slow_cold mode=0", "3, seeds 1 to 3", "24.6 mV (seed 1)", "28.08 mV (seed 2)", "26.17 and 1.76 mV", "at least 22", "schematic"
   "trim_range", "slow_cold mode=1", "3, seeds 1 to 3", "23.93 mV (seed 1)", "25.91 mV (seed 2)", "24.87 and 0.993 mV", "at least 22", "schematic"
   "trim_range", "slow_hot mode=0", "3, seeds 1 to 3", "27.56 mV (seed 1)", "30.19 mV (seed 2)", "28.7 and 1.35 mV", "at least 22", "schematic"
   "trim_range", "slow_hot mode=1", "3, seeds 1 to 3", "20.34 mV (seed 3)", "22.8 mV (seed 1)", "21.28 and 1.33 mV", "at least 22", "schematic"
   "trim_range", "fast_hot_low_supply mode=0", "3, seeds 1 to 3", "19.61 mV (seed 3)", "21.51 mV (seed 1)", "20.62 and 0.953 mV", "at least 22", "schematic"
   "trim_range", "fast_hot_low_supply mode=1", "3, seeds 1 to 3", "23.99 mV (seed 2)", "24.86 mV (seed 1)", "24.34 and 0.455 mV", "at least 22", "schematic"
   "trim_range", "slow_cold_fast_passives mode=0", "3, seeds 1 to 3", "24.55 mV (seed 1)", "27.84 mV (seed 2)", "26.05 and 1.67 mV", "at least 22", "schematic"
   "trim_range", "slow_cold_fast_passives mode=1", "3, seeds 1 to 3", "23.79 mV (seed 1)", "25.67 mV (seed 2)", "24.69 and 0.943 mV", "at least 22", "schematic"
   "trim_range", "fast_hot_slow_passives mode=0", "3, seeds 1 to 3", "31.75 mV (seed 1)", "34.57 mV (seed 2)", "33.05 and 1.42 mV", "at least 22", "schematic"
   "trim_range", "fast_hot_slow_passives mode=1", "3, seeds 1 to 3", "31.83 mV (seed 1)", "33.53 mV (seed 2)", "32.67 and 0.851 mV", "at least 22", "schematic"

signoff's verdicts on the rows of this step, as printed:

::

   row trim_step, met on the schematic: 1.20439 mV (at most 1.3) at fast_hot_slow_passives mode=1 sample 2; 30 values from 0.88198 to 1.2044
   row trim_range, missed on the schematic: 19.6143 mV (at least 22) at fast_hot_low_supply mode=0 sample 3; 30 values from 19.614 to 34.572, 5 outside

Every figure that the benches printed, by point, as signoff sim summarised it:

::

   trim slow_cold mode=0 mismatch: trim_step_mv=0.92106..0.99501(sigma 0.0385), trim_step_low_mv=0.74039..0.90165(sigma 0.0817), trim_range_mv=24.6..28.077(sigma 1.76)
   trim slow_cold mode=1 mismatch: trim_step_mv=0.88789..0.98615(sigma 0.0551), trim_step_low_mv=0.78339..0.84344(sigma 0.0306), trim_range_mv=23.93..25.909(sigma 0.993)
   trim slow_hot mode=0 mismatch: trim_step_mv=1.0099..1.0709(sigma 0.0308), trim_step_low_mv=0.87502..0.98058(sigma 0.0528), trim_range_mv=27.556..30.186(sigma 1.35)
   trim slow_hot mode=1 mismatch: trim_step_mv=0.97808..1.0539(sigma 0.0424), trim_step_low_mv=0.88027..0.92692(sigma 0.0235), trim_range_mv=20.337..22.804(sigma 1.33)
   trim fast_hot_low_supply mode=0 mismatch: trim_step_mv=1.0101..1.1424(sigma 0.0745), trim_step_low_mv=0.77652..0.92242(sigma 0.0768), trim_range_mv=19.614..21.511(sigma 0.953)
   trim fast_hot_low_supply mode=1 mismatch: trim_step_mv=1.03..1.1242(sigma 0.0534), trim_step_low_mv=0.90436..0.94465(sigma 0.0209), trim_range_mv=23.994..24.855(sigma 0.455)
   trim slow_cold_fast_passives mode=0 mismatch: trim_step_mv=0.91635..0.98768(sigma 0.0367), trim_step_low_mv=0.74289..0.89446(sigma 0.0765), trim_range_mv=24.545..27.839(sigma 1.67)
   trim slow_cold_fast_passives mode=1 mismatch: trim_step_mv=0.88198..0.97665(sigma 0.0529), trim_step_low_mv=0.77874..0.83583(sigma 0.029), trim_range_mv=23.789..25.671(sigma 0.943)
   trim fast_hot_slow_passives mode=0 mismatch: trim_step_mv=1.1059..1.1751(sigma 0.0389), trim_step_low_mv=0.98544..1.121(sigma 0.069), trim_range_mv=31.75..34.572(sigma 1.42)
   trim fast_hot_slow_passives mode=1 mismatch: trim_step_mv=1.1296..1.2044(sigma 0.0415), trim_step_low_mv=1.0453..1.0959(sigma 0.0255), trim_range_mv=31.83..33.532(sigma 0.851)

Crossings, thresholds, fast_hot_low_supply_fast
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Run ``signoff sim sweeps/crossings.toml thresholds --corner fast_hot_low_supply --at mode=1 --at fclk=4e8 --samples 2 -j 1`` on commit 0999637, step ``make crossings_thresholds``.
signoff sim exited with status 0 (every row met and every run finished).
CPU: 2 ngspice runs, 486 s of user time, the longest 252 s.

.. csv-table::
   :header: "Row", "Corner and conditions", "Samples", "Least", "Greatest", "Mean and sigma", "Limit", "Netlist"

   "thresholds_fast", "fast_hot_low_supply fclk=400000000.0 mode=1.0", "2, seeds 1 to 2", "0.125 LSB (seed 1)", "0.125 LSB (seed 1)", "", "at most 0.25", "schematic"
   "thresholds_lp", "fast_hot_low_supply fclk=400000000.0 mode=1.0", "2, seeds 1 to 2", "0.125 LSB (seed 1)", "0.125 LSB (seed 1)", "", "at most 0.25", "schematic"
   "function_fast", "fast_hot_low_supply fclk=400000000.0 mode=1.0", "2, seeds 1 to 2", "0 samples (seed 1)", "0 samples (seed 1)", "", "at most 0", "schematic"
   "function_lp", "fast_hot_low_supply fclk=400000000.0 mode=1.0", "2, seeds 1 to 2", "0 samples (seed 1)", "0 samples (seed 1)", "", "at most 0", "schematic"

signoff's verdicts on the rows of this step, as printed:

::

   row thresholds_fast, met on the schematic: 0.125 LSB (at most 0.25) at fast_hot_low_supply fclk=400000000.0 mode=1.0 sample 1; 2 values from 0.125 to 0.125
   row thresholds_lp, met on the schematic: 0.125 LSB (at most 0.25) at fast_hot_low_supply fclk=400000000.0 mode=1.0 sample 1; 2 values from 0.125 to 0.125
   row function_fast, met on the schematic: 0 samples (at most 0) at fast_hot_low_supply fclk=400000000.0 mode=1.0 sample 1; 2 values from 0 to 0
   row function_lp, met on the schematic: 0 samples (at most 0) at fast_hot_low_supply fclk=400000000.0 mode=1.0 sample 1; 2 values from 0 to 0

Every figure that the benches printed, by point, as signoff sim summarised it:

::

   thresholds fast_hot_low_supply fclk=400000000.0 mode=1.0 mismatch: trim_code_0=-3..-0(sigma 2.12), trim_code_1=-7..-5(sigma 1.41), trim_code_2=-1..2(sigma 2.12), trim_code_3=-2..2(sigma 2.83), trim_code_4=-4..9(sigma 9.19), trim_code_5=-4..8(sigma 8.49), trim_code_6=-2..2(sigma 2.83), threshold_t0_lsb=0.125, threshold_t1_lsb=0.125, threshold_t2_lsb=0.125, threshold_t3_lsb=0.125, threshold_t4_lsb=0.125, threshold_t5_lsb=0.125, threshold_t6_lsb=0.125, error_lsb=0.125, code_errors=0, power_mw=5.2134..5.3795(sigma 0.117)

Crossings, thresholds, fast_hot_low_supply_lp
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Run ``signoff sim sweeps/crossings.toml thresholds --corner fast_hot_low_supply --at mode=0 --at fclk=1e8 --samples 2 -j 1`` on commit cb77eb1, step ``make crossings_thresholds``.
signoff sim exited with status 0 (every row met and every run finished).
CPU: 2 ngspice runs, 551 s of user time, the longest 287 s.

.. csv-table::
   :header: "Row", "Corner and conditions", "Samples", "Least", "Greatest", "Mean and sigma", "Limit", "Netlist"

   "thresholds_fast", "fast_hot_low_supply fclk=100000000.0 mode=0.0", "2, seeds 1 to 2", "0.125 LSB (seed 1)", "0.125 LSB (seed 1)", "", "at most 0.25", "schematic"
   "thresholds_lp", "fast_hot_low_supply fclk=100000000.0 mode=0.0", "2, seeds 1 to 2", "0.125 LSB (seed 1)", "0.125 LSB (seed 1)", "", "at most 0.25", "schematic"
   "function_fast", "fast_hot_low_supply fclk=100000000.0 mode=0.0", "2, seeds 1 to 2", "0 samples (seed 1)", "0 samples (seed 1)", "", "at most 0", "schematic"
   "function_lp", "fast_hot_low_supply fclk=100000000.0 mode=0.0", "2, seeds 1 to 2", "0 samples (seed 1)", "0 samples (seed 1)", "", "at most 0", "schematic"

signoff's verdicts on the rows of this step, as printed:

::

   row thresholds_fast, met on the schematic: 0.125 LSB (at most 0.25) at fast_hot_low_supply fclk=100000000.0 mode=0.0 sample 1; 2 values from 0.125 to 0.125
   row thresholds_lp, met on the schematic: 0.125 LSB (at most 0.25) at fast_hot_low_supply fclk=100000000.0 mode=0.0 sample 1; 2 values from 0.125 to 0.125
   row function_fast, met on the schematic: 0 samples (at most 0) at fast_hot_low_supply fclk=100000000.0 mode=0.0 sample 1; 2 values from 0 to 0
   row function_lp, met on the schematic: 0 samples (at most 0) at fast_hot_low_supply fclk=100000000.0 mode=0.0 sample 1; 2 values from 0 to 0

Every figure that the benches printed, by point, as signoff sim summarised it:

::

   thresholds fast_hot_low_supply fclk=100000000.0 mode=0.0 mismatch: trim_code_0=-5..-1(sigma 2.83), trim_code_1=-10..-1(sigma 6.36), trim_code_2=-1..-0(sigma 0.707), trim_code_3=-21..-2(sigma 13.4), trim_code_4=-12..4(sigma 11.3), trim_code_5=5..11(sigma 4.24), trim_code_6=-2..-1(sigma 0.707), threshold_t0_lsb=0.125, threshold_t1_lsb=0.125, threshold_t2_lsb=0.125, threshold_t3_lsb=0.125, threshold_t4_lsb=0.125, threshold_t5_lsb=0.125, threshold_t6_lsb=0.125, error_lsb=0.125, code_errors=0, power_mw=1.7365..1.7957(sigma 0.0419)

Crossings, thresholds, slow_cold_fast_passives_lp
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Run ``signoff sim sweeps/crossings.toml thresholds --corner slow_cold_fast_passives --at mode=0 --at fclk=1e8 --samples 2 -j 1`` on commit cb77eb1, step ``make crossings_thresholds``.
signoff sim exited with status 0 (every row met and every run finished).
CPU: 2 ngspice runs, 517 s of user time, the longest 260 s.

.. csv-table::
   :header: "Row", "Corner and conditions", "Samples", "Least", "Greatest", "Mean and sigma", "Limit", "Netlist"

   "thresholds_fast", "slow_cold_fast_passives fclk=100000000.0 mode=0.0", "2, seeds 1 to 2", "0.125 LSB (seed 1)", "0.125 LSB (seed 1)", "", "at most 0.25", "schematic"
   "thresholds_lp", "slow_cold_fast_passives fclk=100000000.0 mode=0.0", "2, seeds 1 to 2", "0.125 LSB (seed 1)", "0.125 LSB (seed 1)", "", "at most 0.25", "schematic"
   "function_fast", "slow_cold_fast_passives fclk=100000000.0 mode=0.0", "2, seeds 1 to 2", "0 samples (seed 1)", "0 samples (seed 1)", "", "at most 0", "schematic"
   "function_lp", "slow_cold_fast_passives fclk=100000000.0 mode=0.0", "2, seeds 1 to 2", "0 samples (seed 1)", "0 samples (seed 1)", "", "at most 0", "schematic"

signoff's verdicts on the rows of this step, as printed:

::

   row thresholds_fast, met on the schematic: 0.125 LSB (at most 0.25) at slow_cold_fast_passives fclk=100000000.0 mode=0.0 sample 1; 2 values from 0.125 to 0.125
   row thresholds_lp, met on the schematic: 0.125 LSB (at most 0.25) at slow_cold_fast_passives fclk=100000000.0 mode=0.0 sample 1; 2 values from 0.125 to 0.125
   row function_fast, met on the schematic: 0 samples (at most 0) at slow_cold_fast_passives fclk=100000000.0 mode=0.0 sample 1; 2 values from 0 to 0
   row function_lp, met on the schematic: 0 samples (at most 0) at slow_cold_fast_passives fclk=100000000.0 mode=0.0 sample 1; 2 values from 0 to 0

Every figure that the benches printed, by point, as signoff sim summarised it:

::

   thresholds slow_cold_fast_passives fclk=100000000.0 mode=0.0 mismatch: trim_code_0=-3..1(sigma 2.83), trim_code_1=-9..1(sigma 7.07), trim_code_2=-3..-1(sigma 1.41), trim_code_3=-19..-3(sigma 11.3), trim_code_4=-12..4(sigma 11.3), trim_code_5=4..11(sigma 4.95), trim_code_6=-1, threshold_t0_lsb=0.125, threshold_t1_lsb=0.125, threshold_t2_lsb=0.125, threshold_t3_lsb=0.125, threshold_t4_lsb=0.125, threshold_t5_lsb=0.125, threshold_t6_lsb=0.125, error_lsb=0.125, code_errors=0, power_mw=1.0394..1.1018(sigma 0.0441)

Crossings, thresholds, slow_hot_fast
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Run ``signoff sim sweeps/crossings.toml thresholds --corner slow_hot --at mode=1 --at fclk=4e8 --samples 2 -j 1`` on commit cb77eb1, step ``make crossings_thresholds``.
signoff sim exited with status 0 (every row met and every run finished).
CPU: 2 ngspice runs, 408 s of user time, the longest 216 s.

.. csv-table::
   :header: "Row", "Corner and conditions", "Samples", "Least", "Greatest", "Mean and sigma", "Limit", "Netlist"

   "thresholds_fast", "slow_hot fclk=400000000.0 mode=1.0", "2, seeds 1 to 2", "0.125 LSB (seed 1)", "0.125 LSB (seed 1)", "", "at most 0.25", "schematic"
   "thresholds_lp", "slow_hot fclk=400000000.0 mode=1.0", "2, seeds 1 to 2", "0.125 LSB (seed 1)", "0.125 LSB (seed 1)", "", "at most 0.25", "schematic"
   "function_fast", "slow_hot fclk=400000000.0 mode=1.0", "2, seeds 1 to 2", "0 samples (seed 1)", "0 samples (seed 1)", "", "at most 0", "schematic"
   "function_lp", "slow_hot fclk=400000000.0 mode=1.0", "2, seeds 1 to 2", "0 samples (seed 1)", "0 samples (seed 1)", "", "at most 0", "schematic"

signoff's verdicts on the rows of this step, as printed:

::

   row thresholds_fast, met on the schematic: 0.125 LSB (at most 0.25) at slow_hot fclk=400000000.0 mode=1.0 sample 1; 2 values from 0.125 to 0.125
   row thresholds_lp, met on the schematic: 0.125 LSB (at most 0.25) at slow_hot fclk=400000000.0 mode=1.0 sample 1; 2 values from 0.125 to 0.125
   row function_fast, met on the schematic: 0 samples (at most 0) at slow_hot fclk=400000000.0 mode=1.0 sample 1; 2 values from 0 to 0
   row function_lp, met on the schematic: 0 samples (at most 0) at slow_hot fclk=400000000.0 mode=1.0 sample 1; 2 values from 0 to 0

Every figure that the benches printed, by point, as signoff sim summarised it:

::

   thresholds slow_hot fclk=400000000.0 mode=1.0 mismatch: trim_code_0=-3..-0(sigma 2.12), trim_code_1=-8..-5(sigma 2.12), trim_code_2=-1..3(sigma 2.83), trim_code_3=-2..2(sigma 2.83), trim_code_4=-4..9(sigma 9.19), trim_code_5=-5..9(sigma 9.9), trim_code_6=-2..2(sigma 2.83), threshold_t0_lsb=0.125, threshold_t1_lsb=0.125, threshold_t2_lsb=0.125, threshold_t3_lsb=0.125, threshold_t4_lsb=0.125, threshold_t5_lsb=0.125, threshold_t6_lsb=0.125, error_lsb=0.125, code_errors=0, power_mw=3.8357..3.9678(sigma 0.0934)

Mismatch, offset at typ
~~~~~~~~~~~~~~~~~~~~~~~

Run ``signoff sim signoff/sumflash.toml offset --corner typ --samples 200 -j 2`` on commit 7e81991, step ``make mc_offset``.
signoff sim exited with status 0 (every row met and every run finished).
CPU: 200 ngspice runs, 8574 s of user time, the longest 66 s.

.. csv-table::
   :header: "Row", "Corner and conditions", "Samples", "Least", "Greatest", "Mean and sigma", "Limit", "Netlist"

   "offset_raw", "typ fclk=400000000.0 mode=1", "200, seeds 1 to 200", "-10.35 mV (seed 4)", "11.51 mV (seed 78)", "-0.5397 and 4.95 mV", "at least -15 and at most 15", "schematic"
   "offset_trim", "typ fclk=400000000.0 mode=1", "200, seeds 1 to 200", "0.03906 mV (seed 1)", "1.445 mV (seed 175)", "0.6567 and 0.302 mV", "at most 2", "schematic"

signoff's verdicts on the rows of this step, as printed:

::

   row offset_raw, met on the schematic: 11.50949 mV (at least -15, at most 15) at typ fclk=400000000.0 mode=1 sample 78; 200 values from -10.35 to 11.509
   row offset_trim, met on the schematic: 1.445312 mV (at most 2) at typ fclk=400000000.0 mode=1 sample 175; 200 values from 0.039062 to 1.4453

Every figure that the benches printed, by point, as signoff sim summarised it:

::

   offset typ fclk=400000000.0 mode=1 mismatch: cross_c=-0.0097995..0.010603(sigma 0.00376), cross_o=-0.0097655..0.011638(sigma 0.00389), code_centre=-11..10(sigma 3.51), code_outer=-12..10(sigma 3.62), offset_raw_centre_mv=-10.35..11.294(sigma 3.82), offset_raw_outer_mv=-10.105..11.509(sigma 3.91), offset_raw_mv=-10.35..11.509(sigma 4.95), offset_trim_centre_mv=-0.96094..1.1016(sigma 0.557), offset_trim_outer_mv=-1.4453..0.99219(sigma 0.562), offset_trim_mv=0.039062..1.4453(sigma 0.302)

Mismatch, thresholds at typ
~~~~~~~~~~~~~~~~~~~~~~~~~~~

Run ``signoff sim signoff/sumflash.toml thresholds --corner typ --samples 4 -j 2`` on commit cb77eb1, step ``make mc_thresholds``.
signoff sim exited with status 0 (every row met and every run finished).
CPU: 8 ngspice runs, 1873 s of user time, the longest 258 s.

.. csv-table::
   :header: "Row", "Corner and conditions", "Samples", "Least", "Greatest", "Mean and sigma", "Limit", "Netlist"

   "thresholds_fast", "typ fclk=400000000.0 mode=1", "4, seeds 1 to 4", "0.125 LSB (seed 1)", "0.125 LSB (seed 1)", "0.125 and 0 LSB", "at most 0.25", "schematic"
   "thresholds_lp", "typ fclk=100000000.0 mode=0", "4, seeds 1 to 4", "0.125 LSB (seed 1)", "0.125 LSB (seed 1)", "0.125 and 0 LSB", "at most 0.25", "schematic"
   "function_fast", "typ fclk=400000000.0 mode=1", "4, seeds 1 to 4", "0 samples (seed 1)", "0 samples (seed 1)", "0 and 0 samples", "at most 0", "schematic"
   "function_lp", "typ fclk=100000000.0 mode=0", "4, seeds 1 to 4", "0 samples (seed 1)", "0 samples (seed 1)", "0 and 0 samples", "at most 0", "schematic"

signoff's verdicts on the rows of this step, as printed:

::

   row thresholds_fast, met on the schematic: 0.125 LSB (at most 0.25) at typ fclk=400000000.0 mode=1 sample 1; 4 values from 0.125 to 0.125
   row thresholds_lp, met on the schematic: 0.125 LSB (at most 0.25) at typ fclk=100000000.0 mode=0 sample 1; 4 values from 0.125 to 0.125
   row function_fast, met on the schematic: 0 samples (at most 0) at typ fclk=400000000.0 mode=1 sample 1; 4 values from 0 to 0
   row function_lp, met on the schematic: 0 samples (at most 0) at typ fclk=100000000.0 mode=0 sample 1; 4 values from 0 to 0

Every figure that the benches printed, by point, as signoff sim summarised it:

::

   thresholds typ fclk=400000000.0 mode=1 mismatch: trim_code_0=-3..10(sigma 5.6), trim_code_1=-7..3(sigma 4.57), trim_code_2=-2..3(sigma 2.38), trim_code_3=-2..1(sigma 1.29), trim_code_4=-3..9(sigma 5.26), trim_code_5=-4..8(sigma 5), trim_code_6=-4..1(sigma 2.08), threshold_t0_lsb=0.125, threshold_t1_lsb=0.125, threshold_t2_lsb=0.125, threshold_t3_lsb=0.125, threshold_t4_lsb=0.125, threshold_t5_lsb=0.125, threshold_t6_lsb=0.125, error_lsb=0.125, code_errors=0, power_mw=4.2868..4.529(sigma 0.105)
   thresholds typ fclk=100000000.0 mode=0 mismatch: trim_code_0=-2..10(sigma 5.12), trim_code_1=-6..16(sigma 9.18), trim_code_2=-13..10(sigma 9.49), trim_code_3=-16..-2(sigma 6.22), trim_code_4=-10..3(sigma 5.8), trim_code_5=2..9(sigma 3.37), trim_code_6=-9..-0(sigma 4.27), threshold_t0_lsb=0.125, threshold_t1_lsb=0.125, threshold_t2_lsb=0.125, threshold_t3_lsb=0.125, threshold_t4_lsb=0.125, threshold_t5_lsb=0.125, threshold_t6_lsb=0.125, error_lsb=0.125, code_errors=0, power_mw=1.442..1.5211(sigma 0.0354)

Mismatch, thresholds at typ, seed1
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Run ``signoff sim signoff/sumflash.toml thresholds --corner typ --samples 2 --seed 1 -j 1`` on commit 7753733, step ``make mc_thresholds``.
signoff sim exited with status 0 (every row met and every run finished).
CPU: 4 ngspice runs, 983 s of user time, the longest 294 s.

.. csv-table::
   :header: "Row", "Corner and conditions", "Samples", "Least", "Greatest", "Mean and sigma", "Limit", "Netlist"

   "thresholds_fast", "typ fclk=400000000.0 mode=1", "2, seeds 10001 to 10002", "0.125 LSB (seed 10001)", "0.125 LSB (seed 10001)", "", "at most 0.25", "schematic"
   "thresholds_lp", "typ fclk=100000000.0 mode=0", "2, seeds 10001 to 10002", "0.125 LSB (seed 10001)", "0.125 LSB (seed 10001)", "", "at most 0.25", "schematic"
   "function_fast", "typ fclk=400000000.0 mode=1", "2, seeds 10001 to 10002", "0 samples (seed 10001)", "0 samples (seed 10001)", "", "at most 0", "schematic"
   "function_lp", "typ fclk=100000000.0 mode=0", "2, seeds 10001 to 10002", "0 samples (seed 10001)", "0 samples (seed 10001)", "", "at most 0", "schematic"

signoff's verdicts on the rows of this step, as printed:

::

   row thresholds_fast, met on the schematic: 0.125 LSB (at most 0.25) at typ fclk=400000000.0 mode=1 sample 10001; 2 values from 0.125 to 0.125
   row thresholds_lp, met on the schematic: 0.125 LSB (at most 0.25) at typ fclk=100000000.0 mode=0 sample 10001; 2 values from 0.125 to 0.125
   row function_fast, met on the schematic: 0 samples (at most 0) at typ fclk=400000000.0 mode=1 sample 10001; 2 values from 0 to 0
   row function_lp, met on the schematic: 0 samples (at most 0) at typ fclk=100000000.0 mode=0 sample 10001; 2 values from 0 to 0

Every figure that the benches printed, by point, as signoff sim summarised it:

::

   thresholds typ fclk=400000000.0 mode=1 mismatch: trim_code_0=-6..-5(sigma 0.707), trim_code_1=0..1(sigma 0.707), trim_code_2=-2..1(sigma 2.12), trim_code_3=-0..3(sigma 2.12), trim_code_4=-0..3(sigma 2.12), trim_code_5=0..5(sigma 3.54), trim_code_6=1..5(sigma 2.83), threshold_t0_lsb=0.125, threshold_t1_lsb=0.125, threshold_t2_lsb=0.125, threshold_t3_lsb=0.125, threshold_t4_lsb=0.125, threshold_t5_lsb=0.125, threshold_t6_lsb=0.125, error_lsb=0.125, code_errors=0, power_mw=4.3562..4.598(sigma 0.171)
   thresholds typ fclk=100000000.0 mode=0 mismatch: trim_code_0=-13..-3(sigma 7.07), trim_code_1=6..14(sigma 5.66), trim_code_2=-10..-6(sigma 2.83), trim_code_3=6..18(sigma 8.49), trim_code_4=-3..6(sigma 6.36), trim_code_5=-2..16(sigma 12.7), trim_code_6=-3..11(sigma 9.9), threshold_t0_lsb=0.125, threshold_t1_lsb=0.125, threshold_t2_lsb=0.125, threshold_t3_lsb=0.125, threshold_t4_lsb=0.125, threshold_t5_lsb=0.125, threshold_t6_lsb=0.125, error_lsb=0.125, code_errors=0, power_mw=1.4694..1.5463(sigma 0.0544)

Whole converter, convert, fast_hot
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Run ``signoff sim signoff/sumflash.toml convert --corner fast_hot -j 2`` on commit cb77eb1, step ``make corners_convert``.
signoff sim exited with status 1 (a row missed or a run failed).
CPU: 2 ngspice runs, 2200 s of user time, the longest 1461 s.

.. csv-table::
   :header: "Row", "Corner and conditions", "Samples", "Least", "Greatest", "Mean and sigma", "Limit", "Netlist"

   "power_fast", "fast_hot fclk=400000000.0 mode=1", "none", "7.396 mW", "7.396 mW", "", "at most 6, bound at typ alone", "schematic"
   "power_lp", "fast_hot fclk=100000000.0 mode=0", "none", "2.451 mW", "2.451 mW", "", "at most 1.8, bound at typ alone", "schematic"
   "function_typ_fast", "fast_hot fclk=400000000.0 mode=1", "none", "0 samples", "0 samples", "", "at most 0, bound at typ alone", "schematic"
   "function_typ_lp", "fast_hot fclk=100000000.0 mode=0", "none", "0 samples", "0 samples", "", "at most 0, bound at typ alone", "schematic"

signoff's verdicts on the rows of this step, as printed:

::

   row power_fast, missed on the schematic: 7.3965 mW (at most 6) at fast_hot fclk=400000000.0 mode=1
   row power_lp, missed on the schematic: 2.4507 mW (at most 1.8) at fast_hot fclk=100000000.0 mode=0
   row function_typ_fast, met on the schematic: 0 samples (at most 0) at fast_hot fclk=400000000.0 mode=1
   row function_typ_lp, met on the schematic: 0 samples (at most 0) at fast_hot fclk=100000000.0 mode=0

Every figure that the benches printed, by point, as signoff sim summarised it:

::

   convert fast_hot fclk=400000000.0 mode=1: trim_code_0=-0, trim_code_1=0, trim_code_2=-0, trim_code_3=0, trim_code_4=0, trim_code_5=0, trim_code_6=0, threshold_t0_lsb=0.1365, threshold_t1_lsb=0.1143, threshold_t2_lsb=0.0921, threshold_t3_lsb=0.0699, threshold_t4_lsb=0.092, threshold_t5_lsb=0.1143, threshold_t6_lsb=0.1429, error_lsb=0.1429, code_errors=0, power_mw=7.3965
   convert fast_hot fclk=100000000.0 mode=0: trim_code_0=-0, trim_code_1=-0, trim_code_2=-0, trim_code_3=-0, trim_code_4=-0, trim_code_5=-0, trim_code_6=-0, threshold_t0_lsb=0.1365, threshold_t1_lsb=0.1143, threshold_t2_lsb=0.0921, threshold_t3_lsb=0.0698, threshold_t4_lsb=0.0921, threshold_t5_lsb=0.1143, threshold_t6_lsb=0.1429, error_lsb=0.1429, code_errors=0, power_mw=2.4507

Whole converter, convert, slow_cold
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Run ``signoff sim signoff/sumflash.toml convert --corner slow_cold -j 1`` on commit 39b49f4, step ``make corners_convert``.
signoff sim exited with status 0 (every row met and every run finished).
CPU: 2 ngspice runs, 2291 s of user time, the longest 1532 s.

.. csv-table::
   :header: "Row", "Corner and conditions", "Samples", "Least", "Greatest", "Mean and sigma", "Limit", "Netlist"

   "power_fast", "slow_cold fclk=400000000.0 mode=1", "none", "2.622 mW", "2.622 mW", "", "at most 6, bound at typ alone", "schematic"
   "power_lp", "slow_cold fclk=100000000.0 mode=0", "none", "0.9149 mW", "0.9149 mW", "", "at most 1.8, bound at typ alone", "schematic"
   "function_typ_fast", "slow_cold fclk=400000000.0 mode=1", "none", "0 samples", "0 samples", "", "at most 0, bound at typ alone", "schematic"
   "function_typ_lp", "slow_cold fclk=100000000.0 mode=0", "none", "0 samples", "0 samples", "", "at most 0, bound at typ alone", "schematic"

signoff's verdicts on the rows of this step, as printed:

::

   row power_fast, met on the schematic: 2.6218 mW (at most 6) at slow_cold fclk=400000000.0 mode=1
   row power_lp, met on the schematic: 0.9149 mW (at most 1.8) at slow_cold fclk=100000000.0 mode=0
   row function_typ_fast, met on the schematic: 0 samples (at most 0) at slow_cold fclk=400000000.0 mode=1
   row function_typ_lp, met on the schematic: 0 samples (at most 0) at slow_cold fclk=100000000.0 mode=0

Every figure that the benches printed, by point, as signoff sim summarised it:

::

   convert slow_cold fclk=400000000.0 mode=1: trim_code_0=-0, trim_code_1=-0, trim_code_2=-0, trim_code_3=-0, trim_code_4=-0, trim_code_5=-0, trim_code_6=-0, threshold_t0_lsb=0.1365, threshold_t1_lsb=0.1143, threshold_t2_lsb=0.0921, threshold_t3_lsb=0.0699, threshold_t4_lsb=0.092, threshold_t5_lsb=0.1143, threshold_t6_lsb=0.1429, error_lsb=0.1429, code_errors=0, power_mw=2.6218
   convert slow_cold fclk=100000000.0 mode=0: trim_code_0=-0, trim_code_1=-0, trim_code_2=-0, trim_code_3=-0, trim_code_4=-0, trim_code_5=-0, trim_code_6=-0, threshold_t0_lsb=0.1365, threshold_t1_lsb=0.1143, threshold_t2_lsb=0.0921, threshold_t3_lsb=0.0698, threshold_t4_lsb=0.0921, threshold_t5_lsb=0.1651, threshold_t6_lsb=0.1429, error_lsb=0.1651, code_errors=0, power_mw=0.9149

.. End of the generated section.

Real-number model records
-------------------------

The long records run on the model after a calibration by rtl/offset_search.sv, on the
parameters that the model bench fitted at typ (model/params/typ.txt), with the offsets of a
mismatch draw of 3.9 mV sigma around the systematic ones. All three ran on commit 14f3199.

.. csv-table::
   :header: "Command", "Record", "Result"

   "make model-linearity", "ramp of +-110 mV, 16384 samples fast, 8192 LP, seed 1", "fast: DNL 0.045 LSB, INL 0.033 LSB; LP: DNL 0.050 LSB, INL 0.033 LSB; no bubble"
   "make model-spectrum", "16384 samples, 8191 cycles at 400 MS/s, seed 1", "SINAD 19.92 dB, ENOB 3.02, SFDR 26.1 dB, no bubble"
   "make model-calibration SEEDS=50", "seeds 1 to 50, each from reset in fast mode and in LP", "READY in 50 of 50 and FAULT in none, both modes; threshold error after calibration mean 0.042 LSB and at most 0.060 LSB fast (seed 35), mean 0.054 LSB and at most 0.090 LSB LP (seed 24)"

Drawn slice
-----------

`make slice-pex JOBS="-j 3"` on commit 7a97d1f: SIGNOFF PASS for the slice configuration, with
zero DRC errors, an LVS match, a capacitance extraction, no violation of the own rule script and
the layout fault caught. The delay of the extracted slice after the 2 mV step in fast mode, in ns
(centre up, centre down, outer up, outer down): typ 0.322, 0.383, 0.314, 0.394; slow_cold 0.596,
0.830, 0.569, 0.951; fast_hot 0.224, 0.263, 0.220, 0.268, against at most 1.2 ns.

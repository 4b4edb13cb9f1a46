# sumflash

sumflash is a 3-bit flash ADC macro for the ADC-based receiver of an optical link, on IHP
SG13G2 with sg13_lv devices. It converts a 200 mV peak-to-peak differential input (LSB 25 mV)
to a 7-bit thermometer code at 400 MS/s in fast mode and at 100 MS/s in low-power (LP) mode,
from 1.08 to 1.32 V and -40 to 105 C. Each of the seven comparators is a four-stage resistively
loaded preamplifier (a differential-difference first stage with a gain of 1.9, whose pairs
compare each input with the reference of its own side, then three stages with a gain near e),
a regenerative latch and an SR latch. A 5-bit trim DAC with sign on the first-stage loads is
set at start-up and on every mode change by an offset search in SystemVerilog.

```
 VREFP -- R -- TAP7 -- R -- TAP6 ... TAP1 -- R -- VREFN       ladder, 8 x 750 ohm rppd
 VIP, VIN -------------+   slice k: REFP = TAP(k+1), REFN = TAP(7-k)
                       v
 slice k:  cal switches -> dda -> gain -> gain -> gain -> latch -> srlatch -> T[k]
                            ^ trimdac (sign, 5 bits)                ^ CLKL
 CLK -> clkdrv -> CLKL              bias (constant gm, trim replica) -> VBN, VBT
 CLK_CAL, RST_N, MODE, CLK, T[6:0] -> offset_search -> MODEQ, CAL, TRIM[41:0], READY, FAULT
```

## Results

The datasheet, doc/datasheet.md, gathers these figures with their curves; `make datasheet-runs`
then `make datasheet` rebuild it from a signoff run of `make test`.

Unless its last column names another run, every figure below comes from the signoff run of
`bash .ci/run` on a clean clone of commit efc3c59, with an empty HOME, on this machine's 8 cores
(SIGNOFF PASS for the slice; SIGNOFF OPEN for the converter, whose failed items, offset_trim at
slow_cold seed 12 and one LP thresholds run at slow_cold seed 2 that stopped on a too small time
step, are listed in signoff/pending). Every figure of that run equals the run of commit 6941ddf
but the two power rows and the flow's slacks, which the clock gates of the offset search moved. Its reports are build/signoff/sumflash/report.json and
build/signoff/slice/report.json, with their tables in spec/table.md beside them. Both
configurations simulate the extracted slice (see Drawn slice below) with the PDK's corner models:
the converter configuration Magic's extraction with its parallel fingers merged, the slice
configuration Magic's own. The ladder, the bias and the clock driver are schematics, and the
headroom bench probes the schematic preamplifier and trim DAC, whose operating points a flat
extracted netlist does not keep. Rows with mismatch give the range over their seeds. Each delay
runs from the rising mid-rail crossing of CLKL, the latches' clock after the clock driver, to the
output's mid-rail crossing, so a time from the CLK pin is longer by the clock driver's delay.

| Figure | Limit | Typ | Worst corner | View and run |
|---|---|---|---|---|
| Delay, fast, 2 mV overdrive, the drawn slice alone | 1.2 ns | 0.394 ns | 0.763 ns, slow_cold; 0.269 ns at fast_hot | extracted (Magic's netlist), signoff run of signoff/slice.toml, delay |
| Delay, fast, 2 mV overdrive, four slice steps and the macro's T6 | 1.2 ns | 0.425 ns (T6; 0.394 ns for the slice steps) | 0.912 ns, slow_cold (T6; 0.763 ns for the slice steps); 0.279 ns at fast_hot | extracted (merged fingers), delay |
| Delay, LP, same steps | 4 ns | 0.402 ns | 0.748 ns, slow_cold | extracted (merged fingers), delay |
| Delay, fast, ss at 1.08 V and 105 C (own row) | 1.2 ns | | 0.887 ns (T6; 0.757 ns for the slice steps) | extracted (merged fingers), delay |
| Delay, LP, ss at 1.08 V and 105 C (own row) | 4 ns | | 0.687 ns | extracted (merged fingers), delay |
| Delay at 500 MS/s (stretch) | 0.95 ns | 0.589 ns (T6; 0.435 ns for the slice steps) | not decided within the bench's window at slow_cold (outermost step down and T6); 0.305 ns at fast_hot | extracted (merged fingers), delay |
| Offset before trim, fast, 20 seeds a corner | +-15 mV | -6.54 to 7.83 mV | 8.05 mV slow_cold, seed 17 | extracted, offset |
| Offset before trim, LP, 20 seeds a corner | +-15 mV | -12.00 to 13.57 mV | 14.73 mV slow_cold, seed 19 | extracted, offset |
| Offset before trim, LP, 60 seeds a corner (own row) | +-15 mV | -19.92 to 22.19 mV, 4 of 60 outside | 22.55 mV fast_hot, seed 56 (3 outside; 5 at slow_cold); listed in signoff/pending | extracted, offset with search=0, `signoff sim ... offset --samples 60` at each corner on commit 1f4859c |
| Offset after trim, fast, same seeds | 2 mV | at most 1.03 mV | 2.03 mV, slow_cold seed 12, listed in signoff/pending; 1.03 mV for the other 59 | extracted, offset |
| Offset after trim, LP, same seeds | 2 mV | at most 1.03 mV | 1.66 mV, slow_cold | extracted, offset |
| Noise, fast, a .noise estimate | 1.2 mV rms | 0.235 mV | | extracted, noise |
| Threshold error after calibration, fast, 2 seeds | 0.25 LSB | 0.125 LSB | 0.125 LSB, every corner | extracted, thresholds |
| Threshold error after calibration, LP, 2 seeds | 0.25 LSB | 0.125 LSB | 0.125 LSB in 5 of 6 runs; slow_cold seed 2 stopped on a too small time step (listed in signoff/pending) | extracted, thresholds |
| Code errors with mismatch, fast, 2 seeds | 0 | 0 | 0, every corner | extracted, thresholds |
| Code errors with mismatch, LP, 2 seeds | 0 | 0 | 0 in 5 of 6 runs; the same stopped run | extracted, thresholds |
| Code errors, fast ramp after calibration by the RTL | 0 | 0 (threshold error 0.143 LSB, no mismatch) | | extracted, convert |
| Code errors, LP ramp after calibration by the RTL | 0 | 0 (threshold error 0.143 LSB, no mismatch) | | extracted, convert |
| Power, fast, 400 MS/s, every supply | 6 mW | 5.45 mW (VDDA and VREFP 5.39 mW, VDDD 0.063 mW) | | extracted, convert; VDDD from the routed netlist after READY, flow |
| Power, LP, 100 MS/s, every supply | 1.8 mW | 1.76 mW (VDDA and VREFP 1.74 mW, VDDD 0.020 mW) | | extracted, convert; VDDD from the routed netlist after READY, flow |
| Bias start-up, 1 us ramp | 2 us | 0.21 us | 0.34 us, slow_cold | schematic bias, extracted slices, startup |
| Bias start-up from the dead state (own row) | 2 us | 0.48 us | 0.52 us, slow_cold | schematic bias, extracted slices, startup_release |
| Trim step between adjacent codes, all 63 codes, both modes, 20 seeds a corner (own row) | 1.3 mV | 0.98 mV fast, 1.21 mV LP | 1.21 mV, typ and fast_hot LP | extracted, trim |
| Smallest step between adjacent codes, same seeds (own row) | at least 0 | 0.56 mV fast, 0.45 mV LP | 0.28 mV, slow_cold LP | extracted, trim |
| Trim range, either sign, same seeds (own row) | at least 22 mV | 26.6 mV fast, 27.1 mV LP | 23.8 mV, slow_cold fast | extracted, trim |
| Threshold after trim, input common mode 0.84 and 0.86 V, both modes, 20 seeds a corner (own row) | 2 mV | 1.32 mV fast, 0.94 mV LP | 1.37 mV, slow_cold LP and fast_hot fast | extracted, trim |
| Tail and pair headroom, common mode 0.80 and 0.90 V (own row) | at least 50 mV | 172 mV | 92 mV, slow_cold (trim replica) | schematic preamplifier and trim DAC, headroom |
| Preamplifier gain, both modes (own row) | 20 to 60 | 36.8 fast, 29.0 LP | 21.8, slow_cold LP | extracted, noise |
| Unknown outputs after reset, Icarus | 0 | 0 | | RTL, logic |
| Offset search, self-checking bench around the model, failures | 0 | 0 | | RTL and model, logic |
| Model against the extracted slice, fast-mode delay error | 20 % | 11.5 % (model 0.439 ns, extracted 0.394 ns) | | model, model |
| Effective bits at Nyquist, 400 MS/s (stretch) | at least 2.8 | 3.02 | | model, model |
| Offset search through OpenROAD: DRC and routing violations | 0 | 0 | | routed netlist, flow |
| Worst setup slack, slow and fast corners, 5 % derate | at least 0 | 0.914 ns (CLK divider at 500 MHz, slow) | | routed netlist, flow |
| Worst hold slack, same | at least 0 | 0.122 ns (fast) | | routed netlist, flow |
| Logic power from VDDD after READY, input across full scale every sample (inside the power rows) | | 63.1 uW fast, 19.7 uW LP (73.0 and 26.9 uW on the kit's Liberty as read) | | routed netlist, flow |
| Logic power from VDDD, one fast-mode calibration (no row) | | 762.1 uW (1168.6 uW on the kit's Liberty as read) | | routed netlist, flow |
| Slice DRC errors, LVS | 0, match | 0, match | | drawn slice, signoff run of signoff/slice.toml |
| Preamplifier DC offset sigma, fast, 60 seeds | | 3.90 mV centre, 3.99 mV outermost | 3.97 mV centre (fast_hot), 4.05 mV outermost (slow_cold) | schematic, `signoff sim ... dc_offset --samples 60`, on commit bb97a1e, before the equalisers, which are off at DC |
| Power-up with calibration, typ, seeds 1 and 2 | | READY high and FAULT low over the whole ramp, no code error on the 64-cycle ramp, threshold error 0.143 and 0.137 LSB | | schematic, `make powerup` on commit 165edc9, before the equalisers and the trim DAC's NMOS dumps; not rerun since |

The threshold error is the bench's own resolution: its ramp moves 1/8 LSB a sample and the
figure includes half a step, so 0.125 LSB means that every transition fell between the two
samples around its ideal threshold. The power-up run is not part of CI, for its hour of CPU a
seed. It samples the convert bench's ramp. On its first four-sample ramp, which moved 29 mV/ns,
seed 2 read code 4 where 5 was due at +36.7 mV (commit 6e7ad34). On the 64-cycle ramp both seeds
read every code right; seed 1 found the trim codes 0, -5, 3, 1, 9, -5 and -1 for T0 to T6 and
seed 2 found -3, -7, -2, -2, -4, 8 and 1.

## How the benches find their trims

The converter is trimmed in three ways, each named in its bench's first line:

| Rows | Bench | Trim found by |
|---|---|---|
| function_typ_fast, function_typ_lp, power_fast, power_lp | convert | the offset search in RTL, co-simulated in ngspice (d_cosim, Icarus), from reset at 100 MHz, as the product runs it |
| thresholds_fast, thresholds_lp, function_fast, function_lp | thresholds | a search that the deck runs on the seven slices' own decisions at the sample clock with CAL high: the sign, then B4 to B0, each bit read at least 8 ns after it is set |
| offset_raw, offset_trim, offset_raw_lp, offset_trim_lp | offset | the same search on the centre and outermost slices, between a raw and a trimmed bisection, with the sign too read at least 8 ns after CAL rises |
| offset_raw_lp_60 (own row, 60 seeds a corner) | offset, with search=0 | none: the run ends after the raw bisection |
| trim_step, trim_step_min, trim_range, threshold_cm | trim | DC operating points over the trim codes, and for threshold_cm the same search as the offset bench's on the DC sign of the preamplifier's output |

The deck's search and the RTL found the same seven codes at typ in fast mode for seeds 1 and 2
(see the design notes, Simulation). `make corners` runs the co-simulated search at every corner
in both modes, and its results are in doc/results.rst.

## Offset search logic

The offset search is checked in Icarus against seven instances of the real-number comparator
model, whose parameter file also gives the bench its predicted codes (bench logic, in CI). Ten
random offset sets within the trim range are calibrated in both modes, and each of the 140 codes
must lie within one step of the prediction (102 equal it and 38 are one step off, in the CI run
of commit efc3c59). Offsets beyond the
range must end at full scale with FAULT high. The bench also covers a stopped or absent CLK,
MODE changing in every state and decision of the search, reset during the search, and the clock
gates: no edge of the search's or the divider's gated clock in 300 cycles after READY, and a
mode change that recalibrates 300 cycles after READY and, with FAULT high until CLK returns,
after CLK stopped there. It runs the model with a 50 ps integration step, which gave the same
codes as 5 ps at a tenth of the CPU (commit a5c7fa2), and it took 73 s of CPU (`sh
benches/logic.sh` on the tree of commit efc3c59).

`make flow` takes rtl/offset_search.sv through the kit's stock OpenROAD flow for sg13g2_stdcell
at 100 MHz (bench flow, in CI): synthesis, floorplan, placement, clock tree and routing, the
kit's KLayout DRC on the final GDS with the global density rules left to the top level, and
timing at the slow and fast corners with 5 % derates, for CLK_CAL at 100 MHz and the CLK divider
at 400 and 500 MHz. Once READY is high, two integrated clock gates stop the search's registers
and its CLK divider; only the MODE synchroniser keeps CLK_CAL, and a mode change opens the gate
again. The flow's trees serve the gated clocks alone (flow/config.mk says why).

The logic's power comes from gate-level simulations of the routed netlist on the typical
Liberty: one fast-mode calibration, the busiest time for the logic, and the steady state after
READY in each mode, with the input swinging across full scale every sample so that every
comparator toggles. The power rows power_fast and power_lp count every supply: the convert
run's VDDA and VREFP over its ramp, plus the flow's VDDD after READY in the run's mode, which
the convert bench's post script adds at typ (meas/logic_power.py; the flow runs once for the
tree as it stands and its figures are kept in build/flow_ready). OpenSTA adds each input pin's
default internal power to its state-dependent groups in every state, so the flow reads a copy of
the typical Liberty in which the default applies only where no condition holds; the script
prints the figures on the Liberty as read too.

## Real-number model

model/comparator.sv models one comparator in real numbers, and model/sumflash.sv places seven of
them behind the ladder with a thermometer output. The input passes one pole, each of the four
stages relaxes as tau_k dv_k/dt = L_k tanh(A_k v_(k-1)/L_k) - v_k, the trim current enters the
first stage's target, and the latch resolves stage 4 less its own offset, with the input-referred
noise, in t0 + tau_L ln(V_L/|v4|), before the SR latch adds its rise or fall delay. Once the latch
has decided, the equalisers scale each stage's gain and time constant by their share until their
release in track. MODE selects the fast or LP parameters. The parameters are in
model/params/typ.txt, written by the model bench at typ, or in any file given by
+model_params=PATH.

The model bench (`signoff sim signoff/sumflash.toml model --corner typ`, in CI) fits the
parameters from five block decks on the schematic's cells, with the drawn slice's extracted
wiring placed on the schematic's nets, then runs the model on the delay bench's steps and on a
1024-sample sine at 199.6 MHz, and holds the model's delay to the extracted slice's own delay run.
In the signoff run of commit 6941ddf the model gave 0.348, 0.427, 0.340 and 0.439 ns for the four
steps against the extracted slice's worst of 0.394 ns (model_delay 11.5 %, at most 20 %) and an
ENOB of 3.02 at Nyquist (stretch row, at least 2.8). The model compares the four slice steps of the
slice configuration's delay run, not the macro's T6 step. The records too long for CI run on the
model after a calibration by the RTL, on the committed parameters with seed 1:

| Command | Record | Result |
|---|---|---|
| `make model-linearity` | ramp of +-110 mV, 16384 samples fast and 8192 LP | fast DNL 0.043 and INL 0.034 LSB, LP DNL 0.051 and INL 0.031 LSB, no bubble |
| `make model-spectrum` | 16384 samples, 8191 cycles at 400 MS/s | SINAD 19.92 dB, ENOB 3.02, SFDR 26.1 dB, no bubble |
| `make model-calibration SEEDS=50` | 50 seeds, both modes | READY in 50 of 50 and no FAULT in either mode; threshold error after calibration at most 0.060 LSB fast (mean 0.041) and 0.070 LSB LP (mean 0.043) |

All three ran on commit 6941ddf, whose parameters the model bench fitted on the slice of commit
4affeb2.

## Drawn slice

![slice layout](doc/slice_layout.png)

layout/slice.py draws one comparator slice from the kit's PCells in a single row, 538 um by
30 um: trim DAC, cal switches, DDA, gain stages 2 to 4 with folded loads and their equalisers, latch,
SR latch and the equalisers' decision gates with the EQB driver.
The DDA's unit cells are interdigitated (A B B A A B B A), each stage's cells mirror in turn, the
trim unit sources stand in columns mirrored about the array's centre with a dummy column at each
end, and the latch is mirrored about its tail. `make slice-pex` draws it, runs
scripts/layout_rules.py (LU.b and the wide-line space rules) and `signoff run
signoff/slice.toml`, which checks DRC and LVS, extracts capacitance and simulates the extracted
slice. Every preamplifier stage has a reset equaliser, a PMOS across its outputs that is on from
the latch's decision to the end of the latch half, so each track half starts from zero rather
than from the last decision. Their gate line, EQB, runs the length of the slice from two
inverters after the decision gate, with edges of about 70 ps at ss, 1.08 V and 105 C (design
notes, Latch and SR latch). Each trim bit dumps its current, when not selected, through an NMOS
on the bit's inverse sized as its steering switch, so its drain stays within 25 mV of one level
and a trial settles within 4.1 ns in LP and 1.2 ns in fast mode (`signoff sim
signoff/sumflash.toml trim_settle --corner typ --at mode=0`, and mode=1, on commit 50d4661); with
the drain dumped to VDDA by a PMOS, B0 took 136 ns in LP on the drawn slice.

The converter configuration gives the slice its layout key, so every bench that instantiates
the slice simulates it extracted. `make slice-netlist` merges the parallel fingers of Magic's
netlist into one device of ng fingers each (scripts/merge_fingers.py), which halves the CPU of
every run and draws one mismatch error for each device's total width. The kit's models keep the
outer fringe of one finger only on a device of ng fingers, so the script adds the fringe of the
other fingers as capacitors, read from the kit's model cards. The merged netlist's delays agree
with those of Magic's own netlist, which the slice configuration simulates, within 0.05 % on
every step at every corner, except the two fast-mode down steps at slow_cold, which differ by 0.5
and 0.4 % (1.036 against 1.041 ns on the outer slice; delay bench of both configurations on
commit 067c9a8, design notes, Drawn slice). `make typ` keeps the hand-written schematic
(`--schematic`), whose blocks carry no estimated wire loads and, drawn with ng, the kit's single
outer fringe. The design notes (Drawn slice) record the layouts tried,
the netlist edits and what is left in the latch.

## CI time

`bash .ci/run` on a clean clone of commit efc3c59, with an empty HOME, took 3,858 s (64 minutes)
on this machine's 8 cores, while two converter runs of `signoff sim` ran beside it for its
first 28 minutes: 22 s of pytest, 83 s for the slice configuration (SIGNOFF PASS) and 3,738 s for
the converter configuration (SIGNOFF OPEN: what failed is listed in signoff/pending). Its ngspice
runs used 22,122 s of CPU in all (317 runs), and every process of the two signoff runs 23,126 s,
the flow's two runs (the flow bench and the one the convert runs' post script makes) included.
The longest run was the typ fast convert run at 1,464 s, over the 1,200 s that one run may take,
and the total misses the 12,000 s bar, so a 2-core machine would need far more than CI's 120
minutes. It is listed as ci-cpu in signoff/pending. The same configuration took 27,764 s on
commit 6941ddf, on a day when the machine ran about 1.9 times slower than on the day of the run
of commit 2131139 (14,355 s): one offset run deck took 45 s then and 92 s on that day (design
notes, Simulation); the figures of different days compare only roughly. .ci/run prints its wall
time, the CPU of every signoff run, the five longest runs and both sums (scripts/cpu_watch.py
samples the ngspice processes once a second and reads the kernel's count for the whole command).
The run on commit 1aa72b8, which changed documents only, with nothing beside it, took 3,909 s
and 24,024 s of ngspice CPU in 317 runs, with the same figures; its typ convert runs took 1,728 s
(fast) and 1,337 s (LP), both over 1,200 s. The ngspice CPU by bench, from
build/cpu_sumflash.csv and build/cpu_slice.csv of the run of efc3c59:

| Bench | Runs | CPU |
|---|---|---|
| offset, fast | 60 | 4,920 s |
| offset, LP (rows offset_raw_lp and offset_trim_lp) | 60 | 3,570 s |
| trim, with the common-mode rows, and the planted fault's 4 trim runs | 124 | 4,371 s |
| thresholds | 12 | 4,255 s (LP 2,215 s) |
| convert | 2 | 2,625 s (fast 1,464 s, LP 1,161 s) |
| delay, with the macro's T6 step, at 400 and 500 MS/s, LP, and at 105 C | 12 | 1,552 s |
| startup, startup_release, headroom, noise | 15 | 194 s |
| the model's block decks and the planted model fault's runs | 29 | 454 s |
| the slice's delay, Magic's netlist | 3 | 181 s |

The trim bench runs every code as an operating point straight into gmin stepping and holds the
common-mode rows, the offset bench's bisections stop at the 0.1 mV that its figures keep, and the
thresholds search skips its idle work (design notes, Simulation). Against the run of commit
2a3627d these took the trim and common-mode benches from 4,914 to 3,368 s, while the 60 LP offset
runs added 2,338 s (run of commit 2131139, 14,355 s in all). The run on commit 6208bac, with
nothing beside it, took 2355 s and 14,368 s of ngspice CPU in 315 runs, and exited 0.

On the schematic slice, before the trim DAC's NMOS dumps, the same command on a clean clone of
commit 4140671 took 1607 s (26.8 minutes), 8,084 s of ngspice CPU and 8,602 s for every process,
and ended SIGNOFF PASS for both configurations.

The CPU figures grow with the load on the machine: the same run on commit 313abe3, made while a
`make typ MODE=fast` ran beside it, took 2047 s and 10,079 s of CPU, and its fast convert run
1,176 s, close to the 20 minutes that one run may take.

Before these changes the signoff run of commit b0e74bc took 6176 s on the same cores and about
48,000 s of CPU. The offset and thresholds benches now find their trims by a search in the deck
in place of a 1 us co-simulated calibration, and the co-simulated converter runs take a 1 Gohm
node shunt and a relative tolerance of 2e-3 (design notes, Simulation).

## Use

| Pin | Function |
|---|---|
| VIP, VIN | input, common mode within 10 mV of the references' (0.85 V); the delay figures are for each input driven from at most 50 ohm, and a higher source impedance lengthens the delay |
| VREFP, VREFN | 0.90 V and 0.80 V, driven from less than 10 ohm |
| CLK | sample clock, high is the latch phase |
| CLK_CAL | 100 MHz clock of the offset search |
| RST_N | asynchronous reset of the offset search, active low |
| MODE | 1 fast, 0 LP; the analog follows through MODEQ once the logic has switched it |
| T0..T6 | thermometer output, T[k] = 1 when VIP - VIN exceeds (k - 3) x 25 mV |
| READY | calibration finished, codes valid |
| FAULT | CLK stopped, or a comparator offset beyond the trim range |
| VDDA, VSS | analog supply and ground |
| VDDD | supply of the offset search (standard cells), 1.08 to 1.32 V with VDDA |

RST_N must stay low until 2 us after VDDA has reached 90 % and the reference pins have settled,
because the offset search starts 16 CLK_CAL cycles after reset and the bias may take up to
2 us to start. A calibration takes about 1 us, and READY is low while it runs.

The offset after trim holds 2 mV while the input common mode lies within 10 mV of the common mode
of VREFP and VREFN. The calibration ties each slice's inputs to its own references, so it trims
at the reference common mode. Away from it the two DDA pairs of a slice sit off balance in
opposite directions, and their mismatch moves the threshold. With the input common mode 20 mV
from the references' the trimmed threshold was up to 2.09 mV off at slow_cold in fast mode and
2.16 mV at typ in LP, and at 50 mV up to 5.83 mV at slow_cold in LP (20 seeds each). The
devices keep their headroom from 0.80 to 0.90 V, so such a common mode still converts, with these
larger threshold errors. The own row threshold_cm holds the trimmed threshold at 0.84 and 0.86 V.

## Tools

The project needs ngspice 45 with OSDI and XSPICE d_cosim, Icarus Verilog 13, the IHP SG13G2
PDK under `$PDK_ROOT`, KLayout 0.30 with the kit's PCells, Python 3 with numpy, pytest and the
klayout module (and matplotlib for `make datasheet`), and `signoff`, the sign-off command installed
on the machine. Only a last line
of `SIGNOFF PASS` from `signoff run` is signed off; `SIGNOFF OPEN` means that every failing item
is listed in `signoff/pending`.

```
make typ MODE=fast    # whole converter at typical: calibration and a 64-cycle ramp, codes printed
make test             # pytest, then signoff run on every configuration in signoff/
make corners          # every bench at every corner and at the crossings, the converter in both modes
make mc               # offset over 200 seeds and thresholds over 6 seeds a mode, at typ
```

On clean clones of commit efc3c59, `make typ MODE=fast` exited 0 after 1,706 s of CPU with every
trim code 0, no code error, a threshold error of 0.137 LSB and 4.81 mW (4.74 mW from VDDA and
VREFP, 0.063 mW from VDDD), and `make typ MODE=lp` after 1,257 s with no code error, 0.143 LSB and
1.60 mW (1.58 and 0.020 mW); user time of every process of each command, the flow run of the
post script included, run side by side after the CI run of the same commit. Both simulate the
hand-written schematic.

make corners and make mc run outside CI, for hours of CPU. Their steps and results, failures
too, are in doc/results.rst, which `make results` rewrites from the steps' logs.

`make typ MODE=lp` runs the LP case, which holds MODE low from reset, and `make cal` runs a
calibration alone and prints the seven trim codes. The run through a mode change (fast, then LP
with a second calibration) is the bench convert_switch, which `make corners` runs. `make powerup`
runs the converter from a 1 us VDDA ramp with RST_N released 2 us after VDDA passes 90 %, then a
calibration and the convert bench's 64-cycle ramp, for two mismatch seeds at typ. It takes about
an hour of CPU a seed, so CI does not run it. `signoff sim signoff/sumflash.toml dc_offset
--corner slow_cold --samples 60` gives the DC offset of the preamplifier by stage over 60 seeds.

```
make slice-pex        # draw the slice, run the own rule script, then signoff run signoff/slice.toml
make slice-png        # redraw doc/slice_layout.png
```

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one hand-written subcircuit a block |
| rtl/ | offset_search.sv and its d_cosim wrapper |
| tb/ | the self-checking Icarus testbench of the offset search around the comparator model |
| model/ | the real-number model of the comparators and the converter, with its parameter files |
| flow/ | the OpenROAD flow script of the offset search, its constraints and its activity bench |
| benches/ | ngspice decks of the signoff benches |
| meas/ | Python measurements that the benches call, tested in tests/ |
| scripts/ | the test command, the layout rule script, the CPU watch of the signoff runs and the writer of the sweeps' results |
| tests/ | pytest tests of meas/, the layout rule script and the results writer, with their inputs and the planted faults' patches in tests/cases/ |
| layout/ | slice.py, the KLayout script that draws the comparator slice |
| signoff/ | the configurations, the locked limits and the pending list |
| sweeps/ | the configuration of the crossings, kept out of signoff/ so that CI does not run it |
| doc/ | design review, design notes and the results of the sweeps |

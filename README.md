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

Every figure below comes from the schematic (no layout exists yet), with the PDK's corner
models. Unless the Run column says otherwise, it comes from the signoff run of `bash .ci/run` on
a clean clone of commit b0e74bc (after it, the trim rows gained their slow_cold and fast_hot
corners, and the rest of the commits change documents and add one row to the pending list),
whose report is build/signoff/sumflash/report.json with its table in
build/signoff/sumflash/spec/table.md. Rows with mismatch give the range over their seeds.

| Figure | Limit | Typ | Worst corner | Run |
|---|---|---|---|---|
| Delay, fast, 2 mV overdrive | 1.2 ns | 0.21 ns | 0.34 ns, slow_cold | signoff run, delay |
| Delay, LP | 4 ns | 0.22 ns | 0.41 ns, slow_cold | signoff run, delay |
| Delay at 500 MS/s (stretch) | 0.95 ns | 0.23 ns | 0.51 ns, slow_cold | signoff run, delay |
| Offset before trim, fast, 20 seeds a corner | +-15 mV | -10.34 to 7.29 mV | -10.81 to 7.49 mV, fast_hot | signoff run, offset |
| Offset after trim, fast, same seeds | 2 mV | at most 1.20 mV | 1.20 mV, typ | signoff run, offset |
| Noise, fast, a .noise estimate | 1.2 mV rms | 0.30 mV | 0.34 mV, fast_hot | signoff run, noise |
| Threshold error after calibration, fast, 2 seeds | 0.25 LSB | 0.125 LSB | 0.125 LSB, every corner | signoff run, thresholds |
| Threshold error after calibration, LP, 2 seeds | 0.25 LSB | 0.125 LSB | 0.125 LSB, every corner | signoff run, thresholds |
| Code errors with mismatch, fast, 2 seeds | 0 | 0 | 0, every corner | signoff run, thresholds |
| Code errors with mismatch, LP, 2 seeds | 0 | 0 | 0, every corner | signoff run, thresholds |
| Code errors, fast ramp after calibration | 0 | 0 (threshold error 0.143 LSB, no mismatch) | | signoff run, convert |
| Code errors, LP ramp after a mode change | 0 | 0 (threshold error 0.143 LSB, no mismatch) | | signoff run, convert |
| Power, fast, 400 MS/s | 6 mW | 4.48 mW | | signoff run, convert |
| Power, LP, 100 MS/s | 1.8 mW | 1.51 mW | | signoff run, convert |
| Bias start-up, 1 us ramp | 2 us | 0.16 us | 0.35 us, slow_cold | signoff run, startup |
| Bias start-up from the dead state (own row) | 2 us | 0.48 us | 0.56 us, slow_cold | signoff run, startup_release |
| Trim step, both modes, 20 seeds a corner (own row) | 1.3 mV | 1.10 mV fast, 1.21 mV LP | 1.23 mV, fast_hot LP | signoff run, trim (typ); `signoff sim ... trim` at slow_cold and fast_hot on commit 04af422 |
| Trim range, either sign, same seeds (own row) | at least 22 mV | 26.9 mV fast, 28.1 mV LP | 22.9 mV, slow_cold fast | signoff run, trim (typ); `signoff sim ... trim` at slow_cold and fast_hot on commit 04af422 |
| Tail and pair headroom (own row) | at least 50 mV | 172 mV | 92 mV, slow_cold (trim replica) | signoff run, headroom |
| Preamplifier gain, both modes (own row) | 20 to 60 | 36.8 fast, 28.6 LP | 21.5, slow_cold LP | signoff run, noise |
| Preamplifier DC offset sigma, fast, 60 seeds | | 3.90 mV centre, 3.99 mV outermost | 3.97 mV centre (fast_hot), 4.05 mV outermost (slow_cold) | `signoff sim ... dc_offset --samples 60`, on commit bb97a1e, whose preamplifier is the present one |
| Power-up with calibration, typ, 2 seeds | | READY high and FAULT low in both; seed 1 read its four codes right, seed 2 read one wrong (listed in signoff/pending) | | `make powerup` on commit 6e7ad34, the present circuits before the converter benches' simulator options |

The threshold error is the bench's own resolution: its ramp moves 1/8 LSB a sample and the
figure includes half a step, so 0.125 LSB means that every transition fell between the two
samples around its ideal threshold. The power-up run is not part of CI, for its hour of CPU a
seed. Seed 1 found the trim codes 0, -5, 2, 1, 9, -4 and -1 for T0 to T6 and seed 2 found -3,
-7, -2, -2, -3, 8 and 1; seed 2's codes equal those that the thresholds run of seed 2 at typ in
fast mode found 20 ns after reset from a settled bias, and seed 1's differ from its thresholds
run only on T2, by one step (3 there). Seed 2 read code 4 where 5 was due at +36.7 mV on its
four-sample ramp, which moves 29 mV/ns; the design notes give what is known of it.

## CI time

A nanosecond of the whole converter in fast mode costs about 1 to 2 s of CPU, against 0.33 s in
the plan: the typ fast convert deck of the signoff run of commit 6e7ad34, rerun alone with
ngspice with the present converter options, took 1842 s of CPU for its 1.3 us. The signoff run
of `bash .ci/run` on a clean clone of commit b0e74bc took 6176 s (103 minutes; 6182 s for the
whole of .ci/run) on this machine's 8 cores, far over the 30 minutes that the plan aims at and
close to the 120 minutes that CI allows (a niced power-up run shared the cores for its first ten
minutes); the converter runs also carry the default charge tolerance, which cost the offset runs
about 40 % more CPU (design notes, Simulation). Most of it is the 60 offset samples and the 14
converter runs, each of which simulates a 1 us calibration. .ci/run prints the time of each
step.

## Use

| Pin | Function |
|---|---|
| VIP, VIN | input, common mode 0.85 V +- 50 mV |
| VREFP, VREFN | 0.90 V and 0.80 V, driven from less than 10 ohm |
| CLK | sample clock, high is the latch phase |
| CLK_CAL | 100 MHz clock of the offset search |
| RST_N | asynchronous reset of the offset search, active low |
| MODE | 1 fast, 0 LP; the analog follows through MODEQ once the logic has switched it |
| T0..T6 | thermometer output, T[k] = 1 when VIP - VIN exceeds (k - 3) x 25 mV |
| READY | calibration finished, codes valid |
| FAULT | CLK stopped, or a comparator offset beyond the trim range |

RST_N must stay low until 2 us after VDDA has reached 90 % and the reference pins have settled,
because the offset search starts 16 CLK_CAL cycles after reset and the bias may take up to
2 us to start. A calibration takes about 1 us, and READY is low while it runs.

## Tools

The project needs ngspice 45 with OSDI and XSPICE d_cosim, Icarus Verilog 13, the IHP SG13G2
PDK under `$PDK_ROOT`, Python 3 with numpy and pytest, and `signoff`, the sign-off command
installed on the machine. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off;
`SIGNOFF OPEN` means that every failing item is listed in `signoff/pending`.

```
make typ MODE=fast    # whole converter at typical: calibration and a 64-cycle ramp, codes printed
make test             # pytest, then signoff run on every configuration in signoff/
make corners          # every bench at every corner and at the crossings, the converter in both modes
make mc               # offset over 200 seeds and thresholds over 6 seeds a mode, at typ
```

make corners and make mc run outside CI, for hours of CPU. Their steps and results, failures
too, are in doc/results.rst, which `make results` rewrites from the steps' logs.

`make typ MODE=lp` runs the LP case, which starts fast and recalibrates in LP, and `make cal`
runs a calibration alone and prints the seven trim codes. `make powerup` runs the converter from
a 1 us VDDA ramp with RST_N released 2 us after VDDA passes 90 %, then a calibration and four
samples, for two mismatch seeds at typ. It takes about an hour of CPU a seed, so CI does not run
it; its result is recorded below. `signoff sim signoff/sumflash.toml dc_offset --corner slow_cold
--samples 60` gives the DC offset of the preamplifier by stage over 60 seeds.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one hand-written subcircuit a block |
| rtl/ | offset_search.sv and its d_cosim wrapper |
| tb/ | the self-checking Icarus testbench of the offset search |
| benches/ | ngspice decks of the signoff benches |
| meas/ | Python measurements that the benches call, tested in tests/ |
| signoff/ | the configuration, the locked limits and the pending list |
| sweeps/ | the configuration of the crossings, kept out of signoff/ so that CI does not run it |
| doc/ | design review, design notes and the results of the sweeps |

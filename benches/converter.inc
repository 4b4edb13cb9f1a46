* Whole converter, fed from its pins: supplies, references, clock and an input ramp sampled once a
* cycle. The including deck sets ramp_samples, ramp_span (V, each side), ramp_t0 (s, a track edge),
* vdda_rise (s, 0 for a steady supply) and clk_start (s, a whole number of periods before which CLK
* rests low), then includes the tail that calibrates and runs it; the corner gives mode and fclk.

.param tper={1/fclk}
.param ramp_t1={ramp_t0 + tper/2}
.param ramp_t2={ramp_t1 + (ramp_samples - 1)*tper}
.param t_stop={ramp_t2 + 3*tper}

* SUPPLIES AND REFERENCES
VVDDA VDDA 0 PWL(0 {vdda_rise > 0 ? 0 : vdd} {max(vdda_rise, 1p)} {vdd})
VVREFP REFP_SRC 0 0.90
VVREFN REFN_SRC 0 0.80
RREFP REFP_SRC VREFP 10
RREFN REFN_SRC VREFN 10

* CLOCK
* CLK low is the track half, so the latch edges fall at tper/2 + n tper
VCLK CLK_SRC 0 PULSE(0 {vdd} {clk_start + tper/2 - 15p} 30p 30p {tper/2 - 30p} {tper})
RCLK CLK_SRC CLK 50

* INPUT RAMP THROUGH 50 OHM, 10 % PAST FULL SCALE, THEN BACK TO THE BOTTOM FOR ONE SAMPLE
VRAMP RAMP 0 PWL(0 {-ramp_span} {ramp_t1} {-ramp_span} {ramp_t2} {ramp_span}
+ {ramp_t2 + tper/2} {ramp_span} {ramp_t2 + tper/2 + 30p} {-ramp_span})
EIP VIP_SRC CM RAMP 0 0.5
EIN VIN_SRC CM RAMP 0 -0.5
VCM CM 0 0.85
RIP VIP_SRC VIP 50
RIN VIN_SRC VIN 50

* RAMP TIMING FOR THE MEASUREMENT
* The record carries these as constant columns, because ngspice evaluates .meas a second time at
* the end of a batch run and reports every parameter measure as failed there.
VWT1 WIN_T1 0 {ramp_t1}
VWN WIN_N 0 {ramp_samples}
VWP WIN_P 0 {tper}

* CONVERTER
XDUT VIP VIN VREFP VREFN CLK MODEQ CAL
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 TRIM7 TRIM8 TRIM9 TRIM10 TRIM11 TRIM12 TRIM13 TRIM14 TRIM15 TRIM16 TRIM17 TRIM18 TRIM19 TRIM20 TRIM21 TRIM22 TRIM23 TRIM24 TRIM25 TRIM26 TRIM27 TRIM28 TRIM29 TRIM30 TRIM31 TRIM32 TRIM33 TRIM34 TRIM35 TRIM36 TRIM37 TRIM38 TRIM39 TRIM40 TRIM41
+ T0 T1 T2 T3 T4 T5 T6 VDDA 0 sumflash

* T outputs drive standard-cell inputs of the logic
XLT0 T0 0 cparasitic c=5f
XLT1 T1 0 cparasitic c=5f
XLT2 T2 0 cparasitic c=5f
XLT3 T3 0 cparasitic c=5f
XLT4 T4 0 cparasitic c=5f
XLT5 T5 0 cparasitic c=5f
XLT6 T6 0 cparasitic c=5f

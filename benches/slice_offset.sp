* slice offset: thresholds of the drawn centre and outermost slices without mismatch, from slow input ramps at the sample clock
.include ../spice/ladder.spice
.include ../spice/bias.spice
.include ../spice/dda_cell.spice
.include ../spice/clkdrv.spice
.include ../spice/latch.spice

* SUPPLIES, REFERENCES AND BIAS
VVDDA VDDA 0 {vdd}
VVREFP REFP_SRC 0 0.90
VVREFN REFN_SRC 0 0.80
RREFP REFP_SRC VREFP 10
RREFN REFN_SRC VREFN 10
XLAD VREFP VREFN TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 0 ladder
XBIAS TAP6 TAP2 VBN VBT VDDA 0 bias
VMODE MODE 0 {mode*vddd}
VFCLK FCLK 0 {fclk}
VLEVEL LEVEL 0 {vdd}

* CLOCK
VCLK CLK_SRC 0 PULSE(0 {vdd} {0.5/fclk - 15p} 30p 30p {0.5/fclk - 30p} {1/fclk})
RCLK CLK_SRC CLK 50
XCLK CLK CLKL VDDA 0 clkdrv

* INPUT RAMPS THROUGH 50 OHM
* two decisions at the low end, then 0.25 mV a period up to the high end, around the centre
* slice's threshold and the outermost one's
.param cm=0.85 low=-1.5m high=1.5m outer=0.075
.param t_ramp={2/fclk} t_end={14/fclk}
VINP INP_SRC 0 PWL(0 {cm + low/2} {t_ramp} {cm + low/2} {t_end} {cm + high/2})
VINN INN_SRC 0 PWL(0 {cm - low/2} {t_ramp} {cm - low/2} {t_end} {cm - high/2})
VOUP OUP_SRC 0 PWL(0 {cm + (outer + low)/2} {t_ramp} {cm + (outer + low)/2} {t_end} {cm + (outer + high)/2})
VOUN OUN_SRC 0 PWL(0 {cm - (outer + low)/2} {t_ramp} {cm - (outer + low)/2} {t_end} {cm - (outer + high)/2})
RINP INP_SRC INP 50
RINN INN_SRC INN 50
ROUP OUP_SRC OUP 50
ROUN OUN_SRC OUN 50

* CENTRE AND OUTERMOST SLICES AT ZERO TRIM, FIVE LATCHES FOR THE REST OF THE CLOCK LOAD
XS INP INN TAP4 TAP4 0 CLKL 0 0 0 0 0 0 MODE VBN VBT OUT VDDA 0 slice
XO OUP OUN TAP7 TAP1 0 CLKL 0 0 0 0 0 0 MODE VBN VBT OUT_OUTER VDDA 0 slice
XL0 VDDA 0 CLKL L0P L0N VDDA 0 latch
XL1 VDDA 0 CLKL L1P L1N VDDA 0 latch
XL2 VDDA 0 CLKL L2P L2N VDDA 0 latch
XL3 VDDA 0 CLKL L3P L3N VDDA 0 latch
XL4 VDDA 0 CLKL L4P L4N VDDA 0 latch

* WIRE AND OUTPUT LOADS
XW1 CLKL 0 cparasitic c=40f
XW2 VBN 0 cparasitic c=40f
XW3 VBT 0 cparasitic c=40f
XW4 OUT 0 cparasitic c=15f
XW5 OUT_OUTER 0 cparasitic c=15f

.tran 5p {15/fclk} 0 20p

.control
save v(clkl) v(out) v(out_outer) v(inp) v(inn) v(oup) v(oun) v(tap7) v(tap1) v(fclk) v(level)
run
let period = 1/v(fclk)[0]
let half = v(level)[0]/2
let t_ramp = 2*period
let t_stop = 15*period
let input = v(inp) - v(inn)
let input_outer = v(oup) - v(oun) - v(tap7) + v(tap1)

* OUTPUTS LOW AFTER THE DECISIONS AT THE LOW END
let before = half
let before_outer = half
meas tran before find v(out) at=$&t_ramp
meas tran before_outer find v(out_outer) at=$&t_ramp

* FIRST HIGH DECISION AND THE LATCH EDGE THAT MADE IT
* A failed measure keeps the value set before it, so each one starts out of range.
let t_high = -1
let t_high_outer = -1
meas tran t_high when v(out)=$&half rise=1 from=$&t_ramp to=$&t_stop
meas tran t_high_outer when v(out_outer)=$&half rise=1 from=$&t_ramp to=$&t_stop
let edge = -1
let edge_outer = -1
if t_high > t_ramp
  meas tran edge when v(clkl)=$&half rise=last from=$&t_ramp to=$&t_high
end
if t_high_outer > t_ramp
  meas tran edge_outer when v(clkl)=$&half rise=last from=$&t_ramp to=$&t_high_outer
end

* the threshold lies between the inputs at that edge and at the one before
if (before < half) & (edge > t_ramp + period)
  let edge_before = edge - period
  meas tran input_high find input at=$&edge
  meas tran input_low find input at=$&edge_before
  let offset_mv = (input_high + input_low)/2*1e3
  echo "offset_mv = $&offset_mv"
end
* the outermost slice's, against the ladder's own 75 mV
if (before_outer < half) & (edge_outer > t_ramp + period)
  let edge_before = edge_outer - period
  meas tran outer_high find input_outer at=$&edge_outer
  meas tran outer_low find input_outer at=$&edge_before
  let offset_outer_mv = (outer_high + outer_low)/2*1e3
  echo "offset_outer_mv = $&offset_outer_mv"
end
quit
.endc
.end

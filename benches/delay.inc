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
* CLK falls through mid-rail at n/fclk, so every track half starts there
VCLK CLK_SRC 0 PULSE(0 {vdd} {0.5/fclk - 15p} 30p 30p {0.5/fclk - 30p} {1/fclk})
RCLK CLK_SRC CLK 50
XCLK CLK CLKL VDDA 0 clkdrv

* INPUT STEPS THROUGH 50 OHM
* the steps start the third track half, after two decisions have set every output
.param cm=0.85 lsb=0.025 over=0.002 outer=0.075
.param t_step={2/fclk}
VCUP CUP_SRC 0 PWL(0 {cm - lsb/2} {t_step - 15p} {cm - lsb/2} {t_step + 15p} {cm + over/2})
VCUN CUN_SRC 0 PWL(0 {cm + lsb/2} {t_step - 15p} {cm + lsb/2} {t_step + 15p} {cm - over/2})
VCDP CDP_SRC 0 PWL(0 {cm + lsb/2} {t_step - 15p} {cm + lsb/2} {t_step + 15p} {cm - over/2})
VCDN CDN_SRC 0 PWL(0 {cm - lsb/2} {t_step - 15p} {cm - lsb/2} {t_step + 15p} {cm + over/2})
VOUP OUP_SRC 0 PWL(0 {cm + (outer - lsb)/2} {t_step - 15p} {cm + (outer - lsb)/2} {t_step + 15p} {cm + (outer + over)/2})
VOUN OUN_SRC 0 PWL(0 {cm - (outer - lsb)/2} {t_step - 15p} {cm - (outer - lsb)/2} {t_step + 15p} {cm - (outer + over)/2})
VODP ODP_SRC 0 PWL(0 {cm + (outer + lsb)/2} {t_step - 15p} {cm + (outer + lsb)/2} {t_step + 15p} {cm + (outer - over)/2})
VODN ODN_SRC 0 PWL(0 {cm - (outer + lsb)/2} {t_step - 15p} {cm - (outer + lsb)/2} {t_step + 15p} {cm - (outer - over)/2})
RCUP CUP_SRC CUP 50
RCUN CUN_SRC CUN 50
RCDP CDP_SRC CDP 50
RCDN CDN_SRC CDN 50
ROUP OUP_SRC OUP 50
ROUN OUN_SRC OUN 50
RODP ODP_SRC ODP 50
RODN ODN_SRC ODN 50

* TWO CENTRE AND TWO OUTERMOST SLICES AT ZERO TRIM, THREE LATCHES FOR THE REST OF THE CLOCK LOAD
XCU CUP CUN TAP4 TAP4 0 CLKL 0 0 0 0 0 0 MODE VBN VBT OUT_CU VDDA 0 slice
XCD CDP CDN TAP4 TAP4 0 CLKL 0 0 0 0 0 0 MODE VBN VBT OUT_CD VDDA 0 slice
XOU OUP OUN TAP7 TAP1 0 CLKL 0 0 0 0 0 0 MODE VBN VBT OUT_OU VDDA 0 slice
XOD ODP ODN TAP7 TAP1 0 CLKL 0 0 0 0 0 0 MODE VBN VBT OUT_OD VDDA 0 slice
XL0 VDDA 0 CLKL L0P L0N VDDA 0 latch
XL1 VDDA 0 CLKL L1P L1N VDDA 0 latch
XL2 VDDA 0 CLKL L2P L2N VDDA 0 latch

* WIRE AND OUTPUT LOADS
* each output sees 20 fF with the slice's own 5 fF
XW1 CLKL 0 cparasitic c=40f
XW2 VBN 0 cparasitic c=40f
XW3 VBT 0 cparasitic c=40f
XW4 OUT_CU 0 cparasitic c=15f
XW5 OUT_CD 0 cparasitic c=15f
XW6 OUT_OU 0 cparasitic c=15f
XW7 OUT_OD 0 cparasitic c=15f

.tran 2p {t_step + 1.5/fclk} 0 10p

* the including deck sets top_case to 1 where it adds the macro of delay_top.inc
.csparam top_case={top_case}

.control
* THRESHOLD OF THE MACRO'S T6
* A failed operating point leaves the threshold unknown, so the macro's step is not measured.
set top_ready = 0
if top_case > 0
  set store = "$curplot"
  op
  set result = "$curplot"
  strcmp same "$result" "$store"
  if $same ne 0
    let threshold = v(xdut.tap7) - v(xdut.tap1)
    let top_threshold_mv = threshold*1000
    echo "top_threshold_mv = $&top_threshold_mv"
    alterparam top_threshold = $&threshold
    reset
    set top_ready = 1
  else
    echo "delay: the operating point failed, so T6's threshold is unknown"
  end
end

save v(clkl) v(out_cu) v(out_cd) v(out_ou) v(out_od) v(fclk) v(level)
if $top_ready > 0
  save v(xdut.clkl) v(t6)
end
run
let period = 1/v(fclk)[0]
let half = v(level)[0]/2
let t_step = 2*period
let t_stop = t_step + 1.5*period

* LATCH EDGE OF THE TRACK HALF THAT HOLDS THE STEP
let edge = -1
meas tran edge when v(clkl)=$&half rise=1 from=$&t_step
let valid = 1
if edge < t_step
  let valid = 0
  let edge = t_step
end

* A failed measure keeps the value set before it, so each crossing starts below the edge and
* counts only when it lands after it, with the output on the far side of mid-rail at the edge.
let before_cu = half
let before_cd = half
let before_ou = half
let before_od = half
meas tran before_cu find v(out_cu) at=$&edge
meas tran before_cd find v(out_cd) at=$&edge
meas tran before_ou find v(out_ou) at=$&edge
meas tran before_od find v(out_od) at=$&edge
let cross_cu = -1
let cross_cd = -1
let cross_ou = -1
let cross_od = -1
meas tran cross_cu when v(out_cu)=$&half rise=1 from=$&edge to=$&t_stop
meas tran cross_cd when v(out_cd)=$&half fall=1 from=$&edge to=$&t_stop
meas tran cross_ou when v(out_ou)=$&half rise=1 from=$&edge to=$&t_stop
meas tran cross_od when v(out_od)=$&half fall=1 from=$&edge to=$&t_stop

* MACRO'S T6, FROM ITS OWN LATCH EDGE
let valid_top = 0
let edge_top = t_step
let before_top = half
let cross_top = -1
if $top_ready > 0
  let edge_top = -1
  meas tran edge_top when v(xdut.clkl)=$&half rise=1 from=$&t_step
  if edge_top < t_step
    let edge_top = t_step
  else
    let valid_top = 1
  end
  meas tran before_top find v(t6) at=$&edge_top
  meas tran cross_top when v(t6)=$&half fall=1 from=$&edge_top to=$&t_stop
end

* FIGURES
let worst = 0
let found = 0
if valid > 0
  if (cross_cu > edge) & (before_cu < half)
    let delay_centre_up_ns = (cross_cu - edge)*1e9
    echo "delay_centre_up_ns = $&delay_centre_up_ns"
    let worst = delay_centre_up_ns
    let found = found + 1
  end
  if (cross_cd > edge) & (before_cd > half)
    let delay_centre_down_ns = (cross_cd - edge)*1e9
    echo "delay_centre_down_ns = $&delay_centre_down_ns"
    if delay_centre_down_ns > worst
      let worst = delay_centre_down_ns
    end
    let found = found + 1
  end
  if (cross_ou > edge) & (before_ou < half)
    let delay_outer_up_ns = (cross_ou - edge)*1e9
    echo "delay_outer_up_ns = $&delay_outer_up_ns"
    if delay_outer_up_ns > worst
      let worst = delay_outer_up_ns
    end
    let found = found + 1
  end
  if (cross_od > edge) & (before_od > half)
    let delay_outer_down_ns = (cross_od - edge)*1e9
    echo "delay_outer_down_ns = $&delay_outer_down_ns"
    if delay_outer_down_ns > worst
      let worst = delay_outer_down_ns
    end
    let found = found + 1
  end
end
if valid_top > 0
  if (cross_top > edge_top) & (before_top > half)
    let delay_top_down_ns = (cross_top - edge_top)*1e9
    echo "delay_top_down_ns = $&delay_top_down_ns"
    if delay_top_down_ns > worst
      let worst = delay_top_down_ns
    end
    let found = found + 1
  end
end
* the worst is printed only when every step was measured, so a missing one fails the row
if found > 3 + top_case
  let delay_ns = worst
  echo "delay_ns = $&delay_ns"
end
* without quit a batch run simulates the deck a second time
quit
.endc

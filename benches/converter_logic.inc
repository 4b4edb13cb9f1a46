* Calibration by the offset search in RTL, co-simulated. The including deck sets start_fast (1: the
* MODE pin starts high and falls at t_switch) and t_release (s, RST_N rising).

.param t_switch=1.1u

* OFFSET SEARCH CONTROLS
VCAL CLK_CAL 0 PULSE(0 {vddd} 2.5n 30p 30p {5n - 30p} 10n)
VRST RST_N 0 PWL(0 0 {t_release} 0 {t_release + 30p} {vddd})
VMODE MODE_PIN 0 PWL(0 {start_fast*vddd + (1 - start_fast)*mode*vddd} {t_switch} {start_fast*vddd + (1 - start_fast)*mode*vddd}
+ {t_switch + 30p} {mode*vddd})

* OFFSET SEARCH
XLOGIC CLK_CAL RST_N MODE_PIN CLK T0 T1 T2 T3 T4 T5 T6 MODEQ CAL
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 TRIM7 TRIM8 TRIM9 TRIM10 TRIM11 TRIM12 TRIM13 TRIM14 TRIM15 TRIM16 TRIM17 TRIM18 TRIM19 TRIM20 TRIM21 TRIM22 TRIM23 TRIM24 TRIM25 TRIM26 TRIM27 TRIM28 TRIM29 TRIM30 TRIM31 TRIM32 TRIM33 TRIM34 TRIM35 TRIM36 TRIM37 TRIM38 TRIM39 TRIM40 TRIM41 READY FAULT offset_search_xspice

* In a run without mismatch the seven comparators decide every calibration vote from exactly zero.
* With the configuration's 1 Tohm shunt a typ fast run stopped on a too small time step at 239 to
* 274 ns, and with trapezoidal integration at 67 ns. A 1 Gohm shunt on every node (1 nA at 1 V)
* runs it through with the configuration's 1e-13 C. A relative tolerance of 2e-3 then keeps the
* fast run under 20 minutes of CPU, with the same codes and thresholds within 1e-4 LSB.
* With the stages' equalisers and their decision gates the typ runs stopped again as the seven
* latches decided, fast at 302 ns and LP at 945 ns. No one setting ran both through: fast runs
* with gmin at 1e-11 S, LP with gmin at 1e-10 S and the charge tolerance at 1e-14 C, which stops
* fast at 69 ns (design notes, Simulation). The control section sets them by mode.
.option rshunt=1e9 reltol=2e-3
.csparam fast_mode={mode}

* Only the ramp is kept, which keeps the record small.
* The largest step is 150 ps in fast mode and 200 ps in LP. At 400 ps a slow_cold LP sample
* stopped on a too small step. In fast mode the typ run on the schematic stopped at 954 ns with
* 100 ps, in the regeneration after the search's last decision, where ngspice failed at every
* step down to 1e-21 s although a restart from the same node voltages decides there, and the
* extracted slice with its fringe capacitors stopped at 64 ns with 200 ps; both ran through with
* 150 ps (design notes, Simulation).
.tran 10p {t_stop} {ramp_t1 - 2*tper} {mode > 0.5 ? 150e-12 : 200e-12}
.control
set wr_singlescale
set wr_vecnames
if fast_mode > 0.5
  option gmin=1e-11
else
  option gmin=1e-10 chgtol=1e-14
end
run
let level = v(vdda)[0]
* signed trim codes at the start of the ramp, positive where SIGN is set
let trim_code_0 = (16*v(trim4)[0] + 8*v(trim3)[0] + 4*v(trim2)[0] + 2*v(trim1)[0] + v(trim0)[0])/level*(2*v(trim5)[0]/level - 1)
let trim_code_1 = (16*v(trim10)[0] + 8*v(trim9)[0] + 4*v(trim8)[0] + 2*v(trim7)[0] + v(trim6)[0])/level*(2*v(trim11)[0]/level - 1)
let trim_code_2 = (16*v(trim16)[0] + 8*v(trim15)[0] + 4*v(trim14)[0] + 2*v(trim13)[0] + v(trim12)[0])/level*(2*v(trim17)[0]/level - 1)
let trim_code_3 = (16*v(trim22)[0] + 8*v(trim21)[0] + 4*v(trim20)[0] + 2*v(trim19)[0] + v(trim18)[0])/level*(2*v(trim23)[0]/level - 1)
let trim_code_4 = (16*v(trim28)[0] + 8*v(trim27)[0] + 4*v(trim26)[0] + 2*v(trim25)[0] + v(trim24)[0])/level*(2*v(trim29)[0]/level - 1)
let trim_code_5 = (16*v(trim34)[0] + 8*v(trim33)[0] + 4*v(trim32)[0] + 2*v(trim31)[0] + v(trim30)[0])/level*(2*v(trim35)[0]/level - 1)
let trim_code_6 = (16*v(trim40)[0] + 8*v(trim39)[0] + 4*v(trim38)[0] + 2*v(trim37)[0] + v(trim36)[0])/level*(2*v(trim41)[0]/level - 1)
print trim_code_0 trim_code_1 trim_code_2 trim_code_3 trim_code_4 trim_code_5 trim_code_6
wrdata codes.txt v(clk) v(ramp) v(ready) v(fault) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(win_t1) v(win_n) v(win_p) v(vdda) v(refp_src) i(vvdda) i(vvrefp)
* Without quit a batch run simulates the deck a second time, where the co-simulated RTL can't
* restart and .meas reports failures.
quit
.endc

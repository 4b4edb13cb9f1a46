* trim: input-referred trim step between every two adjacent codes, and trim range, of the centre and outermost slices
.include ../spice/bias.spice
.include ../spice/dda_cell.spice

.param mode=1 sign=1
.include two_slices.inc

* Each slice sits at its threshold in track, so the DDA output is referred to the input by the
* DDA's own slope there, and a code's shift is that output change over the slope. The signed code
* runs from -31 (SIGN low, every bit set) to 31, so the shift rises with the code and a negative
* step between adjacent codes is a non-monotonic one.
*
* Every code is its own operating point. Newton does not reach a code from the solution of the
* code before: PSP103 has no voltage limiting, and the dump switch and inverter of every bit that
* changes take steps far past the rails. A DC sweep of the code therefore failed itl2 Newton steps
* at almost every code before its dynamic gmin stepping, which starts from zero. Smaller code steps
* with the bits ramped between codes failed as often. An op with noopiter goes to gmin stepping at
* once, and a gmin factor of 3 in place of 10 takes fewer Newton steps in all; together they took
* 43 % fewer iterations than the sweep, with the same figures to 1e-5 mV.
.option noopiter gminfactor=3
.control

* SLOPE AT THE THRESHOLD
* the first and last points hold both inputs at threshold and 1 mV above it
dc vdc 0 0.001 0.001 vdo 0.075 0.076 0.001
let out_c = v(xc3.o1p) - v(xc3.o1n)
let out_o = v(xc6.o1p) - v(xc6.o1n)
let slope_c = (out_c[3] - out_c[0])/0.001
let slope_o = (out_o[3] - out_o[0])/0.001
set slope_c = "$&slope_c"
set slope_o = "$&slope_o"

* SIGN HIGH, 31 DOWN TO 0
* a failed op leaves the last plot current, which voids the figures
set failed = 0
setplot new
set store = "$curplot"
let code = 31 - vector(32)
let out_c = vector(32)
let out_o = vector(32)
let k = 0
while k lt 32
  alter vcode dc = {$store}.code[{$store}.k]
  op
  set result = "$curplot"
  setplot $store
  strcmp same "$result" "$store"
  if $same eq 0
    set failed = 1
    break
  end
  let out_c[k] = {$result}.v(xc3.o1p) - {$result}.v(xc3.o1n)
  let out_o[k] = {$result}.v(xc6.o1p) - {$result}.v(xc6.o1n)
  destroy $result
  let k = k + 1
end
setscale code
let zero_c = out_c[31]
let zero_o = out_o[31]
set zero_c = "$&zero_c"
set zero_o = "$&zero_o"
let shift_c = (zero_c - out_c)/$slope_c*1000
let shift_o = (zero_o - out_o)/$slope_o*1000
* the transfer for the datasheet: code, then the centre and outermost shifts in mV
wrdata trim_sign_high.txt shift_c shift_o
let step_c = shift_c[0,30] - shift_c[1,31]
let step_o = shift_o[0,30] - shift_o[1,31]
let step_high = vecmax(step_c)
let step_low = vecmin(step_c)
if vecmax(step_o) > step_high
  let step_high = vecmax(step_o)
end
if vecmin(step_o) < step_low
  let step_low = vecmin(step_o)
end
let range_low = shift_c[0]
if shift_o[0] < range_low
  let range_low = shift_o[0]
end
set step_high = "$&step_high"
set step_low = "$&step_low"
set range_low = "$&range_low"

* SIGN LOW, -31 UP TO 0
setplot new
set store = "$curplot"
let code = vector(32) - 31
let out_c = vector(32)
let out_o = vector(32)
let k = 0
while k lt 32
  alter vcode dc = {$store}.code[{$store}.k]
  op
  set result = "$curplot"
  setplot $store
  strcmp same "$result" "$store"
  if $same eq 0
    set failed = 1
    break
  end
  let out_c[k] = {$result}.v(xc3.o1p) - {$result}.v(xc3.o1n)
  let out_o[k] = {$result}.v(xc6.o1p) - {$result}.v(xc6.o1n)
  destroy $result
  let k = k + 1
end
setscale code
let shift_c = ($zero_c - out_c)/$slope_c*1000
let shift_o = ($zero_o - out_o)/$slope_o*1000
wrdata trim_sign_low.txt shift_c shift_o
let step_c = shift_c[1,31] - shift_c[0,30]
let step_o = shift_o[1,31] - shift_o[0,30]

let trim_step_mv = $step_high
let trim_step_min_mv = $step_low
let trim_range_mv = $range_low
if vecmax(step_c) > trim_step_mv
  let trim_step_mv = vecmax(step_c)
end
if vecmax(step_o) > trim_step_mv
  let trim_step_mv = vecmax(step_o)
end
if vecmin(step_c) < trim_step_min_mv
  let trim_step_min_mv = vecmin(step_c)
end
if vecmin(step_o) < trim_step_min_mv
  let trim_step_min_mv = vecmin(step_o)
end
if -shift_c[0] < trim_range_mv
  let trim_range_mv = -shift_c[0]
end
if -shift_o[0] < trim_range_mv
  let trim_range_mv = -shift_o[0]
end
if $failed eq 0
  print trim_step_mv trim_step_min_mv trim_range_mv
else
  echo "trim: an operating point failed"
end
quit
.endc
.end

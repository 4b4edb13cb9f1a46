* trim: input-referred trim step and range of the centre and outermost slices
.include ../spice/slice.spice
.include ../spice/preamp.spice
.include ../spice/dda.spice
.include ../spice/gain.spice
.include ../spice/bias.spice
.include ../spice/dda_cell.spice

.param mode=1 sign=1
.include two_slices.inc

* Each slice sits at its threshold in track, so the DDA output is referred to the input by the
* DDA's own slope there, and a code's shift is that output change over the slope.
.control
op
let level = v(vdda)
set level = "$&level"
let zero_c = v(xc3.o1p) - v(xc3.o1n)
let zero_o = v(xc6.o1p) - v(xc6.o1n)
set zero_c = "$&zero_c"
set zero_o = "$&zero_o"
alter vdc dc = 0.001
alter vdo dc = 0.076
op
let slope_c = (v(xc3.o1p) - v(xc3.o1n) - $zero_c)/0.001
let slope_o = (v(xc6.o1p) - v(xc6.o1n) - $zero_o)/0.001
set slope_c = "$&slope_c"
set slope_o = "$&slope_o"
alter vdc dc = 0
alter vdo dc = 0.075

* each bit alone, then full scale of either sign
set steps = ""
foreach bit 0 1 2 3 4
  alter vb$bit dc = $level
  op
  let shift_c = ($zero_c - v(xc3.o1p) + v(xc3.o1n))/$slope_c/2^$bit*1000
  let shift_o = ($zero_o - v(xc6.o1p) + v(xc6.o1n))/$slope_o/2^$bit*1000
  set steps = ( $steps "$&shift_c" "$&shift_o" )
  alter vb$bit dc = 0
end
foreach bit 0 1 2 3 4
  alter vb$bit dc = $level
end
op
let range_c = ($zero_c - v(xc3.o1p) + v(xc3.o1n))/$slope_c*1000
let range_o = ($zero_o - v(xc6.o1p) + v(xc6.o1n))/$slope_o*1000
set ranges = ( "$&range_c" "$&range_o" )
alter vsign dc = 0
op
let negative_c = (v(xc3.o1p) - v(xc3.o1n) - $zero_c)/$slope_c*1000
let negative_o = (v(xc6.o1p) - v(xc6.o1n) - $zero_o)/$slope_o*1000
set ranges = ( $ranges "$&negative_c" "$&negative_o" )

let trim_step_mv = 0
let trim_step_low_mv = 1e3
foreach value $steps
  if $value > trim_step_mv
    let trim_step_mv = $value
  end
  if $value < trim_step_low_mv
    let trim_step_low_mv = $value
  end
end
let trim_range_mv = 1e3
foreach value $ranges
  if $value < trim_range_mv
    let trim_range_mv = $value
  end
end
print trim_step_mv trim_step_low_mv trim_range_mv
.endc
.end

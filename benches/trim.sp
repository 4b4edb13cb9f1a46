* trim: trim step and range of the centre and outermost slices over every code, and their threshold after trim at the edges of the input common-mode range
.include ../spice/bias.spice
.include ../spice/dda_cell.spice

.param mode=1 cm_low=0.84 cm_high=0.86
* small preamplifier outputs decide the search, so Newton converges to 1e-4
.option reltol=1e-4
.include reference.inc
VMODE MODE 0 {mode*vdd}
VCAL CAL 0 {vddd}

* INPUTS THROUGH 50 OHM
* INPUT sets both slices' input difference from their ideal thresholds (0 and 75 mV)
VINPUT INPUT 0 0
VOUTER INPUTO INPUT 0.075
VCM CM 0 0.85
* the edges of the common-mode range, read by the control section
VLOW LOW 0 {cm_low}
VHIGH HIGH 0 {cm_high}
ECP INCP_SRC CM INPUT 0 0.5
ECN INCN_SRC CM INPUT 0 -0.5
EOP INOP_SRC CM INPUTO 0 0.5
EON INON_SRC CM INPUTO 0 -0.5
RCP INCP_SRC INCP 50
RCN INCN_SRC INCN 50
ROP INOP_SRC INOP 50
RON INON_SRC INON 50

* TRIM CODES, ONE SET A SLICE
VSIGNC SIGNC 0 0
VC4 C4 0 0
VC3 C3 0 0
VC2 C2 0 0
VC1 C1 0 0
VC0 C0 0 0
VSIGNO SIGNO 0 0
VO4 O4 0 0
VO3 O3 0 0
VO2 O2 0 0
VO1 O1 0 0
VO0 O0 0 0

XC3 INCP INCN TAP4 TAP4 CAL 0 SIGNC C4 C3 C2 C1 C0 MODE VBN VBT OUTC VDDA 0 slice
XC6 INOP INON TAP7 TAP1 CAL 0 SIGNO O4 O3 O2 O1 O0 MODE VBN VBT OUTO VDDA 0 slice

* Every trim code is its own operating point. Newton does not reach a code from the solution of the
* code before: PSP103 has no voltage limiting, and the dump switch and inverter of every bit that
* changes take steps far past the rails. A DC sweep of the code therefore failed itl2 Newton steps
* at almost every code before its dynamic gmin stepping, which starts from zero. Smaller code steps
* with the bits ramped between codes failed as often. An op with noopiter goes to gmin stepping at
* once, and a gmin factor of 3 in place of 10 takes fewer Newton steps in all; together they took
* 43 % fewer iterations than the sweep, with the same figures to 1e-5 mV.
.option noopiter gminfactor=3

* The search of the offset search block on the sign of each preamplifier's DC output with CAL high:
* SIGN is the polarity at zero trim, and each of B4 to B0 is kept while the polarity stays. With CAL
* low each trimmed threshold is then found on a DC sweep of the input at both edges of the common
* mode, and its error is taken from the ideal threshold.
.control

* CALIBRATION AT THE REFERENCE COMMON MODE
* vectors belong to the plot of their analysis, so the search state is kept in variables
op
let level = v(vdda)
set level = "$&level"
let edge = v(low)
set low = "$&edge"
let edge = v(high)
set high = "$&edge"
let edge = v(high) - v(low)
set span = "$&edge"
let sign = v(xc3.o4p) gt v(xc3.o4n)
set sign_c = "$&sign"
let drive = sign*level
alter vsignc dc = $&drive
let sign = v(xc6.o4p) gt v(xc6.o4n)
set sign_o = "$&sign"
let drive = sign*level
alter vsigno dc = $&drive
set code_c = 0
set code_o = 0
foreach bit 4 3 2 1 0
  alter vc$bit dc = $level
  alter vo$bit dc = $level
  op
  let positive = v(xc3.o4p) gt v(xc3.o4n)
  if positive eq $sign_c
    let code = $code_c + 2^$bit
    set code_c = "$&code"
  else
    alter vc$bit dc = 0
  end
  let positive = v(xc6.o4p) gt v(xc6.o4n)
  if positive eq $sign_o
    let code = $code_o + 2^$bit
    set code_o = "$&code"
  else
    alter vo$bit dc = 0
  end
end

* TRIMMED THRESHOLDS AT BOTH EDGES
alter vcal dc = 0
dc vinput -0.015 0.015 0.001 vcm $low $high $span
let points = 31
let found = 0
let threshold_error_mv = 0
foreach slice xc3 xc6
  let out = v({$slice}.o4p) - v({$slice}.o4n)
  let edge = 0
  while edge < 2
    let k = edge*points
    let last = k + points - 1
    let done = 0
    while k < last
      if done eq 0
        if out[k] le 0
          if out[k + 1] gt 0
            let input = -0.015 + (k - edge*points)*0.001
            let crossing = input - out[k]*0.001/(out[k + 1] - out[k])
            let done = 1
            let found = found + 1
            if abs(crossing)*1000 gt threshold_error_mv
              let threshold_error_mv = abs(crossing)*1000
            end
          end
        end
      end
      let k = k + 1
    end
    let edge = edge + 1
  end
end

* a threshold outside the sweep leaves its figure unprinted, so the row fails
if found eq 4
  print threshold_error_mv
else
  echo "trim: $&found of 4 thresholds within 15 mV of the ideal"
end
let trim_centre = (2*$sign_c - 1)*$code_c
let trim_outer = (2*$sign_o - 1)*$code_o
print trim_centre trim_outer

* TRIM STEP AND RANGE
* Each slice sits at its threshold in track with CAL low, so the DDA output is referred to the
* input by the DDA's own slope there, and a code's shift is that output change over the slope. The
* signed code runs from -31 (SIGN low, every bit set) to 31, so the shift rises with the code and a
* negative step between adjacent codes is a non-monotonic one. Both slices take the same code, and
* code 0 keeps SIGN high.

* SLOPE AT THE THRESHOLD
* both inputs at threshold and 1 mV above it, at code 0
alter vsignc dc = $level
alter vsigno dc = $level
foreach bit 4 3 2 1 0
  alter vc$bit dc = 0
  alter vo$bit dc = 0
end
dc vinput 0 0.001 0.001
let out_c = v(xc3.o1p) - v(xc3.o1n)
let out_o = v(xc6.o1p) - v(xc6.o1n)
let slope_c = (out_c[1] - out_c[0])/0.001
let slope_o = (out_o[1] - out_o[0])/0.001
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
  let drive = (code[k] gt -0.5)*$level
  alter vsignc dc = $&drive
  alter vsigno dc = $&drive
  foreach bit 4 3 2 1 0
    let drive = (floor(abs(code[k])/2^$bit) - 2*floor(abs(code[k])/2^($bit + 1)))*$level
    alter vc$bit dc = $&drive
    alter vo$bit dc = $&drive
  end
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
  let drive = (code[k] gt -0.5)*$level
  alter vsignc dc = $&drive
  alter vsigno dc = $&drive
  foreach bit 4 3 2 1 0
    let drive = (floor(abs(code[k])/2^$bit) - 2*floor(abs(code[k])/2^($bit + 1)))*$level
    alter vc$bit dc = $&drive
    alter vo$bit dc = $&drive
  end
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

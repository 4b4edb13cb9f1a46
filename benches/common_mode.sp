* common_mode: threshold after trim of the centre and outermost slices at the edges of the input common-mode range
.include ../spice/bias.spice
.include ../spice/dda_cell.spice

.param mode=1 cm_low=0.84 cm_high=0.86
* small preamplifier outputs decide the search, so Newton converges to 1e-4
.option reltol=1e-4 noopiter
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
  echo "common_mode: $&found of 4 thresholds within 15 mV of the ideal"
end
let trim_centre = (2*$sign_c - 1)*$code_c
let trim_outer = (2*$sign_o - 1)*$code_o
print trim_centre trim_outer
quit
.endc
.end

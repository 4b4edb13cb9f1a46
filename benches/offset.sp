* offset: raw and trimmed offset of the centre and outermost slices by bisection, the trim found by a search on their own decisions
.include ../spice/bias.spice
.include ../spice/dda_cell.spice

* SUPPLIES, REFERENCES AND BIAS
.param mode=1 fclk=4e8 search=1
* The configuration's 1e-13 C charge tolerance moved the trip points by up to 0.16 mV, and stopped
* one fast_hot sample on a too small time step. Two more fast_hot samples stopped on node VREFP,
* which the 10 ohm source leaves with almost no capacitance, so the reference pins carry 1 pF of
* decoupling and every node a 10 Gohm shunt.
.option chgtol=1e-14 rshunt=1e10
VVDDA VDDA 0 {vdd}
VVREFP REFP_SRC 0 0.90
VVREFN REFN_SRC 0 0.80
RREFP REFP_SRC VREFP 10
RREFN REFN_SRC VREFN 10
CREFP VREFP 0 1p
CREFN VREFN 0 1p
XLAD VREFP VREFN TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 0 ladder
XBIAS TAP6 TAP2 VBN VBT VDDA 0 bias
VFCLK FCLK 0 {fclk}
* search=0 ends the run after the raw bisection, for rows of the offset before trim alone
VSEARCH SEARCH 0 {search}
VLEVEL LEVEL 0 {vdd}
VLOGIC LOGIC 0 {vddd}

* CLOCK
VCLK CLK_SRC 0 PULSE(0 {vdd} {0.5/fclk - 15p} 30p 30p {0.5/fclk - 30p} {1/fclk})
RCLK CLK_SRC CLK 50
XCLK CLK CLKL VDDA 0 clkdrv

* MODE, CAL AND TRIM AS THE LOGIC DRIVES THEM
* 2 kohm stands for the output of a small standard cell and gives the steps real edges
VMODE MODE_SRC 0 {mode*vddd}
RMODE MODE_SRC MODEQ 2k
VCAL CAL_SRC 0 0
RCAL CAL_SRC CAL 2k
VS3 S3_SRC 0 0
VB3_4 B3_4_SRC 0 0
VB3_3 B3_3_SRC 0 0
VB3_2 B3_2_SRC 0 0
VB3_1 B3_1_SRC 0 0
VB3_0 B3_0_SRC 0 0
VS6 S6_SRC 0 0
VB6_4 B6_4_SRC 0 0
VB6_3 B6_3_SRC 0 0
VB6_2 B6_2_SRC 0 0
VB6_1 B6_1_SRC 0 0
VB6_0 B6_0_SRC 0 0
RS3 S3_SRC S3 2k
RB3_4 B3_4_SRC B3_4 2k
RB3_3 B3_3_SRC B3_3 2k
RB3_2 B3_2_SRC B3_2 2k
RB3_1 B3_1_SRC B3_1 2k
RB3_0 B3_0_SRC B3_0 2k
RS6 S6_SRC S6 2k
RB6_4 B6_4_SRC B6_4 2k
RB6_3 B6_3_SRC B6_3 2k
RB6_2 B6_2_SRC B6_2 2k
RB6_1 B6_1_SRC B6_1 2k
RB6_0 B6_0_SRC B6_0 2k

* INPUTS THROUGH 50 OHM, ONE PAIR A SLICE SO THAT BOTH BISECTIONS RUN TOGETHER
* VSWEEP moves both together for the DC sweep, and rests at zero
VSWEEP SWEEP 0 0
VDC DIFFC SWEEP 0
VDO DIFFO SWEEP 0.075
VCM CM 0 0.85
ECP INCP_SRC CM DIFFC 0 0.5
ECN INCN_SRC CM DIFFC 0 -0.5
EOP INOP_SRC CM DIFFO 0 0.5
EON INON_SRC CM DIFFO 0 -0.5
RCP INCP_SRC INCP 50
RCN INCN_SRC INCN 50
ROP INOP_SRC INOP 50
RON INON_SRC INON 50

* CENTRE AND OUTERMOST SLICES
XC3 INCP INCN TAP4 TAP4 CAL CLKL S3 B3_4 B3_3 B3_2 B3_1 B3_0 MODEQ VBN VBT T3 VDDA 0 slice
XC6 INOP INON TAP7 TAP1 CAL CLKL S6 B6_4 B6_3 B6_2 B6_1 B6_0 MODEQ VBN VBT T6 VDDA 0 slice

* WIRE AND CLOCK LOADS
XW1 CLKL 0 cparasitic c=40f
XW2 VBN 0 cparasitic c=40f
XW3 VBT 0 cparasitic c=40f
* 40 fF stands for the clock pins of the other five latches and gives CLKL their edges within
* 2 ps; five latches in place of it would cost a third of the run
XW4 CLKL 0 cparasitic c=40f
XLT3 T3 0 cparasitic c=5f
XLT6 T6 0 cparasitic c=5f

.save v(fclk) v(level) v(logic) v(search) v(t3) v(t6) v(xc3.o4p) v(xc3.o4n) v(xc6.o4p) v(xc6.o4n)

* The offset search trims all seven slices at once from the majority of eight votes a bit, at
* 100 MHz; a noiseless run needs one vote, so the search below takes one decision a bit, sign first
* and then B4 down to B0, each bit kept while the slice still reads its first polarity.
* The raw bisection is centred on the preamplifier's DC crossing and spans 12.8 mV in seven
* decisions. The trip point lies within a few tenths of a millivolt of the crossing in fast mode,
* up to 3.5 mV from it in LP (outermost slice, slow_cold, seed 2: -15.56 and -19.11 mV). The
* trimmed one is centred on the threshold and spans 8 mV in seven. Each figure is the middle of
* its last interval, within 0.05 and 0.031 mV of the trip point, finer than the 0.1 mV that the
* figures keep; every further decision costs a sample period of transient.
* A decision is read 0.4 of a period after its latch edge, once the SR latch holds it, and the
* next input or trim is set there, which leaves the preamplifier 0.6 of a period to settle. A trim
* trial reaches 90 % of its step within 1.2 ns in fast mode (trim_settle bench, typ), and a bit and
* the sign after CAL rises are decided at least 8 ns after they are set (the offset search waits
* 40 ns). The first decision after CAL rose read the wrong sign on the drawn slice.
.control
op
let period_value = 1/v(fclk)
let half_value = v(level)/2
let wait_value = ceil((8e-9 - 0.6*period_value)/period_value) + 1
set period = "$&period_value"
* The largest step is a hundredth of the period, and no less than 50 ps: 50 ps in fast mode as
* before, 100 ps in LP, where 50 ps set most steps. At typ, seeds 1 and 2, LP gave the same codes
* and figures with 100 and 200 ps as with 50 ps.
let largest_value = 50e-12
if period_value/100 gt largest_value
  let largest_value = period_value/100
end
set largest = "$&largest_value"
set half = "$&half_value"
set wait = "$&wait_value"
set logic = "$&v(logic)"
set search = "$&v(search)"

* DC CROSSINGS
dc vsweep -0.032 0.032 0.004
let out_c = v(xc3.o4p) - v(xc3.o4n)
let out_o = v(xc6.o4p) - v(xc6.o4n)
let cross_c = 1
let cross_o = 1
meas dc cross_c when out_c=0
meas dc cross_o when out_o=0
let centre_valid = (abs(cross_c) lt 0.03) and (abs(cross_o) lt 0.03)
set centre_valid = "$&centre_valid"
set centre_c = "$&cross_c"
set centre_o = "$&cross_o"

* the sweep leaves the circuit's time at its last value, where a stop would lie in the past
op
alter vdc dc = $centre_c
alter vdo dc = $centre_o + 0.075
let read = 0.9*$period
delete all
stop when time > $&read
tran 10p 1u 0 $largest
let read = 0.9*$period
let low_c = $centre_c - 0.0064
let high_c = $centre_c + 0.0064
let low_o = $centre_o + 0.0686
let high_o = $centre_o + 0.0814
let steps = 7
let trim_valid = 0

foreach phase 0 1

  * BISECTION, BOTH SLICES TOGETHER
  let step = 0
  let ones_c = 0
  let ones_o = 0
  let mid_c = (low_c + high_c)/2
  let mid_o = (low_o + high_o)/2
  while step lt steps
    if step gt 0
      alter vdc dc = mid_c
      alter vdo dc = mid_o
      let read = read + $period
      delete all
      stop when time > $&read
      resume
    end
    let last = length(time) - 1
    if v(t3)[last] > $half
      let high_c = mid_c
      let ones_c = ones_c + 1
    else
      let low_c = mid_c
    end
    if v(t6)[last] > $half
      let high_o = mid_o
      let ones_o = ones_o + 1
    else
      let low_o = mid_o
    end
    let mid_c = (low_c + high_c)/2
    let mid_o = (low_o + high_o)/2
    let step = step + 1
  end
  * a bisection that ran to an end of its window did not bracket the trip point
  let inside = (ones_c gt 0) and (ones_c lt steps) and (ones_o gt 0) and (ones_o lt steps)

  if $phase = 0
    let raw_c = mid_c
    let raw_o = mid_o - 0.075
    let raw_valid = inside and $centre_valid
    if $search = 0
      break
    end

    * SEARCH WITH CAL HIGH, INPUTS PARKED BELOW THEIR TRIP POINTS
    alter vdc dc = low_c - 0.005
    alter vdo dc = low_o - 0.005
    alter vcal dc = $logic
    let read = read + $wait*$period
    delete all
    stop when time > $&read
    resume
    let last = length(time) - 1
    let sign_c = v(t3)[last] gt $half
    let sign_o = v(t6)[last] gt $half
    alter vs3 dc = sign_c*$logic
    alter vs6 dc = sign_o*$logic
    let magnitude_c = 0
    let magnitude_o = 0
    foreach bit 4 3 2 1 0
      alter vb3_$bit dc = $logic
      alter vb6_$bit dc = $logic
      let read = read + $wait*$period
      delete all
      stop when time > $&read
      resume
      let last = length(time) - 1
      if (v(t3)[last] gt $half) eq sign_c
        let magnitude_c = magnitude_c + 2^$bit
      else
        alter vb3_$bit dc = 0
      end
      if (v(t6)[last] gt $half) eq sign_o
        let magnitude_o = magnitude_o + 2^$bit
      else
        alter vb6_$bit dc = 0
      end
    end
    let code_centre = magnitude_c*(2*sign_c - 1)
    let code_outer = magnitude_o*(2*sign_o - 1)

    * TRIMMED, CAL LOW, FROM THE THRESHOLDS, ONCE THE LAST BIT HAS SETTLED
    alter vcal dc = 0
    let low_c = -0.004
    let high_c = 0.004
    let low_o = 0.071
    let high_o = 0.079
    let steps = 7
    alter vdc dc = 0
    alter vdo dc = 0.075
    let read = read + $wait*$period
    delete all
    stop when time > $&read
    resume
  else
    let trim_c = mid_c
    let trim_o = mid_o - 0.075
    let trim_valid = inside
  end
end

* FIGURES
* a bisection that did not bracket its trip point leaves its row without a figure
if $search = 1
  print code_centre code_outer
end
if raw_valid
  let offset_raw_centre_mv = raw_c*1000
  let offset_raw_outer_mv = raw_o*1000
  if abs(raw_c) > abs(raw_o)
    let offset_raw_mv = raw_c*1000
  else
    let offset_raw_mv = raw_o*1000
  end
  print offset_raw_centre_mv offset_raw_outer_mv offset_raw_mv
end
if trim_valid
  let offset_trim_centre_mv = trim_c*1000
  let offset_trim_outer_mv = trim_o*1000
  if abs(trim_c) > abs(trim_o)
    let offset_trim_mv = abs(trim_c)*1000
  else
    let offset_trim_mv = abs(trim_o)*1000
  end
  print offset_trim_centre_mv offset_trim_outer_mv offset_trim_mv
end
quit
.endc
.end

* Calibration by a successive-approximation search that the deck runs on the comparators' own
* decisions at the sample clock: sign first, then B4 down to B0, each bit kept while the comparator
* still reads its first polarity, all seven in parallel. The offset search takes the majority of
* eight votes a decision at 100 MHz; a run without noise needs one vote, so this search takes about
* 50 ns in fast mode and 120 ns in LP in place of about 1 us. The including deck sets ramp_t0 past the search: 2 + 5 x 4 fast periods,
* or 2 + 5 x 2 LP periods.

* MODE, CAL AND TRIM AS THE LOGIC DRIVES THEM
* 2 kohm stands for the output of a small standard cell and gives the steps real edges
VMODE MODE_SRC 0 {mode*vddd}
RMODE MODE_SRC MODEQ 2k
VCAL CAL_SRC 0 {vddd}
RCAL CAL_SRC CAL 2k
VREADY READY 0 0
VFAULT FAULT 0 0
* trim sources VS<slice> and VB<bit><slice>
VS0 S0_SRC 0 0
VB40 B40_SRC 0 0
VB30 B30_SRC 0 0
VB20 B20_SRC 0 0
VB10 B10_SRC 0 0
VB00 B00_SRC 0 0
RS0 S0_SRC TRIM5 2k
RB40 B40_SRC TRIM4 2k
RB30 B30_SRC TRIM3 2k
RB20 B20_SRC TRIM2 2k
RB10 B10_SRC TRIM1 2k
RB00 B00_SRC TRIM0 2k
VS1 S1_SRC 0 0
VB41 B41_SRC 0 0
VB31 B31_SRC 0 0
VB21 B21_SRC 0 0
VB11 B11_SRC 0 0
VB01 B01_SRC 0 0
RS1 S1_SRC TRIM11 2k
RB41 B41_SRC TRIM10 2k
RB31 B31_SRC TRIM9 2k
RB21 B21_SRC TRIM8 2k
RB11 B11_SRC TRIM7 2k
RB01 B01_SRC TRIM6 2k
VS2 S2_SRC 0 0
VB42 B42_SRC 0 0
VB32 B32_SRC 0 0
VB22 B22_SRC 0 0
VB12 B12_SRC 0 0
VB02 B02_SRC 0 0
RS2 S2_SRC TRIM17 2k
RB42 B42_SRC TRIM16 2k
RB32 B32_SRC TRIM15 2k
RB22 B22_SRC TRIM14 2k
RB12 B12_SRC TRIM13 2k
RB02 B02_SRC TRIM12 2k
VS3 S3_SRC 0 0
VB43 B43_SRC 0 0
VB33 B33_SRC 0 0
VB23 B23_SRC 0 0
VB13 B13_SRC 0 0
VB03 B03_SRC 0 0
RS3 S3_SRC TRIM23 2k
RB43 B43_SRC TRIM22 2k
RB33 B33_SRC TRIM21 2k
RB23 B23_SRC TRIM20 2k
RB13 B13_SRC TRIM19 2k
RB03 B03_SRC TRIM18 2k
VS4 S4_SRC 0 0
VB44 B44_SRC 0 0
VB34 B34_SRC 0 0
VB24 B24_SRC 0 0
VB14 B14_SRC 0 0
VB04 B04_SRC 0 0
RS4 S4_SRC TRIM29 2k
RB44 B44_SRC TRIM28 2k
RB34 B34_SRC TRIM27 2k
RB24 B24_SRC TRIM26 2k
RB14 B14_SRC TRIM25 2k
RB04 B04_SRC TRIM24 2k
VS5 S5_SRC 0 0
VB45 B45_SRC 0 0
VB35 B35_SRC 0 0
VB25 B25_SRC 0 0
VB15 B15_SRC 0 0
VB05 B05_SRC 0 0
RS5 S5_SRC TRIM35 2k
RB45 B45_SRC TRIM34 2k
RB35 B35_SRC TRIM33 2k
RB25 B25_SRC TRIM32 2k
RB15 B15_SRC TRIM31 2k
RB05 B05_SRC TRIM30 2k
VS6 S6_SRC 0 0
VB46 B46_SRC 0 0
VB36 B36_SRC 0 0
VB26 B26_SRC 0 0
VB16 B16_SRC 0 0
VB06 B06_SRC 0 0
RS6 S6_SRC TRIM41 2k
RB46 B46_SRC TRIM40 2k
RB36 B36_SRC TRIM39 2k
RB26 B26_SRC TRIM38 2k
RB16 B16_SRC TRIM37 2k
RB06 B06_SRC TRIM36 2k

* WINDOW AND RECORD
.csparam clock_period={1/fclk}
.csparam ramp_start={ramp_t1}
.csparam ramp_count={ramp_samples}
.csparam supply={vdd}
.csparam logic_level={vddd}

* Only the nodes that the search and the record read are kept
.save v(clk) v(ramp) v(ready) v(fault) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6)
+ v(win_t1) v(win_n) v(win_p) v(vdda) v(refp_src) i(vvdda) i(vvrefp)

* A decision is read 0.4 of a period after its latch edge, once the SR latches hold it, and the
* next trim bit is set there. A trial reaches 90 % of its step within 1.2 ns in fast mode and 4.1 ns
* in LP, and overshoots by up to a tenth for some 20 ns (trim_settle bench, typ), so a bit is
* decided at least 8 ns after it is set (the offset search waits 40 ns).
.control
set wr_singlescale
set wr_vecnames
let tper_value = clock_period
* the record ends once the recovery sample's decision is read
let stop_value = ramp_start + (ramp_count + 1)*tper_value
let step_value = min(0.04*tper_value, 200e-12)
set tper = "$&tper_value"
set t_stop = "$&stop_value"
set max_step = "$&step_value"
let half_value = supply/2
set half = "$&half_value"
set logic = "$&logic_level"
let wait_value = ceil((8e-9 - 0.6*tper_value)/tper_value) + 1
set wait = "$&wait_value"

let read = 0.9*$tper
delete all
stop when time > $&read
tran 10p $t_stop 0 $max_step
let read = 0.9*$tper

* SIGN AT ZERO TRIM
let last = length(time) - 1
foreach k 0 1 2 3 4 5 6
  let sign_$k = v(t$k)[last] gt $half
  let magnitude_$k = 0
  alter vs$k dc = sign_$k*$logic
end

* B4 DOWN TO B0
foreach bit 4 3 2 1 0
  foreach k 0 1 2 3 4 5 6
    alter vb$bit$k dc = $logic
  end
  let read = read + $wait*$tper
  delete all
  stop when time > $&read
  resume
  let last = length(time) - 1
  foreach k 0 1 2 3 4 5 6
    if (v(t$k)[last] gt $half) eq sign_$k
      let magnitude_$k = magnitude_$k + 2^$bit
    else
      alter vb$bit$k dc = 0
    end
  end
end

* RAMP
alter vcal dc = 0
alter vready dc = $logic
foreach k 0 1 2 3 4 5 6
  let trim_code_$k = magnitude_$k*(2*sign_$k - 1)
end
print trim_code_0 trim_code_1 trim_code_2 trim_code_3 trim_code_4 trim_code_5 trim_code_6
delete all
resume
wrdata codes.txt v(clk) v(ramp) v(ready) v(fault) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(win_t1) v(win_n) v(win_p) v(vdda) v(refp_src) i(vvdda) i(vvrefp)
quit
.endc

* SUPPLY BRANCHES, METERED
RSUPPLY SUPPLY VDDA 1
VBIAS VDDA VDDA_BIAS 0
VSLICES VDDA VDDA_SLICES 0

* REFERENCES AND INPUTS
VVREFP REFP_SRC 0 0.90
VVREFN REFN_SRC 0 0.80
RREFP REFP_SRC VREFP 10
RREFN REFN_SRC VREFN 10
XLAD VREFP VREFN TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 0 ladder
VVIP VIP_SRC 0 0.85
VVIN VIN_SRC 0 0.85
RVIP VIP_SRC VIP 50
RVIN VIN_SRC VIN 50

* BIAS AND BUSES
XBIAS TAP6 TAP2 VBN VBT VDDA_BIAS 0 bias
XW1 VBN 0 cparasitic c=40f
XW2 VBT 0 cparasitic c=40f

* SEVEN SLICES IN TRACK, FAST MODE, TRIM AT ZERO
XF0 VIP VIN TAP1 TAP7 0 0 0 0 0 0 0 0 VDDA VBN VBT OUT0 VDDA_SLICES 0 slice
XF1 VIP VIN TAP2 TAP6 0 0 0 0 0 0 0 0 VDDA VBN VBT OUT1 VDDA_SLICES 0 slice
XF2 VIP VIN TAP3 TAP5 0 0 0 0 0 0 0 0 VDDA VBN VBT OUT2 VDDA_SLICES 0 slice
XF3 VIP VIN TAP4 TAP4 0 0 0 0 0 0 0 0 VDDA VBN VBT OUT3 VDDA_SLICES 0 slice
XF4 VIP VIN TAP5 TAP3 0 0 0 0 0 0 0 0 VDDA VBN VBT OUT4 VDDA_SLICES 0 slice
XF5 VIP VIN TAP6 TAP2 0 0 0 0 0 0 0 0 VDDA VBN VBT OUT5 VDDA_SLICES 0 slice
XF6 VIP VIN TAP7 TAP1 0 0 0 0 0 0 0 0 VDDA VBN VBT OUT6 VDDA_SLICES 0 slice

* TAIL PROBE ON VBN
* The inputs swap polarity at 3 us, so gm is taken free of the cell's own offset.
VGMP GMP_SRC 0 PWL(0 0.855 3u 0.855 3.01u 0.845)
VGMN GMN_SRC 0 PWL(0 0.845 3u 0.845 3.01u 0.855)
RGMP GMP_SRC GMP 50
RGMN GMN_SRC GMN 50
XPD GMP GMN PDP PDN VBN 0 dda_cell
VPDP VDDA PDPA 0
VPDN VDDA PDNA 0
XRPDP PDPA PDP 0 rppd w=1u l=14.5u
XRPDN PDNA PDN 0 rppd w=1u l=14.5u

* TAIL PROBE BEHIND A MODE SWITCH
XPS VIP VIN PSP PSN PSG 0 dda_cell
XPSN PSG VDDA VBN 0 sg13_lv_nmos w=1u l=0.13u
XPSD PSG 0 0 0 sg13_lv_nmos w=0.5u l=0.13u
VPSP VDDA PSPA 0
VPSN VDDA PSNA 0
XRPSP PSPA PSP 0 rppd w=1u l=14.5u
XRPSN PSNA PSN 0 rppd w=1u l=14.5u

* TRIM UNIT PROBE
VPT VDDA PTD 0
XPT PTD VBT 0 0 sg13_lv_nmos w=14u l=8u ng=28

.control
set num_threads=1
tran 2n 4u 0 5n

* SETTLED VALUES
let itail = i(vpdp)+i(vpdn)
let iswitched = i(vpsp)+i(vpsn)
let islices = i(vslices)
let itrim = i(vpt)
let idiff = i(vpdn)-i(vpdp)
let vdrop = v(vdda)-v(pdp)
let vin = v(gmp)-v(gmn)
meas tran vfinal avg v(vdda) from=2.8u to=3u
meas tran tailfinal avg itail from=2.8u to=3u
meas tran switchedfinal avg iswitched from=2.8u to=3u
meas tran slicesfinal avg islices from=2.8u to=3u
meas tran trimfinal avg itrim from=2.8u to=3u
meas tran biasfinal avg i(vbias) from=2.8u to=3u
meas tran loadfinal avg i(vpdp) from=2.8u to=3u
meas tran dropfinal avg vdrop from=2.8u to=3u
meas tran diffplus avg idiff from=2.8u to=3u
meas tran diffminus avg idiff from=3.8u to=4u
meas tran inplus avg vin from=2.8u to=3u
meas tran inminus avg vin from=3.8u to=4u

* SETTLING
* Take the start at 90 % of VDDA and the end at the last sample outside 2 % before the swap.
* From the dead state VDDA is steady, so the start is t = 0.
let above = v(vdda) ge 0.9*vfinal
let t90 = vecmin(time+(1-above))
let tailband = (abs(itail/tailfinal-1) le 0.02)*(abs(iswitched/switchedfinal-1) le 0.02)
let inband = tailband*(abs(islices/slicesfinal-1) le 0.02)*(abs(itrim/trimfinal-1) le 0.02)
let beforeswap = time le 3u
let tlast = vecmax((1-inband)*beforeswap*time)
let settle = tlast-t90
let settle_us = 1e6*settle*(settle gt 0)

* TRACKING
let gm = (diffplus-diffminus)/(inplus-inminus)
let gm_r = gm*dropfinal/loadfinal
let tail_ua = 1e6*tailfinal
let bias_ua = 1e6*biasfinal

print settle_us tail_ua gm_r bias_ua
.endc

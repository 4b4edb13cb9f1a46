* model trim: input-referred weight of each trim bit and the trim's settling, centre slice in track, for the real-number model
* The model bench puts the corner, the mode and the cells before this deck, and the drawn slice's
* wiring on the slice's nets (model_wiring.spice).
.include model_cells.spice
.include model_wiring.spice
* small DDA output differences are measured, so Newton converges to 1e-4
.option reltol=1e-4

* SUPPLY, REFERENCES THROUGH 10 OHM, LADDER AND BIAS
VVDDA VDDA 0 {vdd}
VVREFP REFP_SRC 0 0.90
VVREFN REFN_SRC 0 0.80
RREFP REFP_SRC VREFP 10
RREFN REFN_SRC VREFN 10
XLAD VREFP VREFN TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 0 ladder
XBIAS TAP6 TAP2 VBN VBT VDDA 0 bias
VMODE MODE 0 {mode*vddd}

* INPUT THROUGH 50 OHM
VCM CM 0 0.85
VID ID 0 0
EIP INP_SRC CM ID 0 0.5
EIN INN_SRC CM ID 0 -0.5
RIP INP_SRC INP 50
RIN INN_SRC INN 50

* TRIM CODE WITH SIGN HIGH
* The bits are decoded from one source, so that a DC sweep of CODE steps through every magnitude
* and the transient steps from code 0 to 31; the quarter keeps floor off its integer edges.
.param t_code=1n
* the model bench sets t_settle, long enough for the mode's trim to settle
.csparam t_settle={t_settle}
VCODE CODE 0 DC 0 PWL(0 0 {t_code - 15p} 0 {t_code + 15p} 31)
VSIGN SIGN 0 {vddd}
BB4 B4 0 V = {vddd}*(floor((v(code) + 0.25)/16) - 2*floor((v(code) + 0.25)/32))
BB3 B3 0 V = {vddd}*(floor((v(code) + 0.25)/8) - 2*floor((v(code) + 0.25)/16))
BB2 B2 0 V = {vddd}*(floor((v(code) + 0.25)/4) - 2*floor((v(code) + 0.25)/8))
BB1 B1 0 V = {vddd}*(floor((v(code) + 0.25)/2) - 2*floor((v(code) + 0.25)/4))
BB0 B0 0 V = {vddd}*(floor(v(code) + 0.25) - 2*floor((v(code) + 0.25)/2))

* the latch clock held low keeps the slice in track
XS INP INN TAP4 TAP4 0 0 SIGN B4 B3 B2 B1 B0 MODE VBN VBT OUT VDDA 0 slice
XW1 OUT 0 cparasitic c=15f

.control
set wr_singlescale
set wr_vecnames

* SLOPE OF THE FIRST STAGE AT THE THRESHOLD
dc vid 0 0.001 0.001
let out1 = v(xs.o1p) - v(xs.o1n)
let slope = (out1[1] - out1[0])/0.001
echo "slope = $&slope"

* EVERY MAGNITUDE
dc vcode 0 31 1
let code = v(code)
let out1 = v(xs.o1p) - v(xs.o1n)
wrdata trim_dc.txt code out1

* SETTLING FROM CODE 0 TO 31
op
tran 10p $&t_settle 0 50p
let code = v(code)
let out1 = v(xs.o1p) - v(xs.o1n)
wrdata trim_tran.txt code out1
* without quit a batch run simulates the deck a second time
quit
.endc
.end

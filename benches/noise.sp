* noise: DC gain and input-referred noise of the preamplifier in track, a .noise estimate
.include ../spice/bias.spice
.include ../spice/dda_cell.spice

.param mode=1
* small DDA output differences are measured, so Newton converges to 1e-4
.option reltol=1e-4
.include reference.inc
VMODE MODE 0 {mode*vdd}
VCM CM 0 0.85
VID ID 0 0 AC 1
EIP INP_SRC CM ID 0 0.5
EIN INN_SRC CM ID 0 -0.5
RIP INP_SRC INP 50
RIN INN_SRC INN 50
XDUT INP INN TAP4 TAP4 0 0 0 0 0 0 0 0 MODE VBN VBT OUT VDDA 0 slice

* ngspice has no periodic noise analysis, so the clocked slice is held in track and the output
* noise of the last stage, integrated to 100 GHz, is referred to the input by the DC gain
.control
ac dec 10 1meg 10meg
let gain = mag(v(xdut.o4p) - v(xdut.o4n))
let stage1 = mag(v(xdut.o1p) - v(xdut.o1n))
meas ac preamp_gain find gain at=1meg
meas ac dda_gain find stage1 at=1meg
let dc_gain = gain[0]
set gain_value = "$&dc_gain"
noise v(xdut.o4p, xdut.o4n) vid dec 20 1meg 100g
setplot noise2
let noise_mv = onoise_total/$gain_value*1000
print noise_mv
.endc
.end

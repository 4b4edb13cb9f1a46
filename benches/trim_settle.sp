* trim_settle: settling of a trim trial at the DDA output, B0, B1 and B4 each set alone, centre slice with CAL high
.include ../spice/bias.spice
.include ../spice/dda_cell.spice

.param mode=0
.include reference.inc
VMODE MODE 0 {mode*vdd}

* TRIALS
* each bit is set 20 ns into its own 200 ns window and kept, as the offset search keeps a bit
VB0 B0 0 PWL(0 0 20n 0 20.1n {vdd})
VB1 B1 0 PWL(0 0 220n 0 220.1n {vdd})
VB4 B4 0 PWL(0 0 420n 0 420.1n {vdd})
XC3 TAP4 TAP4 TAP4 TAP4 VDDA 0 0 B4 0 0 B1 B0 MODE VBN VBT OUT VDDA 0 slice

.control
tran 0.2n 600n
let out = v(xc3.o1p) - v(xc3.o1n)
meas tran start find out at=19n
meas tran end_b0 find out at=219n
meas tran end_b1 find out at=419n
meas tran end_b4 find out at=599n

* 90 % of each trial's own step, from the moment its bit is set
let mark_b0 = start + 0.9*(end_b0 - start)
let mark_b1 = end_b0 + 0.9*(end_b1 - end_b0)
let mark_b4 = end_b1 + 0.9*(end_b4 - end_b1)
meas tran cross_b0 when out=mark_b0 cross=1 from=20n
meas tran cross_b1 when out=mark_b1 cross=1 from=220n
meas tran cross_b4 when out=mark_b4 cross=1 from=420n
let settle_b0_ns = (cross_b0 - 20e-9)*1e9
let settle_b1_ns = (cross_b1 - 220e-9)*1e9
let settle_b4_ns = (cross_b4 - 420e-9)*1e9

* the selected and the dumped level of B0's drain
meas tran drain_off_v find v(xc3.xt_d0) at=19n
meas tran drain_on_v find v(xc3.xt_d0) at=219n
print settle_b0_ns settle_b1_ns settle_b4_ns drain_off_v drain_on_v
* without quit a batch run simulates the deck a second time
quit
.endc
.end

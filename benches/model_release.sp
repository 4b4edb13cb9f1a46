* model release: the transient that the equalisers' release leaves on stage 4 of the centre slice, for the real-number model
* The model bench puts the corner, the mode and the cells before this deck, and the drawn slice's
* wiring on the slice's nets (model_wiring.spice).
.include model_cells.spice
.include model_wiring.spice

* SUPPLY, REFERENCES THROUGH 10 OHM, LADDER AND BIAS
VVDDA VDDA 0 {vdd}
VVREFP REFP_SRC 0 0.90
VVREFN REFN_SRC 0 0.80
RREFP REFP_SRC VREFP 10
RREFN REFN_SRC VREFN 10
XLAD VREFP VREFN TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 0 ladder
XBIAS TAP6 TAP2 VBN VBT VDDA 0 bias
VMODE MODE 0 {mode*vddd}

* CLOCK
* One latch edge decides both slices from 20 mV of opposite signs; the track half after it lasts
* to the end, t_stop, which the model bench sets for the mode, so the release's transient dies
* out on inputs too small to move stage 4.
.param t_first=1n half=1.25n
VCLK CLK_SRC 0 PWL(0 0 {t_first - 15p} 0 {t_first + 15p} {vdd} {t_first + half - 15p} {vdd} {t_first + half + 15p} 0)
RCLK CLK_SRC CLK 50
XCLK CLK CLKL VDDA 0 clkdrv
XW1 CLKL 0 cparasitic c=40f

* INPUTS THROUGH 50 OHM
* From -20 mV to +20 uV and from +20 mV to -20 uV as the track half starts; the mean of the two
* slices' stage 4 is the release's transient, and their signals cancel in it.
.param cm=0.85 large=0.02 small=20u
VI1P I1P_SRC 0 PWL(0 {cm - large/2} {t_first + half - 15p} {cm - large/2} {t_first + half + 15p} {cm + small/2})
VI1N I1N_SRC 0 PWL(0 {cm + large/2} {t_first + half - 15p} {cm + large/2} {t_first + half + 15p} {cm - small/2})
VI2P I2P_SRC 0 PWL(0 {cm + large/2} {t_first + half - 15p} {cm + large/2} {t_first + half + 15p} {cm - small/2})
VI2N I2N_SRC 0 PWL(0 {cm - large/2} {t_first + half - 15p} {cm - large/2} {t_first + half + 15p} {cm + small/2})
RI1P I1P_SRC I1P 50
RI1N I1N_SRC I1N 50
RI2P I2P_SRC I2P 50
RI2N I2N_SRC I2N 50

* TWO CENTRE SLICES AT ZERO TRIM AND FIVE LATCHES FOR THE REST OF THE CLOCK LOAD
XS1 I1P I1N TAP4 TAP4 0 CLKL 0 0 0 0 0 0 MODE VBN VBT OUT1 VDDA 0 slice
XS2 I2P I2N TAP4 TAP4 0 CLKL 0 0 0 0 0 0 MODE VBN VBT OUT2 VDDA 0 slice
XL0 VDDA 0 CLKL L0P L0N VDDA 0 latch
XL1 VDDA 0 CLKL L1P L1N VDDA 0 latch
XL2 VDDA 0 CLKL L2P L2N VDDA 0 latch
XL3 VDDA 0 CLKL L3P L3N VDDA 0 latch
XL4 VDDA 0 CLKL L4P L4N VDDA 0 latch
XW2 OUT1 0 cparasitic c=15f
XW3 OUT2 0 cparasitic c=15f

.tran 2p {t_stop} 0 10p

.control
set wr_singlescale
set wr_vecnames
save v(clkl) v(xs1.eqb) v(xs2.eqb) v(xs1.o4p) v(xs1.o4n) v(xs2.o4p) v(xs2.o4n)
run
let clock = v(clkl)
let eqb_1 = v(xs1.eqb)
let eqb_2 = v(xs2.eqb)
let stage4_1 = v(xs1.o4p) - v(xs1.o4n)
let stage4_2 = v(xs2.o4p) - v(xs2.o4n)
wrdata release.txt clock eqb_1 eqb_2 stage4_1 stage4_2
* without quit a batch run simulates the deck a second time
quit
.endc
.end

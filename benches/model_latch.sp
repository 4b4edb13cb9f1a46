* model latch: regeneration, large-input decision, SR latch delays and equaliser release of the centre slice, fast mode, for the real-number model
* The model bench puts the corner and the cells before this deck, and the drawn slice's wiring on
* the slice's nets (model_wiring.spice).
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
VMODE MODE 0 {vddd}

* CLOCK
* The first edge decides every slice from 20 mV, which saturates the preamplifier. The track half
* after it lasts 3 ns, so every stage has settled on the small input at the second edge, and the
* latch decides that input from a still stage 4. The third edge decides 20 mV again, of the first
* edge's sign, so that every SR latch that the second edge set goes back; its track half lasts
* 2 ns, so that the equalisers have been released at every corner.
.param t_first=0.5n t_second=4.75n t_third=8n half=1.25n t_stop=9.25n
VCLK CLK_SRC 0 PWL(0 0 {t_first - 15p} 0 {t_first + 15p} {vdd} {t_first + half - 15p} {vdd} {t_first + half + 15p} 0
+ {t_second - 15p} 0 {t_second + 15p} {vdd} {t_second + half - 15p} {vdd} {t_second + half + 15p} 0
+ {t_third - 15p} 0 {t_third + 15p} {vdd})
RCLK CLK_SRC CLK 50
XCLK CLK CLKL VDDA 0 clkdrv
XW1 CLKL 0 cparasitic c=40f

* INPUTS THROUGH 50 OHM
* Each input changes as a track half starts. Slices 1 to 4 go from -20 mV to a small positive
* input and back, slices 5 to 8 from +20 mV to a small negative one and back.
.param cm=0.85 large=0.02 small1=30u small2=100u small3=300u small4=1m
.subckt source P N cm=0.85 first=0 second=0 at_second=0 at_third=0
VP PS 0 PWL(0 {cm + first/2} {at_second - 15p} {cm + first/2} {at_second + 15p} {cm + second/2}
+ {at_third - 15p} {cm + second/2} {at_third + 15p} {cm + first/2})
VN NS 0 PWL(0 {cm - first/2} {at_second - 15p} {cm - first/2} {at_second + 15p} {cm - second/2}
+ {at_third - 15p} {cm - second/2} {at_third + 15p} {cm - first/2})
RP PS P 50
RN NS N 50
.ends source

XI1 I1P I1N source cm={cm} first={-large} second={small1} at_second={t_first + half} at_third={t_second + half}
XI2 I2P I2N source cm={cm} first={-large} second={small2} at_second={t_first + half} at_third={t_second + half}
XI3 I3P I3N source cm={cm} first={-large} second={small3} at_second={t_first + half} at_third={t_second + half}
XI4 I4P I4N source cm={cm} first={-large} second={small4} at_second={t_first + half} at_third={t_second + half}
XI5 I5P I5N source cm={cm} first={large} second={-small1} at_second={t_first + half} at_third={t_second + half}
XI6 I6P I6N source cm={cm} first={large} second={-small2} at_second={t_first + half} at_third={t_second + half}
XI7 I7P I7N source cm={cm} first={large} second={-small3} at_second={t_first + half} at_third={t_second + half}
XI8 I8P I8N source cm={cm} first={large} second={-small4} at_second={t_first + half} at_third={t_second + half}

* EIGHT CENTRE SLICES AT ZERO TRIM, ABOUT THE CONVERTER'S CLOCK LOAD
XS1 I1P I1N TAP4 TAP4 0 CLKL 0 0 0 0 0 0 MODE VBN VBT OUT1 VDDA 0 slice
XS2 I2P I2N TAP4 TAP4 0 CLKL 0 0 0 0 0 0 MODE VBN VBT OUT2 VDDA 0 slice
XS3 I3P I3N TAP4 TAP4 0 CLKL 0 0 0 0 0 0 MODE VBN VBT OUT3 VDDA 0 slice
XS4 I4P I4N TAP4 TAP4 0 CLKL 0 0 0 0 0 0 MODE VBN VBT OUT4 VDDA 0 slice
XS5 I5P I5N TAP4 TAP4 0 CLKL 0 0 0 0 0 0 MODE VBN VBT OUT5 VDDA 0 slice
XS6 I6P I6N TAP4 TAP4 0 CLKL 0 0 0 0 0 0 MODE VBN VBT OUT6 VDDA 0 slice
XS7 I7P I7N TAP4 TAP4 0 CLKL 0 0 0 0 0 0 MODE VBN VBT OUT7 VDDA 0 slice
XS8 I8P I8N TAP4 TAP4 0 CLKL 0 0 0 0 0 0 MODE VBN VBT OUT8 VDDA 0 slice

* OUTPUT LOADS
* each output sees 20 fF with the slice's own 5 fF
XW2 OUT1 0 cparasitic c=15f
XW3 OUT2 0 cparasitic c=15f
XW4 OUT3 0 cparasitic c=15f
XW5 OUT4 0 cparasitic c=15f
XW6 OUT5 0 cparasitic c=15f
XW7 OUT6 0 cparasitic c=15f
XW8 OUT7 0 cparasitic c=15f
XW9 OUT8 0 cparasitic c=15f

.tran 2p {t_stop} 0 20p

.control
set wr_singlescale
set wr_vecnames
save v(clk) v(clkl)
+ v(out1) v(xs1.qp) v(xs1.qn) v(xs1.eqb) v(xs1.o4p) v(xs1.o4n)
+ v(out2) v(xs2.qp) v(xs2.qn) v(xs2.eqb) v(xs2.o4p) v(xs2.o4n)
+ v(out3) v(xs3.qp) v(xs3.qn) v(xs3.eqb) v(xs3.o4p) v(xs3.o4n)
+ v(out4) v(xs4.qp) v(xs4.qn) v(xs4.eqb) v(xs4.o4p) v(xs4.o4n)
+ v(out5) v(xs5.qp) v(xs5.qn) v(xs5.eqb) v(xs5.o4p) v(xs5.o4n)
+ v(out6) v(xs6.qp) v(xs6.qn) v(xs6.eqb) v(xs6.o4p) v(xs6.o4n)
+ v(out7) v(xs7.qp) v(xs7.qn) v(xs7.eqb) v(xs7.o4p) v(xs7.o4n)
+ v(out8) v(xs8.qp) v(xs8.qn) v(xs8.eqb) v(xs8.o4p) v(xs8.o4n)
run
let clock = v(clkl)
let source = v(clk)
let out_1 = v(out1)
let qp_1 = v(xs1.qp)
let qn_1 = v(xs1.qn)
let eqb_1 = v(xs1.eqb)
let stage4_1 = v(xs1.o4p) - v(xs1.o4n)
let out_2 = v(out2)
let qp_2 = v(xs2.qp)
let qn_2 = v(xs2.qn)
let eqb_2 = v(xs2.eqb)
let stage4_2 = v(xs2.o4p) - v(xs2.o4n)
let out_3 = v(out3)
let qp_3 = v(xs3.qp)
let qn_3 = v(xs3.qn)
let eqb_3 = v(xs3.eqb)
let stage4_3 = v(xs3.o4p) - v(xs3.o4n)
let out_4 = v(out4)
let qp_4 = v(xs4.qp)
let qn_4 = v(xs4.qn)
let eqb_4 = v(xs4.eqb)
let stage4_4 = v(xs4.o4p) - v(xs4.o4n)
let out_5 = v(out5)
let qp_5 = v(xs5.qp)
let qn_5 = v(xs5.qn)
let eqb_5 = v(xs5.eqb)
let stage4_5 = v(xs5.o4p) - v(xs5.o4n)
let out_6 = v(out6)
let qp_6 = v(xs6.qp)
let qn_6 = v(xs6.qn)
let eqb_6 = v(xs6.eqb)
let stage4_6 = v(xs6.o4p) - v(xs6.o4n)
let out_7 = v(out7)
let qp_7 = v(xs7.qp)
let qn_7 = v(xs7.qn)
let eqb_7 = v(xs7.eqb)
let stage4_7 = v(xs7.o4p) - v(xs7.o4n)
let out_8 = v(out8)
let qp_8 = v(xs8.qp)
let qn_8 = v(xs8.qn)
let eqb_8 = v(xs8.eqb)
let stage4_8 = v(xs8.o4p) - v(xs8.o4n)
wrdata latch.txt clock source
+ out_1 qp_1 qn_1 eqb_1 stage4_1
+ out_2 qp_2 qn_2 eqb_2 stage4_2
+ out_3 qp_3 qn_3 eqb_3 stage4_3
+ out_4 qp_4 qn_4 eqb_4 stage4_4
+ out_5 qp_5 qn_5 eqb_5 stage4_5
+ out_6 qp_6 qn_6 eqb_6 stage4_6
+ out_7 qp_7 qn_7 eqb_7 stage4_7
+ out_8 qp_8 qn_8 eqb_8 stage4_8
* without quit a batch run simulates the deck a second time
quit
.endc
.end

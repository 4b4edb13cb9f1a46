* model offset: input-referred offset of each of the seven slices at zero trim, in track, for the real-number model
* The model bench puts the corner, the mode and the cells before this deck.
.include model_cells.spice
* small stage output differences are measured, so Newton converges to 1e-4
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

* INPUTS THROUGH 50 OHM
* Every slice takes the swept input plus its own ideal threshold, (k - 3) x 25 mV, so that one
* sweep of a few millivolts carries each slice across its threshold.
VCM CM 0 0.85
VID ID 0 0
.subckt input P N ID CM threshold=0
EP PS CM ID 0 0.5
EN NS CM ID 0 -0.5
VP P_SHIFT PS {threshold/2}
VN N_SHIFT NS {-threshold/2}
RP P_SHIFT P 50
RN N_SHIFT N 50
.ends input
XI0 I0P I0N ID CM input threshold=-0.075
XI1 I1P I1N ID CM input threshold=-0.05
XI2 I2P I2N ID CM input threshold=-0.025
XI3 I3P I3N ID CM input threshold=0
XI4 I4P I4N ID CM input threshold=0.025
XI5 I5P I5N ID CM input threshold=0.05
XI6 I6P I6N ID CM input threshold=0.075

* THE SEVEN SLICES IN TRACK AT ZERO TRIM
* slice k compares with TAP(k+1) and TAP(7-k), as in the converter
XT0 I0P I0N TAP1 TAP7 0 0 0 0 0 0 0 0 MODE VBN VBT OUT0 VDDA 0 slice
XT1 I1P I1N TAP2 TAP6 0 0 0 0 0 0 0 0 MODE VBN VBT OUT1 VDDA 0 slice
XT2 I2P I2N TAP3 TAP5 0 0 0 0 0 0 0 0 MODE VBN VBT OUT2 VDDA 0 slice
XT3 I3P I3N TAP4 TAP4 0 0 0 0 0 0 0 0 MODE VBN VBT OUT3 VDDA 0 slice
XT4 I4P I4N TAP5 TAP3 0 0 0 0 0 0 0 0 MODE VBN VBT OUT4 VDDA 0 slice
XT5 I5P I5N TAP6 TAP2 0 0 0 0 0 0 0 0 MODE VBN VBT OUT5 VDDA 0 slice
XT6 I6P I6N TAP7 TAP1 0 0 0 0 0 0 0 0 MODE VBN VBT OUT6 VDDA 0 slice

.control
set wr_singlescale
set wr_vecnames
dc vid -0.005 0.005 0.00025
let in0 = v(id)
let out_0 = v(xt0.o4p) - v(xt0.o4n)
let out_1 = v(xt1.o4p) - v(xt1.o4n)
let out_2 = v(xt2.o4p) - v(xt2.o4n)
let out_3 = v(xt3.o4p) - v(xt3.o4n)
let out_4 = v(xt4.o4p) - v(xt4.o4n)
let out_5 = v(xt5.o4p) - v(xt5.o4n)
let out_6 = v(xt6.o4p) - v(xt6.o4n)
wrdata offset_dc.txt in0 out_0 out_1 out_2 out_3 out_4 out_5 out_6
* without quit a batch run simulates the deck a second time
quit
.endc
.end

* The centre and outermost slices held in track, each at its own threshold from its own input
* pair through 50 ohm. The including deck sets mode and sign (1 sets SIGN, 0 clears it), and both
* slices take the signed trim code on CODE, zero at the start.
* small DDA output differences are measured, so Newton converges to 1e-4
.option reltol=1e-4
.include reference.inc
VMODE MODE 0 {mode*vdd}
VCM CM 0 0.85
VDC DIFFC 0 0
VDO DIFFO 0 0.075
ECP INCP_SRC CM DIFFC 0 0.5
ECN INCN_SRC CM DIFFC 0 -0.5
EOP INOP_SRC CM DIFFO 0 0.5
EON INON_SRC CM DIFFO 0 -0.5
RCP INCP_SRC INCP 50
RCN INCN_SRC INCN 50
ROP INOP_SRC INOP 50
RON INON_SRC INON 50

* TRIM CODE
* SIGN and the magnitude bits are decoded from one source, so that a DC sweep of CODE steps through
* every code from the solution of the one before; the quarter keeps floor off its integer edges
VCODE CODE 0 0
BSIGN SIGN 0 V = v(code) > 0.5 ? {vdd} : (v(code) < -0.5 ? 0 : {sign*vdd})
BB4 B4 0 V = {vdd}*(floor((abs(v(code)) + 0.25)/16) - 2*floor((abs(v(code)) + 0.25)/32))
BB3 B3 0 V = {vdd}*(floor((abs(v(code)) + 0.25)/8) - 2*floor((abs(v(code)) + 0.25)/16))
BB2 B2 0 V = {vdd}*(floor((abs(v(code)) + 0.25)/4) - 2*floor((abs(v(code)) + 0.25)/8))
BB1 B1 0 V = {vdd}*(floor((abs(v(code)) + 0.25)/2) - 2*floor((abs(v(code)) + 0.25)/4))
BB0 B0 0 V = {vdd}*(floor(abs(v(code)) + 0.25) - 2*floor((abs(v(code)) + 0.25)/2))
XC3 INCP INCN TAP4 TAP4 0 0 SIGN B4 B3 B2 B1 B0 MODE VBN VBT OUTC VDDA 0 slice
XC6 INOP INON TAP7 TAP1 0 0 SIGN B4 B3 B2 B1 B0 MODE VBN VBT OUTO VDDA 0 slice


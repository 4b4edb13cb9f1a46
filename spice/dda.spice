.subckt dda INP INN REFP REFN OUTP OUTN VBN MODE VDDA VSS

* MODE DECODE
XMI1 MODEB MODE VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1
XMI2 MODEB MODE VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
* VBN passes to the three switched cells in fast mode, their tails are grounded in LP
XMS1 TGF MODE VBN VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMS2 TGF MODEB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* Each pair compares an input with a reference of the same side, so at its threshold every pair of
* every slice is balanced: the outermost slices keep the centre gm, and a mismatch between the
* tails of the two pairs adds no offset there (with the input pair against the reference pair the
* outermost slice saw 75 mV on both pairs and had 6.5 mV offset sigma against 4.6 at the centre)
* PAIRS A: INP AGAINST REFP, FOUR UNIT CELLS
XA1 INP REFP OUTP OUTN VBN VSS dda_cell
XA2 INP REFP OUTP OUTN TGF VSS dda_cell
XA3 INP REFP OUTP OUTN TGF VSS dda_cell
XA4 INP REFP OUTP OUTN TGF VSS dda_cell

* PAIRS B: REFN AGAINST INN, INTO THE SAME LOADS
XB1 REFN INN OUTP OUTN VBN VSS dda_cell
XB2 REFN INN OUTP OUTN TGF VSS dda_cell
XB3 REFN INN OUTP OUTN TGF VSS dda_cell
XB4 REFN INN OUTP OUTN TGF VSS dda_cell

* LOADS
* 3.4 kohm a side in fast mode (gain 1.9, output common mode 0.80 V at 1.08 V)
* and four times that in LP, where the switch across the upper three quarters opens; the long
* segment is 0.55 um longer than three short ones, for the contact resistance that it lacks
XRP1 VDDA MP VSS rppd w=1u l=39.55u
XRP2 MP OUTP VSS rppd w=1u l=13u
XRN1 VDDA MN VSS rppd w=1u l=39.55u
XRN2 MN OUTN VSS rppd w=1u l=13u
* 8u/0.13u at full gate drive is about 150 ohm, 4 % of the load
XMLP MP MODEB VDDA VDDA sg13_lv_pmos w=8u l=0.13u ng=4
XMLN MN MODEB VDDA VDDA sg13_lv_pmos w=8u l=0.13u ng=4
.ends dda

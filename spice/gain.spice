.subckt gain INP INN OUTP OUTN VBN MODE VDDA VSS w=2u l=0.13u rl=18.7u
* stage 2 takes w=2.5u, l=0.16u, rl=18.7u (its offset is divided by the DDA gain of 1.9 only)
* stages 3 and 4 take w=1u, l=0.13u, rl=23u (gain 2.7 at a smaller input capacitance)

* MODE DECODE
XMI1 MODEB MODE VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1
XMI2 MODEB MODE VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMS1 TGF MODE VBN VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMS2 TGF MODEB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* FOUR UNIT CELLS
XA1 INP INN OUTP OUTN VBN VSS gain_cell w={w} l={l}
XA2 INP INN OUTP OUTN TGF VSS gain_cell w={w} l={l}
XA3 INP INN OUTP OUTN TGF VSS gain_cell w={w} l={l}
XA4 INP INN OUTP OUTN TGF VSS gain_cell w={w} l={l}

* LOADS
* rl a side in fast mode and 4 rl in LP, where the switch across the upper three quarters opens;
* the long segment is 0.55 um longer than three short ones, for the contact resistance that it lacks
XRP1 VDDA MP VSS rppd w=1u l={3*rl + 0.55u}
XRP2 MP OUTP VSS rppd w=1u l={rl}
XRN1 VDDA MN VSS rppd w=1u l={3*rl + 0.55u}
XRN2 MN OUTN VSS rppd w=1u l={rl}
XMLP MP MODEB VDDA VDDA sg13_lv_pmos w=4u l=0.13u ng=2
XMLN MN MODEB VDDA VDDA sg13_lv_pmos w=4u l=0.13u ng=2
.ends gain

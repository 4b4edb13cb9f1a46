.subckt slice INP INN REFP REFN CAL CLKL SIGN B4 B3 B2 B1 B0 MODE VBN VBT OUT VDDA VSS

* CAL DECODE ON VDDA
XMI1 CALB CAL VDDA VDDA sg13_lv_pmos w=1.2u l=0.13u ng=1
XMI2 CALB CAL VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1

* CAL SWITCHES
* at 0.85 V and 1.08 V the PMOS carries the transmission gate, 12u keeps it near 250 ohm
* against the 70 fF of the DDA gates
XMP1 INP CAL GP VDDA sg13_lv_pmos w=12u l=0.13u ng=4
XMN1 INP CALB GP VSS sg13_lv_nmos w=4u l=0.13u ng=2
XMP2 INN CAL GN VDDA sg13_lv_pmos w=12u l=0.13u ng=4
XMN2 INN CALB GN VSS sg13_lv_nmos w=4u l=0.13u ng=2
XMP3 REFP CALB GP VDDA sg13_lv_pmos w=12u l=0.13u ng=4
XMN3 REFP CAL GP VSS sg13_lv_nmos w=4u l=0.13u ng=2
XMP4 REFN CALB GN VDDA sg13_lv_pmos w=12u l=0.13u ng=4
XMN4 REFN CAL GN VSS sg13_lv_nmos w=4u l=0.13u ng=2

* PREAMPLIFIER WITH TRIM ON THE FIRST LOADS
XP GP GN REFP REFN O4P O4N O1P O1N EQB VBN MODE VDDA VSS preamp
XT O1P O1N SIGN B4 B3 B2 B1 B0 VBT MODE VDDA VSS trimdac

* DECISION
XL O4P O4N CLKL QP QN VDDA VSS latch
XSR QN QP OUT OUTB VDDA VSS srlatch

* EQUALISE ONCE DECIDED
* QP and QN are both high in reset and one falls on the decision, so DONE = QP nand QN, and
* EQB = DONE nand CLKL equalises from the decision to the end of the latch half. The latch
* outputs take up to 0.6 ns of the track half to reset, so the clock, not DONE, releases EQB.
XMD1 DONE QP VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1
XMD2 DONE QN VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1
XMD3 DONE QP ND VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMD4 ND QN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMD5 EQN DONE VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1
XMD6 EQN CLKL VDDA VDDA sg13_lv_pmos w=1.5u l=0.13u ng=1
XMD7 EQN DONE NE VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMD8 NE CLKL VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1

* EQB DRIVER
* EQB runs the length of the slice with about 45 fF of wire and gates. Driven from the gate
* above, it fell 0.5 ns after DONE at ss, 1.08 V and 105 C, so the stages equalised too late
* to forget the last decision. The inverters taper by about three to EQB.
XMD9 EQ EQN VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
XMD10 EQ EQN VDDA VDDA sg13_lv_pmos w=4u l=0.13u ng=2
XMD11 EQB EQ VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2
XMD12 EQB EQ VDDA VDDA sg13_lv_pmos w=8u l=0.13u ng=4
.ends slice

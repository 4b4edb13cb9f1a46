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
XP GP GN REFP REFN O4P O4N O1P O1N VBN MODE VDDA VSS preamp
XT O1P O1N SIGN B4 B3 B2 B1 B0 VBT MODE VDDA VSS trimdac

* DECISION
XL O4P O4N CLKL QP QN VDDA VSS latch
XSR QN QP OUT OUTB VDDA VSS srlatch
.ends slice

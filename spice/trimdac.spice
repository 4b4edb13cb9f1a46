.subckt trimdac OUTP OUTN SIGN B4 B3 B2 B1 B0 VBT MODE VDDA VSS

* UNIT SOURCES
* a 0.5u/8u unit on VBT carries about 1/216 of the current of the 108u/8u bias diode: one unit against
* one DDA cell in LP, or four against four in fast mode, is a step near 1 mV at the centre and 1.3 mV
* at most on an outer slice; widths scale binary, so mismatch scales with area
* The units are long for matching. In weak inversion a unit's current error is its Vth error over
* n*UT, and at 2.2 um the LP step between adjacent codes reached 1.68 mV and fell to -0.54 mV at
* the major carries (slow_cold, 20 seeds).
* The fast-mode three quarters stay on VBT in LP and dump to VDDA, so that a mode change moves no
* gate charge on VBT.
XS4L D4 VBT VSS VSS sg13_lv_nmos w=8u l=8u ng=16
XS4F F4 VBT VSS VSS sg13_lv_nmos w=24u l=8u ng=48
XS3L D3 VBT VSS VSS sg13_lv_nmos w=4u l=8u ng=8
XS3F F3 VBT VSS VSS sg13_lv_nmos w=12u l=8u ng=24
XS2L D2 VBT VSS VSS sg13_lv_nmos w=2u l=8u ng=4
XS2F F2 VBT VSS VSS sg13_lv_nmos w=6u l=8u ng=12
XS1L D1 VBT VSS VSS sg13_lv_nmos w=1u l=8u ng=2
XS1F F1 VBT VSS VSS sg13_lv_nmos w=3u l=8u ng=6
XS0L D0 VBT VSS VSS sg13_lv_nmos w=0.5u l=8u ng=1
XS0F F0 VBT VSS VSS sg13_lv_nmos w=1.5u l=8u ng=3

* MODE STEERING
XF4 D4 MODE F4 VSS sg13_lv_nmos w=1u l=0.13u ng=1
XF3 D3 MODE F3 VSS sg13_lv_nmos w=1u l=0.13u ng=1
XF2 D2 MODE F2 VSS sg13_lv_nmos w=1u l=0.13u ng=1
XF1 D1 MODE F1 VSS sg13_lv_nmos w=1u l=0.13u ng=1
XF0 D0 MODE F0 VSS sg13_lv_nmos w=1u l=0.13u ng=1
* in LP the fast-mode units dump through a PMOS on MODE itself, which moves only at a mode change
XG4 F4 MODE VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1
XG3 F3 MODE VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1
XG2 F2 MODE VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1
XG1 F1 MODE VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1
XG0 F0 MODE VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1

* STEERING
* a selected bit joins the summing node, an unselected one dumps to VDDA so its source stays on
XW4 SUM B4 D4 VSS sg13_lv_nmos w=1u l=0.13u ng=1
XW3 SUM B3 D3 VSS sg13_lv_nmos w=1u l=0.13u ng=1
XW2 SUM B2 D2 VSS sg13_lv_nmos w=1u l=0.13u ng=1
XW1 SUM B1 D1 VSS sg13_lv_nmos w=1u l=0.13u ng=1
XW0 SUM B0 D0 VSS sg13_lv_nmos w=1u l=0.13u ng=1
* An unselected bit dumps to VDDA through an NMOS on the bit's inverse, sized as its steering
* switch, so the drain sits within 25 mV of one level either way. A PMOS dump on the true control
* swung the drain 0.45 V at the bit's own current through the drawn slice's 37 fF a drain, and B0
* took 136 ns in LP to settle to 90 %, where the offset search votes from 40 ns; now 3.3 ns.
XIP4 BB4 B4 VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1
XIP3 BB3 B3 VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1
XIP2 BB2 B2 VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1
XIP1 BB1 B1 VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1
XIP0 BB0 B0 VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1
XIN4 BB4 B4 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XIN3 BB3 B3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XIN2 BB2 B2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XIN1 BB1 B1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XIN0 BB0 B0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XD4 VDDA BB4 D4 VSS sg13_lv_nmos w=1u l=0.13u ng=1
XD3 VDDA BB3 D3 VSS sg13_lv_nmos w=1u l=0.13u ng=1
XD2 VDDA BB2 D2 VSS sg13_lv_nmos w=1u l=0.13u ng=1
XD1 VDDA BB1 D1 VSS sg13_lv_nmos w=1u l=0.13u ng=1
XD0 VDDA BB0 D0 VSS sg13_lv_nmos w=1u l=0.13u ng=1
* SIGN picks the load node; SIGN = 1 pulls OUTP down and corrects a positive offset
XWP OUTP SIGN SUM VSS sg13_lv_nmos w=1u l=0.13u ng=1
XWN SUM SIGN OUTN VDDA sg13_lv_pmos w=1u l=0.13u ng=1
.ends trimdac

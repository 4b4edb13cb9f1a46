.subckt srlatch SN RN Q QB VDDA VSS

* STORAGE
* strong set and reset pull-ups and weak feedback, the NMOS stacks only complete the state
XM1 STATE SN VDDA VDDA sg13_lv_pmos w=3u l=0.13u ng=2
XM2 STATE STATEB VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1
XM3 STATE STATEB N1 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XM4 N1 SN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XM5 STATEB RN VDDA VDDA sg13_lv_pmos w=3u l=0.13u ng=2
XM6 STATEB STATE VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1
XM7 STATEB STATE N2 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XM8 N2 RN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* OUTPUT DRIVERS
* Q repeats STATE through its own NAND, so the 20 fF load stays off the storage loop and Q rises
* one gate after SN falls. SN and RN gate the upper devices of the stacks, because the other order
* lets a rising output lift STATE or STATEB 0.3 to 0.45 V above VDDA.
XM9 Q SN VDDA VDDA sg13_lv_pmos w=3u l=0.13u ng=2
XM10 Q STATEB VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1
XM11 Q SN N3 VSS sg13_lv_nmos w=2.8u l=0.13u ng=2
XM12 N3 STATEB VSS VSS sg13_lv_nmos w=2.8u l=0.13u ng=2
* QB matches Q, so the latch sees equal loads
XM13 QB RN VDDA VDDA sg13_lv_pmos w=3u l=0.13u ng=2
XM14 QB STATE VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1
XM15 QB RN N4 VSS sg13_lv_nmos w=2.8u l=0.13u ng=2
XM16 N4 STATE VSS VSS sg13_lv_nmos w=2.8u l=0.13u ng=2
.ends srlatch

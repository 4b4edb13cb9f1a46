.subckt bias TAPA TAPB VBN VBT VDDA VSS

* CONSTANT-GM CORE
* 6u/0.75u on two fingers at 10 uA each, twice the first DDA pair device (3u/0.75u), so gm*R of
* the stages follows R; a copy of the present 4.2u/0.53u pair device sets less current, and the
* preamplifier gain fell to 15.6 at slow_cold in LP, below its own row
XM1 NREF NREF VSS VSS sg13_lv_nmos w=6u l=0.75u ng=2
* ratio 16 keeps gm*R within 4 % from slow_cold to fast_hot
XM2 PREF NREF DEGEN VSS sg13_lv_nmos w=96u l=0.75u ng=32
* 20 uA per branch at typ, same rppd width as the stage loads
XR1 DEGEN VSS VSS rppd w=1u l=25.6u
* 5u fingers at 1 uA/um, long for a small mirror error
XM3 PREF PREF VDDA VDDA sg13_lv_pmos w=20u l=2u ng=4
XM4 NREF PREF VDDA VDDA sg13_lv_pmos w=20u l=2u ng=4
XC1 NREF VSS cparasitic c=3f
XC2 PREF VSS cparasitic c=5f

* START-UP
* weak pull-up, under 1 uA at every corner
XM5 SENSE VSS VDDA VDDA sg13_lv_pmos w=0.5u l=20u ng=1
* pulls SENSE to ground once the core carries current
XM6 SENSE NREF VSS VSS sg13_lv_nmos w=3u l=0.75u ng=1
XM7 PREF SENSE VSS VSS sg13_lv_nmos w=1u l=1u ng=1
XC3 SENSE VSS cparasitic c=2f

* TAIL BIAS
XM8 VBN PREF VDDA VDDA sg13_lv_pmos w=20u l=2u ng=4
* exact copy of the unit-cell tail, 20 uA at typ
XM9 VBN VBN VSS VSS sg13_lv_nmos w=4u l=1u ng=1

* TRIM REPLICA
* eight unit cells across four ladder segments (50 mV) average the pair offset; across two
* segments the replica's own offset gave the trim range a 5 % sigma, and one of 20 mismatch seeds
* fell below 22 mV at slow_cold; at 50 mV the pair compresses its current by about 7 % at slow_cold
XA1 TAPA TAPB REPP REPN VBN VSS dda_cell
XA2 TAPA TAPB REPP REPN VBN VSS dda_cell
XA3 TAPA TAPB REPP REPN VBN VSS dda_cell
XA4 TAPA TAPB REPP REPN VBN VSS dda_cell
XA5 TAPA TAPB REPP REPN VBN VSS dda_cell
XA6 TAPA TAPB REPP REPN VBN VSS dda_cell
XA7 TAPA TAPB REPP REPN VBN VSS dda_cell
XA8 TAPA TAPB REPP REPN VBN VSS dda_cell

* The load gates sit about 0.1 V below the pair drains, so the pairs keep 0.14 V of
* headroom at slow_cold. A diode load alone would leave them in triode there.
* low density for a small Vdsat, 0.2 mV sigma between the two halves of the mirror
XM10 REPP SHIFTP VDDA VDDA sg13_lv_pmos w=112u l=1u ng=28
XM12 REPN SHIFTP VDDA VDDA sg13_lv_pmos w=112u l=1u ng=28
XR2 REPP SHIFTP VSS rppd w=1u l=40u
XR3 REPN SHIFTN VSS rppd w=1u l=40u
* gate on VDDA in triode, so the shift stays near 0.1 V at every corner
XM11 SHIFTP VDDA VSS VSS sg13_lv_nmos w=0.5u l=8u ng=1
XM14 SHIFTN VDDA VSS VSS sg13_lv_nmos w=0.5u l=8u ng=1
* carries the difference current, sized to match XM10 at typ; twice the width taken for a 25 mV
* replica input, so REPN stays near 0.64 V and the replica pairs keep 92 mV of headroom at
* slow_cold with the common mode at 0.90 V (at 128u it fell to 0.59 V and 40 mV)
XM13 REPN SHIFTN VDDA VDDA sg13_lv_pmos w=256u l=4u ng=32
XC4 REPP VSS cparasitic c=10f
XC5 REPN VSS cparasitic c=10f
XC6 SHIFTP VSS cparasitic c=5f
XC7 SHIFTN VSS cparasitic c=5f

* TRIM UNIT
* half of XM13 for the doubled replica input, long to limit the error from its larger Vds
* VBT carries the gates of 868 trim units of 0.5u/8u (3470 um2); at one sixteenth of XM13 (3 uA)
* the trim current took 1.85 us to settle at slow_cold, and 2.41 us from the dead state
XM15 VBT SHIFTN VDDA VDDA sg13_lv_pmos w=128u l=4u ng=16
* VBT sits at 0.24 to 0.37 V in weak inversion, and a unit with its drain near 0.9 V carries 1.02
* (slow_cold) to 1.10 (fast_hot) times its share of I_VBT through DIBL
* 216 fingers of the 0.5u/8u trim DAC unit, so a unit carries about 1/216 of I_VBT, which makes up
* the replica's compression; over 20 mismatch seeds the range is at least 23.66 mV (slow_cold, fast)
* and the step between adjacent codes at most 1.23 mV (fast_hot, LP)
XM16 VBT VBT VSS VSS sg13_lv_nmos w=108u l=8u ng=216
XC8 VBT VSS cparasitic c=5f
.ends bias

.subckt latch INP INN CLK QP QN VDDA VSS

* INTEGRATION STAGE
* narrow tail, so FN and FP integrate the input for longer
XM1 TAIL CLK VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1
* 2u/0.13u gives about 14 mV latch sigma, a quarter millivolt at the input after the preamplifier
XM2 FN INP TAIL VSS sg13_lv_nmos w=2u l=0.13u ng=2
XM3 FP INN TAIL VSS sg13_lv_nmos w=2u l=0.13u ng=2
* precharge
XM4 FN CLK VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1
XM5 FP CLK VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1

* LOCAL CLOCK INVERSION
* skewed for a fast fall, and its delay gives the integration stage a head start
XM6 CLKB CLK VSS VSS sg13_lv_nmos w=2.8u l=0.13u ng=2
XM7 CLKB CLK VDDA VDDA sg13_lv_pmos w=0.7u l=0.13u ng=1

* REGENERATION STAGE
* The latch has two tails, because at slow_cold Vtn + |Vtp| exceeds VDDA and a StrongARM stack
* would regenerate in weak inversion. This PMOS pair regenerates with its gates near ground while
* XM13 and XM14 still hold A and B down.
* regeneration current, a wider tail buys little speed for the clock load it adds
XM8 X CLKB VDDA VDDA sg13_lv_pmos w=7.4u l=0.13u ng=2
* cross-coupled pair
XM9 A B X VDDA sg13_lv_pmos w=2.8u l=0.13u ng=2
XM10 B A X VDDA sg13_lv_pmos w=2.8u l=0.13u ng=2
* 1u holds the losing side low at fast_hot, where A and B rise together for a small input
XM11 A B VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XM12 B A VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
* reset A and B low while FN and FP are precharged
XM13 A FN VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2
XM14 B FP VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2

* OUTPUT INVERTERS
* skewed so that QN falls early as A rises, with a weak pull-up for the reset
XM15 QN A VSS VSS sg13_lv_nmos w=2.4u l=0.13u ng=2
XM16 QN A VDDA VDDA sg13_lv_pmos w=0.8u l=0.13u ng=1
XM17 QP B VSS VSS sg13_lv_nmos w=2.4u l=0.13u ng=2
XM18 QP B VDDA VDDA sg13_lv_pmos w=0.8u l=0.13u ng=1
.ends latch

* MACRO AT ZERO TRIM WITH ITS OWN REFERENCES
* T6 holds 1 LSB above its threshold and steps to 2 mV below it with the single slices. Its
* threshold is the DC difference of its taps, which the control section reads from an operating
* point into top_threshold before the transient.
.param top_threshold=0.075
VVIP VIP_SRC 0 PWL(0 {cm + (top_threshold + lsb)/2} {t_step - 15p} {cm + (top_threshold + lsb)/2} {t_step + 15p} {cm + (top_threshold - over)/2})
VVIN VIN_SRC 0 PWL(0 {cm - (top_threshold + lsb)/2} {t_step - 15p} {cm - (top_threshold + lsb)/2} {t_step + 15p} {cm - (top_threshold - over)/2})
RVIP VIP_SRC VIP 50
RVIN VIN_SRC VIN 50
VTREFP TREFP_SRC 0 0.90
VTREFN TREFN_SRC 0 0.80
RTREFP TREFP_SRC TREFP 10
RTREFN TREFN_SRC TREFN 10
RTCLK CLK_SRC TCLK 50
XDUT VIP VIN TREFP TREFN TCLK MODE 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ T0 T1 T2 T3 T4 T5 T6 VDDA 0 sumflash

* OUTPUT LOADS
XWT0 T0 0 cparasitic c=15f
XWT1 T1 0 cparasitic c=15f
XWT2 T2 0 cparasitic c=15f
XWT3 T3 0 cparasitic c=15f
XWT4 T4 0 cparasitic c=15f
XWT5 T5 0 cparasitic c=15f
XWT6 T6 0 cparasitic c=15f

sumflash bias start-up from a 1 us supply ramp
.include ../spice/dda.spice
.include ../spice/gain.spice
.include ../spice/bias.spice
.include ../spice/dda_cell.spice
.include ../spice/gain_cell.spice
.include ../spice/trimdac.spice

* SUPPLY
VSUPPLY SUPPLY 0 PWL(0 0 1u {vdd})
.include startup.inc
.end

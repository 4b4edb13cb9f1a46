sumflash bias start-up from a 1 us supply ramp
.include ../spice/bias.spice
.include ../spice/dda_cell.spice

* SUPPLY
VSUPPLY SUPPLY 0 PWL(0 0 1u {vdd})
.include startup.inc
.end

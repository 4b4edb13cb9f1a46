* cal: whole converter at one corner, reset and calibration, then four samples
.include ../spice/sumflash.spice
.include ../spice/bias.spice
.include ../spice/dda_cell.spice
.include logic_cosim.inc
.param mode=1 fclk=4e8
.param vdda_rise=0 clk_start=0 t_release=20n
.param start_fast=0 ramp_samples=4 ramp_span=0.11
.param ramp_t0=1.1u
.include converter.inc
.include converter_logic.inc
.end

* convert_switch: whole converter started in fast mode, calibrated, switched to the mode under test, calibrated again, and a 64-cycle ramp
.include ../spice/sumflash.spice
.include ../spice/bias.spice
.include ../spice/dda_cell.spice
.include logic_cosim.inc
.param mode=0 fclk=1e8
.param vdda_rise=0 clk_start=0 t_release=20n
.param start_fast=1 ramp_samples=64 ramp_span=0.11
.param ramp_t0={1.1u + (1 - mode)*1.2u}
.include converter.inc
.include converter_logic.inc
.end

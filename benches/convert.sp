* convert: whole converter at one corner, calibration by the offset search and a 64-cycle ramp
.include ../spice/sumflash.spice
.include ../spice/bias.spice
.include ../spice/dda_cell.spice
.include logic_cosim.inc
.param mode=1 fclk=4e8
.param vdda_rise=0 clk_start=0 t_release=20n
* The MODE pin holds its mode from reset. The LP run through a mode change, which recalibrates,
* is convert_switch; its second calibration doubles the run, so CI leaves it to make corners.
.param start_fast=0 ramp_samples=64 ramp_span=0.11
* READY rises before 0.99 us in fast mode, where the search's closing CLK toggle comes every 20 ns,
* and later in LP, where it comes every 80 ns, so only the fast ramp starts earlier.
.param ramp_t0={1.1u - 0.1u*mode}
.include converter.inc
.include converter_logic.inc
.end

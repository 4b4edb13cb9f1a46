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
* READY rises near 0.98 us in fast mode. In LP the search waits up to 80 ns longer for its last
* CLK toggle, so only the fast ramp starts earlier, at 1.0 us.
.param ramp_t0={1.1u - 0.1u*mode}
.include converter.inc
.include converter_logic.inc
.end

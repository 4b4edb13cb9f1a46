* powerup: whole converter from a supply ramp, reset released 2 us after VDDA passes 90 %, calibration, a 64-cycle ramp
.include ../spice/sumflash.spice
.include ../spice/bias.spice
.include ../spice/dda_cell.spice
.include logic_cosim.inc
.param mode=1 fclk=4e8
* VDDA rises from 0 in 1 us and passes 90 % at 0.9 us; RST_N rises 2 us later, as the user's
* guide asks, and the search ends about 0.9 us after that. CLK starts once VDDA has reached 90 %:
* with CLK at its full swing from the start, the run stopped on a too small time step at 0.80 us.
.param vdda_rise=1u clk_start=0.9u t_release={0.9u + 2u}
* The ramp is the convert bench's, 1.4 mV/ns in fast mode. Spanned in four samples it moved 29 mV/ns,
* while the slice decides on its input 0.2 to 0.3 ns before the latch edge.
.param start_fast=0 ramp_samples=64 ramp_span=0.11
.param ramp_t0=4u
.include converter.inc
.include converter_logic.inc
.end

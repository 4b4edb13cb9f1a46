current_design offset_search

# CLOCKS
create_clock -name CLK_CAL -period 10.0 [get_ports CLK_CAL]

# The sample clock runs at 400 MHz in fast mode and is timed at 500 MHz, the highest sample rate.
# Only the divider runs on CLK, so its register-to-register paths have more setup slack at
# 2.5 ns and the same hold check. timing.tcl times the routed block at both periods.
if {![info exists ::sample_period]} {
  set ::sample_period 2.0
}
create_clock -name CLK -period $::sample_period [get_ports CLK]

set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# INPUT DRIVERS
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]

# ASYNCHRONOUS INPUTS
# T, MODE and RST_N are asynchronous to CLK_CAL. T and MODE enter through two-flop
# synchronisers, and RST_N is asserted asynchronously and released through the reset
# synchroniser (and, at the divider, freely, since only its toggling is used). The input delay
# only gives the paths a start, and the bound below keeps their on-chip delay within half a
# CLK_CAL period with no hold check, because the synchronisers resolve any arrival time.
set asynchronous_inputs [get_ports {T[*] MODE RST_N}]
set_input_delay 0.0 -clock CLK_CAL $asynchronous_inputs

# asynchronous inputs into the synchronisers' first stages and the reset pins
set_max_delay 5.0 -ignore_clock_latency -from $asynchronous_inputs
# asynchronous inputs, so no hold relation to CLK_CAL
set_false_path -hold -from $asynchronous_inputs

# CLOCK CROSSING
# The divider's top bit is the only path from CLK to CLK_CAL, into the toggle synchroniser.
# Its bound is half a CLK_CAL period, as for the inputs.
set_max_delay 5.0 -ignore_clock_latency -from [get_clocks CLK] -to [get_clocks CLK_CAL]
# toggle synchroniser, so no hold relation between the clocks
set_false_path -hold -from [get_clocks CLK] -to [get_clocks CLK_CAL]
# READY is the only path from CLK_CAL to CLK, into the enable of the divider's clock gate, which
# may change at any CLK edge (the RTL says why that is harmless). The same bound keeps it short.
set_max_delay 5.0 -ignore_clock_latency -from [get_clocks CLK_CAL] -to [get_clocks CLK]
set_false_path -hold -from [get_clocks CLK_CAL] -to [get_clocks CLK]

# OUTPUTS
# The outputs drive the slices' switch gates at VDDD levels. They change at most once a CLK_CAL
# cycle and are sampled by the analog only after the four settling cycles of a decision, so a
# budget of 2 ns off the 10 ns period is generous and keeps every output within one cycle of
# its edge. CAL and MODEQ load the switch gates of all seven slices (about 2 fF/um of gate
# width) and 40 fF of bus wiring, a TRIM bit the two gates of one slice's trim DAC and its
# local wire. READY and FAULT leave the macro and get the same small load.
set_output_delay -max 2.0 -clock CLK_CAL [all_outputs]
set_output_delay -min 0.0 -clock CLK_CAL [all_outputs]

set_load 0.500 [get_ports CAL]
set_load 0.350 [get_ports MODEQ]
set_load 0.015 [get_ports {TRIM[*] READY FAULT}]

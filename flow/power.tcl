# Run as: openroad -exit flow/power.tcl, with FLOW_RESULTS, FLOW_REPORTS, FLOW_LIBERTY, FLOW_VCD,
# FLOW_SAMPLE_PERIOD (ns, the CLK period of the simulation) and FLOW_NAME set

set root [file normalize [file join [file dirname [info script]] ..]]
set results $::env(FLOW_RESULTS)
set reports $::env(FLOW_REPORTS)
set name $::env(FLOW_NAME)
set platform $::env(FLOW_HOME)/platforms/ihp-sg13g2

read_db $results/6_final.odb
read_liberty $::env(FLOW_LIBERTY)

define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $platform/rcx_patterns.rules
write_spef $results/power_$name.spef
read_spef $results/power_$name.spef

set ::sample_period $::env(FLOW_SAMPLE_PERIOD)
read_sdc $root/flow/offset_search.sdc
set_propagated_clock [all_clocks]

# ACTIVITY
# Every pin takes its switching from a gate-level simulation (flow/activity_tb.sv): one
# calibration, or the steady state after READY, in one mode. The figures are averages over the
# dump's span, which the clock's own count checks.
read_vcd -scope offset_search_activity_tb/dut $::env(FLOW_VCD)

sta::redirect_string_begin
report_activity_annotation
set annotation [sta::redirect_string_end]
if {![regexp {unannotated +0\s} $annotation]} {
  error "pins without activity from the simulation:\n$annotation"
}

set t_density 0.0
foreach port [get_ports {T[*]}] {
  set t_density [expr {$t_density + [lindex [get_property $port activity] 0]}]
}
puts [format "activity T %.4f" [expr {$t_density / 7 * $::sample_period * 1e-9}]]
set cal_density [lindex [get_property [get_ports CLK_CAL] activity] 0]
puts [format "activity CLK_CAL %.4f" [expr {$cal_density * 10e-9}]]

report_power > $reports/power_$name.rpt

set total [lindex [sta::design_power [sta::cmd_scene]] 3]
puts [format "power %s total %.4e" $name $total]

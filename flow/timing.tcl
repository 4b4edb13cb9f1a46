# Run as: openroad -exit flow/timing.tcl, with FLOW_RESULTS, FLOW_REPORTS, FLOW_CORNER set

set root [file normalize [file join [file dirname [info script]] ..]]
set results $::env(FLOW_RESULTS)
set reports $::env(FLOW_REPORTS)
set corner $::env(FLOW_CORNER)
set platform $::env(FLOW_HOME)/platforms/ihp-sg13g2

# CORNERS
# Wire RC at the slow and fast corners sits about 11 % from the kit's nominal extraction rules.
set libraries [dict create \
  slow sg13g2_stdcell_slow_1p08V_125C.lib \
  fast sg13g2_stdcell_fast_1p32V_m40C.lib]
set rc_factors [dict create slow 1.11 fast 0.89]

read_db $results/6_final.odb
read_liberty $platform/lib/[dict get $libraries $corner]

# PARASITICS
set factor [dict get $rc_factors $corner]
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $platform/rcx_patterns.rules
adjust_rc -res_factor $factor -cc_factor $factor -gndc_factor $factor
write_spef $results/timing_$corner.spef
read_spef $results/timing_$corner.spef

# SLACK AT BOTH SAMPLE RATES
# The SDC is read again for each sample period. 500 MHz comes last, as the flow built it.
foreach period {2.5 2.0} {
  set ::sample_period $period
  read_sdc $root/flow/offset_search.sdc
  set_propagated_clock [all_clocks]

  # Unconstrained endpoints, missing clocks or loops would leave slack that means nothing.
  set checks $reports/check_setup_${corner}_$period.rpt
  check_setup -verbose > $checks
  if {[file size $checks] > 0} {
    error "check_setup found problems, see $checks"
  }

  set report $reports/timing_${corner}_$period.rpt
  report_checks -path_delay max -group_path_count 5 -format full_clock_expanded > $report
  report_checks -path_delay min -group_path_count 5 -format full_clock_expanded >> $report
  report_check_types -violators -max_slew -max_capacitance -max_fanout >> $report

  set setup [worst_slack -max]
  set hold [worst_slack -min]
  if {abs($setup) > 100 || abs($hold) > 100} {
    error "no constrained path at $corner"
  }
  puts [format "timing %s %s setup %.4f hold %.4f" $corner $period $setup $hold]
}

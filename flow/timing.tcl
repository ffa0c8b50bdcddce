# Routed timing at one corner

foreach library $::env(TIMING_LIBS) {
  read_liberty $library
}
read_db $::env(TIMING_RESULTS)/6_final.odb
read_sdc $::env(TIMING_RESULTS)/6_final.sdc
read_spef $::env(TIMING_RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

# judge with the 5% derate, whatever the flow's copy of the constraints holds
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# constraint checks
puts "timing: checks"
check_setup -verbose -no_clock -generated_clocks -loops

# worst paths for the record
report_checks -path_delay max -format full_clock_expanded -digits 1
report_checks -path_delay min -format full_clock_expanded -digits 1

# figures
# The least slack of every path group, recovery and removal included.
proc least_slack { kind } {
  set paths [find_timing_paths -path_delay $kind -group_path_count 1 -sort_by_slack]
  if { [llength $paths] == 0 } {
    error "no $kind path was timed"
  }
  return [get_property [lindex $paths 0] slack]
}
set setup [least_slack max]
set hold [least_slack min]
report_worst_slack -max -digits 2
report_worst_slack -min -digits 2
puts [format "timing: corner %s setup_slack_ps %.2f hold_slack_ps %.2f" $::env(TIMING_CORNER) $setup $hold]

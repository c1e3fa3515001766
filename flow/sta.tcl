# CORNER
read_liberty $::env(CORNER_LIBERTY)
read_db $::env(FLOW_RESULTS)/6_final.odb
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(CORNER_RULES)
write_spef $::env(FLOW_CHECKS)/$::env(CORNER).spef
read_spef $::env(FLOW_CHECKS)/$::env(CORNER).spef
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]

# CONSTRAINTS
# an unclocked register, an unconstrained endpoint or a loop ends the run
with_output_to_variable issues { check_setup -verbose -unconstrained_endpoints }
if {[string trim $issues] ne ""} {
  puts $issues
  puts "sta: the constraints leave paths untimed"
  exit 1
}

# PATHS
report_checks -path_delay max -group_path_count 3 -fields {slew cap fanout} -digits 3
report_checks -path_delay min -group_path_count 3 -fields {slew cap fanout} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

# SLACK
set setup [worst_slack -max]
set hold [worst_slack -min]
if {abs($setup) > 1e6 || abs($hold) > 1e6} {
  puts "sta: no timed path"
  exit 1
}
puts "setup_slack_ns = [format %.3f $setup]"
puts "hold_slack_ns = [format %.3f $hold]"

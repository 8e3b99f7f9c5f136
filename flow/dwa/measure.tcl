# Slack and antenna check of the routed DWA logic

read_db $::env(DWA_RESULTS)/6_final.odb
define_corners slow fast
read_liberty -corner slow $::env(DWA_SLOW_LIB)
read_liberty -corner fast $::env(DWA_FAST_LIB)
read_sdc $::env(DWA_FLOW_DIR)/constraint.sdc
read_spef $::env(DWA_RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

# Derate every delay by 5% at both corners
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Report the constraints' gaps and the worst paths
check_setup -verbose
foreach corner {slow fast} {
  report_checks -corner $corner -path_delay max -format full_clock_expanded -fields {slew cap} -digits 3
  report_checks -corner $corner -path_delay min -format full_clock_expanded -fields {slew cap} -digits 3
}
report_check_types -max_slew -max_capacitance -max_fanout -violators

# Print the figures for the post script
foreach corner {slow fast} {
  puts "corner $corner setup_slack_ns [format %.4f [worst_slack -corner $corner -max]]"
  puts "corner $corner hold_slack_ns [format %.4f [worst_slack -corner $corner -min]]"
}
puts "antenna_nets [check_antennas]"

# one Liberty corner on the routed design with its extracted parasitics
read_liberty $::env(CORNER_LIB)
read_db $::env(RESULTS)/6_final.odb

set ::clock_tree_built 1
read_sdc $::env(DSM_CAL_SDC)
set_timing_derate -early 0.95
set_timing_derate -late 1.05
read_spef $::env(RESULTS)/6_final.spef

puts "setup_slack_ns = [format %.3f [sta::worst_slack -max]]"
puts "hold_slack_ns = [format %.3f [sta::worst_slack -min]]"
report_checks -path_delay max -format full_clock_expanded -fields {fanout cap slew} -digits 3
report_checks -path_delay min -format full_clock_expanded -fields {fanout cap slew} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

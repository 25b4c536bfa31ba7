# worst slacks of the routed logic at one corner, with the flow's own extraction
read_liberty $::env(CORNER_LIB)
read_db $::env(RESULTS)/6_final.odb
read_sdc $::env(RESULTS)/6_final.sdc
read_spef $::env(RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

# the derate again, in case the written SDC lost it
set_timing_derate -early 0.95
set_timing_derate -late 1.05

puts "timing setup_slack_ns [format %.4f [expr {[sta::worst_slack_cmd max] * 1e9}]]"
puts "timing hold_slack_ns [format %.4f [expr {[sta::worst_slack_cmd min] * 1e9}]]"
puts "timing slew_violations [sta::max_slew_violation_count]"
puts "timing capacitance_violations [sta::max_capacitance_violation_count]"
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
exit

# worst slack of the routed block at one corner, with the 5 % derate
set corner $::env(SLACK_CORNER)
foreach lib $::env(SLACK_LIBS) {
  read_liberty $lib
}
read_db $::env(RESULTS)/6_final.odb
read_sdc $::env(RESULTS)/6_final.sdc
read_spef $::env(RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4

puts "corner $corner"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4

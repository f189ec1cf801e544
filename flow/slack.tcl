# worst slack of the routed block with one corner's Liberty loaded (benches/flow.py sets SLACK_*)
read_liberty $::env(SLACK_LIB)
read_db $::env(SLACK_ODB)
read_sdc $::env(SLACK_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(SLACK_SPEF)

# with no constrained path the worst slack would read as infinite
puts "endpoints = [llength [sta::endpoints]]"
puts "check_setup_clean = [check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -loops -generated_clocks]"
puts "setup_slack_ns = [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd max]]]"
puts "hold_slack_ns = [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd min]]]"
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3

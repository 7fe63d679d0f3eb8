# worst setup and hold slack of the routed block at one corner, with the flow's parasitics
read_db $::env(RESULTS)/6_final.odb
read_liberty $::env(CORNER_LIB)
read_sdc $::env(CONSTRAINTS)
read_spef $::env(RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

report_checks -path_delay max -format full_clock_expanded
report_checks -path_delay min -format full_clock_expanded
puts "setup_slack_ns = [sta::time_sta_ui [sta::worst_slack_cmd max]]"
puts "hold_slack_ns = [sta::time_sta_ui [sta::worst_slack_cmd min]]"

# worst setup and hold slack of the routed design, one corner to each openroad process

read_db $::env(FLOW_RESULTS)/6_final.odb
read_liberty $::env(FLOW_LIBERTY)
read_sdc $::env(FLOW_SDC)
read_spef $::env(FLOW_RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

check_setup -verbose
report_checks -path_delay min -group_path_count 1 -format full_clock_expanded -digits 3
report_checks -path_delay max -group_path_count 1 -format full_clock_expanded -digits 3

# recovery and removal count with setup and hold
puts "worst setup slack = [sta::format_time [sta::worst_slack_cmd max] 4]"
puts "worst hold slack = [sta::format_time [sta::worst_slack_cmd min] 4]"

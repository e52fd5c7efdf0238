# One corner a session, as sign-off times it. The SDC written by the flow
# carries the clock, port delays and derates.
read_liberty $::env(TOMKEEP_LIBERTY)
read_db $::env(TOMKEEP_RESULTS)/6_final.odb
read_spef $::env(TOMKEEP_RESULTS)/6_final.spef
read_sdc $::env(TOMKEEP_RESULTS)/6_final.sdc

check_setup -verbose
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_checks -path_delay max -group_path_count 3 -digits 4
report_checks -path_delay min -group_path_count 3 -digits 4

# ENABLE DELAY
# Every CE and WE path to RD and WR with its arrivals, for the delay from the
# input port to the output port.
report_checks -from [get_ports {ce we}] -to [get_ports {rd wr}] -path_delay max \
  -group_path_count 16 -endpoint_path_count 4 -unique_paths_to_endpoint \
  -format json -digits 4 > $::env(TOMKEEP_ENABLE_PATHS)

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

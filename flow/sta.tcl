# Worst setup and hold slack of the routed control at one corner

set ::clock_tree_built 1

read_db $::env(FLOW_ODB)
read_liberty $::env(FLOW_LIBERTY)
read_sdc $::env(FLOW_SDC)
read_spef $::env(FLOW_SPEF)

report_parasitic_annotation -report_unannotated
report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4

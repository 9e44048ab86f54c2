# Slack of the routed design at one library corner: LIB and RESULTS from the environment.
# The parasitics are the flow's own OpenRCX extraction of the route.
read_liberty $::env(LIB)
read_db $::env(RESULTS)/6_final.odb
read_sdc $::env(RESULTS)/6_final.sdc
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS)/6_final.spef

report_parasitic_annotation
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_tns -digits 4

report_checks -path_delay max -group_path_count 10 -endpoint_path_count 1 -format end
report_checks -path_delay min -group_path_count 10 -endpoint_path_count 1 -format end
report_checks -path_delay max -group_path_count 1 -fields {slew cap fanout}
report_checks -path_delay min -group_path_count 1

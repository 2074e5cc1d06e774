# Routed clock generator timing at one corner

set results $::env(FLOW_RESULTS)

# Load one corner with the routed parasitics
read_liberty $::env(CORNER_LIB)
read_db $results/6_final.odb
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

# Derate every delay by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Report unconstrained paths and the worst paths
check_setup -verbose
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4

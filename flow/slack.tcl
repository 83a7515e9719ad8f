# one corner per session, so no latency mixes the two
set results $::env(FLOW_RESULTS)
read_liberty $::env(CORNER_LIB)
read_db $results/6_final.odb
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

check_setup -verbose
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4

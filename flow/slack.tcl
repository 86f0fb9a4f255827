# one corner a session: with both loaded, propagated latencies mix them
foreach library $::env(FLOW_LIBERTY) {
  read_liberty $library
}
read_db $::env(FLOW_RESULTS)/6_final.odb
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(FLOW_RESULTS)/6_final.spef

report_checks -path_delay max -group_path_count 3 -fields {slew cap fanout} -digits 3
report_checks -path_delay min -group_path_count 3 -fields {slew cap fanout} -digits 3
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4

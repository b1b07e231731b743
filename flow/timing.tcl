# motbiq decoder sign-off timing, one corner

set results $::env(FLOW_RESULTS)
set derate $::env(FLOW_DERATE)

read_liberty $::env(FLOW_LIBERTY)
read_db $results/6_final.odb
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef

# Time the routed gates with parasitics, first without derate for the reference
set_timing_derate -early 1.0
set_timing_derate -late 1.0
report_checks -path_delay max -format full -digits 6 > $::env(FLOW_REPORT)_plain.rpt

# Derate every delay, then report the worst setup and hold slack
set_timing_derate -early [expr {1.0 - $derate}]
set_timing_derate -late [expr {1.0 + $derate}]
report_checks -path_delay max -format full -digits 6 > $::env(FLOW_REPORT)_max.rpt
report_checks -path_delay min -format full -digits 6 > $::env(FLOW_REPORT)_min.rpt
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4

# Check the antenna rule on the routed nets
check_antennas

# Worst slack at one corner with a 5 % derate

read_liberty $::env(SLACK_LIBERTY)
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(RESULTS_DIR)/6_final.sdc
read_spef $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]

# Derate early paths down and late paths up
set_timing_derate -early 0.95
set_timing_derate -late 1.05

report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_checks -path_delay min_max -digits 4

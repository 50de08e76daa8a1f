read_liberty $::env(LIBERTY)
read_db $::env(RESULTS)/6_final.odb
set ::clock_tree_built 1
read_sdc $::env(FOYVANE_SDC)
read_spef $::env(RESULTS)/6_final.spef

report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -digits 3
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators -digits 3

report_worst_slack -max -digits 3
report_worst_slack -min -digits 3

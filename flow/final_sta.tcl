# =============================================================================
# final_sta.tcl  routed timing of maid_cal at one corner
# =============================================================================

read_liberty $::env(STA_LIBERTY)
read_db $::env(STA_ODB)

# Parasitics
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(STA_RULES)
write_spef $::env(STA_SPEF)
read_spef $::env(STA_SPEF)

# Constraints
read_sdc $::env(STA_SDC)
set_propagated_clock [all_clocks]

# Checks
puts "check_setup begin"
check_setup -verbose
puts "check_setup end"
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -digits 3
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -digits 3
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4

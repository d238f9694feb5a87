read_db $::env(RESULTS_DIR)/6_final.odb
foreach lib $::env(CORNER_LIBS) {
  read_liberty $lib
}
read_sdc $::env(PROJECT_DIR)/flow/txpll_logic.sdc
read_spef $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]

# CHECKS
check_setup -verbose
report_checks -path_delay max -group_path_count 1 -fields {slew cap fanout} -digits 3
report_checks -path_delay min -group_path_count 1 -fields {slew cap fanout} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

# FIGURES
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3

# ANTENNAS
check_antennas

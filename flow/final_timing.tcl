# Final timing at one corner

# One corner loaded alone, as sign-off times it
set corner $::env(SEQ_CORNER)
set results $::env(RESULTS_DIR)
foreach liberty $::env([string toupper $corner]_LIB_FILES) {
    read_liberty $liberty
}
read_db $results/6_final.odb
read_spef $results/6_final.spef

# Constraints against the built tree
set ::clock_tree_built 1
source $::env(SEQ_SDC_FILE)
set_propagated_clock [all_clocks]

# The SDC sets loads after the SPEF, which OpenSTA times wrongly until the SPEF is read again
read_spef $results/6_final.spef
report_parasitic_annotation

# Reports
set report $::env(REPORTS_DIR)/seq_timing_$corner.rpt
report_worst_slack -max -digits 4 > $report
report_worst_slack -min -digits 4 >> $report
report_checks -path_delay max -format full_clock_expanded -digits 4 \
    > $::env(REPORTS_DIR)/seq_paths_$corner.rpt
report_checks -path_delay min -format full_clock_expanded -digits 4 \
    >> $::env(REPORTS_DIR)/seq_paths_$corner.rpt
report_check_types -max_slew -max_capacitance -max_fanout -violators

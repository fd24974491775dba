set results $::env(SEQ_RESULTS)
set report $::env(SEQ_REPORT)

# DESIGN
define_corners slow fast
read_liberty -corner slow $::env(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $::env(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
read_db $results/6_final.odb
read_spef $results/6_final.spef

# The SDC's output budgets measure the built tree, and a load set after the SPEF is timed wrongly
# until the SPEF is read again.
set ::clock_tree_built 1
read_sdc $::env(SEQ_SDC)
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef

# REPORTS
check_setup -verbose > $report
report_worst_slack -max -digits 3 >> $report
report_worst_slack -min -digits 3 >> $report

foreach corner {slow fast} {
    report_checks -path_delay min_max -scenes $corner -format slack_only -digits 3 >> $report.paths
}
report_checks -path_delay max -scenes slow -group_path_count 5 -format full_clock_expanded >> $report.paths
report_checks -path_delay min -scenes fast -group_path_count 5 -format full_clock_expanded >> $report.paths

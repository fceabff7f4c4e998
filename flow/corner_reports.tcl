# ==============================================================================
# corner_reports.tcl -- worst paths of the routed block at each corner
# ==============================================================================

report_checks -path_delay max -corner slow -format full_clock_expanded \
  -fields {slew cap} -digits 4 > $::env(REPORTS_DIR)/godet_cal_setup.rpt
report_checks -path_delay min -corner fast -format full_clock_expanded \
  -fields {slew cap} -digits 4 > $::env(REPORTS_DIR)/godet_cal_hold.rpt

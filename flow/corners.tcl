# Worst paths at each corner after routing

# One report a corner and check, the worst path of each path group.
foreach corner $::env(CORNERS) {
  foreach {check side} {setup max hold min} {
    report_checks -path_delay $side -corner $corner -digits 4 -format full_clock_expanded \
      > $::env(REPORTS_DIR)/6_${corner}_${check}.rpt
  }
}

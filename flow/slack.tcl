# Worst setup and hold slack of the routed env_if at each of the flow's corners, on its extracted SPEF
source $::env(SCRIPTS_DIR)/load.tcl
load_design 6_final.odb 6_final.sdc
read_spef $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]

set report $::env(REPORTS_DIR)/7_slack.rpt
file delete $report
foreach corner $::env(CORNERS) {
  foreach {check path_delay} {setup max hold min} {
    set out [open $report a]
    puts $out "== $corner $check"
    close $out
    report_checks -path_delay $path_delay -scenes $corner -format slack_only -digits 4 >> $report
  }
}

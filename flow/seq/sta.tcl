source $::env(SCRIPTS_DIR)/util.tcl
source $::env(SCRIPTS_DIR)/read_liberty.tcl

read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(RESULTS_DIR)/6_final.sdc
foreach corner $::env(CORNERS) {
  read_spef -corner $corner $::env(RESULTS_DIR)/6_final.spef
}
set_propagated_clock [all_clocks]

set report $::env(REPORTS_DIR)/seqflow_sta.rpt
close [open $report w]

proc section { report title } {
  set file [open $report a]
  puts $file "\n== $title"
  close $file
}

section $report "unconstrained"
check_setup -unconstrained_endpoints -verbose >> $report

foreach corner $::env(CORNERS) {
  section $report "$corner setup"
  report_checks -path_delay max -scenes $corner -format slack_only -digits 4 >> $report
  section $report "$corner hold"
  report_checks -path_delay min -scenes $corner -format slack_only -digits 4 >> $report
}

foreach corner $::env(CORNERS) {
  foreach delay {max min} {
    report_checks -path_delay $delay -scenes $corner -format full_clock_expanded \
      -fields {slew cap fanout} -digits 3 >> $::env(REPORTS_DIR)/seqflow_paths.rpt
  }
}

# Each corner is judged alone on the routed layout, with the committed constraints and the
# extracted parasitics, because the flow's final report takes the worst of both corners.
source $::env(SCRIPTS_DIR)/util.tcl
source $::env(SCRIPTS_DIR)/read_liberty.tcl
read_db $::env(RESULTS_DIR)/6_final.odb
set ::clock_tree_built 1
read_sdc $::env(SEQUENCER_SDC)
read_spef $::env(RESULTS_DIR)/6_final.spef

# CONSTRAINTS
set path $::env(REPORTS_DIR)/7_corner_timing.rpt
set report [open $path w]
puts $report "== constraints"
close $report
check_setup -verbose >> $path

# SLACK
foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    set report [open $path a]
    puts $report "== $corner $check"
    close $report
    report_checks -path_delay $delay -corner $corner -format full_clock_expanded \
      -fields {slew cap} -digits 3 >> $path
  }
}

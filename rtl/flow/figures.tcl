# Routing violations and slack at both corners of the finished layout (make run RUN_SCRIPT=...)
source $::env(SCRIPTS_DIR)/util.tcl
source $::env(SCRIPTS_DIR)/read_liberty.tcl

read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(JASECHO_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS_DIR)/6_final.spef

# routing
set report $::env(REPORTS_DIR)/5_route_drc.rpt
if {![file exists $report]} {
  error "no routing report: $report"
}
set file [open $report]
set violations [regexp -all -line {^\s*violation type:} [read $file]]
close $file

# The router's own count must agree, so that an empty or cut report cannot pass.
set metrics $::env(LOG_DIR)/5_2_route.json
set file [open $metrics]
set found [regexp {"detailedroute__route__drc_errors":\s*([0-9]+)} [read $file] -> counted]
close $file
if {!$found || $counted != $violations} {
  error "routing report and $metrics disagree"
}
puts "route_violations = $violations"

# timing
foreach corner {slow fast} {
  foreach {check side} {setup max hold min} {
    set slack [worst_slack -$side -corner $corner]
    if {$slack > 1e20} {
      error "no constrained $check path at the $corner corner"
    }
    puts [format "%s_slack_%s_ns = %.3f" $check $corner $slack]
  }
}

# worst paths and electrical checks, for the log
foreach corner {slow fast} {
  report_checks -corner $corner -path_delay max -fields {slew cap}
  report_checks -corner $corner -path_delay min -fields {slew cap}
}
report_check_types -max_slew -max_capacitance -max_fanout -violators

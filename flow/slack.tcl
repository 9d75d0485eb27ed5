set required {}
source [file join [file dirname [info script]] open.tcl]

# DERATE
# The SDC sets the same derate. It is set again here, so that the figure does not rest on the SDC.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# CHECKS
puts "check_setup:"
check_setup -verbose
report_checks -path_delay max -format full_clock_expanded -fields {slew capacitance fanout} -digits 3
report_checks -path_delay min -format full_clock_expanded -fields {slew capacitance fanout} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

# FIGURES
set setup [sta::worst_slack_cmd max]
set hold [sta::worst_slack_cmd min]
puts [format "setup_slack_ns = %.4f" [expr {$setup * 1e9}]]
puts [format "hold_slack_ns = %.4f" [expr {$hold * 1e9}]]

if {![info exists ::env(FINDER_SCOPE)]} {
    puts stderr "power.tcl: FINDER_SCOPE is not set"
    exit 1
}
set required {FINDER_VCD}
source [file join [file dirname [info script]] open.tcl]
read_vcd -scope $::env(FINDER_SCOPE) $::env(FINDER_VCD)

report_activity_annotation
report_power -digits 6

# EACH INSTANCE
report_power -instances [get_cells *] -digits 9

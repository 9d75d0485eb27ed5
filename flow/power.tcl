foreach name {FINDER_LIBERTY FINDER_ODB FINDER_SPEF FINDER_SDC FINDER_VCD} {
    if {![info exists ::env($name)] || ![file exists $::env($name)]} {
        puts stderr "power.tcl: $name is not set or missing"
        exit 1
    }
}

if {![info exists ::env(FINDER_SCOPE)]} {
    puts stderr "power.tcl: FINDER_SCOPE is not set"
    exit 1
}

read_liberty $::env(FINDER_LIBERTY)
read_db $::env(FINDER_ODB)
set ::clock_tree_built 1
read_sdc $::env(FINDER_SDC)
read_spef $::env(FINDER_SPEF)
read_vcd -scope $::env(FINDER_SCOPE) $::env(FINDER_VCD)

report_activity_annotation
report_power -digits 6

# EACH INSTANCE
report_power -instances [get_cells *] -digits 9

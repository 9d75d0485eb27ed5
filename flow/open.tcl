# The routed block with the constraints and parameters of the flow, for one library. Each script
# that sources this names the environment it needs in required.
foreach name [concat {FINDER_LIBERTY FINDER_ODB FINDER_SPEF FINDER_SDC} $required] {
    if {![info exists ::env($name)] || ![file exists $::env($name)]} {
        puts stderr "[file tail [info script]]: $name is not set or missing"
        exit 1
    }
}

read_liberty $::env(FINDER_LIBERTY)
read_db $::env(FINDER_ODB)
set ::clock_tree_built 1
read_sdc $::env(FINDER_SDC)
read_spef $::env(FINDER_SPEF)

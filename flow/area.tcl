if {![info exists ::env(FINDER_ODB)] || ![file exists $::env(FINDER_ODB)]} {
    puts stderr "area.tcl: FINDER_ODB is not set or missing"
    exit 1
}
read_db $::env(FINDER_ODB)
set block [ord::get_db_block]
set dbu [$block getDbUnitsPerMicron]

set cells 0
set area 0.0
foreach inst [$block getInsts] {
    set master [$inst getMaster]
    if {[$master getType] eq "CORE_SPACER"} continue
    incr cells
    set area [expr {$area + double([$master getWidth]) * [$master getHeight] / $dbu / $dbu}]
}
set core [$block getCoreArea]
set core_area [expr {double([$core dx]) * [$core dy] / $dbu / $dbu}]

puts "cells = $cells"
puts [format "cell_area_um2 = %.1f" $area]
puts [format "core_area_um2 = %.1f" $core_area]
puts [format "core_width_um = %.2f" [expr {double([$core dx]) / $dbu}]]
puts [format "core_height_um = %.2f" [expr {double([$core dy]) / $dbu}]]

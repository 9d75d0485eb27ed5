source [file join [file dirname [info script]] draw.tcl]
begin buffer

proc hwire {layer y x1 x2} {
    rect $layer [expr {min($x1, $x2) - 0.15}] [expr {$y - 0.1}] [expr {max($x1, $x2) + 0.15}] [expr {$y + 0.1}]
}

proc to_track {x y track} {
    via via1 $x $y
    vwire m2 $x $y $track
    via via2 $x $track
}

# PLAN
# One row: the follower turned on its side at the left, the source units at the right, the
# rppd strip under both. vdd runs above the units, the follower net on a Metal3 track under
# them and vss at the bottom over the substrate tap.
set row_y 0.0
set rail_vdd 2.7
set track_follower -3.0
set strip_y -4.5
set rail_vss -6.0

# FOLLOWER
# Its well is tied to its source, so it sits in a well of its own, 1.8 um from the vdd well
# of the units. Turned, its fingers run along x: the source stripe in the middle, the drain
# stripes at +-1.38 and the joined gate bars at x = +-7.72.
set follower_x 0.0
set turn 1
place xin sg13_hv_pmos $follower_x $row_y w 15 l 1 nf 2 guard 1 conn_gates 1 \
    viasrc 0 viadrn 0 viagate 0
set turn 0

# drain stripes to vss, source stripe to the follower track
set drain_x [expr {$follower_x - 3.0}]
via via1 $drain_x [expr {$row_y + 1.38}]
to_rail $drain_x [expr {$row_y - 1.38}] $rail_vss
vwire m2 $drain_x [expr {$row_y + 1.38}] [expr {$row_y - 1.38}]
to_track [expr {$follower_x + 3.0}] $row_y $track_follower

# well ring to the follower net at its lower left corner
set corner_x [expr {$follower_x - 8.09}]
set corner_y [expr {$row_y - 1.89}]
square m1 $corner_x $corner_y 0.29
to_track $corner_x $corner_y $track_follower

# gate from the left bar, out on Metal2 past the ring
set gate_x [expr {$follower_x - 7.72}]
rect m1 [expr {$gate_x - 0.105}] [expr {$row_y - 0.145}] [expr {$gate_x + 0.105}] [expr {$row_y + 0.145}]
via via1 $gate_x $row_y
set in_x [expr {$follower_x - 9.6}]
hwire m2 $row_y $in_x $gate_x

# CURRENT SOURCE
# Eight fingers of w = 2u l = 4u in one ring: six units with a dummy at each end. Stripe k
# lies at x0 + 4.38 k. Odd stripes and both ends are vdd, the even inner ones the follower
# net. The dummies' gates close onto the end stripes, so every terminal is on vdd and LVS
# drops them.
set units_x [expr {$follower_x + 29.6}]
place xsrc sg13_hv_pmos $units_x $row_y w 2 l 4 nf 8 guard 1 conn_gates 0 \
    viasrc 0 viadrn 0 viagate 0
set pitch 4.38
set x0 [expr {$units_x - 4 * $pitch}]
set bar_y [expr {$row_y + 1.22}]

for {set k 0} {$k <= 8} {incr k} {
    set x [expr {$x0 + $k * $pitch}]
    if {$k % 2 == 0 && $k > 0 && $k < 8} {
        to_track $x [expr {$row_y - 0.6}] $track_follower
    } else {
        to_rail $x [expr {$row_y + 0.6}] $rail_vdd
    }
}

# vbp bars of the six units joined across their drains
rect m1 [expr {$x0 + $pitch + 0.21}] [expr {$bar_y - 0.08}] [expr {$x0 + 7 * $pitch - 0.21}] [expr {$bar_y + 0.08}]
set vbp_x [expr {$x0 + 3.5 * $pitch}]
rect m1 [expr {$vbp_x - 0.145}] [expr {$bar_y - 0.105}] [expr {$vbp_x + 0.145}] [expr {$bar_y + 0.105}]
via via1 $vbp_x $bar_y
set vbp_top [expr {$rail_vdd + 0.9}]
vwire m2 $vbp_x $bar_y $vbp_top

# dummy gates onto the end stripes
foreach {stripe end} [list [expr {$x0 - 0.13}] [expr {$x0 + 0.52}] \
        [expr {$x0 + 8 * $pitch + 0.13}] [expr {$x0 + 8 * $pitch - 0.52}]] {
    rect m1 $stripe [expr {$row_y + 0.63}] $end [expr {$bar_y + 0.08}]
}

# ring to the vdd rail at both top corners, in stubs under 0.3 um wide
foreach x [list [expr {$units_x - 18.0}] [expr {$units_x + 18.0}]] {
    rect m1 [expr {$x - 0.13}] [expr {$row_y + 1.51}] [expr {$x + 0.13}] $rail_vdd
}

# BAND-LIMIT RESISTOR
# One straight rppd strip, follower end at the left, out at the right.
set strip_length 48
set strip_x [expr {$follower_x - 6.6}]
box 0 0 0 0
magic::gencell sg13g2::rppd xbandr w 0.5 l $strip_length bar 0 guard 0 vias 0 doports 0
select cell xbandr
rotate 90
set b [box values]
set strip_width [expr {[lindex $b 2] - [lindex $b 0]}]
move to [f $strip_x]um [f [expr {$strip_y - 0.25}]]um
select clear
set strip_end [expr {$strip_x + $strip_width}]

set follower_end [expr {$strip_x - 0.6}]
rect m1 [expr {$strip_x + 0.25}] [expr {$strip_y - 0.15}] [expr {$follower_end - 0.15}] [expr {$strip_y + 0.15}]
to_track $follower_end $strip_y $track_follower

set out_end [expr {$strip_end + 0.6}]
rect m1 [expr {$strip_end - 0.25}] [expr {$strip_y - 0.15}] [expr {$out_end + 0.15}] [expr {$strip_y + 0.15}]
via via1 $out_end $strip_y
set out_x [expr {$units_x + 18.5}]
hwire m2 $strip_y $out_end $out_x

# RAILS, TRACK AND SUBSTRATE TAP
set left [expr {$follower_x - 8.8}]
set right [expr {$units_x + 18.5}]
rect m1 [expr {$units_x - 18.4}] [expr {$rail_vdd - 0.3}] [expr {$units_x + 18.4}] [expr {$rail_vdd + 0.3}]
rect m1 $left [expr {$rail_vss - 0.3}] $right [expr {$rail_vss + 0.3}]
rect hvpsubdiff [expr {$left + 0.2}] [expr {$rail_vss - 0.22}] [expr {$right - 0.2}] [expr {$rail_vss + 0.22}]
rect hvpsc [expr {$left + 0.3}] [expr {$rail_vss - 0.1}] [expr {$right - 0.3}] [expr {$rail_vss + 0.1}]
rect m3 [expr {$corner_x - 0.25}] [expr {$track_follower - 0.15}] [expr {$x0 + 6 * $pitch + 0.25}] [expr {$track_follower + 0.15}]

port_label vdd 1 m1 [expr {$units_x - 17.0}] $rail_vdd
port_label vss 2 m1 [expr {$left + 0.1}] $rail_vss
port_label in 3 m2 $in_x $row_y
port_label out 4 m2 $out_x $strip_y
port_label vbp 5 m2 $vbp_x $vbp_top

# The benches hint the follower net, so it keeps its name in the extracted netlist.
set x [expr {$units_x + 2.19}]
box [f $x]um [f $track_follower]um [f $x]um [f $track_follower]um
label follower c m3

finish buffer

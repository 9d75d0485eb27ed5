source [file join [file dirname [info script]] draw.tcl]
begin demod

# DRAWING HELPERS
# The p half is drawn left of x = 0. The n half is drawn by the same lines with flip set,
# which mirrors every shape and every generated cell about that axis.
set flip 0

# Stack from Metal1 (or Metal3) up to Metal5, and on to TopMetal1 if asked.
proc stack {x y {top m5} {from m1}} {
    set cuts [expr {$from eq "m1" ? {via1 via2 via3 via4} : {via3 via4}}]
    foreach cut $cuts {
        via $cut $x $y
        square [string map {via1 m2 via2 m3 via3 m4 via4 m5} $cut] $x $y 0.5
    }
    square m5 $x $y 1.0
    if {$top eq "m6"} {
        square via5 $x $y 0.62
        square m6 $x $y 2.0
    }
}

# TRACKS
# Every net between the rows runs on a Metal3 track. NMOS terminals rise to it on Metal2,
# PMOS terminals drop to it on Metal4. A track is named after its p-half net and carries the
# twin in the n half. The clock nets are shared across the axis, and the filter nets change
# tracks on it, so filterp and filtern face the same clock tracks over equal lengths.
set trackorder {filterp filtern inp straight crossed crossed_nor straight_b crossed_b clock clock_b clk crossed_late straight_late crossed_pull}
set shared {straight crossed straight_b crossed_b clock clock_b clk crossed_late straight_late}
array set twin {
    inp inn inn inp filterp filtern filtern filterp
    crossed_nor straight_nor straight_nor crossed_nor crossed_pull straight_pull straight_pull crossed_pull
}
set nrow_top 9.4
set channel_top [tracks $trackorder 11.4 0.8]
set prow_bottom [expr {$channel_top + 2.4}]

# MOS DEVICES
# The generator centres a device on its origin, with fingers at a pitch of l + 0.38, Metal1
# on every diffusion stripe, gate bars above and below and a guard ring. Its own vias are
# left off so that the risers stay clear of its Metal2 straps.
proc mos {name type cx cy w l} {
    global dev
    place $name sg13_$type $cx $cy w $w l $l nf 1 guard 1 conn_gates 1 \
        viasrc 0 viadrn 0 viagate 0
    set dev($name) [list $type $cx $cy $w $l]
}

# Connect the drain (0), source (1) or gate (g) of a device toward the channel or its rail.
proc hook {name terminal net} {
    global dev rail
    lassign $dev($name) type cx cy w l
    set pitch [expr {$l + 0.38}]
    set x0 [expr {$cx - $pitch / 2.0}]
    set toward_channel [expr {$net ne "vss" && $net ne "vdd"}]
    if {$terminal eq "g"} {
        set x $cx
        set arm [expr {$w / 2.0 + 0.22}]
    } else {
        set x [expr {$x0 + $terminal * $pitch}]
        set arm [expr {max($w / 2.0 - 0.25, 0.0)}]
    }
    set up [expr {($type eq "hv_nmos") == $toward_channel}]
    set y [expr {$up ? $cy + $arm : $cy - $arm}]
    # Gate bars are 0.16 um tall, too narrow to enclose a via, and so are the stripes of
    # the narrow devices. The stripe pad stays 0.18 um from the gate bar.
    if {$terminal eq "g"} {
        rect m1 [expr {$x - 0.145}] [expr {$y - 0.105}] [expr {$x + 0.145}] [expr {$y + 0.105}]
    } else {
        rect m1 [expr {$x - 0.215}] [expr {$y - 0.105}] [expr {$x + 0.215}] [expr {$y + 0.105}]
    }
    if {!$toward_channel} {
        to_rail $x $y $rail($net)
    } elseif {$type eq "hv_nmos"} {
        rise_m2 $net $x $y
    } elseif {$terminal eq "g"} {
        drop_m4 $net $x $y -1
    } elseif {$pitch < 0.85} {
        # At a pitch of 0.78 um the stripe drops would run 0.19 um from the gate drop, so
        # each stripe steps 0.45 um outwards on Metal2 first.
        set xj [expr {$terminal == 0 ? $x - 0.45 : $x + 0.45}]
        via via1 $x $y
        rect m2 [expr {min($x, $xj) - 0.15}] [expr {$y - 0.1}] [expr {max($x, $xj) + 0.15}] [expr {$y + 0.1}]
        drop_m4 $net $xj $y 1 ""
    } else {
        drop_m4 $net $x $y
    }
}

proc ring_to_rail {name} {
    global dev
    lassign $dev($name) type cx cy w l
    ring_ties $type $cx $cy $w [expr {$l + 0.38}]
}

proc width_of {l} { return [expr {$l + 0.38 + 1.18}] }

# u is the distance from the axis to the next device of the row.
proc next_n {name w l drain gate source} {
    global u gap nrow_top
    set width [width_of $l]
    mos $name hv_nmos [expr {-$u - $width / 2.0}] [expr {$nrow_top - $w / 2.0 - 0.67}] $w $l
    ring_to_rail $name
    hook $name 0 $drain
    hook $name g $gate
    hook $name 1 $source
    set u [expr {$u + $width + $gap}]
}

proc next_p {name w l drain gate source} {
    global u gap prow_bottom
    set width [width_of $l]
    mos $name hv_pmos [expr {-$u - $width / 2.0}] [expr {$prow_bottom + $w / 2.0 + 0.67}] $w $l
    ring_to_rail $name
    hook $name 0 $drain
    hook $name g $gate
    hook $name 1 $source
    set u [expr {$u + $width + $gap}]
}

# RAILS
set rail(vss) 1.4
set rail(vdd) [expr {$prow_bottom + 15.0 + 3.5}]

# CROSSBAR AND CLOCK LOGIC
# Each half holds its crossed and straight switches beside the axis. Its phase path (the
# crossed one left, the straight one right) lies beyond the low-pass resistor under the
# band-limit plate to ground, which screens the half's own clock nets from the plates on inp
# and inn. Each path has its inverters, NOR and slow delay inverter, and last the clock input
# inverter (clk to clock_b left, clock_b to clock right). All PMOS wells are on vdd, so the
# wells of neighbours are drawn overlapping.
set gap 1.2
set clock_start 72.0
foreach {flip input own other own_nor own_pull own_b own_phase own_late other_late nor_clock clock_in clock_out
        nmos_devices pmos_devices} {
        0 inp filterp filtern crossed_nor crossed_pull crossed_b crossed crossed_late straight_late clock_b clk clock_b
        {xcrossedpn xstraightpn xcinvn2 xcinvn1 xcnorn1 xcnorn2 xcdeln1 xclockbn}
        {xcrossedpp xstraightpp xcinvp2 xcinvp1 xcnorp2 xcnorp1 xcdelp1 xclockbp}
        1 inn filtern filterp straight_nor straight_pull straight_b straight straight_late crossed_late clock clock_b clock
        {xcrossednn xstraightnn xsinvn2 xsinvn1 xsnorn1 xsnorn2 xsdeln1 xclockn}
        {xcrossednp xstraightnp xsinvp2 xsinvp1 xsnorp2 xsnorp1 xsdelp1 xclockp}} {
    lassign $nmos_devices crossbar_x crossbar_s inv2 inv1 nor1 nor2 delay clock_dev
    set u 3.0
    next_n $crossbar_x 4.5 0.45 $other crossed $input
    next_n $crossbar_s 4.5 0.45 $own straight $input
    set u $clock_start
    next_n $inv2 0.5 2 $own_phase $own_b vss
    next_n $inv1 0.5 2 $own_b $own_nor vss
    next_n $nor1 0.5 2 $own_nor $nor_clock vss
    next_n $nor2 0.5 2 $own_nor $other_late vss
    next_n $delay 0.3 12 $own_late $own_b vss
    next_n $clock_dev 0.5 2 $clock_out $clock_in vss

    lassign $pmos_devices crossbar_x crossbar_s inv2 inv1 nor2 nor1 delay clock_dev
    set u 3.0
    next_p $crossbar_x 15 0.4 $other crossed_b $input
    next_p $crossbar_s 15 0.4 $own straight_b $input
    set u $clock_start
    next_p $inv2 1 2 $own_phase $own_b vdd
    next_p $inv1 1 2 $own_b $own_nor vdd
    next_p $nor2 2 2 $own_nor $other_late $own_pull
    next_p $nor1 2 2 $own_pull $nor_clock vdd
    next_p $delay 0.6 12 $own_late $own_b vdd
    next_p $clock_dev 1 2 $clock_out $clock_in vdd
    set prow_edge $u
}
set flip 0

# FILTER CROSSING ON THE AXIS
# The crossed switches of each half drive the other half's filter net, so filterp and
# filtern change tracks here. This and the capacitor crossings are the only places where
# the two halves differ from the mirror image.
set crossed_tracks {filterp filtern}
cross filtern filterp

# CAPACITOR ARRAY
# Cells of 64 um, two columns a half and four rows, over the devices. In the p half every
# top plate (TopMetal1) is on inp or outp and every bottom plate (Metal5) on inn, outn or vss,
# and the n half is its mirror image, so both nets of a pair see the same bottom-plate load.
# Neighbours on the same nets are joined by TopMetal1 and Metal5 bridges across the gaps.
set pitch 64.0
proc cell_x {column} { global pitch; return [expr {-($column + 0.5) * $pitch}] }
proc cell_y {row} { global pitch; return [expr {($row + 0.5) * $pitch}] }

# The kit's generator stops at 30 um. The kit's rule allows a MIM of 5625 um2.
proc mim {name column row size} {
    global plate
    place $name cap_cmim [cell_x $column] [cell_y $row] w $size l $size wmax 75 lmax 75
    set plate($column,$row) $size
}

proc bridge {layer column row dcolumn drow reach} {
    set x [cell_x $column]
    set y [cell_y $row]
    set x2 [cell_x [expr {$column + $dcolumn}]]
    set y2 [cell_y [expr {$row + $drow}]]
    if {$drow == 0} {
        rect $layer $x [expr {$y - $reach}] $x2 [expr {$y + $reach}]
    } else {
        rect $layer [expr {$x - $reach}] $y [expr {$x + $reach}] $y2
    }
}

foreach {flip band_a band_b band_ground c1 c3 c5 c7 c9} {
        0 xband1 xband3 xbandcmp xc1 xc3 xc5 xc7 xc9
        1 xband2 xband4 xbandcmn xc2 xc4 xc6 xc8 xc10} {
    mim $band_a 0 0 54.8
    mim $band_ground 1 0 51.6
    mim $band_b 0 1 54.8
    mim $c1 1 1 57.7
    mim $c3 0 2 57.7
    mim $c5 1 2 57.7
    mim $c7 0 3 57.7
    mim $c9 1 3 57.7

    # band limit: inp tops, inn bottoms
    bridge m6 0 0 1 0 10
    bridge m6 0 0 0 1 10
    bridge m5 0 0 0 1 6

    # low-pass: outp tops, outn bottoms
    bridge m6 1 1 0 1 10
    bridge m5 1 1 0 1 6
    # The outn bridge of row 2 sits high, clear of the resistor's landing under the outp bridge.
    bridge m6 0 2 1 0 20
    rect m5 [cell_x 0] [expr {[cell_y 2] + 8}] [cell_x 1] [expr {[cell_y 2] + 18}]
    bridge m6 0 2 0 1 10
    bridge m5 0 2 0 1 6
    bridge m6 1 2 0 1 10
    bridge m5 1 2 0 1 6
    bridge m6 0 3 1 0 10
    bridge m5 0 3 1 0 6

    # ground plate of the band limit, down to the vss rail beside the devices
    set x [cell_x 1]
    stack $x $rail(vss)
    rect m5 [expr {$x - 3}] [expr {$rail(vss) - 0.5}] [expr {$x + 3}] [expr {[cell_y 0] - 20}]
}
set flip 0

# Crossings of the plates on the axis. A TopMetal1 tab from one half's top plate lands
# through TopVia1 on a Metal5 tab from the other half's bottom plate of the same net. The
# two nets of a pair cross at different heights, 6 um apart.
proc plate_cross {row y} {
    global plate
    set bottom_edge [expr {[cell_x 0] + $plate(0,$row) / 2.0 + 0.6}]
    set top_edge [expr {[cell_x 0] + $plate(0,$row) / 2.0 - 0.2}]
    rect m6 $top_edge [expr {$y - 1.0}] 1.65 [expr {$y + 1.0}]
    square via5 1.0 $y 0.62
    rect m5 0.5 [expr {$y - 0.5}] [expr {-$bottom_edge + 1.0}] [expr {$y + 0.5}]
}
plate_cross 0 [expr {[cell_y 0] + 3.0}]
set flip 1
plate_cross 0 [expr {[cell_y 0] + 9.0}]
set flip 0
plate_cross 2 [expr {[cell_y 2] - 3.0}]
set flip 1
plate_cross 2 [expr {[cell_y 2] + 3.0}]
set flip 0

# The crossbar inputs rise to the band-limit top plates beside the axis.
foreach flip {0 1} {
    set y $track(inp)
    stack -2.0 $y m6 m3
    land inp -2.0
    set edge [expr {[cell_x 0] + $plate(0,0) / 2.0 - 0.2}]
    rect m6 $edge [expr {$y - 1.0}] -1.0 [expr {$y + 1.0}]
}
set flip 0

# LOW-PASS RESISTORS
# Each rppd runs up the gap between the columns, from its filter track to the outp top
# plates of row 2, where the TopMetal1 bridge reaches down to it. The Metal1 of each head is
# only 0.16 um tall, so it is extended outwards to take the via.
set resistor_x [expr {-$pitch}]
foreach {flip name} {0 xrp 1 xrn} {
    set bottom $track(filterp)
    set head 72.65
    set centre [expr {$bottom + $head}]
    place $name rppd $resistor_x $centre w 0.5 l 144 bar 0 guard 0 vias 0
    foreach side {-1 1} {
        rect m1 [expr {$resistor_x - 0.23}] [expr {$centre + $side * 72.2}] \
            [expr {$resistor_x + 0.23}] [expr {$centre + $side * 72.95}]
    }
    via via1 $resistor_x $bottom
    square m2 $resistor_x $bottom 0.5
    via via2 $resistor_x $bottom
    land filterp $resistor_x
    set top [expr {$bottom + 2 * $head}]
    stack $resistor_x $top m6
    set outp_top($flip) $top
}
set flip 0

# RAILS AND TRACKS
set array_edge [expr {2 * $pitch}]
rect m1 [expr {-$array_edge + 2}] [expr {$rail(vss) - 0.5}] [expr {$array_edge - 2}] [expr {$rail(vss) + 0.5}]
rect m1 [expr {-$prow_edge}] [expr {$rail(vdd) - 0.5}] $prow_edge [expr {$rail(vdd) + 0.5}]

draw_tracks $trackorder $shared $crossed_tracks

port_label vdd 1 m1 [expr {-$prow_edge + 0.5}] $rail(vdd)
port_label vss 2 m1 [expr {-$array_edge + 2.5}] $rail(vss)
port_label inp 3 m3 [expr {[lindex [span $reach(inp,0)] 0] - 0.2}] $track(inp)
port_label inn 4 m3 [expr {[lindex [span $reach(inp,1)] 1] + 0.2}] $track(inp)
port_label clk 5 m3 [expr {[lindex [span [concat $reach(clk,0) $reach(clk,1)]] 0] - 0.2}] $track(clk)
port_label outp 6 m6 $resistor_x [expr {$outp_top(0) + 3.0}]
port_label outn 7 m6 [expr {-$resistor_x}] [expr {$outp_top(1) + 3.0}]
# The phase nets are labelled too, so that a bench can hint the clock logic's state.
foreach net {straight straight_b crossed crossed_b clock clock_b crossed_late straight_late} {
    port_label $net 0 m3 [expr {[lindex [span [concat $reach($net,0) $reach($net,1)]] 0] - 0.2}] $track($net)
}
foreach {net twin_net} {crossed_nor straight_nor crossed_pull straight_pull} {
    port_label $net 0 m3 [expr {[lindex [span $reach($net,0)] 0] - 0.2}] $track($net)
    port_label $twin_net 0 m3 [expr {[lindex [span $reach($net,1)] 1] + 0.2}] $track($net)
}
port_label filterp 0 m3 [expr {[lindex [span $reach(filterp,0)] 0] + 1.0}] $track(filterp)
port_label filtern 0 m3 [expr {[lindex [span $reach(filterp,1)] 1] - 1.0}] $track(filterp)

finish demod

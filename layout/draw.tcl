# DRAWING PRIMITIVES
# Shared by every block script. Shapes drawn while flip is set are mirrored about x = 0, and a
# generated cell placed while turn is set is turned by 90 degrees before it is placed.
set flip 0
set turn 0

proc begin {name} {
    global out
    set out build/gds/$name.gds
    file mkdir [file dirname $out]
    drc off
    load $name -silent
    box 0 0 0 0
}

proc finish {name} {
    global out
    select top cell
    puts "$name: [box values] um"
    gds write $out
    quit -noprompt
}

proc f {value} { return [format %.3f $value] }

proc X {x} {
    global flip
    return [expr {$flip ? -$x : $x}]
}

proc rect {layer x1 y1 x2 y2} {
    set x1 [X $x1]
    set x2 [X $x2]
    set xa [expr {min($x1, $x2)}]
    set xb [expr {max($x1, $x2)}]
    set ya [expr {min($y1, $y2)}]
    set yb [expr {max($y1, $y2)}]
    box [f $xa]um [f $ya]um [f $xb]um [f $yb]um
    paint $layer
}

proc square {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# Vias are painted 10 nm larger than their cut, which Magic trims back.
proc via {layer x y} { square $layer $x $y 0.2 }

# Vertical wire of width 0.2 with 50 nm end caps over the vias at both ends
proc vwire {layer x y1 y2} {
    set ya [expr {min($y1, $y2) - 0.15}]
    set yb [expr {max($y1, $y2) + 0.15}]
    rect $layer [expr {$x - 0.1}] $ya [expr {$x + 0.1}] $yb
}

# A generated cell with its bounding box centred on (cx, cy)
proc place {name gencell cx cy args} {
    global flip turn
    box 0 0 0 0
    magic::gencell sg13g2::$gencell $name {*}$args doports 0
    select cell $name
    if {$turn} { rotate 90 }
    if {$flip} { sideways }
    set b [box values]
    set hw [expr {([lindex $b 2] - [lindex $b 0]) / 2.0}]
    set hh [expr {([lindex $b 3] - [lindex $b 1]) / 2.0}]
    move to [f [expr {[X $cx] - $hw}]]um [f [expr {$cy - $hh}]]um
    select clear
}

# Stripe to a Metal2 riser that ends on a Metal1 rail
proc to_rail {x y rail} {
    via via1 $x $y
    vwire m2 $x $y $rail
    via via1 $x $rail
}

# TRACKS
# One Metal3 track a net, from y0 upward in the order given. A track is named after its p-half
# net and carries the twin net (twin) in the n half. reach(NAME,FLIP) collects the x of every
# riser that lands on it, for each half.
proc tracks {order y0 pitch} {
    global track reach
    set i 0
    foreach name $order {
        set track($name) [expr {$y0 + $i * $pitch}]
        set reach($name,0) {}
        set reach($name,1) {}
        incr i
    }
    return [expr {$y0 + ($i - 1) * $pitch}]
}

proc slot {net} {
    global flip twin
    if {$flip && [info exists twin($net)]} { return $twin($net) }
    return $net
}

proc land {name x} {
    global reach flip
    lappend reach($name,$flip) [X $x]
}

# An NMOS terminal rises to its track on Metal2.
proc rise_m2 {net x y} {
    global track
    set name [slot $net]
    via via1 $x $y
    vwire m2 $x $y $track($name)
    via via2 $x $track($name)
    land $name $x
}

# A PMOS terminal drops to its track on Metal4. The Metal2 and Metal3 pads reach up by default,
# or down (stub -1) below a gate bar, and first names the via from the terminal (none: "").
proc drop_m4 {net x y {stub 1} {first via1}} {
    global track
    set name [slot $net]
    if {$first ne ""} { via $first $x $y }
    via via2 $x $y
    via via3 $x $y
    set far [expr {$y + $stub * 0.65}]
    set near [expr {$y - $stub * 0.15}]
    rect m2 [expr {$x - 0.1}] $near [expr {$x + 0.1}] $far
    rect m3 [expr {$x - 0.1}] $near [expr {$x + 0.1}] $far
    vwire m4 $x $y $track($name)
    via via3 $x $track($name)
    land $name $x
}

# Two twin nets change sides on the axis. The upper track's net zigzags down to the lower track
# of the n half on Metal3, and the other net passes under it on Metal2.
proc cross {upper lower} {
    global track flip
    set yu $track($upper)
    set yl $track($lower)
    set c 1.0
    rect m3 -0.15 [expr {$yl - 0.15}] 0.15 [expr {$yu + 0.15}]
    land $upper 0
    via via2 [expr {-$c}] $yl
    land $lower [expr {-$c}]
    vwire m2 [expr {-$c}] $yl $yu
    rect m2 [expr {-$c - 0.1}] [expr {$yu - 0.1}] [expr {$c + 0.15}] [expr {$yu + 0.1}]
    via via2 $c $yu
    set flip 1
    land $lower 0
    land $upper [expr {-$c}]
    set flip 0
}

# A device terminal at x, whose diffusion stripe or gate bar ends arm from the device's centre
# cy, to its rail, or to its track: up on Metal2 from an NMOS, down on Metal4 from a PMOS.
proc connect {type terminal net x cy arm} {
    global rail
    set toward_channel [expr {$net ne "vss" && $net ne "vdd"}]
    set up [expr {($type eq "hv_nmos") == $toward_channel}]
    set y [expr {$up ? $cy + $arm : $cy - $arm}]
    # Gate bars are 0.16 um tall, too narrow to enclose a via.
    if {$terminal eq "g"} {
        rect m1 [expr {$x - 0.145}] [expr {$y - 0.105}] [expr {$x + 0.145}] [expr {$y + 0.105}]
    }
    if {!$toward_channel} {
        to_rail $x $y $rail($net)
    } elseif {$type eq "hv_nmos"} {
        rise_m2 $net $x $y
    } else {
        drop_m4 $net $x $y
    }
}

# Metal3 of every track over the reach of its risers. A shared net runs across the axis, and
# every other track must be the mirror image of its twin, apart from the crossed ones.
proc draw_tracks {order shared crossed} {
    global track reach
    foreach name $order {
        set y $track($name)
        if {[lsearch $shared $name] >= 0} {
            set xs [concat $reach($name,0) $reach($name,1)]
            if {[llength $xs] == 0} { error "track $name has no riser" }
            set reach_max 0
            foreach x $xs { set reach_max [expr {max($reach_max, abs($x))}] }
            rect m3 [expr {-$reach_max - 0.25}] [expr {$y - 0.15}] [expr {$reach_max + 0.25}] [expr {$y + 0.15}]
            continue
        }
        lassign [span $reach($name,0)] pa pb
        lassign [span $reach($name,1)] na nb
        if {$pa eq "" || $na eq ""} { error "track $name is missing a half" }
        set inner [expr {[lsearch $crossed $name] >= 0 ? 0 : abs($pb + $na)}]
        if {abs($pa + $nb) > 0.001 || $inner > 0.001} { error "track $name is not mirrored" }
        rect m3 [expr {$pa - 0.25}] [expr {$y - 0.15}] [expr {$pb + 0.25}] [expr {$y + 0.15}]
        rect m3 [expr {$na - 0.25}] [expr {$y - 0.15}] [expr {$nb + 0.25}] [expr {$y + 0.15}]
    }
}

# Tie a device's guard ring to its rail at both corners on the side away from the channel. across
# is the length of its diffusion. The stubs stay under 0.3 um so that the ring does not count as
# a wide line next to the gate bar.
proc ring_ties {type cx cy w across} {
    global rail
    set hx [expr {$across / 2.0 + 0.51}]
    set hy [expr {$w / 2.0 + 0.51}]
    if {$type eq "hv_nmos"} {
        set y [expr {$cy - $hy}]
        set end $rail(vss)
    } else {
        set y [expr {$cy + $hy}]
        set end $rail(vdd)
    }
    foreach x [list [expr {$cx - $hx}] [expr {$cx + $hx}]] {
        rect m1 [expr {$x - 0.13}] $y [expr {$x + 0.13}] $end
    }
}

proc span {xs} {
    set xs [lsort -real $xs]
    return [list [lindex $xs 0] [lindex $xs end]]
}

# A label on metal, made a port unless its index is 0
proc port_label {net index layer x y} {
    box [f $x]um [f $y]um [f $x]um [f $y]um
    label $net c $layer
    if {$index > 0} { port make $index }
}

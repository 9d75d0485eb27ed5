set out build/gds/core.gds
file mkdir [file dirname $out]

drc off
load core -silent
box 0 0 0 0

# DRAWING HELPERS

proc f {value} { return [format %.3f $value] }

proc rect {layer x1 y1 x2 y2} {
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

proc place {name gencell cx cy args} {
    box 0 0 0 0
    magic::gencell sg13g2::$gencell $name {*}$args doports 0
    select cell $name
    set b [box values]
    set hw [expr {([lindex $b 2] - [lindex $b 0]) / 2.0}]
    set hh [expr {([lindex $b 3] - [lindex $b 1]) / 2.0}]
    move to [f [expr {$cx - $hw}]]um [f [expr {$cy - $hh}]]um
    select clear
}

# TRACKS
# Every net between the rows runs on its own Metal3 track in the channel. NMOS terminals
# rise to it on Metal2 from below, PMOS terminals drop to it on Metal4 from above, so the
# two sets of risers never meet. The p and n tracks are mirrored about fbp and fbn, so each
# sees the same neighbours.
set trackorder {vcn vbn cmc tail sinkp foldp inp outp fbp fbn outn inn foldn sinkn sense vcm vcp vbp sp rp rn sn}
set track_y0 1.6
set track_pitch 0.8
set i 0
foreach net $trackorder {
    set track($net) [expr {$track_y0 + $i * $track_pitch}]
    set reach($net) {}
    incr i
}
set channel_top [expr {$track_y0 + ($i - 1) * $track_pitch}]
set prow_bottom [expr {$channel_top + 2.4}]

proc land {net x} {
    global reach
    lappend reach($net) $x
}

proc rise_m2 {net x y} {
    global track
    via via1 $x $y
    vwire m2 $x $y $track($net)
    via via2 $x $track($net)
    land $net $x
}

proc drop_m4 {net x y} {
    global track
    via via1 $x $y
    via via2 $x $y
    via via3 $x $y
    rect m2 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.65}]
    rect m3 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.65}]
    vwire m4 $x $y $track($net)
    via via3 $x $track($net)
    land $net $x
}

proc to_rail {x y rail} {
    via via1 $x $y
    vwire m2 $x $y $rail
    via via1 $x $rail
}

# MOS DEVICES
# The generator centres a device on its origin: fingers at a pitch of l + 0.38, Metal1
# stripes on every diffusion (drains on even stripes), gate bars above and below, and a
# guard ring whose Metal1 runs 0.59 um outside the finger ends. Its own vias are left off
# because its Metal2 straps would run under the risers.

proc mos {name type cx cy w l nf} {
    global dev
    place $name sg13_$type $cx $cy w $w l $l nf $nf guard 1 conn_gates 1 \
        viasrc 0 viadrn 0 viagate 0
    set dev($name) [list $type $cx $cy $w $l $nf]
}

proc geometry {name} {
    global dev
    lassign $dev($name) type cx cy w l nf
    set pitch [expr {$l + 0.38}]
    set x0 [expr {$cx - $nf * $pitch / 2.0}]
    return [list $type $cx $cy $w $nf $pitch $x0]
}

# Connect stripe k (or "g" for the gate) of a device to a net, toward the channel or its rail.
proc hook {name terminal net} {
    global rail
    lassign [geometry $name] type cx cy w nf pitch x0
    set toward_channel [expr {$net ne "vss" && $net ne "vdd"}]
    if {$terminal eq "g"} {
        set x [expr {$x0 + $pitch / 2.0}]
        set arm [expr {$w / 2.0 + 0.22}]
    } else {
        set x [expr {$x0 + $terminal * $pitch}]
        set arm [expr {$w / 2.0 - 0.25}]
    }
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

proc drains {name net} {
    lassign [geometry $name] type cx cy w nf
    for {set k 0} {$k <= $nf} {incr k 2} { hook $name $k $net }
}

proc sources {name net} {
    lassign [geometry $name] type cx cy w nf
    for {set k 1} {$k <= $nf} {incr k 2} { hook $name $k $net }
}

# Tie the guard ring to its rail at both corners on the side away from the channel. The
# stubs stay under 0.3 um so that the ring does not count as a wide line next to the gate bar.
proc ring_to_rail {name} {
    global rail
    lassign [geometry $name] type cx cy w nf pitch x0
    set hx [expr {$nf * $pitch / 2.0 + 0.51}]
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

# Take a PMOS well to its own net from the ring corner on the channel side.
proc ring_to_net {name net} {
    lassign [geometry $name] type cx cy w nf pitch x0
    set x [expr {$cx - $nf * $pitch / 2.0 - 0.51}]
    set y [expr {$cy - $w / 2.0 - 0.59}]
    square m1 $x $y 0.29
    drop_m4 $net $x $y
}

proc nmos {name cx top w l nf} {
    mos $name hv_nmos $cx [expr {$top - $w / 2.0 - 0.67}] $w $l $nf
    ring_to_rail $name
}

proc pmos {name cx bottom w l nf {well vdd}} {
    mos $name hv_pmos $cx [expr {$bottom + $w / 2.0 + 0.67}] $w $l $nf
    if {$well eq "vdd"} { ring_to_rail $name } else { ring_to_net $name $well }
}

proc width_of {w l nf} { return [expr {$nf * ($l + 0.38) + 1.18}] }

# RAILS
set nrow_top -0.4
set rail(vss) -13.0
set rail(vdd) [expr {$prow_bottom + 13.0}]

# NMOS ROW
set gap 1.2
set x 2.0
proc next_n {name w l nf} {
    global x gap nrow_top
    set width [width_of $w $l $nf]
    nmos $name [expr {$x + $width / 2.0}] $nrow_top $w $l $nf
    set x [expr {$x + $width + $gap}]
}

# CMFB diodes
next_n xcmfb_m9 3.1 5 1
hook xcmfb_m9 0 cmc
hook xcmfb_m9 g cmc
sources xcmfb_m9 vss
next_n xcmfb_m10 3.1 5 1
hook xcmfb_m10 0 sense
hook xcmfb_m10 g sense
sources xcmfb_m10 vss

# Folding sinks and NMOS cascodes, mirrored about their centre
next_n xota_m10 5 5 1
drains xota_m10 sinkp
sources xota_m10 vss
hook xota_m10 g cmc
next_n xota_m8 4 1 2
drains xota_m8 outp
sources xota_m8 sinkp
hook xota_m8 g vcn
next_n xota_m9 4 1 2
drains xota_m9 outn
sources xota_m9 sinkn
hook xota_m9 g vcn
next_n xota_m11 5 5 1
drains xota_m11 sinkn
sources xota_m11 vss
hook xota_m11 g cmc

# Tail
next_n xota_m3 6 4 2
drains xota_m3 tail
sources xota_m3 vss
hook xota_m3 g vbn

# INPUT PAIR
# Common centroid ABBAABBA with a dummy at each end, each unit with its gate, drain and
# source nets. Dummies have every terminal on vss, so LVS drops them.
foreach {name gate drain source} {
        dummy_l   vss vss   vss
        xota_m1a  inp foldp tail
        xota_m2a  inn foldn tail
        xota_m2b  inn foldn tail
        xota_m1b  inp foldp tail
        xota_m1c  inp foldp tail
        xota_m2c  inn foldn tail
        xota_m2d  inn foldn tail
        xota_m1d  inp foldp tail
        dummy_r   vss vss   vss} {
    next_n $name 9 1.4 4
    hook $name g $gate
    drains $name $drain
    sources $name $source
}

# FEEDBACK CAPACITORS
# Side by side after the input pair, bottom plate (Metal5) on fb, top plate on the input.
# The top plate leaves upward on TopMetal1 and comes down through its own Metal5 pad.
proc cap {name cx cy top bottom} {
    place $name cap_cmim $cx $cy w 7.7 l 7.7
    # bottom plate tab
    set bx [expr {$cx + 5.2}]
    rect m5 [expr {$cx + 4.0}] [expr {$cy - 3.5}] [expr {$bx + 0.5}] [expr {$cy - 2.5}]
    via via4 $bx [expr {$cy - 3.0}]
    m4_to_track $bottom $bx [expr {$cy - 3.0}]
    # top plate strap
    set tx [expr {$cx - 2.0}]
    set ty [expr {$cy + 6.0}]
    rect metal6 [expr {$tx - 1.0}] [expr {$cy + 2.5}] [expr {$tx + 1.0}] [expr {$ty + 1.0}]
    square via5 $tx $ty 0.62
    square m5 $tx $ty 1.0
    via via4 $tx $ty
    m4_to_track $top $tx $ty
}

proc m4_to_track {net x y} {
    global track
    vwire m4 $x $y $track($net)
    via via3 $x $track($net)
    land $net $x
}

set x [expr {$x + 1.0}]
cap xcfp [expr {$x + 4.45}] [expr {$nrow_top - 6.0}] inp fbp
set x [expr {$x + 8.9 + 3.0}]
cap xcfn [expr {$x + 4.45}] [expr {$nrow_top - 6.0}] inn fbn
set nrow_right [expr {$x + 8.9 + 3.0}]

# PMOS ROW
set x 2.0
# PMOS wells at different potentials need 1.8 um, and each reaches 0.69 um past its ring.
proc next_p {name w l nf {well vdd}} {
    global x prow_bottom
    set width [width_of $w $l $nf]
    pmos $name [expr {$x + $width / 2.0}] $prow_bottom $w $l $nf $well
    set x [expr {$x + $width + 3.4}]
}

# Folding sources and PMOS cascodes over the sinks and cascodes
next_p xota_m4 9 4 2
drains xota_m4 foldp
sources xota_m4 vdd
hook xota_m4 g vbp
next_p xota_m6 4 0.5 2
drains xota_m6 outp
sources xota_m6 foldp
hook xota_m6 g vcp
next_p xota_m7 4 0.5 2
drains xota_m7 outn
sources xota_m7 foldn
hook xota_m7 g vcp
next_p xota_m5 9 4 2
drains xota_m5 foldn
sources xota_m5 vdd
hook xota_m5 g vbp

# CMFB pairs, each input device in its own well at its source
set x [expr {$x + 2.0}]
foreach {tail_dev source} {xcmfb_m3 sp xcmfb_m4 rp xcmfb_m8 rn xcmfb_m7 sn} {
    next_p $tail_dev 1.5 4 1
    hook $tail_dev 0 $source
    hook $tail_dev 1 vdd
    hook $tail_dev g vbp
}
set x [expr {$x + 1.0}]
foreach {pair_dev net source gate} {
        xcmfb_m1 sense sp fbp
        xcmfb_m2 cmc rp vcm
        xcmfb_m6 cmc rn vcm
        xcmfb_m5 sense sn fbn} {
    next_p $pair_dev 4 2 1 $source
    hook $pair_dev 0 $net
    hook $pair_dev 1 $source
    hook $pair_dev g $gate
}
set prow_right $x

# RESISTORS
# rhigh strips run horizontally under the NMOS row, joined end to end in Metal1.
# RFp sits above a grounded tap strip and RFn below it, each with its input end next to
# the strip, so the antiphase segments that swing most are the farthest apart. Their
# risers rise on the right, mirrored about the inputs, and the CMFB resistors rise on the
# left, away from the feedback net.
set strip_pitch 2.0
set res_right [expr {max($nrow_right, $prow_right) + 2.0}]

proc strip {name x0 cy length} {
    place $name rhigh [expr {$x0 + $length / 2.0 + 0.43}] $cy w 0.5 l $length bar 0 guard 0 vias 0
    select cell $name
    rotate 90
    move to [f $x0]um [f [expr {$cy - 0.25}]]um
    select clear
}

# Series chain of strips from y0 downward (step -1) or upward (step 1), starting at x0.
# An even count brings both outer ends out on the same side, each to its own riser.
proc chain {prefix count length x0 y0 step side first xfirst last xlast} {
    global strip_pitch
    set left [expr {$x0 + 0.19}]
    set right [expr {$x0 + $length + 0.67}]
    set ends [expr {$side eq "right" ? $right : $left}]
    set across [expr {$side eq "right" ? $left : $right}]
    for {set k 0} {$k < $count} {incr k} {
        set y [expr {$y0 + $step * $k * $strip_pitch}]
        strip ${prefix}$k $x0 $y $length
        if {$k > 0} {
            set ya [expr {$y - $step * $strip_pitch}]
            set xj [expr {($k % 2) ? $across : $ends}]
            rect m1 [expr {$xj - 0.15}] $ya [expr {$xj + 0.15}] $y
        }
    }
    set ylast [expr {$y0 + $step * ($count - 1) * $strip_pitch}]
    foreach {net xr y} [list $first $xfirst $y0 $last $xlast $ylast] {
        rect m1 $ends [expr {$y - 0.15}] [expr {$xr + ($xr > $ends ? 0.15 : -0.15)}] [expr {$y + 0.15}]
        via via1 $xr $y
        via via2 $xr $y
        rect m2 [expr {$xr - 0.1}] [expr {$y - 0.15}] [expr {$xr + 0.1}] [expr {$y + 0.65}]
        rect m3 [expr {$xr - 0.1}] [expr {$y - 0.15}] [expr {$xr + 0.1}] [expr {$y + 0.65}]
        via via3 $xr $y
        m4_to_track $net $xr $y
    }
}

set rf_length 150.9
set rf_left [expr {$res_right - $rf_length - 0.86}]
set shield_y [expr {$rail(vss) - 2.5 - 9 * $strip_pitch - 4.0}]
set riser [expr {$res_right + 1.5}]
chain xrfp 10 $rf_length $rf_left [expr {$shield_y + 4.0}] 1 right \
    inp [expr {$riser + 1.6}] fbp $riser
chain xrfn 10 $rf_length $rf_left [expr {$shield_y - 4.0}] -1 right \
    inn [expr {$riser + 3.2}] fbn [expr {$riser + 4.8}]
set cmfb_top [expr {$shield_y - 4.0 - 9 * $strip_pitch - 5.0}]
chain xcmfb_r1 4 108.5 2.0 $cmfb_top -1 left sp -3.8 rp -2.2
chain xcmfb_r2 4 108.5 2.0 [expr {$cmfb_top - 4 * $strip_pitch - 3.0}] -1 left rn -0.6 sn 1.0

# Shield strip and its tie to the vss rail on the left
set shield_left [expr {$rf_left - 2.0}]
rect ptap $shield_left [expr {$shield_y - 0.4}] $res_right [expr {$shield_y + 0.4}]
rect ptapc [expr {$shield_left + 0.2}] [expr {$shield_y - 0.2}] [expr {$res_right - 0.2}] [expr {$shield_y + 0.2}]
rect m1 $shield_left [expr {$shield_y - 0.3}] $res_right [expr {$shield_y + 0.3}]
rect m1 [expr {$shield_left - 1.0}] [expr {$shield_y - 0.3}] $shield_left $rail(vss)

# RAILS AND TRACKS
set left_edge 0.5
rect m1 $left_edge [expr {$rail(vss) - 0.5}] $res_right [expr {$rail(vss) + 0.5}]
rect m1 $left_edge [expr {$rail(vdd) - 0.5}] [expr {$prow_right + 0.5}] [expr {$rail(vdd) + 0.5}]

foreach net $trackorder {
    if {[llength $reach($net)] == 0} { error "net $net reaches no track" }
    set xs [lsort -real $reach($net)]
    set y $track($net)
    rect m3 [expr {[lindex $xs 0] - 0.25}] [expr {$y - 0.15}] [expr {[lindex $xs end] + 0.25}] [expr {$y + 0.15}]
}

# PORTS
proc port_label {net index layer x y} {
    box [f $x]um [f $y]um [f $x]um [f $y]um
    label $net c $layer
    port make $index
}

set index 1
foreach net {vdd vss inp inn outp outn fbp fbn vcm vbn vbp vcn vcp} {
    switch $net {
        vdd { port_label vdd $index m1 [expr {$left_edge + 0.5}] $rail(vdd) }
        vss { port_label vss $index m1 [expr {$left_edge + 0.5}] $rail(vss) }
        default { port_label $net $index m3 [lindex [lsort -real $reach($net)] 0] $track($net) }
    }
    incr index
}

# OUTPUT
select top cell
puts "core: [box values] um"
gds write $out
quit -noprompt

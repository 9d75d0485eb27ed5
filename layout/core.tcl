source [file join [file dirname [info script]] draw.tcl]
begin core

# DRAWING HELPERS
# The p half is drawn left of x = 0. The n half is drawn by the same lines with flip set,
# which mirrors every shape and every generated cell about that axis.
set flip 0

# TRACKS
# Every net between the rows runs on a Metal3 track in the channel. NMOS terminals rise to
# it on Metal2 from below, PMOS terminals drop to it on Metal4 from above. A track is named
# after its p-half net and carries the twin net in the n half. Shared nets run across the
# axis. The fold tracks lie lowest and the input tracks high, between tail and vcm, because
# capacitance from the fold nodes to the inputs lets device mismatch turn supply ripple into
# a differential output. vbn keeps sense off cmc, since their coupling costs CMFB loop
# margin.
set trackorder {foldn foldp sense vbn cmc vcn sinkp tail inn inp vcm outp fbp sp rp vcp vbp}
set shared {cmc sense vbn vcn tail vcm vcp vbp}
array set twin {
    inp inn inn inp outp outn outn outp fbp fbn fbn fbp
    foldp foldn foldn foldp sinkp sinkn sinkn sinkp sp sn sn sp rp rn rn rp
}
set channel_top [tracks $trackorder 1.6 0.8]
set prow_bottom [expr {$channel_top + 2.4}]

proc m4_to_track {net x y} {
    global track
    set name [slot $net]
    vwire m4 $x $y $track($name)
    via via3 $x $track($name)
    land $name $x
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
    lassign [geometry $name] type cx cy w nf pitch x0
    if {$terminal eq "g"} {
        set x [expr {$x0 + $pitch / 2.0}]
        set arm [expr {$w / 2.0 + 0.22}]
    } else {
        set x [expr {$x0 + $terminal * $pitch}]
        set arm [expr {$w / 2.0 - 0.25}]
    }
    connect $type $terminal $net $x $cy $arm
}

proc drains {name net} {
    lassign [geometry $name] type cx cy w nf
    for {set k 0} {$k <= $nf} {incr k 2} { hook $name $k $net }
}

proc sources {name net} {
    lassign [geometry $name] type cx cy w nf
    for {set k 1} {$k <= $nf} {incr k 2} { hook $name $k $net }
}

proc ring_to_rail {name} {
    lassign [geometry $name] type cx cy w nf pitch x0
    ring_ties $type $cx $cy $w [expr {$nf * $pitch}]
}

# Take a PMOS well to its own net from the ring corner on the channel side.
proc ring_to_net {name net} {
    lassign [geometry $name] type cx cy w nf pitch x0
    set x [expr {$cx - $nf * $pitch / 2.0 - 0.51}]
    set y [expr {$cy - $w / 2.0 - 0.59}]
    square m1 $x $y 0.29
    drop_m4 $net $x $y
}

# Close the 0.21 um gap between the drain stripe and the gate bar on the channel side.
proc diode {name} {
    lassign [geometry $name] type cx cy w nf pitch x0
    rect m1 [expr {$x0 - 0.13}] [expr {$cy + $w / 2.0 - 0.3}] [expr {$x0 + 0.13}] [expr {$cy + $w / 2.0 + 0.3}]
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
# u is the distance from the axis to the next device.
set gap 1.2
proc next_n {name w l nf} {
    global u gap nrow_top
    set width [width_of $w $l $nf]
    nmos $name [expr {-$u - $width / 2.0}] $nrow_top $w $l $nf
    set u [expr {$u + $width + $gap}]
}

# CMFB diodes on the axis
# The lower diode rises from its gate bar 2 um right of the axis, past the upper one and
# clear of the crossings, and both sources share one Metal2 strap to the rail.
set column [width_of 3.1 5 1]
mos xcmfb_m9 hv_nmos 0 [expr {$nrow_top - 3.1 / 2.0 - 0.67}] 3.1 5 1
diode xcmfb_m9
hook xcmfb_m9 0 cmc
hook xcmfb_m9 1 vss
set lower_top [expr {$nrow_top - 3.1 - 1.34 - $gap}]
nmos xcmfb_m10 0 $lower_top 3.1 5 1
diode xcmfb_m10
lassign [geometry xcmfb_m10] type cx cy w
set y [expr {$cy + $w / 2.0 + 0.22}]
rect m1 1.855 [expr {$y - 0.105}] 2.145 [expr {$y + 0.105}]
rise_m2 sense 2.0 $y
hook xcmfb_m10 1 vss
foreach x [list [expr {-$column / 2.0 + 0.08}] [expr {$column / 2.0 - 0.08}]] {
    rect m1 [expr {$x - 0.13}] [expr {$lower_top - 0.1}] [expr {$x + 0.13}] [expr {$lower_top + $gap + 0.1}]
}

# Tail finger, sink and cascode
# The two fingers of the tail are drawn as one device a side. Magic extracts a two-finger
# device as two such devices anyway, so LVS and the extracted netlist are unchanged.
foreach {flip tail_dev sink cascode output sinknet} {
        0 xota_m3a xota_m10 xota_m8 outp sinkp
        1 xota_m3b xota_m11 xota_m9 outn sinkn} {
    set u [expr {$column / 2.0 + $gap}]
    next_n $tail_dev 6 4 1
    hook $tail_dev 0 tail
    hook $tail_dev 1 vss
    hook $tail_dev g vbn
    next_n $sink 5 5 1
    hook $sink 0 $sinknet
    hook $sink 1 vss
    hook $sink g cmc
    set cascode_u [expr {$u + [width_of 4 1 2] / 2.0}]
    next_n $cascode 4 1 2
    drains $cascode $output
    sources $cascode $sinknet
    hook $cascode g vcn
}
set flip 0
set pair_start $u

# INPUT PAIR
# Common centroid ABBA BAAB about the axis with a dummy at each end, each unit with its gate,
# drain and source nets. Mirroring swaps the sides of the units, so inp and inn (and foldp
# and foldn) must cross on the axis. Dummies have every terminal on vss, so LVS drops them.
set unit_pitch [expr {[width_of 9 1.4 4] + $gap}]
set i 0
foreach {name gate drain source} {
        dummy_l   vss vss   vss
        xota_m1a  inp foldp tail
        xota_m2a  inn foldn tail
        xota_m2b  inn foldn tail
        xota_m1b  inp foldp tail
        xota_m2c  inn foldn tail
        xota_m1c  inp foldp tail
        xota_m1d  inp foldp tail
        xota_m2d  inn foldn tail
        dummy_r   vss vss   vss} {
    set flip [expr {$i >= 5}]
    set u [expr {$pair_start + ($flip ? $i - 5 : 4 - $i) * $unit_pitch}]
    next_n $name 9 1.4 4
    hook $name g $gate
    drains $name $drain
    sources $name $source
    incr i
}
set flip 0

# FEEDBACK CAPACITORS
# Bottom plate (Metal5) on fb, top plate on the input. The top plate leaves upward on
# TopMetal1 and comes down through its own Metal5 pad.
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

# CF beyond the input pair
foreach {flip cf input fb} {0 xcfp inp fbp 1 xcfn inn fbn} {
    set u [expr {$pair_start + 5 * $unit_pitch - $gap + 1.0}]
    cap $cf [expr {-$u - 4.45}] [expr {$nrow_top - 6.0}] $input $fb
    set nrow_edge [expr {$u + 8.9 + 0.5}]
}
set flip 0

# PMOS ROW
# PMOS wells at different potentials need 1.8 um, and each reaches 0.69 um past its ring.
set pgap 3.4
proc next_p {name w l nf {well vdd}} {
    global u pgap prow_bottom
    set width [width_of $w $l $nf]
    pmos $name [expr {-$u - $width / 2.0}] $prow_bottom $w $l $nf $well
    set u [expr {$u + $width + $pgap}]
}

# Folding source, cascode and CMFB pair
# The PMOS cascode sits over the NMOS one to keep the output track short. Each CMFB input
# device has its own well at its source.
foreach {flip source fold cascode output pair_in pair_ref tail_in tail_ref sense_source ref_source fb} {
        0 xota_m4 foldp xota_m6 outp xcmfb_m1 xcmfb_m2 xcmfb_m3 xcmfb_m4 sp rp fbp
        1 xota_m5 foldn xota_m7 outn xcmfb_m5 xcmfb_m6 xcmfb_m7 xcmfb_m8 sn rn fbn} {
    set u [expr {$pgap / 2.0}]
    next_p $source 9 4 2
    drains $source $fold
    sources $source vdd
    hook $source g vbp
    set u [expr {max($u, $cascode_u - [width_of 4 0.5 2] / 2.0)}]
    next_p $cascode 4 0.5 2
    drains $cascode $output
    sources $cascode $fold
    hook $cascode g vcp
    set u [expr {$u + 1.0}]
    next_p $pair_ref 4 2 1 $ref_source
    hook $pair_ref 0 cmc
    hook $pair_ref 1 $ref_source
    hook $pair_ref g vcm
    next_p $pair_in 4 2 1 $sense_source
    hook $pair_in 0 sense
    hook $pair_in 1 $sense_source
    hook $pair_in g $fb
    set u [expr {$u + 2.0}]
    foreach {tail_dev net} [list $tail_in $sense_source $tail_ref $ref_source] {
        next_p $tail_dev 1.5 4 1
        hook $tail_dev 0 $net
        hook $tail_dev 1 vdd
        hook $tail_dev g vbp
    }
    set prow_edge [expr {$u - $pgap + 0.5}]
}
set flip 0

# CROSSINGS ON THE AXIS
# The two halves differ only here and in the diode column. The two crossings are kept six
# tracks apart, and the input crossing has tail below and vcm above, so its unmatched wiring
# faces no supply-coupled net.
set crossed {foldp foldn inp inn}
cross foldp foldn
cross inp inn

# RESISTORS
# rhigh strips run horizontally beside the rows, RFp and xr1 left of the p half and their
# twins right of the n half, so the two RF lie the whole width of the rows apart. Both
# ends of each chain come out toward the rows and reach their tracks on Metal4.
set strip_pitch 2.0
set row_edge [expr {max($nrow_edge, $prow_edge)}]

proc strip {name x0 cy length} {
    global flip
    box 0 0 0 0
    magic::gencell sg13g2::rhigh $name w 0.5 l $length bar 0 guard 0 vias 0 doports 0
    select cell $name
    rotate 90
    if {$flip} { sideways }
    select cell $name
    set b [box values]
    set width [expr {[lindex $b 2] - [lindex $b 0]}]
    set left [expr {$flip ? -$x0 - $width : $x0}]
    move to [f $left]um [f [expr {$cy - 0.25}]]um
    select clear
}

# Series chain of strips from y0 downward, starting at x0. An even count brings both outer
# ends out on the right, each to its own riser.
proc chain {prefix count length x0 y0 first xfirst last xlast} {
    global strip_pitch
    set across [expr {$x0 + 0.19}]
    set ends [expr {$x0 + $length + 0.67}]
    for {set k 0} {$k < $count} {incr k} {
        set y [expr {$y0 - $k * $strip_pitch}]
        strip ${prefix}$k $x0 $y $length
        if {$k > 0} {
            set ya [expr {$y + $strip_pitch}]
            set xj [expr {($k % 2) ? $across : $ends}]
            rect m1 [expr {$xj - 0.15}] $ya [expr {$xj + 0.15}] $y
        }
    }
    set ylast [expr {$y0 - ($count - 1) * $strip_pitch}]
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

# The RF risers are nearest the rows, so the input and fb tracks stop short of the CMFB
# resistor risers. RF lies below the channel and xr above it, so no riser stub meets a track.
set rf_length 150.9
set cmfb_length 108.5
set riser [expr {$row_edge + 2.0}]
set res_end [expr {$riser + 6.3}]
foreach {flip rf input fb resistor top_end bottom_end} {
        0 xrfp inp fbp xcmfb_r1 sp rp
        1 xrfn inn fbn xcmfb_r2 sn rn} {
    chain $rf 10 $rf_length [expr {-$res_end - $rf_length - 0.67}] [expr {$rail(vss) + 18.0}] \
        $input [expr {-$riser}] $fb [expr {-$riser - 1.6}]
    chain $resistor 4 $cmfb_length [expr {-$res_end - $cmfb_length - 0.67}] [expr {$prow_bottom + 7.2}] \
        $top_end [expr {-$riser - 3.2}] $bottom_end [expr {-$riser - 4.8}]
}
set flip 0

# RAILS AND TRACKS
rect m1 [expr {-$nrow_edge}] [expr {$rail(vss) - 0.5}] $nrow_edge [expr {$rail(vss) + 0.5}]
rect m1 [expr {-$prow_edge}] [expr {$rail(vdd) - 0.5}] $prow_edge [expr {$rail(vdd) + 0.5}]

draw_tracks $trackorder $shared $crossed

set index 1
foreach net {vdd vss inp inn outp outn fbp fbn vcm vbn vbp vcn vcp} {
    if {$net eq "vdd" || $net eq "vss"} {
        set edge [expr {$net eq "vdd" ? $prow_edge : $nrow_edge}]
        port_label $net $index m1 [expr {-$edge + 0.5}] $rail($net)
    } elseif {[lsearch $shared $net] >= 0} {
        port_label $net $index m3 [lindex [span [concat $reach($net,0) $reach($net,1)]] 0] $track($net)
    } elseif {[lsearch {inp outp fbp} $net] >= 0} {
        port_label $net $index m3 [lindex [span $reach($net,0)] 0] $track($net)
    } else {
        port_label $net $index m3 [lindex [span $reach($twin($net),1)] 1] $track($twin($net))
    }
    incr index
}

finish core

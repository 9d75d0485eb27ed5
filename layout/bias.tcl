source [file join [file dirname [info script]] draw.tcl]
begin bias

# TRACKS
# One Metal3 track a net between the rows. NMOS terminals rise to it on Metal2, PMOS
# terminals drop to it on Metal4, so risers of the two rows never meet.
set trackorder {iref vcp vbn vcn vbp}
set prow_bottom [expr {[tracks $trackorder 2.0 0.8] + 2.4}]

# MOS DEVICES
# The generator centres a one-finger device on its origin with a Metal1 stripe on each
# diffusion, gate bars above and below and a guard ring. Its own vias are left off.
proc mos {name type cx cy w l} {
    global dev
    box 0 0 0 0
    magic::gencell sg13g2::sg13_$type $name w $w l $l nf 1 guard 1 conn_gates 1 \
        viasrc 0 viadrn 0 viagate 0 doports 0
    select cell $name
    set b [box values]
    set hw [expr {([lindex $b 2] - [lindex $b 0]) / 2.0}]
    set hh [expr {([lindex $b 3] - [lindex $b 1]) / 2.0}]
    move to [f [expr {$cx - $hw}]]um [f [expr {$cy - $hh}]]um
    select clear
    set dev($name) [list $type $cx $cy $w $l]
}

# Connect the drain (d), source (s) or gate (g) of a device to a net, toward the channel
# or its rail.
proc hook {name terminal net} {
    global dev
    lassign $dev($name) type cx cy w l
    set half_pitch [expr {($l + 0.38) / 2.0}]
    switch $terminal {
        d { set x [expr {$cx - $half_pitch}]; set arm [expr {$w / 2.0 - 0.25}] }
        s { set x [expr {$cx + $half_pitch}]; set arm [expr {$w / 2.0 - 0.25}] }
        g { set x $cx; set arm [expr {$w / 2.0 + 0.22}] }
    }
    connect $type $terminal $net $x $cy $arm
}

# Close the 0.21 um gap between the drain stripe and the gate bar on the channel side.
proc diode {name} {
    global dev
    lassign $dev($name) type cx cy w l
    set x [expr {$cx - ($l + 0.38) / 2.0}]
    set edge [expr {$type eq "hv_nmos" ? $cy + $w / 2.0 : $cy - $w / 2.0}]
    rect m1 [expr {$x - 0.13}] [expr {$edge - 0.3}] [expr {$x + 0.13}] [expr {$edge + 0.3}]
}

proc ring_to_rail {name} {
    global dev
    lassign $dev($name) type cx cy w l
    ring_ties $type $cx $cy $w [expr {$l + 0.38}]
}

proc width_of {l} { return [expr {$l + 1.56}] }

# Place a device with its ring's channel-side edge on the row line, and wire it. A diode
# has its gate on its drain, and a dummy has every terminal on the rail.
proc unit {name type x w l gate drain source} {
    global rowline
    set span [expr {$w / 2.0 + 0.67}]
    set cy [expr {$type eq "hv_nmos" ? $rowline(n) - $span : $rowline(p) + $span}]
    mos $name $type [expr {$x + [width_of $l] / 2.0}] $cy $w $l
    ring_to_rail $name
    if {$gate eq $drain && $gate ne $source} {
        diode $name
    } else {
        hook $name g $gate
    }
    hook $name d $drain
    hook $name s $source
}

# ROWS
# Both mirrors are rows about x = 0 with a dummy at each end, and every split device has
# its centroid on the axis. Rings of one row are all on one net, so the PMOS wells merge
# across the gaps.
set gap 1.2
set rowline(n) 0.0
set rowline(p) $prow_bottom
set rail(vss) -3.0
set rail(vdd) [expr {$prow_bottom + 4.3}] ;# clear of the w=2u diode's gate bar

proc row {type l units} {
    global gap
    set pitch [expr {[width_of $l] + $gap}]
    set count [expr {[llength $units] / 5}]
    set x [expr {-($count * $pitch - $gap) / 2.0}]
    foreach {name w gate drain source} $units {
        unit $name $type $x $w $l $gate $drain $source
        set x [expr {$x + $pitch}]
    }
    return [list [expr {-$x + $gap}] [expr {$x - $gap}]]
}

# NMOS mirror of w=0.5u l=4u units
set nrow [row hv_nmos 4 {
    dummy_nl 0.5 vss  vss  vss
    xm1a     0.5 iref iref vss
    xm2a     0.5 iref vbp  vss
    xm1b     0.5 iref iref vss
    xm3      0.5 iref vcp  vss
    xm7      0.5 vbn  vbn  vss
    xm1c     0.5 iref iref vss
    xm2b     0.5 iref vbp  vss
    xm1d     0.5 iref iref vss
    dummy_nr 0.5 vss  vss  vss
}]

# PMOS mirror
# The diode keeps the w=2u of a follower's current unit, which it must match.
set prow [row hv_pmos 4 {
    dummy_pl 1 vdd vdd vdd
    xm5      1 vbp vbn vdd
    xm4      2 vbp vbp vdd
    xm6      1 vbp vcn vdd
    dummy_pr 1 vdd vdd vdd
}]

# Cascode diodes beside their rows
set n_right [expr {[lindex $nrow 1] + $gap}]
unit xm8 hv_nmos $n_right 0.5 12 vcn vcn vss
set n_right [expr {$n_right + [width_of 12]}]
set p_right [expr {[lindex $prow 1] + $gap}]
unit xm9 hv_pmos $p_right 0.5 4.4 vcp vcp vdd
set p_right [expr {$p_right + [width_of 4.4]}]

# RAILS AND TRACKS
set n_left [lindex $nrow 0]
set p_left [lindex $prow 0]
rect m1 $n_left [expr {$rail(vss) - 0.5}] $n_right [expr {$rail(vss) + 0.5}]
rect m1 $p_left [expr {$rail(vdd) - 0.5}] $p_right [expr {$rail(vdd) + 0.5}]

foreach name $trackorder {
    set xs [lsort -real $reach($name,0)]
    set y $track($name)
    rect m3 [expr {[lindex $xs 0] - 0.25}] [expr {$y - 0.15}] [expr {[lindex $xs end] + 0.25}] [expr {$y + 0.15}]
}

port_label vdd 1 m1 [expr {$p_left + 0.25}] $rail(vdd)
port_label vss 2 m1 [expr {$n_left + 0.25}] $rail(vss)
set index 3
foreach net {iref vbn vbp vcn vcp} {
    port_label $net $index m3 [expr {[lindex [lsort -real $reach($net,0)] 0] - 0.18}] $track($net)
    incr index
}

finish bias

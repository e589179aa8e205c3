# rcb_bias layout

# metal1 resistor
# A meander of 0.5 um metal1 resistor (rm1) through the points given, with a metal1 terminal and
# a via to metal2 centred on each end. The body runs from terminal edge to terminal edge.
proc bias_meander {points} {
    set h 0.25
    foreach end [list [lindex $points 0] [lindex $points end]] {
        patch m1 {*}$end [* 2 $h]
        via m1 m2 {*}$end
    }
    set last [- [llength $points] 2]
    for {set k 0} {$k <= $last} {incr k} {
        lassign [lindex $points $k] xa ya
        lassign [lindex $points [+ $k 1]] xb yb
        set dx [expr {$xb > $xa ? 1 : ($xb < $xa ? -1 : 0)}]
        set dy [expr {$yb > $ya ? 1 : ($yb < $ya ? -1 : 0)}]
        # the ends at the terminals are trimmed to their edges, the corners filled
        set sa [expr {$k == 0 ? $h : -$h}]
        set sb [expr {$k == $last ? -$h : $h}]
        set x1 [+ $xa [* $dx $sa]]; set y1 [+ $ya [* $dy $sa]]
        set x2 [+ $xb [* $dx $sb]]; set y2 [+ $yb [* $dy $sb]]
        if {$dy == 0} {
            rectangle rm1 $x1 [- $y1 $h] $x2 [+ $y2 $h]
        } else {
            rectangle rm1 [- $x1 $h] $y1 [+ $x2 $h] $y2
        }
    }
}

# mirror row
# One diffusion of nf unit fingers at x, its channel-side edge at y. Drain columns go to the
# tracks in the order of groups ({net count} each), the gate to its net's track, sources to the
# rail. Each track runs on to its net's metal3 strap. Returns the device.
proc bias_row {name type w l nf x y face rail tracks groups gate_net straps} {
    set dev [transistor $name $type $w $l $nf $x $y $face]
    tie_sources $dev $rail
    set s [dict get $dev sign]
    set terms [dict create]
    set ds [drains $dev]
    set k 0
    foreach {g} $groups {
        lassign $g n count
        for {set i 0} {$i < $count} {incr i} {
            dict lappend terms $n [column_terminal $dev [lindex $ds $k]]
            incr k
        }
    }
    dict lappend terms $gate_net [gate_terminal $dev]
    set j 0
    foreach n $tracks {
        set yt [+ $y [* $s [+ 1.3 [* 0.7 $j]]]]
        set xs [dict get $straps $n]
        net $yt [dict get $terms $n] $xs
        via m2 m3 $xs $yt
        incr j
    }
    return $dev
}

proc draw_rcb_bias {} {
    puts "rcb_bias: devices"
    load rcb_bias

    # outline, ring edge as in rcb_ls
    set edge 0.215
    set ring 0.41

    # straps
    # Metal3, left of the rows, from the bottom to the pins at the top edge.
    set names {VSS VDDA NR PR VBN VBP VBB}
    set straps [dict create]
    set k 0
    foreach n $names {
        dict set straps $n [+ $edge 1.0 [* 1.4 $k]]
        incr k
    }
    set x0 [+ $edge 1.0 [* 1.4 $k] 0.6]

    # rows
    # NMOS rows face up over a substrate strip (VSS), tracks above; PMOS rows face down under an
    # n-well strip (VDDA), tracks below. Finger order sets each drain column's net.
    set nrows {
        {MN1 4 4 40 {VBN} {{VBN 20}} VBN}
        {MN2 4 4 40 {VBN} {{VBN 20}} VBN}
        {MN3 4 4 40 {VBN} {{VBN 20}} VBN}
        {MN4 4 4 40 {VBN} {{VBN 20}} VBN}
        {MR 4 4 38 {NR PR VBP} {{NR 2} {PR 4} {VBP 13}} NR}
        {MB 1 0.8 50 {VBB} {{VBB 25}} VBB}
    }
    set prows {
        {PR 4 4 28 {PR VBN} {{PR 1} {VBN 13}} PR}
        {PB 4 4 26 {PR VBN VBB} {{VBN 3} {VBB 10}} PR}
        {MP1 8 8 16 {VBP} {{VBP 8}} VBP}
        {MP2 8 8 16 {VBP} {{VBP 8}} VBP}
        {MP3 8 8 16 {VBP} {{VBP 8}} VBP}
        {MP4 8 8 16 {VBP} {{VBP 8}} VBP}
    }
    set width [on_grid [+ $x0 [* 40 4.29] 1.0 $ring $edge]]

    # reference wire
    # RWIR, 0.5 x 100 um of metal1 resistor, IREF in on the right, NR out to its strap.
    set y_runs {1.6 2.6 3.6}
    lassign $y_runs y1 y2 y3
    set x_a 1.5
    set x_b 34.9
    set x_iref [+ $x_b 0.8]
    set x_nr [dict get $straps NR]
    bias_meander [list [list $x_iref $y1] [list $x_a $y1] [list $x_a $y2] [list $x_b $y2] \
        [list $x_b $y3] [list $x_nr $y3]]
    via m2 m3 $x_nr $y3
    set strap_bottom [dict create NR $y3]

    puts "rcb_bias: NMOS rows"
    set top [+ $y3 0.25]
    set x_vss [dict get $straps VSS]
    foreach r $nrows {
        lassign $r name w l nf tracks groups gate_net
        set rail [+ $top 0.6]
        set y [+ $rail 0.595 $w]
        tap ptap $edge [- $rail 0.205] [- $width $edge] [+ $rail 0.205]
        via m1 m2 $x_vss $rail
        via m2 m3 $x_vss $rail
        bias_row X$name nfet_g5v0d10v5 $w $l $nf $x0 $y up $rail $tracks $groups $gate_net $straps
        set top [+ $y 1.3 [* 0.7 [- [llength $tracks] 1]]]
    }

    puts "rcb_bias: PMOS rows"
    set well_bottom [+ $top 0.6]
    set bottom [+ $well_bottom 0.3]
    set x_vdda [dict get $straps VDDA]
    set well_left [+ $edge $ring 0.6]
    set well_right [- $width $edge $ring 0.6]
    foreach r $prows {
        lassign $r name w l nf tracks groups gate_net
        set y [+ $bottom 0.3 1.3 [* 0.7 [- [llength $tracks] 1]]]
        set rail [+ $y $w 0.605]
        tap ntap [+ $well_left 0.35] [- $rail 0.205] [- $well_right 0.35] [+ $rail 0.205]
        via m1 m2 $x_vdda $rail
        via m2 m3 $x_vdda $rail
        bias_row X$name pfet_g5v0d10v5 $w $l $nf $x0 $y down $rail $tracks $groups $gate_net $straps
        set bottom [+ $rail 0.205]
    }
    set well_top [+ $bottom 0.33]
    set height [on_grid [+ $well_top 0.715 $ring $edge]]
    puts "rcb_bias: wiring, cell [format %.3f $width] x [format %.3f $height] um"

    # wells, ring and straps
    rectangle nwell $well_left $well_bottom $well_right $well_top
    ring ptap $edge $edge [- $width $edge] [- $height $edge] $ring
    foreach n $names {
        set xs [dict get $straps $n]
        set yb [expr {[dict exists $strap_bottom $n] ? [dict get $strap_bottom $n] : $edge + 0.25}]
        rectangle m3 [- $xs 0.3] [- $yb 0.25] [+ $xs 0.3] $height
    }

    # pins, in the schematic's order
    pin IREF input $x_iref [- $y1 0.15] $width [+ $y1 0.15]
    foreach n {VBN VBB VBP} {
        set xs [dict get $straps $n]
        top_pin $n output [- $xs 0.3] [+ $xs 0.3] $height
    }
    top_pin VDDA power [- $x_vdda 0.3] [+ $x_vdda 0.3] $height
    top_pin VSS ground [- $x_vss 0.3] [+ $x_vss 0.3] $height
}

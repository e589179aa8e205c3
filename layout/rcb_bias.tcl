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

proc draw_rcb_bias {} {
    puts "rcb_bias: devices"
    load rcb_bias

    # outline, ring edge as in rcb_ls
    set edge 0.215
    set ring 0.41
    set x0 1.05
    set x_p 1.8

    # rows, tracks and rails
    # From the bottom: the reference wire's meander, a substrate strip (VSS), the NMOS row facing
    # up, the VBP and VBB track, the PMOS pair facing down in its well, VDDA. The MIM lies over
    # the PMOS pair on metal3 and metal4.
    set y_runs {3.6 2.6 1.6}
    set y_tie 4.205
    set y_nmos 8.8
    set y_track 10.3
    set y_pmos 11.9
    set y_ntap [- $y_pmos 0.93]
    set y_vdda [+ $y_pmos 16.605]
    set well_top [+ $y_vdda 0.605]
    set y_vss [+ $edge [/ $ring 2.0]]
    set height [on_grid [+ $well_top 0.6 $ring $edge]]

    # VBN master and VBP leg
    # One diffusion of seven 4/4 fingers, drains VBN VBN VBN VBP VBP VBN VBN in finger order
    # (columns 0, 2, 6 VBN, 4 VBP, odd columns VSS): the 8/4 leg sits inside the 20/4 master.
    set nmos [transistor XMN nfet_g5v0d10v5 4 4 7 $x0 $y_nmos up]

    # VBB diode
    set mb [transistor XMB nfet_g5v0d10v5 1 0.8 1 [+ [dict get $nmos x1] 0.5] $y_nmos up]

    # PMOS pair
    # One diffusion of four 16/8 fingers: columns 0, 2, 4 VDDA, 1 VBP (the diode), 3 VBB.
    set pmos [transistor XMP pfet_g5v0d10v5 16 8 4 $x_p $y_pmos down]
    set well_left [- $x_p 0.8]
    set well_right [+ [dict get $pmos x1] 0.8]
    set width [on_grid [+ $well_right 0.6 $ring $edge]]
    puts "rcb_bias: wiring, cell [format %.3f $width] x [format %.3f $height] um"

    # VBB capacitor
    # Mirrored, its bottom plate's contact strip on the left. The top plate is tapped on the
    # right onto the VBB track, 1.7 um out (capm.11, capm.2b).
    set x_cap 15.0
    set cap [capacitor XCB 20 20 $x_cap [- $y_track 2.0] 1]
    lassign [dict get $cap capm] cx0 cy0 cx1 cy1
    set x_top_tap [+ $cx1 1.7]

    # wells, taps and rails
    # The well is tapped above and below the 16 um fingers, as LU.3 wants p-diffusion within
    # 15 um of an n-tap. The lower strip, crossed by the drain columns, has metal1 only under
    # the source columns.
    rectangle nwell $well_left [- $y_ntap 0.6] $well_right $well_top
    tap ntap [+ $well_left 0.4] [- $y_vdda 0.205] [- $well_right 0.4] [+ $y_vdda 0.205]
    tap ntap [+ $well_left 0.4] [- $y_ntap 0.205] [- $well_right 0.4] [+ $y_ntap 0.205] 0
    ring ptap $edge $edge [- $width $edge] [- $height $edge] $ring
    tap ptap $edge [- $y_tie 0.205] [- $width $edge] [+ $y_tie 0.205]
    via_row 0.8 [- $width 0.8] $y_vss
    via_row [+ $well_left 0.6] [- $well_right 0.6] $y_vdda

    # sources
    set c_n [dict get $nmos cols]
    set c_p [dict get $pmos cols]
    set c_mb [dict get $mb cols]
    foreach i {1 3 5 7} {column $nmos $i $y_tie}
    column $mb 1 $y_tie
    foreach i {0 2 4} {
        column $pmos $i $y_vdda
        column $pmos $i $y_ntap
        via li m1 [lindex [dict get $pmos cols] $i] $y_ntap
    }

    # VBN diode
    foreach i {0 2 6} {
        gate $nmos [lindex $c_n $i]
        column $nmos $i [+ $y_nmos 0.38]
    }

    # VBP: leg drain, PMOS diode
    column $nmos 4 $y_track
    gate $pmos [lindex $c_p 1]
    column $pmos 1 $y_track
    foreach x [list [lindex $c_n 4] [lindex $c_p 1]] {via m1 m2 $x $y_track}
    rectangle m2 0 [- $y_track 0.15] [lindex $c_n 4] [+ $y_track 0.15]

    # VBB: PMOS copy, NMOS diode, capacitor
    column $pmos 3 $y_track
    gate $mb [lindex $c_mb 0]
    column $mb 0 $y_track
    foreach x [list [lindex $c_p 3] [lindex $c_mb 0]] {via m1 m2 $x $y_track}
    rectangle m2 [lindex $c_p 3] [- $y_track 0.15] $width [+ $y_track 0.15]
    top_plate_tap $cap $x_top_tap $y_track 0 0

    # capacitor bottom plate to VSS
    # A via2 inside the VSS pin would cut its label short, so it sits on a stub above the pin.
    set x_strap [+ $cx0 2.0]
    rectangle m2 [- $x_strap 0.3] 0.5 [+ $x_strap 0.3] 1.55
    via m2 m3 $x_strap 1.3
    rectangle m3 [- $x_strap 0.5] 1.0 [+ $x_strap 0.5] [+ [lindex [dict get $cap plate] 1] 0.1]

    # reference wire
    # RWIR, 0.5 x 100 um of metal1 resistor. IREF enters on the right, VBN leaves on the left
    # at the master's first drain column.
    lassign $y_runs y1 y2 y3
    set x_a 1.5
    set x_b 33.965
    set x_iref [+ $x_b 0.8]
    set x_vbn [lindex $c_n 0]
    bias_meander [list [list $x_iref $y1] [list $x_a $y1] [list $x_a $y2] [list $x_b $y2] \
        [list $x_b $y3] [list $x_vbn $y3]]
    set y_vbn [/ [+ [dict get $nmos yc] [dict get $nmos yf]] 2.0]
    segment m2 $x_vbn $y3 $x_vbn $y_vbn 0.3
    via m1 m2 $x_vbn $y_vbn

    # pins, in the schematic's order
    pin IREF input $x_iref [- $y1 0.15] $width [+ $y1 0.15]
    pin VBN output 0 [- $y_vbn 0.15] $x_vbn [+ $y_vbn 0.15]
    pin VBB output $x_top_tap [- $y_track 0.15] $width [+ $y_track 0.15]
    pin VBP output 0 [- $y_track 0.15] 0.5 [+ $y_track 0.15]
    pin VDDA power 0 [- $y_vdda 0.35] $width [+ $y_vdda 0.35]
    pin VSS ground 0 0 $width [+ $edge 0.8]
}

# rcb_outpair layout

proc draw_rcb_outpair {} {
    puts "rcb_outpair: devices"
    load rcb_outpair

    # outline at the slice's pitch, ring edge as in rcb_ls
    set edge 0.215
    set ring 0.41
    set width 20.0
    set axis [/ $width 2.0]

    # vertical lines
    # OUTR and OUTS on metal3 down to the bottom edge, HR and HS on metal4 from the top edge (the
    # sample-and-hold's hold lines), VDDA on metal1 from the top edge down to the rail.
    set x_outr 1.2
    set x_outs [- $width $x_outr]
    set x_hr 2.2
    set x_hs [- $width $x_hr]
    set x_vdda 1.05

    # rows
    # Every row faces up: diffusion below its channel-side edge yc, the columns down to their
    # tracks, the gate bar above. Current sources bottom to top D R S S R D, two 8/8 fingers a
    # row; followers R S S R R S S R, six 5/1 fingers between two dummies a row, each row in its
    # own well on its source. Both arrays are common-centroid and every unit is a translation of
    # every other.
    set cs_order {D OUTR OUTS OUTS OUTR D}
    set f_order {OUTR OUTS OUTS OUTR OUTR OUTS OUTS OUTR}
    set y_rail_lo 1.6
    set y_rail_hi 7.6
    set cs_pitch 10.4
    set f_pitch 8.0
    set y_cs0 [+ $y_rail_hi 8.9]
    set y_f0 [+ $y_cs0 [* 5 $cs_pitch] 7.8]
    set y_top_gate [+ $y_f0 [* 7 $f_pitch] 1.0]
    set height [on_grid [+ $y_top_gate 1.0 $ring $edge]]
    set y_vss [+ $edge [/ $ring 2.0]]
    puts "rcb_outpair: cell [format %.3f $width] x [format %.3f $height] um"

    # current sources
    set cs_x0 [on_grid [- $axis 8.435]]
    set cs_rows {}
    for {set k 0} {$k < 6} {incr k} {
        set yc [+ $y_cs0 [* $k $cs_pitch]]
        lappend cs_rows [transistor XC$k pfet_g5v0d10v5 8 8 2 $cs_x0 $yc up]
    }

    # followers
    set f_x0 [on_grid [- $axis 5.305]]
    set f_rows {}
    for {set k 0} {$k < 8} {incr k} {
        set yc [+ $y_f0 [* $k $f_pitch]]
        lappend f_rows [transistor XF$k pfet_g5v0d10v5 5 1 8 $f_x0 $yc up]
    }
    puts "rcb_outpair: wiring"

    # current source rows
    # Sources down onto the VDDA tap under the row, the drain to its output's track; a dummy
    # row is all VDDA, its gate on its outer column.
    set well_left [- $cs_x0 0.33]
    set well_right [- $width $well_left]
    set cs_top [+ [dict get [lindex $cs_rows end] yc] 0.4]
    rectangle nwell $well_left $y_rail_lo $well_right $cs_top
    set vbp_contacts {}
    foreach dev $cs_rows net $cs_order {
        set yc [dict get $dev yc]
        set cols [dict get $dev cols]
        set y_tap [- $yc 9.4]
        set y_o [- $yc 8.6]
        tap ntap [+ $well_left 0.35] [- $y_tap 0.205] [- $well_right 0.35] [+ $y_tap 0.205]
        segment m1 $x_vdda $y_tap [+ $well_left 0.5] $y_tap 0.23
        segment m1 [- $width $x_vdda] $y_tap [- $well_right 0.5] $y_tap 0.23
        column $dev 0 $y_tap
        column $dev 2 $y_tap
        if {$net eq "D"} {
            column $dev 1 $y_tap
            set yp [gate $dev [lindex $cols 0]]
            column $dev 0 $yp
            continue
        }
        column $dev 1 $y_o
        via m1 m2 $axis $y_o
        set x_out [expr {$net eq "OUTR" ? $x_outr : $x_outs}]
        segment m2 $axis $y_o $x_out $y_o 0.26
        via m2 m3 $x_out $y_o
        set yp [gate $dev $axis]
        via m1 m3 $axis $yp
        lappend vbp_contacts $yp
    }

    # VBP
    # A metal3 spine on the axis over the gate contacts, and the line across between the middle
    # rows.
    set y_vbp [+ [dict get [lindex $cs_rows 2] yc] 1.0]
    segment m3 $axis [min {*}$vbp_contacts] $axis [max {*}$vbp_contacts] 0.5
    via m2 m3 $axis $y_vbp

    # follower rows
    set hr_ys {}
    set hs_ys {}
    foreach dev $f_rows net $f_order {
        set x0 [dict get $dev x0]
        set x1 [dict get $dev x1]
        set yc [dict get $dev yc]
        set yf [dict get $dev yf]
        set cols [dict get $dev cols]
        set gates [dict get $dev gates]
        set y_out [- $yc 5.65]
        set y_drain [- $yc 6.35]
        set y_gate [+ $yc 1.0]

        # well, tapped at both ends onto the sources
        rectangle nwell [- $x0 1.24] [- $yf 0.4] [+ $x1 1.24] [+ $yc 0.4]
        foreach xt [list [- $x0 0.705] [+ $x1 0.705]] {
            tap ntap [- $xt 0.205] $yf [+ $xt 0.205] $yc
            segment m1 $xt [/ [+ $yc $yf] 2.0] $xt $y_out 0.23
            via m1 m2 $xt $y_out
        }

        # sources and dummy columns out, drains to VSS
        for {set i 0} {$i <= 8} {incr i} {
            if {$i % 2 == 1 || $i == 0 || $i == 8} {
                column $dev $i $y_out
                via m1 m2 [lindex $cols $i] $y_out
            } else {
                column $dev $i $y_drain
                via m1 m2 [lindex $cols $i] $y_drain
            }
        }

        # dummy gates to their outer column
        foreach i {0 7} c {0 8} {
            set yp [gate $dev [lindex $gates $i] [list $i]]
            column $dev $c $yp
            segment m1 [lindex $cols $c] $yp [lindex $gates $i] $yp 0.23
        }

        # gate to its hold line, sources to their output line, drains to the ring
        set yp [gate $dev $axis {1 2 3 4 5 6}]
        segment m1 $axis $yp $axis $y_gate 0.23
        via m1 m2 $axis $y_gate
        if {$net eq "OUTR"} {
            set x_out $x_outr
            set x_hold $x_hr
            lappend hr_ys $y_gate
        } else {
            set x_out $x_outs
            set x_hold $x_hs
            lappend hs_ys $y_gate
        }
        segment m2 $axis $y_gate $x_hold $y_gate 0.26
        via m2 m4 $x_hold $y_gate
        set x_far [expr {$net eq "OUTR" ? $x1 + 0.705 : $x0 - 0.705}]
        segment m2 $x_out $y_out $x_far $y_out 0.26
        via m2 m3 $x_out $y_out
        segment m2 $y_vss $y_drain [- $width $y_vss] $y_drain 0.26
        via m1 m2 $y_vss $y_drain
        via m1 m2 [- $width $y_vss] $y_drain
    }

    # shields on VSS
    # Metal4 at both edges above the rail, tied to each follower row's VSS track, which meets
    # the next slice's at the edge: HR takes the next slice's HS step through their hold lines
    # (1.05 fF unshielded).
    foreach x0 [list 0 [- $width 1.0]] {
        rectangle m4 $x0 [+ $y_rail_hi 0.5] [+ $x0 1.0] $height
    }
    # Metal3 outside the output lines, against the next slice's (4 fF unshielded).
    foreach x0 [list 0 [- $width 0.5]] {
        rectangle m3 $x0 [+ $y_rail_hi 0.5] [+ $x0 0.5] $height
    }
    foreach dev $f_rows {
        set y_drain [- [dict get $dev yc] 6.35]
        via m2 m4 0.25 $y_drain
        via m2 m4 [- $width 0.25] $y_drain
        rectangle m2 0 [- $y_drain 0.185] 0.4 [+ $y_drain 0.185]
        rectangle m2 [- $width 0.4] [- $y_drain 0.185] $width [+ $y_drain 0.185]
    }

    # hold and output lines
    rectangle m4 [- $x_hr 0.2] [min {*}$hr_ys] [+ $x_hr 0.2] $height
    rectangle m4 [- $x_hs 0.2] [min {*}$hs_ys] [+ $x_hs 0.2] $height
    set y_out_top [- [dict get [lindex $f_rows end] yc] 5.65]
    foreach x [list $x_outr $x_outs] {
        rectangle m3 [- $x 0.25] 0 [+ $x 0.25] $y_out_top
    }

    # VDDA
    # The rail: metal1 inside the ring, metal2 and metal4 edge to edge, metal3 between the output
    # lines, via stacks between them. Metal1 up each side to the top edge, where it meets the
    # sample-and-hold's VDDA.
    rectangle m1 0.935 $y_rail_lo [- $width 0.935] $y_rail_hi
    rectangle m2 0 $y_rail_lo $width $y_rail_hi
    rectangle m3 [+ $x_outr 0.75] $y_rail_lo [- $x_outs 0.75] $y_rail_hi
    rectangle m4 0 $y_rail_lo $width $y_rail_hi
    for {set y [+ $y_rail_lo 0.5]} {$y < [- $y_rail_hi 0.3]} {set y [+ $y 0.6]} {
        via_row 1.2 [- $width 1.2] $y
    }
    for {set x 3.0} {$x < [- $width 2.9]} {set x [+ $x 1.0]} {
        foreach y [list [+ $y_rail_lo 0.8] [- $y_rail_hi 0.8]] {via m2 m4 $x $y}
    }
    foreach x [list $x_vdda [- $width $x_vdda]] {
        rectangle m1 [- $x 0.115] $y_rail_lo [+ $x 0.115] $height
        via m1 m2 $x [- $height 0.4]
        rectangle m2 [- $x 0.13] [- $height 0.4] [+ $x 0.13] $height
    }

    # substrate ring, its top strip under the VDDA and hold lines without metal
    ring ptap $edge $edge [- $width $edge] [- $height $edge] $ring {s e w}

    # rails
    via_row 0.8 [- $width 0.8] $y_vss

    # pins, in the schematic's order
    # VBP and VDDA run from edge to edge, so that abutted slices join.
    puts "rcb_outpair: pins"
    pin HR input [- $x_hr 0.2] [- $height 0.5] [+ $x_hr 0.2] $height m4
    pin HS input [- $x_hs 0.2] [- $height 0.5] [+ $x_hs 0.2] $height m4
    pin OUTR output [- $x_outr 0.25] 0 [+ $x_outr 0.25] 0.5 m3
    pin OUTS output [- $x_outs 0.25] 0 [+ $x_outs 0.25] 0.5 m3
    pin VBP input 0 [- $y_vbp 0.15] $width [+ $y_vbp 0.15]
    pin VDDA power 0 $y_rail_lo $width $y_rail_hi
    pin VSS ground 0 0 $width [+ $edge 0.8]
}

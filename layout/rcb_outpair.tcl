# rcb_outpair layout

proc draw_rcb_outpair {} {
    puts "rcb_outpair: devices"
    load rcb_outpair

    # outline, ring edge as in rcb_ls
    set edge 0.215
    set ring 0.41
    set axis 28.1
    set width [* 2 $axis]
    set x_spine 1.1
    set x_vdda 1.7

    # rows and tracks, bottom to top
    # Each pair of rows faces its gate tracks. OUTR and OUTS gather on a spine at their
    # side's edge, by their pins.
    set y_vss [+ $edge [/ $ring 2.0]]
    set y_b2 1.5
    set y_bm 2.1
    set y_b1 2.7
    set y_fb 8.3
    set y_l [+ $y_fb 0.38 0.6]
    set y_gm [+ $y_l 0.6]
    set y_u [+ $y_gm 0.6]
    set y_ft [+ $y_u 0.6 0.38]
    set y_t2 [+ $y_ft 5 0.7]
    set y_o [+ $y_t2 0.8]
    set y_h1 [+ $y_o 0.8]
    set y_cb [+ $y_h1 1.35 8]
    set y_vbp [+ $y_cb 0.38 0.7]
    set y_ct [+ $y_vbp 0.7 0.38]
    set y_v [+ $y_ct 8 0.7]
    set y_l1 [+ $y_v 0.7]
    set y_lm [+ $y_l1 0.6]
    set y_l2 [+ $y_lm 0.6]
    set y_vdda [+ $y_l2 0.88]
    set well_top [+ $y_vdda 0.535]
    set height [on_grid [+ $well_top 0.5 $ring $edge]]
    puts "rcb_outpair: cell [format %.3f $width] x [format %.3f $height] um"

    # current sources
    # Each row holds a dummy, the OUTR pair, the OUTS pair and a dummy (8/8 fingers), the top
    # row the other way round.
    set x_cs [- $axis 25.015]
    set cb [transistor XCB pfet_g5v0d10v5 8 8 6 $x_cs $y_cb up]
    set ct [transistor XCT pfet_g5v0d10v5 8 8 6 $x_cs $y_ct down]

    # followers
    # Two quarters each, twelve 5/1 fingers between two dummies, each quarter in its own
    # well on its source: OUTR top left and bottom right, OUTS the mirror image.
    set x_left [- $axis 1.05 1.24 18.35]
    set x_right [+ $axis 1.05 1.24]
    set ftl [transistor XFTL pfet_g5v0d10v5 5 1 14 $x_left $y_ft down]
    set ftr [transistor XFTR pfet_g5v0d10v5 5 1 14 $x_right $y_ft down]
    set fbr [transistor XFBR pfet_g5v0d10v5 5 1 14 $x_right $y_fb up]
    set fbl [transistor XFBL pfet_g5v0d10v5 5 1 14 $x_left $y_fb up]
    set quarters [list $ftl HR OUTR -1 top $ftr HS OUTS 1 top \
        $fbl HS OUTS -1 bottom $fbr HR OUTR 1 bottom]
    puts "rcb_outpair: wiring"

    # follower quarters
    set contacts {}
    foreach {dev gate_net out_net side row} $quarters {
        set x0 [dict get $dev x0]
        set x1 [dict get $dev x1]
        set yc [dict get $dev yc]
        set yf [dict get $dev yf]
        set cols [dict get $dev cols]
        set gates [dict get $dev gates]
        set y_out [expr {$row eq "top" ? $y_o : $y_b1}]
        set y_drain [expr {$row eq "top" ? $y_t2 : $y_vss}]

        # well, tapped at both ends onto the sources
        rectangle nwell [- $x0 1.24] [- [min $yc $yf] 0.4] [+ $x1 1.24] [+ [max $yc $yf] 0.4]
        foreach xt [list [- $x0 0.705] [+ $x1 0.705]] {
            tap ntap [- $xt 0.205] [min $yc $yf] [+ $xt 0.205] [max $yc $yf]
            segment m1 $xt [/ [+ $yc $yf] 2.0] $xt $y_out 0.23
            via m1 m2 $xt $y_out
        }

        # sources and dummy columns out, drains to VSS
        for {set i 0} {$i <= 14} {incr i} {
            if {$i % 2 == 1 || $i == 0 || $i == 14} {
                column $dev $i $y_out
                via m1 m2 [lindex $cols $i] $y_out
            } else {
                column $dev $i $y_drain
                if {$row eq "top"} {via m1 m2 [lindex $cols $i] $y_drain}
            }
        }

        # dummy gates to their outer column
        foreach i {0 13} c {0 14} {
            set yp [gate $dev [lindex $gates $i] [list $i]]
            column $dev $c $yp
            segment m1 [lindex $cols $c] $yp [lindex $gates $i] $yp 0.23
        }

        # gate contact to its track
        set xg [lindex $cols 7]
        set yp [gate $dev $xg {1 2 3 4 5 6 7 8 9 10 11 12}]
        set y_track [expr {$row eq "top" ? $y_u : $y_l}]
        segment m1 $xg $yp $xg $y_track 0.23
        via m1 m2 $xg $y_track
        dict set contacts $gate_net,$side $xg
    }

    # gate tracks, crossing on the axis
    set d 0.7
    segment m2 0.13 $y_u $axis $y_u 0.26
    segment m2 $axis $y_l [dict get $contacts HR,1] $y_l 0.26
    segment m2 [dict get $contacts HS,-1] $y_l [- $axis $d] $y_l 0.26
    segment m2 [+ $axis $d] $y_u [- $width 0.13] $y_u 0.26
    swap_tracks $axis $y_u $y_gm $y_l $d

    # shield between the gate tracks
    # On VSS through the ring: HR would otherwise take HS's sampling step (1.6 fF).
    segment m2 $y_vss $y_gm [- $axis $d 0.6] $y_gm 0.26
    segment m2 [+ $axis $d 0.6] $y_gm [- $width $y_vss] $y_gm 0.26
    via m1 m2 $y_vss $y_gm
    via m1 m2 [- $width $y_vss] $y_gm

    # bottom source tracks, crossing on the axis
    set x_tap [- $x_left 0.705]
    segment m2 $x_tap $y_b1 $axis $y_b1 0.26
    segment m2 [+ $axis $d] $y_b1 [- $width $x_tap] $y_b1 0.26
    segment m2 $x_spine $y_b2 [- $axis $d] $y_b2 0.26
    segment m2 $axis $y_b2 [- $width $x_spine] $y_b2 0.26
    swap_tracks $axis $y_b1 $y_bm $y_b2 $d

    # top follower drains and output tracks
    segment m2 $y_vss $y_t2 [- $width $y_vss] $y_t2 0.26
    via m1 m2 $y_vss $y_t2
    via m1 m2 [- $width $y_vss] $y_t2
    set x_inner [- $axis 1.585]
    segment m2 0.13 $y_o $x_inner $y_o 0.26
    segment m2 [- $width $x_inner] $y_o [- $width 0.13] $y_o 0.26

    # current source columns
    set cols_b [dict get $cb cols]
    set cols_t [dict get $ct cols]
    foreach i {0 1 3 5 6} {
        column $cb $i $y_h1
        via m1 m2 [lindex $cols_b $i] $y_h1
        column $ct $i $y_v
        via m1 m2 [lindex $cols_t $i] $y_v
    }
    foreach i {2 4} {
        column $cb $i $y_o
        via m1 m2 [lindex $cols_b $i] $y_o
        column $ct $i $y_l1
        via m1 m2 [lindex $cols_t $i] $y_l1
    }

    # current source gates
    foreach dev [list $cb $ct] {
        set cols [dict get $dev cols]
        set gates [dict get $dev gates]
        foreach xg [list [lindex $cols 2] [lindex $cols 4]] {
            set yp [gate $dev $xg {1 2 3 4}]
            segment m1 $xg $yp $xg $y_vbp 0.23
            via m1 m2 $xg $y_vbp
        }
        foreach i {0 5} c {0 6} {
            set yp [gate $dev [lindex $gates $i] [list $i]]
            column $dev $c $yp
            segment m1 [lindex $cols $c] $yp [lindex $gates $i] $yp 0.23
        }
    }
    segment m2 0.13 $y_vbp [- $width 0.13] $y_vbp 0.26

    # top drain tracks, crossing on the axis
    segment m2 [lindex $cols_t 2] $y_l1 $axis $y_l1 0.26
    segment m2 [+ $axis $d] $y_l1 [lindex $cols_t 4] $y_l1 0.26
    segment m2 $x_spine $y_l2 [- $axis $d] $y_l2 0.26
    segment m2 $axis $y_l2 [- $width $x_spine] $y_l2 0.26
    swap_tracks $axis $y_l1 $y_lm $y_l2 $d

    # spines and VDDA links
    foreach x [list $x_spine [- $width $x_spine]] {
        segment m1 $x $y_b2 $x $y_l2 0.23
        foreach y [list $y_b2 $y_o $y_l2] {via m1 m2 $x $y}
    }
    foreach x [list $x_vdda [- $width $x_vdda]] {
        segment m1 $x $y_h1 $x $y_vdda 0.23
        foreach y [list $y_h1 $y_v $y_vdda] {via m1 m2 $x $y}
    }
    segment m2 $x_vdda $y_h1 [- $width $x_vdda] $y_h1 0.26
    segment m2 $x_vdda $y_v [- $width $x_vdda] $y_v 0.26

    # current source well and tap
    set well_left [- $x_cs 0.5]
    set well_right [- $width $well_left]
    rectangle nwell $well_left [+ $y_h1 0.21] $well_right $well_top
    tap ntap [+ $well_left 0.35] [- $y_vdda 0.205] [- $well_right 0.35] [+ $y_vdda 0.205]

    # second tap under the bottom row
    # For LU.3 (15 um). The source columns that cross it tie it to VDDA.
    set y_tap [+ $y_h1 0.745]
    tap ntap [+ $well_left 0.35] [- $y_tap 0.205] [- $well_right 0.35] [+ $y_tap 0.205] 0
    foreach i {0 1 3 5 6} {patch mcon [lindex $cols_b $i] $y_tap 0.17}

    # substrate ring
    ring ptap $edge $edge [- $width $edge] [- $height $edge] $ring

    # rails
    via_row 0.8 [- $width 0.8] $y_vss
    via_row [+ $well_left 0.5] [- $well_right 0.5] $y_vdda

    # pins, in the schematic's order
    puts "rcb_outpair: pins"
    pin HR input 0 [- $y_u 0.25] 0.5 [+ $y_u 0.25]
    pin HS input [- $width 0.5] [- $y_u 0.25] $width [+ $y_u 0.25]
    pin OUTR output 0 [- $y_o 0.25] 0.5 [+ $y_o 0.25]
    pin OUTS output [- $width 0.5] [- $y_o 0.25] $width [+ $y_o 0.25]
    pin VBP input 0 [- $y_vbp 0.25] 0.5 [+ $y_vbp 0.25]
    pin VDDA power 0 [- $y_vdda 0.35] $width [+ $y_vdda 0.35]
    pin VSS ground 0 0 $width [+ $edge 0.8]
}

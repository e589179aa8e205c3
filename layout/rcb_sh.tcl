# rcb_sh layout

proc draw_rcb_sh {} {
    puts "rcb_sh: hold capacitor array"
    load rcb_sh

    # outline, ring edge as in rcb_ls
    set edge 0.215
    set ring 0.41

    # array grid
    # Six by four 11.1 um units, the outer sixteen dummies. The middle gap holds the
    # top-plate wires.
    set unit 11.1
    set gap 1.0
    set gap_mid 3.8
    set x_array 2.5
    set y_array 2.0
    set width [on_grid [+ [* 2 $x_array] [* 6 $unit] [* 5 $gap]]]
    set axis [on_grid [/ $width 2.0]]
    set xs {}
    for {set c 0} {$c < 6} {incr c} {lappend xs [on_grid [+ $x_array [* $c [+ $unit $gap]]]]}
    set r1 [+ $y_array $unit $gap]
    set r2 [+ $r1 $unit $gap_mid]
    set r3 [+ $r2 $unit $gap]
    set ys [list $y_array $r1 $r2 $r3]
    set array_top [+ $r3 $unit]

    # rows and tracks above the array
    set y_vdda [+ $array_top 2.0]
    set y_pmos [+ $y_vdda 1.605]
    set y_pbar [+ $y_pmos 0.38]
    set y_track [+ $y_pbar 0.7]
    set y_nbar [+ $y_track 0.7]
    set y_nmos [+ $y_nbar 0.38]
    set y_ring [+ $y_nmos 1.6]
    set height [on_grid [+ $y_ring $ring $edge]]
    set y_vss [+ $edge [/ $ring 2.0]]
    puts "rcb_sh: cell [format %.3f $width] x [format %.3f $height] um"

    # bottom plate
    # One metal3 sheet under every unit, tied to the VSS rail.
    rectangle m3 [- $x_array 0.7] 0.5 [+ [lindex $xs 5] $unit 0.7] [+ $array_top 0.7]
    for {set x 2.0} {$x < [- $width 1.9]} {set x [+ $x 2.0]} {via m2 m3 $x 0.84}

    # units
    # Row r2 HS HS HR HR, row r1 HR HR HS HS: common centroid, and the right half is the
    # left one mirrored with HR and HS exchanged.
    set active [dict create 1,1 HR 1,2 HR 1,3 HS 1,4 HS 2,1 HS 2,2 HS 2,3 HR 2,4 HR]
    for {set r 0} {$r < 4} {incr r} {
        for {set c 0} {$c < 6} {incr c} {
            set x [lindex $xs $c]
            set y [lindex $ys $r]
            mim_unit $x $y $unit
            set xm [+ $x [/ $unit 2.0]]
            set ym [+ $y [/ $unit 2.0]]
            if {[dict exists $active $r,$c]} continue

            # dummy plate to the sheet
            if {$r == 0} {
                set tie [list $xm [- $y 0.3] $xm [+ $y 1.0]]
            } elseif {$r == 3} {
                set tie [list $xm [+ $y $unit 0.3] $xm [- [+ $y $unit] 1.0]]
            } elseif {$c == 0} {
                set tie [list [- $x 0.3] $ym [+ $x 1.0] $ym]
            } else {
                set tie [list [+ $x $unit 0.3] $ym [- [+ $x $unit] 1.0] $ym]
            }
            lassign $tie xt yt xi yi
            segment m4 $xt $yt $xi $yi 0.5
            via m3 m4 $xt $yt
        }
    }

    # top-plate wires in the middle gap
    # HR runs low on the left and high on the right, HS the other way. Where they cross on
    # the axis, HS dips to a metal3 island cut out of the sheet, 1.34 um clear of the units
    # (capm.11): the one part that is not mirrored.
    set y_low [+ $r1 $unit 0.8]
    set y_mid [+ $r1 $unit 1.9]
    set y_high [+ $r1 $unit 3.0]
    set d 1.2
    set x_hr [+ $edge $ring 0.475]
    set x_hs [- $width $x_hr]
    foreach c {1 2 3 4} {
        set xm [+ [lindex $xs $c] [/ $unit 2.0]]
        segment m4 $xm $y_low $xm [- [+ $r1 $unit] 0.5] 0.4
        segment m4 $xm $y_high $xm [+ $r2 0.5] 0.4
    }
    set x_c1 [+ [lindex $xs 1] [/ $unit 2.0]]
    set x_c4 [+ [lindex $xs 4] [/ $unit 2.0]]
    segment m4 $x_hr $y_low $axis $y_low 0.4
    segment m4 $axis $y_low $axis $y_high 0.4
    segment m4 $axis $y_high $x_c4 $y_high 0.4
    segment m4 $x_c1 $y_high [- $axis $d] $y_high 0.4
    segment m4 [- $axis $d] $y_high [- $axis $d] $y_mid 0.4
    segment m4 [+ $axis $d] $y_mid [+ $axis $d] $y_low 0.4
    segment m4 [+ $axis $d] $y_low $x_hs $y_low 0.4
    box values [- $axis $d 0.7] [- $y_mid 0.7] [+ $axis $d 0.7] [+ $y_mid 0.7]
    erase m3
    segment m3 [- $axis $d] $y_mid [+ $axis $d] $y_mid 0.5
    via m3 m4 [- $axis $d] $y_mid
    via m3 m4 [+ $axis $d] $y_mid

    # shields on VSS
    # HR takes HS's sampling step through their coupling (4.9 fF unshielded, 0.4 fF so).
    foreach side {-1 1} {
        set x_outer [+ $axis [* $side [- $axis [lindex $xs 0] [/ $unit 2.0]]]]
        segment m4 $x_outer $y_mid [+ $axis [* $side [+ $d 0.7]]] $y_mid 0.3
        segment m4 $x_outer $y_mid $x_outer [+ $r2 0.5] 0.3
    }
    segment m4 $axis [- $r1 0.5] $axis [+ $r1 $unit] 0.3
    segment m4 $axis $r2 $axis [- $r3 0.5] 0.3
    via m3 m4 $axis [- $r1 0.5]
    via m3 m4 $axis [- $r3 0.5]

    # hold nodes up the sides
    foreach x [list $x_hr $x_hs] {
        segment m4 $x $y_low $x [+ $y_track 0.6] 0.4
        via m3 m4 $x [+ $y_track 0.6]
        segment m3 $x [+ $y_track 0.6] $x $y_track 0.5
        via m2 m3 $x $y_track
    }

    # transmission gates
    # Mirror images: COL on the inner column, the hold node on the outer one.
    puts "rcb_sh: transmission gates"
    set pr [transistor XPR pfet_g5v0d10v5 1 0.5 1 [- $axis 2.95] $y_pmos up]
    set nr [transistor XNR nfet_g5v0d10v5 1 0.5 1 [- $axis 2.95] $y_nmos down]
    set ps [transistor XPS pfet_g5v0d10v5 1 0.5 1 [+ $axis 1.87] $y_pmos up]
    set ns [transistor XNS nfet_g5v0d10v5 1 0.5 1 [+ $axis 1.87] $y_nmos down]
    foreach side {-1 1} p [list $pr $ps] n [list $nr $ns] hold {HR HS} {
        set x_hold [+ $axis [* $side 2.805]]
        set x_col [+ $axis [* $side 2.015]]
        set x_ngate [+ $axis [* $side 1.4]]
        set x_pgate [+ $axis [* $side 0.7]]

        # hold node and COL columns
        foreach x [list $x_hold $x_col] {
            segment m1 $x [+ $y_nmos 0.5] $x [- $y_pmos 0.5] 0.23
        }

        # gates up to the top edge
        gate $n $x_ngate
        gate $p $x_pgate
        foreach x [list $x_ngate $x_pgate] y [list $y_nbar $y_pbar] {
            via m1 m2 $x $y
            segment m2 $x $y $x [- $height 0.13] 0.26
        }

        # hold node out to the side
        via m1 m2 $x_hold $y_track
        segment m2 $x_hold $y_track [expr {$side < 0 ? 0.13 : $width - 0.13}] $y_track 0.26
    }

    # COL across the axis and up
    segment m1 [- $axis 2.015] $y_track [+ $axis 2.015] $y_track 0.26
    via m1 m2 $axis $y_track
    segment m2 $axis $y_track $axis [- $height 0.13] 0.26

    # well, taps and ring
    set well_left [- $axis 3.45]
    set well_right [+ $axis 3.45]
    rectangle nwell $well_left [- $y_vdda 0.535] $well_right [+ $y_pmos 0.7]
    tap ntap [+ $well_left 0.35] [- $y_vdda 0.205] [- $well_right 0.35] [+ $y_vdda 0.205]
    ring ptap $edge $edge [- $width $edge] [- $height $edge] $ring

    # rails
    via_row 0.8 [- $width 0.8] $y_vss
    via_row [+ $well_left 0.5] [- $well_right 0.5] $y_vdda

    # pins, in the schematic's order
    puts "rcb_sh: pins"
    set top [- $height 0.5]
    pin COL input [- $axis 0.15] $top [+ $axis 0.15] $height
    pin SHR input [- $axis 1.55] $top [- $axis 1.25] $height
    pin SHRB input [- $axis 0.85] $top [- $axis 0.55] $height
    pin SHS input [+ $axis 1.25] $top [+ $axis 1.55] $height
    pin SHSB input [+ $axis 0.55] $top [+ $axis 0.85] $height
    pin HR output 0 [- $y_track 0.25] 0.5 [+ $y_track 0.25]
    pin HS output [- $width 0.5] [- $y_track 0.25] $width [+ $y_track 0.25]
    pin VDDA power 0 [- $y_vdda 0.35] $width [+ $y_vdda 0.35]
    pin VSS ground 0 0 $width [+ $edge 0.8]
}

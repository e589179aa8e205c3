# rcb_sh layout

proc draw_rcb_sh {} {
    puts "rcb_sh: hold capacitor array"
    load rcb_sh

    # outline at the slice's pitch, ring edge as in rcb_ls
    set edge 0.215
    set ring 0.41
    set width 20.0
    set axis [/ $width 2.0]

    # array
    # One column of ten 11.1 um units, a dummy at each end. Bottom to top D HR HS HS HR HR HS
    # HS HR D: common centroid. HR's top plates tab out to the left, HS's to the right.
    set unit 11.1
    set gap 1.0
    set x_unit [on_grid [- $axis [/ $unit 2.0]]]
    set y_array 2.0
    set order {D HR HS HS HR HR HS HS HR D}
    set ys {}
    for {set k 0} {$k < 10} {incr k} {lappend ys [on_grid [+ $y_array [* $k [+ $unit $gap]]]]}
    set array_top [+ [lindex $ys end] $unit]

    # hold node lines
    # Metal4 down each side, over the bottom plate, out at the bottom edge to the output pair.
    set x_hr 2.2
    set x_hs [- $width $x_hr]

    # rows and tracks above the array
    set y_vdda [+ $array_top 2.0]
    set y_pmos [+ $y_vdda 1.605]
    set y_pbar [+ $y_pmos 0.38]
    set y_track [+ $y_pbar 0.7]
    set y_nbar [+ $y_track 0.7]
    set y_nmos [+ $y_nbar 0.38]
    set y_ring [+ $y_nmos 1.6]
    set ring_top [+ $y_ring $ring]

    # gate lines across, above the ring
    # Metal3 at 0.8 um pitch. Every gate stub runs up to the top line, so that both halves'
    # routes are equal; each has its via on its own line.
    set lines {SHR SHRB SHS SHSB}
    set y_lines {}
    for {set k 0} {$k < 4} {incr k} {lappend y_lines [on_grid [+ $ring_top 0.8 [* $k 0.8]]]}
    set y_stub [lindex $y_lines end]
    set y_colvia [+ $y_stub 0.8]
    set height [on_grid [+ $y_colvia 0.8]]
    set y_vss [+ $edge [/ $ring 2.0]]
    puts "rcb_sh: cell [format %.3f $width] x [format %.3f $height] um"

    # bottom plate
    # One metal3 sheet under every unit and the hold lines, edge to edge so that abutted slices
    # join, tied to the VSS rail.
    rectangle m3 0 0 $width [+ $array_top 0.7]
    for {set x 3.0} {$x < [- $width 2.9]} {set x [+ $x 2.0]} {via m2 m3 $x 0.84}

    # units
    for {set k 0} {$k < 10} {incr k} {
        set y [lindex $ys $k]
        mim_unit $x_unit $y $unit
        set ym [+ $y [/ $unit 2.0]]
        switch [lindex $order $k] {
            HR {segment m4 $x_hr $ym [+ $x_unit 1.5] $ym 0.6}
            HS {segment m4 [- [+ $x_unit $unit] 1.5] $ym $x_hs $ym 0.6}
            D {
                # dummy plate to the sheet
                if {$k == 0} {
                    set tie [list $axis [- $y 0.3] $axis [+ $y 1.0]]
                } else {
                    set tie [list $axis [+ $y $unit 0.3] $axis [- [+ $y $unit] 1.0]]
                }
                lassign $tie xt yt xi yi
                segment m4 $xt $yt $xi $yi 0.5
                via m3 m4 $xt $yt
            }
        }
    }

    # shields on VSS
    # Metal4 in every gap of the column, tied at both ends: HR takes HS's sampling step through
    # the edges of neighbouring units (4.9 fF unshielded). Metal4 at both edges, against the next
    # slices' hold lines.
    for {set k 0} {$k < 9} {incr k} {
        set y [+ [lindex $ys $k] $unit [/ $gap 2.0]]
        segment m4 [- $x_unit 0.8] $y [+ $x_unit $unit 0.8] $y 0.3
        via m3 m4 [- $x_unit 0.8] $y
        via m3 m4 [+ $x_unit $unit 0.8] $y
    }

    # Beside each unit, on the side its hold line passes without a tab.
    for {set k 0} {$k < 10} {incr k} {
        set y [lindex $ys $k]
        foreach x [list [- $x_unit 0.8] [+ $x_unit $unit 0.8]] skip {HR HS} {
            if {[lindex $order $k] eq $skip} continue
            segment m4 $x [- $y [/ $gap 2.0]] $x [+ $y $unit [/ $gap 2.0]] 0.3
        }
    }
    foreach x [list 0.15 [- $width 0.15]] {
        rectangle m4 [- $x 0.15] 0.5 [+ $x 0.15] [+ $array_top 0.7]
    }

    # VSS up from the sheet
    # Metal4 at both edges from the sheet to the top edge, where it meets the slice's VSS rail:
    # the sheet is the widest VSS conductor across the slice.
    rectangle m4 0 [- $array_top 3.0] 1.0 $height
    rectangle m4 [- $width 1.0] [- $array_top 3.0] $width $height
    foreach y [list [- $array_top 2.0] [- $array_top 1.0]] {
        via m3 m4 0.5 $y
        via m3 m4 [- $width 0.5] $y
    }
    for {set y 3.0} {$y < $array_top} {set y [+ $y 6.0]} {
        via m3 m4 0.25 $y
        via m3 m4 [- $width 0.25] $y
    }

    # hold nodes up the sides
    foreach x [list $x_hr $x_hs] {
        rectangle m4 [- $x 0.2] 0 [+ $x 0.2] $y_track
        via m2 m4 $x $y_track
    }

    # transmission gates
    # Mirror images: COL on the inner column, the hold node on the outer one.
    puts "rcb_sh: transmission gates"
    set pr [transistor XPR pfet_g5v0d10v5 1 0.5 1 [- $axis 2.95] $y_pmos up]
    set nr [transistor XNR nfet_g5v0d10v5 1 0.5 1 [- $axis 2.95] $y_nmos down]
    set ps [transistor XPS pfet_g5v0d10v5 1 0.5 1 [+ $axis 1.87] $y_pmos up]
    set ns [transistor XNS nfet_g5v0d10v5 1 0.5 1 [+ $axis 1.87] $y_nmos down]
    foreach side {-1 1} p [list $pr $ps] n [list $nr $ns] nline {SHR SHS} pline {SHRB SHSB} \
        x_side [list $x_hr $x_hs] {
        set x_hold [+ $axis [* $side 2.805]]
        set x_col [+ $axis [* $side 2.015]]
        set x_ngate [+ $axis [* $side 1.4]]
        set x_pgate [+ $axis [* $side 0.7]]

        # hold node and COL columns
        foreach x [list $x_hold $x_col] {
            segment m1 $x [+ $y_nmos 0.5] $x [- $y_pmos 0.5] 0.23
        }

        # gates up to the top line, a via on their own
        gate $n $x_ngate
        gate $p $x_pgate
        foreach x [list $x_ngate $x_pgate] y [list $y_nbar $y_pbar] line [list $nline $pline] {
            via m1 m2 $x $y
            segment m2 $x $y $x $y_stub 0.26
            via m2 m3 $x [lindex $y_lines [lsearch $lines $line]]
        }

        # hold node out to its line
        via m1 m2 $x_hold $y_track
        segment m2 $x_hold $y_track $x_side $y_track 0.26
    }

    # COL across the axis and up to the top edge
    segment m1 [- $axis 2.015] $y_track [+ $axis 2.015] $y_track 0.26
    via m1 m2 $axis $y_track
    segment m2 $axis $y_track $axis $y_colvia 0.26
    via m2 m3 $axis $y_colvia

    # well, taps and ring
    set well_left [- $axis 3.45]
    set well_right [+ $axis 3.45]
    rectangle nwell $well_left [- $y_vdda 0.535] $well_right [+ $y_pmos 0.7]
    tap ntap [+ $well_left 0.35] [- $y_vdda 0.205] [- $well_right 0.35] [+ $y_vdda 0.205]
    ring ptap $edge $edge [- $width $edge] $ring_top $ring

    # rails
    # VSS on metal1 up each side past the gate lines to the top edge. VDDA on metal2 down each
    # side to the bottom edge, where it meets the output pair's.
    rectangle m2 1.6 0 [- $width 1.6] [+ $edge 0.8]
    via_row 1.8 [- $width 1.8] $y_vss
    via_row [+ $well_left 0.5] [- $well_right 0.5] $y_vdda
    foreach x [list $edge [- $width $edge $ring]] {
        rectangle m1 $x $y_ring [+ $x $ring] $height
    }
    foreach x [list 1.05 [- $width 1.05]] {
        rectangle m2 [- $x 0.13] 0 [+ $x 0.13] $y_vdda
    }

    # pins, in the schematic's order
    # The gate lines and VDDA run from edge to edge, so that abutted slices join.
    puts "rcb_sh: pins"
    pin COL input [- $axis 0.25] $y_colvia [+ $axis 0.25] $height m3
    foreach line $lines y $y_lines {
        pin $line input 0 [- $y 0.15] $width [+ $y 0.15] m3
    }
    pin HR output [- $x_hr 0.2] 0 [+ $x_hr 0.2] 0.5 m4
    pin HS output [- $x_hs 0.2] 0 [+ $x_hs 0.2] 0.5 m4
    pin VDDA power 0 [- $y_vdda 0.35] $width [+ $y_vdda 0.35]
    pin VSS ground 0 0 $width 0.5 m3
}

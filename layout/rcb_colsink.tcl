# rcb_colsink layout

proc draw_rcb_colsink {} {
    puts "rcb_colsink: devices"
    load rcb_colsink

    # outline at the slice's pitch, ring edge as in rcb_ls
    set edge 0.215
    set ring 0.41
    set width 20.0
    set axis [/ $width 2.0]
    set x0 1.135

    # rows, tracks and rails
    # Mnom in two rows of four fingers about one shared gate bar. Above them come a substrate
    # strip (VSS), the boost leg facing up and the gate switches facing down, gates between,
    # then the VBB line and the decoupling capacitor facing down onto it.
    set y_nom_a 5.05
    set y_nom_b [+ $y_nom_a 0.76]
    set y_vbn [+ $y_nom_a 0.38]
    set y_tie [+ $y_nom_b 4.595]
    set y_bst_row [+ $y_tie 1.595]
    set y_strip [+ $y_bst_row 1.46]
    set y_bst [- $y_strip 0.38]
    set y_bstb [- $y_bst 0.7]
    set y_vbb [+ $y_strip 1.35]
    set y_vbb0 [+ $y_strip 0.35]
    set w_vbb 4.0
    set y_dec [+ $y_vbb 0.38]
    set w_dec 19
    set y_vss [+ $edge [/ $ring 2.0]]
    set height [on_grid [+ $y_dec $w_dec 0.7 $ring $edge]]
    set y_top [- $height $edge [/ $ring 2.0]]

    # nominal sink
    # Unit fingers of 4/4, as rcb_bias draws its VBN master (160 at 1 uA). Equal fingers keep
    # the 8:160 ratio in every corner, since the kit's models are binned by W.
    set nom_a [transistor XNOMA nfet_g5v0d10v5 4 4 4 $x0 $y_nom_a up]
    set nom_b [transistor XNOMB nfet_g5v0d10v5 4 4 4 $x0 $y_nom_b down]

    # boost leg
    # Sixteen fingers of 1/0.8, the VBB diode's own size in rcb_bias, for 16 x its 2 uA. The
    # kit bins models by finger width, and one 12 um finger gave 27 to 34 uA where twelve 1 um
    # ones gave 24 uA.
    set bst [transistor XBST nfet_g5v0d10v5 1 0.8 16 $x0 $y_bst_row up]

    # gate switches
    # One diffusion, VBB | XON | GB | XOFF | VSS, with GB its middle contact right above the
    # boost leg's gate contact in the middle of its bar.
    set x_gb [lindex [dict get $bst cols] 8]
    set sw [transistor XSW nfet_g5v0d10v5 0.5 1 2 [- $x_gb 1.435] $y_strip down]

    # VBB decoupling
    # Two thin-oxide fingers of 19/8 about the axis, right above the gate switches, their gate
    # bar under the VBB line.
    set dec [transistor XDEC nfet_01v8 $w_dec 8 2 [- $axis 8.435] $y_dec down]
    puts "rcb_colsink: wiring, cell [format %.3f $width] x [format %.3f $height] um"

    # substrate ring and strip
    ring ptap $edge $edge [- $width $edge] [- $height $edge] $ring
    tap ptap $edge [- $y_tie 0.205] [- $width $edge] [+ $y_tie 0.205]

    # sources to VSS
    tie_sources $nom_a $y_vss
    tie_sources $nom_b $y_tie
    tie_sources $bst $y_tie
    column $sw 2 $y_top
    foreach i {0 1 2} {column $dec $i $y_top}
    via_row 0.8 [- $width 0.8] $y_vss

    # COL
    # A track on each row's drains, joined by a metal3 spine on the axis from edge to edge: the
    # column comes in at the top and goes on to the sample-and-hold below.
    set x_col $axis
    foreach dev [list $nom_a $nom_b $bst] {
        set y [/ [+ [dict get $dev yc] [dict get $dev yf]] 2.0]
        set cols [dict get $dev cols]
        foreach i [drains $dev] {via m1 m2 [lindex $cols $i] $y}
        segment m2 [lindex $cols [lindex [drains $dev] 0]] $y \
            [lindex $cols [lindex [drains $dev] end]] $y 0.3
        via m2 m3 $x_col $y
    }
    rectangle m3 [- $x_col 0.25] 0 [+ $x_col 0.25] $height

    # VBN, one contact on the shared bar
    set x_vbn [lindex [dict get $nom_a cols] 0]
    gate $nom_a $x_vbn
    gate $nom_b $x_vbn
    via m1 m2 $x_vbn $y_vbn

    # GB
    # Column, contact and the boost leg's poly only.
    gate $bst $x_gb
    column $sw 1 [+ $y_bst_row 0.38]

    # switch gates and VBB
    set c_sw [dict get $sw cols]
    set x_on [- [lindex [dict get $sw gates] 0] 0.07]
    set x_off [+ [lindex [dict get $sw gates] 1] 0.07]
    gate $sw $x_on 0
    gate $sw $x_off 1
    via m1 m2 $x_on $y_bst
    segment m1 $x_off $y_bst $x_off $y_bstb 0.23
    via m1 m2 $x_off $y_bstb
    column $sw 0 $y_vbb
    via m1 m2 [lindex $c_sw 0] $y_vbb
    set yp [gate $dec [lindex [dict get $dec gates] 0]]
    foreach g [dict get $dec gates] {
        poly_contact $g $yp
        via m1 m2 $g $yp
    }

    # pins, in the schematic's order
    # The lines across run from edge to edge, so that abutted slices join.
    pin COL output [- $x_col 0.25] [- $height 0.5] [+ $x_col 0.25] $height m3
    pin VBN input 0 [- $y_vbn 0.15] $width [+ $y_vbn 0.15]
    # VBB 4 um wide, from the gate switches over the capacitor's gate bar and lower end:
    # ~100 ohm over the 3.2 mm line.
    pin VBB input 0 $y_vbb0 $width [+ $y_vbb0 $w_vbb]
    pin BST input 0 [- $y_bst 0.15] $width [+ $y_bst 0.15]
    pin BSTB input 0 [- $y_bstb 0.15] $width [+ $y_bstb 0.15]
    pin VSS ground 0 0 $width [+ $edge 0.8]
}

# rcb_slice layout

# One column's readout at the 20 um pitch: the sink, the sample-and-hold and the output pair
# stacked, every line but COL, OUTR and OUTS straight across from edge to edge, so that slices
# tile by abutment.
proc draw_rcb_slice {} {
    puts "rcb_slice: leaves"

    # leaves' outlines and lines across, in their own coordinates
    set leaves {rcb_outpair rcb_sh rcb_colsink}
    foreach cell $leaves {dict set box $cell [cell_box $cell]}
    foreach {cell names} {
        rcb_outpair {OUTR OUTS VBP VDDA HR HS}
        rcb_sh {SHR SHRB SHS SHSB VDDA}
        rcb_colsink {COL VBN VBB BST BSTB}
    } {
        foreach name $names {dict set pins $cell,$name [pin_box $cell $name]}
    }
    load rcb_slice
    set width 20.0
    set axis [/ $width 2.0]
    set edge 0.215
    set ring 0.41

    # stack, bottom to top
    # The output pair at the bottom edge (OUTR and OUTS to the ADC), the sample-and-hold, the
    # VSS rail and the sink at the top edge (COL from the pixel array).
    set rail 6.0
    set y_op 0
    set y_sh [lindex [dict get $box rcb_outpair] 3]
    set y_rail [+ $y_sh [lindex [dict get $box rcb_sh] 3]]
    set y_sink [+ $y_rail $rail]
    set height [+ $y_sink [lindex [dict get $box rcb_colsink] 3]]
    set op [place rcb_outpair XOUT 0 $y_op]
    set sh [place rcb_sh XSH 0 $y_sh]
    set sink [place rcb_colsink XSINK 0 $y_sink]
    dict set at rcb_outpair $y_op
    dict set at rcb_sh $y_sh
    dict set at rcb_colsink $y_sink
    puts "rcb_slice: cell [format %.3f $width] x [format %.3f $height] um"

    # VSS rail
    # Between the sample-and-hold and the sink, where the sink's current leaves: metal1, metal2
    # and metal4 edge to edge, metal3 either side of COL. Metal1 and metal2 reach into the
    # sink's ring and rail.
    set y_r0 $y_rail
    set y_r1 $y_sink
    rectangle m1 0 $y_r0 $width [+ $y_r1 0.625]
    rectangle m2 0 $y_r0 $width $y_r1
    rectangle m4 0 $y_r0 $width $y_r1
    rectangle m3 0 [+ $y_r0 0.3] [- $axis 0.75] $y_r1
    rectangle m3 [+ $axis 0.75] [+ $y_r0 0.3] $width $y_r1
    for {set y [+ $y_r0 0.4]} {$y < [- $y_r1 0.2]} {set y [+ $y 0.6]} {
        via_row 0.4 [- $width 0.4] $y
    }
    foreach y [list [+ $y_r0 1.0] [- $y_r1 0.8]] {
        for {set x 1.0} {$x < [- $axis 1.2]} {set x [+ $x 1.0]} {
            via m2 m4 $x $y
            via m2 m4 [- $width $x] $y
        }
    }

    # COL from the sink's spine through the rail to the sample-and-hold
    lassign [dict get $pins rcb_colsink,COL] cx0
    rectangle m3 $cx0 [- $y_r0 0.1] [+ $cx0 0.5] [+ $y_r1 0.1]

    # VSS between the output pair's ring and the sample-and-hold's, at both edges
    foreach x [list $edge [- $width $edge $ring]] {
        rectangle m1 $x [- $y_sh 0.6] [+ $x $ring] [+ $y_sh 0.6]
    }

    # hold nodes, named on their lines where the sample-and-hold meets the output pair
    foreach name {HR HS} {
        lassign [dict get $pins rcb_outpair,$name] x0 y0 x1 y1
        mark $name m4 $x0 [- $y_sh 0.5] $x1 [+ $y_sh 0.5]
    }

    # pins, in the schematic's order
    puts "rcb_slice: pins"
    foreach {name kind cell layer} {
        COL input rcb_colsink m3
        OUTR output rcb_outpair m3
        OUTS output rcb_outpair m3
        VBN input rcb_colsink m2
        VBB input rcb_colsink m2
        VBP input rcb_outpair m2
        BST input rcb_colsink m2
        BSTB input rcb_colsink m2
        SHR input rcb_sh m3
        SHRB input rcb_sh m3
        SHS input rcb_sh m3
        SHSB input rcb_sh m3
    } {
        lassign [dict get $pins $cell,$name] x0 y0 x1 y1
        set y [dict get $at $cell]
        pin $name $kind $x0 [+ $y $y0] $x1 [+ $y $y1] $layer
    }
    lassign [dict get $pins rcb_outpair,VDDA] x0 y0 x1 y1
    pin VDDA power $x0 $y0 $x1 $y1
    pin VSS ground 0 $y_r0 $width $y_r1
}

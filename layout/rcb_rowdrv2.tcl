# rcb_rowdrv2 layout

# pin, kept for the tile
proc rowdrv2_pin {name kind x1 y1 x2 y2 {layer m2}} {
    pin $name $kind $x1 $y1 $x2 $y2 $layer
    lappend ::rcb_rowdrv2_pins [list $name $kind $x1 $y1 $x2 $y2 $layer]
}

# middle of a band {y1 y2}
proc band_middle {band} {
    return [expr {([lindex $band 0] + [lindex $band 1]) / 2.0}]
}

proc draw_rcb_rowdrv2 {} {
    puts "rcb_rowdrv2: leaves"
    load rcb_rowdrv2

    # outline
    # Two rows of the 10 um pitch, row 0 below. Along x: the two RST shifters (one a row), the
    # two RST drivers (20 um tall each), the TX shifters, the SEL shifters and the outputs'
    # steps. The gaps between them hold the metal2 steps of the lines that change track.
    set ls [dict get $::rcb_ls_outline width]
    set rd [dict get $::rcb_rstdrv_outline width]
    set pitch 10.0
    set height 20.0
    set x_rst 0
    set x_rd0 [+ $x_rst $ls 2.2]
    set x_rd1 [+ $x_rd0 $rd 2.2]
    set x_tx [+ $x_rd1 $rd 5.4]
    set x_sel [+ $x_tx $ls 3.6]
    set x_out [+ $x_sel $ls]
    set width [on_grid [+ $x_out 2.6]]
    puts "rcb_rowdrv2: wiring, cell [format %.3f $width] x [format %.3f $height] um"

    foreach r {0 1} {
        place_origin rcb_ls XR$r/XLRST $x_rst [* $r $pitch]
        place_origin rcb_ls XR$r/XLTX $x_tx [* $r $pitch]
        place_origin rcb_ls XR$r/XLSEL $x_sel [* $r $pitch]
    }
    place_origin rcb_rstdrv XR0/XRD $x_rd0 0
    place_origin rcb_rstdrv XR1/XRD $x_rd1 0

    # leaf pins, in each row
    set ls_in [dict get $::rcb_ls_outline in]
    set ls_out [dict get $::rcb_ls_outline out]
    set rd_in [dict get $::rcb_rstdrv_outline in]
    set rd_rsth [dict get $::rcb_rstdrv_outline rsth]

    # the pixel's row lines, in each row (layout/rcb_pixel.tcl)
    set y_sel 4.28
    set y_rst 4.95
    set y_tx 5.57

    # tracks
    # Over the RST drivers metal3 is free between their VDDA rail's vias and 1.34 um (capm.11)
    # under the next pair's capacitors: the TX and SEL inputs run there at 15.05 to 17.15 um,
    # RSTS of row 1 at 17.85 over driver 0 and RSTH of row 0 at 18.55 over driver 1. Over the
    # shifters metal3 keeps clear of their rails' vias (the straps) and holds RSTH, TXH and the
    # SEL inputs.
    set t_in [dict create SEL_L1 17.15 TX_L0 16.45 SEL_L0 15.75 TX_L1 15.05]
    set t_rsts1 17.85
    set t_rsth0 18.55
    set t_sel [dict create 0 7.0 1 12.2]
    set t_rsth [dict create 0 $y_rst 1 13.6]
    set t_txh [dict create 0 6.2 1 16.2]

    # inputs
    # From the left edge, up on metal3 over the RST shifters to their tracks.
    set x_in {1.4 2.2 3.0 3.8}
    set ::rcb_rowdrv2_pins {}
    foreach name {SEL_L1 TX_L0 SEL_L0 TX_L1} y0 {16.0 1.9 6.0 11.9} xv $x_in {
        rowdrv2_pin $name input 0 [- $y0 0.15] 0.5 [+ $y0 0.15]
        segment m2 0.25 $y0 $xv $y0 0.26
        via m2 m3 $xv $y0
        segment m3 $xv $y0 $xv [dict get $t_in $name] 0.3
    }
    foreach r {0 1} {
        set y [+ $ls_in [* $r $pitch]]
        rowdrv2_pin RST_L$r input 0 [- $y 0.25] 0.5 [+ $y 0.25]
    }

    # RSTS, shifter to driver
    # Row 0 steps up in the first gap. Row 1 rises to its track there and comes down in the
    # second gap to driver 1.
    set g [+ $x_rst $ls]
    wire m2 0.26 [list $g $ls_out [+ $g 0.6] $ls_out [+ $g 0.6] $rd_in $x_rd0 $rd_in]
    set y [+ $ls_out $pitch]
    wire m2 0.26 [list $g $y [+ $g 1.4] $y [+ $g 1.4] $t_rsts1]
    via m2 m3 [+ $g 1.4] $t_rsts1
    set g [+ $x_rd0 $rd]
    segment m3 [+ $x_rst $ls 1.4] $t_rsts1 [+ $g 1.4] $t_rsts1 0.3
    via m2 m3 [+ $g 1.4] $t_rsts1
    wire m2 0.26 [list [+ $g 1.4] $t_rsts1 [+ $g 1.4] $rd_in $x_rd1 $rd_in]

    # RSTH of row 0, up in the second gap to its track over driver 1
    wire m2 0.26 [list $g $rd_rsth [+ $g 0.6] $rd_rsth [+ $g 0.6] $t_rsth0]
    via m2 m3 [+ $g 0.6] $t_rsth0

    # third gap
    # Six steps, left to right: SEL_L1 down to its track over the TX shifters, RSTH of row 1
    # up to its track, RSTH of row 0 down to the pixel's RST level, TX_L0 down to its shifter,
    # SEL_L0 down to its track, TX_L1 down to its shifter.
    set g [+ $x_rd1 $rd]
    set xs [lmap k {0 1 2 3 4 5} {+ $g 0.6 [* 0.8 $k]}]
    lassign $xs xf xa xb xc xe xd
    foreach name {SEL_L1 TX_L0 SEL_L0 TX_L1} x [list $xf $xc $xe $xd] {
        segment m3 [lindex $x_in [lsearch {SEL_L1 TX_L0 SEL_L0 TX_L1} $name]] \
            [dict get $t_in $name] $x [dict get $t_in $name] 0.3
        via m2 m3 $x [dict get $t_in $name]
    }
    segment m3 [+ $x_rd0 $rd 0.6] $t_rsth0 $xb $t_rsth0 0.3
    via m2 m3 $xb $t_rsth0
    segment m2 $xf [dict get $t_in SEL_L1] $xf [dict get $t_sel 1] 0.26
    via m2 m3 $xf [dict get $t_sel 1]
    wire m2 0.26 [list $g $rd_rsth $xa $rd_rsth $xa [dict get $t_rsth 1]]
    via m2 m3 $xa [dict get $t_rsth 1]
    segment m2 $xb $t_rsth0 $xb [dict get $t_rsth 0] 0.26
    via m2 m3 $xb [dict get $t_rsth 0]
    wire m2 0.26 [list $xc [dict get $t_in TX_L0] $xc $ls_in $x_tx $ls_in]
    segment m2 $xe [dict get $t_in SEL_L0] $xe [dict get $t_sel 0] 0.26
    via m2 m3 $xe [dict get $t_sel 0]
    wire m2 0.26 [list $xd [dict get $t_in TX_L1] $xd [+ $ls_in $pitch] $x_tx [+ $ls_in $pitch]]

    # fourth gap
    # TXH up to its tracks over the SEL shifters, then the SEL inputs down to their shifters.
    set g [+ $x_tx $ls]
    foreach r {0 1} x [list [+ $g 0.6] [+ $g 1.4]] {
        set y [+ $ls_out [* $r $pitch]]
        wire m2 0.26 [list $g $y $x $y $x [dict get $t_txh $r]]
        via m2 m3 $x [dict get $t_txh $r]
    }
    foreach r {0 1} x [list [+ $g 2.2] [+ $g 3.0]] {
        segment m3 [lindex [list $xe $xf] $r] [dict get $t_sel $r] $x [dict get $t_sel $r] 0.3
        via m2 m3 $x [dict get $t_sel $r]
        set y [+ $ls_in [* $r $pitch]]
        wire m2 0.26 [list $x [dict get $t_sel $r] $x $y $x_sel $y]
    }

    # outputs
    # SELH steps from the shifter's pin to the pixel's SEL level on metal2, RSTH and TXH come
    # down from metal3 to the pixel's RST and TX levels; all leave on metal2 and end on the
    # cell's edge.
    foreach r {0 1} {
        set dy [* $r $pitch]
        set y [+ $ls_out $dy]
        wire m2 0.26 [list $x_out $y [+ $x_out 0.4] $y [+ $x_out 0.4] [+ $y_sel $dy] \
            [- $width 0.13] [+ $y_sel $dy]]
        set x [+ $x_out 1.2]
        segment m3 [lindex [list $xb $xa] $r] [dict get $t_rsth $r] $x [dict get $t_rsth $r] 0.3
        segment m3 $x [dict get $t_rsth $r] $x [+ $y_rst $dy] 0.3
        via m2 m3 $x [+ $y_rst $dy]
        segment m2 $x [+ $y_rst $dy] [- $width 0.15] [+ $y_rst $dy] 0.3
        set x [+ $x_out 2.0]
        segment m3 [+ $x_tx $ls [lindex {0.6 1.4} $r]] [dict get $t_txh $r] $x \
            [dict get $t_txh $r] 0.3
        via m2 m3 $x [dict get $t_txh $r]
        wire m2 0.26 [list $x [dict get $t_txh $r] $x [+ $y_tx $dy]]
        segment m2 $x [+ $y_tx $dy] [- $width 0.15] [+ $y_tx $dy] 0.3
    }

    # straps
    # VSS, VDDA and VDL on metal4 from the bottom edge to the top over each pair of shifters,
    # VSS and VDDA over each driver's logic (left of C_B, right of XCD), each tied to its
    # leaves' rails through via2 and via3. Over the RST shifters VDDA runs at the left edge, so
    # that its vias stay clear of the inputs' tracks.
    set ls_rails [dict create VSS [band_middle [dict get $::rcb_ls_outline vss]] \
        VDDA [band_middle [dict get $::rcb_ls_outline vdda]] \
        VDL [band_middle [dict get $::rcb_ls_outline vdl]]]
    set rd_rails [dict create VSS 0.55 VDDA [band_middle [dict get $::rcb_rstdrv_outline vdda]]]
    set straps {}
    foreach x0 [list $x_rst $x_tx $x_sel] dxs {{6.0 0.45 7.6} {6.0 7.6 9.2} {6.0 7.6 9.2}} {
        foreach name {VSS VDDA VDL} dx $dxs {
            lappend straps $name [+ $x0 $dx] [list [dict get $ls_rails $name] \
                [+ [dict get $ls_rails $name] $pitch]]
        }
    }
    foreach x0 [list $x_rd0 $x_rd1] {
        foreach name {VSS VDDA} dx {10.0 11.6} {
            lappend straps $name [+ $x0 $dx] [list [dict get $rd_rails $name]]
        }
    }
    foreach {name x ys} $straps {
        set w [expr {$x < 1 ? 0.4 : 0.6}]
        foreach y $ys {
            if {$x < 1} {
                via m2 m4 $x $y
            } else {
                via m2 m4 [- $x 0.3] $y
                via m2 m4 [+ $x 0.3] $y
                rectangle m3 [- $x 0.55] [- $y 0.25] [+ $x 0.55] [+ $y 0.25]
            }
        }
        rowdrv2_pin $name [expr {$name eq "VSS" ? "ground" : "power"}] [- $x $w] 0 [+ $x $w] \
            $height m4
    }

    # pins, in the schematic's order
    # The inputs are above; the outputs at the right edge at the pixel's levels.
    foreach r {0 1} {
        set dy [* $r $pitch]
        rowdrv2_pin RSTH$r output [- $width 0.5] [+ $y_rst $dy -0.15] $width [+ $y_rst $dy 0.15]
        rowdrv2_pin TXH$r output [- $width 0.5] [+ $y_tx $dy -0.15] $width [+ $y_tx $dy 0.15]
        rowdrv2_pin SELH$r output [- $width 0.5] [+ $y_sel $dy -0.15] $width [+ $y_sel $dy 0.15]
    }

    set ::rcb_rowdrv2_outline [dict create width $width height $height]
}

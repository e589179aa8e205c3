# rcb_rowdrv layout

# pin, kept for the tile
proc rowdrv_pin {name kind x1 y1 x2 y2 {layer m2}} {
    pin $name $kind $x1 $y1 $x2 $y2 $layer
    lappend ::rcb_rowdrv_pins [list $name $kind $x1 $y1 $x2 $y2 $layer]
}

# middle of a band {y1 y2}
proc band_middle {band} {
    return [expr {([lindex $band 0] + [lindex $band 1]) / 2.0}]
}

proc draw_rcb_rowdrv {} {
    puts "rcb_rowdrv: leaves"
    load rcb_rowdrv
    set ::rcb_rowdrv_pins {}

    # outline
    # One row of the 10 um pitch, tiling by its top and bottom edges. Along x: the RST
    # shifter, the RST driver, the TX and SEL shifters and the outputs' steps. The leaves'
    # VSS, VDDA and VDL bands are at one height, joined across the gaps; the gaps hold the
    # steps of the lines that change track.
    set ls [dict get $::rcb_ls_outline width]
    set rd [dict get $::rcb_rstdrv_outline width]
    set height 10.0
    set x_rst 0
    set x_rd [+ $x_rst $ls 2.8]
    set x_tx [+ $x_rd $rd 3.0]
    set x_sel [+ $x_tx $ls 2.2]
    set x_out [+ $x_sel $ls]
    set width [on_grid [+ $x_out 2.6]]
    puts "rcb_rowdrv: wiring, cell [format %.3f $width] x [format %.3f $height] um"

    place_origin rcb_ls XLRST $x_rst 0
    place_origin rcb_rstdrv XRD $x_rd 0
    place_origin rcb_ls XLTX $x_tx 0
    place_origin rcb_ls XLSEL $x_sel 0

    # leaf pins
    set ls_in [dict get $::rcb_ls_outline in]
    set ls_out [dict get $::rcb_ls_outline out]
    set rd_in [dict get $::rcb_rstdrv_outline in]
    set rd_rsth [dict get $::rcb_rstdrv_outline rsth]
    set vss [dict get $::rcb_ls_outline vss]
    set vdda [dict get $::rcb_ls_outline vdda]
    set vdl [dict get $::rcb_ls_outline vdl]

    # the pixel's row lines (layout/rcb_pixel.tcl)
    set y_sel 4.28
    set y_rst 4.95
    set y_tx 5.57

    # tracks
    # Over the RST driver metal3 is free 1.2 um (capm.2b) above its capacitors' plates and
    # below the next row's: TX_L at 9.15, SEL_L at 8.55. Over the shifters metal3 keeps clear
    # of their rails' vias (the straps).
    set t_tx_rd 9.15
    set t_sel_rd 8.55
    set t_tx_ls 6.9
    set t_sel_ls 6.2
    set t_sel_tx 7.0
    set t_txh 6.2

    # rails
    # VSS on metal2 across every gap; VDDA and VDL on metal1 across the second, where TX_L
    # steps down past them; VDL on metal2 over the RST driver, which has none.
    foreach band [list $vss $vdda $vdl] {
        rectangle m2 [+ $x_rst $ls] [lindex $band 0] $x_rd [lindex $band 1]
        rectangle m2 [+ $x_tx $ls] [lindex $band 0] $x_sel [lindex $band 1]
    }
    rectangle m2 [+ $x_rd $rd] [lindex $vss 0] $x_tx [lindex $vss 1]
    rectangle m2 $x_rd [lindex $vdl 0] [+ $x_rd $rd] [lindex $vdl 1]
    foreach band [list $vdda $vdl] {
        set y [band_middle $band]
        set xa [+ $x_rd $rd]
        rectangle m2 $xa [lindex $band 0] [+ $xa 0.4] [lindex $band 1]
        rectangle m2 [- $x_tx 0.4] [lindex $band 0] $x_tx [lindex $band 1]
        via m1 m2 [+ $xa 0.2] $y
        via m1 m2 [- $x_tx 0.2] $y
        segment m1 [+ $xa 0.2] $y [- $x_tx 0.2] $y 0.3
    }

    # inputs
    # From the left edge, up on metal3 over the RST shifter, up again in the first gap to
    # their tracks over the driver.
    foreach name {TX_L SEL_L} y0 {1.9 6.0} xv {1.4 2.2} t [list $t_tx_ls $t_sel_ls] {
        rowdrv_pin $name input 0 [- $y0 0.15] 0.5 [+ $y0 0.15]
        segment m2 0.25 $y0 $xv $y0 0.26
        via m2 m3 $xv $y0
        segment m3 $xv $y0 $xv $t 0.3
    }
    rowdrv_pin RST_L input 0 [- $ls_in 0.25] 0.5 [+ $ls_in 0.25]
    set g [+ $x_rst $ls]
    foreach xv {1.4 2.2} x [list [+ $g 1.4] [+ $g 2.2]] t0 [list $t_tx_ls $t_sel_ls] \
            t1 [list $t_tx_rd $t_sel_rd] {
        wire m3 0.3 [list $xv $t0 $x $t0 $x $t1]
    }

    # RSTS, shifter to driver in the first gap
    wire m2 0.26 [list $g $ls_out [+ $g 0.6] $ls_out [+ $g 0.6] $rd_in $x_rd $rd_in]

    # second gap
    # Left to right: RSTH up to the pixel's RST level, SEL_L down to its track over the TX
    # shifter, TX_L down to its shifter.
    set g [+ $x_rd $rd]
    set xb [+ $g 0.6]
    set xc [+ $g 1.4]
    set xa [+ $g 2.2]
    wire m2 0.26 [list $g $rd_rsth $xb $rd_rsth $xb $y_rst]
    via m2 m3 $xb $y_rst
    wire m3 0.3 [list [+ $x_rst $ls 2.2] $t_sel_rd $xc $t_sel_rd $xc $t_sel_tx]
    segment m3 [+ $x_rst $ls 1.4] $t_tx_rd $xa $t_tx_rd 0.3
    via m2 m3 $xa $t_tx_rd
    wire m2 0.26 [list $xa $t_tx_rd $xa $ls_in $x_tx $ls_in]

    # third gap: TXH up to its track over the SEL shifter, SEL_L down to its shifter
    set g [+ $x_tx $ls]
    set xt [+ $g 0.6]
    set xs [+ $g 1.4]
    wire m2 0.26 [list $g $ls_out $xt $ls_out $xt $t_txh]
    via m2 m3 $xt $t_txh
    segment m3 $xc $t_sel_tx $xs $t_sel_tx 0.3
    via m2 m3 $xs $t_sel_tx
    wire m2 0.26 [list $xs $t_sel_tx $xs $ls_in $x_sel $ls_in]

    # outputs
    # SELH steps from the shifter's pin to the pixel's SEL level on metal2, RSTH and TXH come
    # down from metal3 to the pixel's RST and TX levels; all leave on metal2 and end on the
    # cell's edge.
    wire m2 0.26 [list $x_out $ls_out [+ $x_out 0.4] $ls_out [+ $x_out 0.4] $y_sel \
        [- $width 0.13] $y_sel]
    set x [+ $x_out 1.2]
    segment m3 $xb $y_rst $x $y_rst 0.3
    via m2 m3 $x $y_rst
    segment m2 $x $y_rst [- $width 0.15] $y_rst 0.3
    set x [+ $x_out 2.0]
    segment m3 $xt $t_txh $x $t_txh 0.3
    via m2 m3 $x $t_txh
    wire m2 0.26 [list $x $t_txh $x $y_tx]
    segment m2 $x $y_tx [- $width 0.15] $y_tx 0.3

    # straps
    # VSS, VDDA and VDL on metal4 from the bottom edge to the top over each shifter, tied to
    # the rails through via2 and via3, so that abutted rows share them.
    foreach x0 [list $x_rst $x_tx $x_sel] {
        foreach name {VSS VDDA VDL} dx {6.0 7.6 9.2} band [list $vss $vdda $vdl] {
            set x [+ $x0 $dx]
            set y [band_middle $band]
            via m2 m4 [- $x 0.3] $y
            via m2 m4 [+ $x 0.3] $y
            rectangle m3 [- $x 0.55] [- $y 0.25] [+ $x 0.55] [+ $y 0.25]
            rowdrv_pin $name [expr {$name eq "VSS" ? "ground" : "power"}] [- $x 0.6] 0 \
                [+ $x 0.6] $height m4
        }
    }

    # pins, in the schematic's order
    # The inputs are above; the outputs at the right edge at the pixel's levels.
    rowdrv_pin RSTH output [- $width 0.5] [- $y_rst 0.15] $width [+ $y_rst 0.15]
    rowdrv_pin TXH output [- $width 0.5] [- $y_tx 0.15] $width [+ $y_tx 0.15]
    rowdrv_pin SELH output [- $width 0.5] [- $y_sel 0.15] $width [+ $y_sel 0.15]

    set ::rcb_rowdrv_outline [dict create width $width height $height]
}

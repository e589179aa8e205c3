# rcb_ctrl layout

# shifter output to a driver input
# Metal2 from the pin at (xa, ya) right to x, up to the input's y and on to its pin at xb; or,
# with layer m3, through via2 at both pins, level at ya and rising at xb.
proc ctrl_link {layer xa ya x xb yb} {
    if {$layer eq "m2"} {
        wire m2 0.3 [list $xa $ya $x $ya $x $yb $xb $yb]
    } else {
        via m2 m3 $xa $ya
        wire m3 0.3 [list $xa $ya $xb $ya $xb $yb]
        via m2 m3 $xb $yb
    }
}

proc draw_rcb_ctrl {} {
    puts "rcb_ctrl: placing"
    load rcb_ctrl

    # leaves
    # Sizes and pins are read from the drawn leaves, so a redrawn leaf only moves.
    lassign [leaf_bbox rcb_bias rcb_ctrl] - - bias_w bias_h
    lassign [leaf_bbox rcb_ls rcb_ctrl] - - ls_w -
    lassign [leaf_bbox rcb_linedrv rcb_ctrl] - - drv_w drv_h
    foreach p {IREF VSS VDDA VBN VBP VBB} {
        set b_$p [leaf_label rcb_bias $p rcb_ctrl]
    }
    foreach p {IN OUT OUTB VDL VDDA} {
        set l_$p [leaf_label rcb_ls $p rcb_ctrl]
    }
    foreach p {IN OUT VDDA} {
        set d_$p [leaf_label rcb_linedrv $p rcb_ctrl]
    }

    # bias
    place_origin rcb_bias XBIAS 0 0

    # shifters and drivers
    # One strip above the bias, bottoms on one VSS rail: each shifter, then its drivers (OUT, OUTB).
    set y0 [on_grid [+ $bias_h 4.0]]
    set x 12.0
    set strip {}
    foreach {ls drivers} {LBST {DBST DBSTB} LSHR {DSHR DSHRB} LSHS {DSHS DSHSB}} {
        place_origin rcb_ls X$ls $x $y0
        dict set strip $ls $x
        set x [+ $x $ls_w 1.5]
        foreach d $drivers {
            place_origin rcb_linedrv X$d $x $y0
            dict set strip $d $x
            set x [+ $x $drv_w]
        }
        set x [+ $x 2.0]
    }
    set strip_right [- $x 2.0]
    set y_vddabus [+ $y0 $drv_h 1.0]
    set y_vdlbus [+ $y_vddabus 1.5]
    set height [on_grid [+ $y_vdlbus 1.5]]
    set width [on_grid [+ [max $strip_right [+ $bias_w 2.5]] 0.5]]
    puts "rcb_ctrl: wiring, cell [format %.3f $width] x [format %.3f $height] um"

    # shifter outputs
    lassign $l_OUT u_out v_out
    lassign $l_OUTB u_outb v_outb
    lassign $d_IN u_in v_in
    lassign $d_OUT u_dout v_dout
    foreach {ls a b} {LBST DBST DBSTB LSHR DSHR DSHRB LSHS DSHS DSHSB} {
        set xl [dict get $strip $ls]
        set xa [dict get $strip $a]
        set xb [dict get $strip $b]
        set xo [+ $xl $u_out]
        set xg [+ $xl $ls_w 0.75]
        ctrl_link m2 $xo [+ $y0 $v_out] $xg [+ $xa $u_in] [+ $y0 $v_in]
        ctrl_link m3 [- [+ $xl $ls_w] 0.3] [+ $y0 $v_outb] 0 [+ $xb 0.25] [+ $y0 $v_in]
    }

    # supplies
    # VSS: the strip's rail carried left to the bias's strap.
    # VDDA and VDL: metal4 buses above the strip, fed by metal3 from each leaf's rail.
    lassign $b_VSS x_vss -
    lassign $b_VDDA x_vdda -
    rectangle m2 $x_vss [+ $y0 0.2] $strip_right [+ $y0 0.9]
    via m2 m3 $x_vss [+ $y0 0.55]
    rectangle m4 0 [- $y_vddabus 0.5] $strip_right [+ $y_vddabus 0.5]
    rectangle m4 0 [- $y_vdlbus 0.5] $strip_right [+ $y_vdlbus 0.5]
    set taps {}
    foreach {ls d1 d2} {LBST DBST DBSTB LSHR DSHR DSHRB LSHS DSHS DSHSB} {
        set xl [dict get $strip $ls]
        lappend taps [list [+ $xl 12.0] [+ $y0 [lindex $l_VDDA 1]] $y_vddabus]
        lappend taps [list [+ $xl 16.0] [+ $y0 [lindex $l_VDL 1]] $y_vdlbus]
        foreach d [list $d1 $d2] {
            lappend taps [list [+ [dict get $strip $d] 4.0] [+ $y0 [lindex $d_VDDA 1]] $y_vddabus]
        }
    }
    lappend taps [list $x_vdda [lindex $b_VDDA 1] $y_vddabus]
    foreach t $taps {
        lassign $t xt ya yb
        via m2 m3 $xt $ya
        segment m3 $xt $ya $xt $yb 0.5
        via m3 m4 $xt $yb
    }

    # reference
    # Out of the bias's right edge and down to the block's bottom edge on metal3.
    lassign $b_IREF - y_iref
    set x_iref [+ $bias_w 2.5]
    rectangle m2 [- $bias_w 0.5] [- $y_iref 0.15] [+ $x_iref 0.25] [+ $y_iref 0.15]
    via m2 m3 $x_iref $y_iref
    rectangle m3 [- $x_iref 0.3] 0 [+ $x_iref 0.3] $y_iref

    # pins, in the schematic's order
    pin IREF input [- $x_iref 0.3] 0 [+ $x_iref 0.3] 0.5 m3
    foreach {name ls} {BST_L LBST SHR_L LSHR SHS_L LSHS} {
        set xp [+ [dict get $strip $ls] 0.25]
        via m2 m3 $xp [+ $y0 [lindex $l_IN 1]]
        rectangle m3 [- $xp 0.15] [+ $y0 [lindex $l_IN 1]] [+ $xp 0.15] $height
        top_pin $name input [- $xp 0.15] [+ $xp 0.15] $height
    }
    foreach {name} {VBN VBB VBP} {
        lassign [set b_$name] xp yp
        rectangle m3 [- $xp 0.3] $yp [+ $xp 0.3] $height
        top_pin $name output [- $xp 0.3] [+ $xp 0.3] $height
    }
    foreach {name d} {BST DBST BSTB DBSTB SHR DSHR SHRB DSHRB SHS DSHS SHSB DSHSB} {
        set xp [- [+ [dict get $strip $d] $drv_w] 0.25]
        via m2 m3 $xp [+ $y0 $v_dout]
        rectangle m3 [- $xp 0.15] [+ $y0 $v_dout] [+ $xp 0.15] $height
        top_pin $name output [- $xp 0.15] [+ $xp 0.15] $height
    }
    pin VDL power 0 [- $y_vdlbus 0.5] 0.5 [+ $y_vdlbus 0.5] m4
    foreach {name kind} {VDDA power VSS ground} {
        lassign [set b_$name] xp yp
        rectangle m3 [- $xp 0.3] $yp [+ $xp 0.3] $height
        top_pin $name $kind [- $xp 0.3] [+ $xp 0.3] $height
    }
}

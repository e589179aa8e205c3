# rcb_ctrl layout

# decoupling row
# nf thin-oxide fingers of 10/10 facing up at y, every source and drain column to the rail
# below (VSS), the gate bar contacted over each finger and carried to the track above (VBB),
# which runs on to reach.
proc ctrl_decap_row {name x y nf rail track reach} {
    set dev [transistor $name nfet_01v8 10 10 $nf $x $y up]
    for {set i 0} {$i <= $nf} {incr i} {column $dev $i $rail}
    set gates [dict get $dev gates]
    set yp [gate $dev [lindex $gates 0]]
    set terms {}
    foreach g $gates {
        poly_contact $g $yp
        lappend terms [list $g $yp]
    }
    net $track $terms $reach
    return $dev
}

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

    # decoupling block
    # Right of the bias: twelve rows of fifteen fingers, straps for VSS and VBB on its left.
    set xd0 [on_grid [+ $bias_w 6.0]]
    set x_dvss [+ $xd0 0.5]
    set x_dvbb [+ $xd0 1.9]
    set x_rows [+ $xd0 3.0]
    set nf 15
    set right [+ $x_rows [* $nf 10.29] 1.0]
    set rail 1.0
    puts "rcb_ctrl: decoupling"
    for {set k 1} {$k <= 12} {incr k} {
        set y [+ $rail 0.595 10]
        set track [+ $y 1.3]
        tap ptap_lv $xd0 [- $rail 0.205] $right [+ $rail 0.205]
        via m1 m2 $x_dvss $rail
        via m2 m3 $x_dvss $rail
        ctrl_decap_row XCB$k $x_rows $y $nf $rail $track $x_dvbb
        via m2 m3 $x_dvbb $track
        set rail [+ $track 0.6]
    }
    set decap_top [- $rail 0.6]

    # shifters and drivers
    # One strip above both, bottoms on one VSS rail: each shifter, then its drivers (OUT, OUTB;
    # BST's third drives the kick).
    set y0 [on_grid [+ [max $bias_h $decap_top] 4.0]]
    set x 12.0
    set strip {}
    foreach {ls drivers} {LBST {DBST DBSTB DKICK} LSHR {DSHR DSHRB} LSHS {DSHS DSHSB}} {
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
    set width [on_grid [+ $right 0.5]]
    puts "rcb_ctrl: wiring, cell [format %.3f $width] x [format %.3f $height] um"

    # shifter outputs
    lassign $l_OUT u_out v_out
    lassign $l_OUTB u_outb v_outb
    lassign $d_IN u_in v_in
    foreach {ls a b} {LBST DBST DBSTB LSHR DSHR DSHRB LSHS DSHS DSHSB} {
        set xl [dict get $strip $ls]
        set xa [dict get $strip $a]
        set xb [dict get $strip $b]
        set xo [+ $xl $u_out]
        set xg [+ $xl $ls_w 0.75]
        ctrl_link m2 $xo [+ $y0 $v_out] $xg [+ $xa $u_in] [+ $y0 $v_in]
        ctrl_link m3 [- [+ $xl $ls_w] 0.3] [+ $y0 $v_outb] 0 [+ $xb 0.25] [+ $y0 $v_in]
    }
    # BST0 on to the kick driver, under the OUTB link
    set xk [dict get $strip DKICK]
    ctrl_link m3 [+ [dict get $strip LBST] $ls_w 0.75] [+ $y0 $v_out] 0 [+ $xk 0.25] [+ $y0 $v_in]

    # supplies
    # VSS: the strip's rail carried left to the bias's strap, and down the block's strap.
    # VDDA and VDL: metal4 buses above the strip, fed by metal3 from each leaf's rail.
    lassign $b_VSS x_vss -
    lassign $b_VDDA x_vdda -
    rectangle m2 $x_vss [+ $y0 0.2] $strip_right [+ $y0 0.9]
    via m2 m3 $x_vss [+ $y0 0.55]
    via m2 m3 $x_dvss [+ $y0 0.55]
    rectangle m3 [- $x_dvss 0.3] 0.75 [+ $x_dvss 0.3] [+ $y0 0.8]
    rectangle m4 0 [- $y_vddabus 0.5] $strip_right [+ $y_vddabus 0.5]
    rectangle m4 0 [- $y_vdlbus 0.5] $strip_right [+ $y_vdlbus 0.5]
    set taps {}
    foreach {ls d1 d2 d3} {LBST DBST DBSTB DKICK LSHR DSHR DSHRB {} LSHS DSHS DSHSB {}} {
        set xl [dict get $strip $ls]
        lappend taps [list [+ $xl 12.0] [+ $y0 [lindex $l_VDDA 1]] $y_vddabus]
        lappend taps [list [+ $xl 16.0] [+ $y0 [lindex $l_VDL 1]] $y_vdlbus]
        foreach d [list $d1 $d2 $d3] {
            if {$d eq {}} continue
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

    # VBB
    # The bias's strap to the block's strap over a metal2 link between the bias and the strip.
    lassign $b_VBB x_vbb -
    set y_link [+ $bias_h 1.5]
    rectangle m2 $x_vbb [- $y_link 0.15] $x_dvbb [+ $y_link 0.15]
    via m2 m3 $x_vbb $y_link
    via m2 m3 $x_dvbb $y_link
    rectangle m3 [- $x_dvbb 0.3] 1.0 [+ $x_dvbb 0.3] [+ $y_link 0.25]

    # kick capacitors
    # Four MIM units over the bias's top rows. Bottom plates (KICK) joined on metal3 below them
    # through stubs from their contact strips, as metal3 on a capacitor would erase it; the kick
    # driver's output comes down through the gap between the second and third. Top plates (VBB)
    # joined by metal4 tabs to a bar above them, out to the bias's VBB strap; the kit's contact
    # strip carries the bottom plate up to metal4 on the right, which the tabs keep clear of.
    puts "rcb_ctrl: kick capacitors"
    set y_cap [- $bias_h 24.0]
    set caps {}
    for {set k 0} {$k < 4} {incr k} {
        lappend caps [capacitor XCK[+ $k 1] 21 21 [+ 14.0 [* 26.0 $k]] $y_cap]
    }
    set y_bar [- $y_cap 2.0]
    foreach cap $caps {
        lassign [dict get $cap capm] - - cx1 -
        lassign [dict get $cap plate] - py0 px1 -
        rectangle m3 [+ $cx1 0.5] [- $y_bar 0.4] $px1 [+ $py0 0.6]
    }
    set first [dict get [lindex $caps 0] plate]
    set last [dict get [lindex $caps end] plate]
    rectangle m3 [lindex $first 0] [- $y_bar 0.4] [lindex $last 2] [+ $y_bar 0.4]
    set y_top [+ $y_cap 21.0 1.8]
    foreach cap $caps {
        lassign [dict get $cap capm] cx0 - cx1 cy1
        set xm [/ [+ $cx0 $cx1] 2.0]
        rectangle m4 [- $xm 1.0] [- $cy1 1.0] [+ $xm 1.0] $y_top
    }
    rectangle m4 $x_vbb [- $y_top 0.5] $xm [+ $y_top 0.5]
    via m3 m4 $x_vbb $y_top
    lassign $d_OUT u_dout v_dout
    set x_kick [- [+ $xk $drv_w] 0.25]
    set x_gap [/ [+ [lindex [dict get [lindex $caps 1] plate] 2] \
        [lindex [dict get [lindex $caps 2] plate] 0]] 2.0]
    set y_over $y_top
    via m2 m3 $x_kick [+ $y0 $v_dout]
    wire m3 0.5 [list $x_kick [+ $y0 $v_dout] $x_kick $y_over $x_gap $y_over $x_gap $y_bar]

    # reference
    # Out of the bias's right edge and down to the block's bottom edge on metal3.
    lassign $b_IREF - y_iref
    set x_iref [+ $bias_w 2.5]
    rectangle m2 [- $bias_w 0.5] [- $y_iref 0.15] [+ $x_iref 0.25] [+ $y_iref 0.15]
    via m2 m3 $x_iref $y_iref
    rectangle m3 [- $x_iref 0.3] 0 [+ $x_iref 0.3] $y_iref

    # pins, in the schematic's order
    pin IREF input [- $x_iref 0.3] 0 [+ $x_iref 0.3] 0.5 m3
    set xs {}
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

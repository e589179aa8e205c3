# RecolBoost column layout

# instance
# A drawn leaf with its lower-left corner at (x, y), mirrored left to right if flip is set,
# named as in the schematic. Returns its place for pt.
proc place {cell name x y {flip 0}} {
    box values $x $y $x $y
    if {$flip} {getcell $cell h} else {getcell $cell}
    identify $name
    lassign [select bbox] x0 y0 x1 y1
    select clear
    return [dict create x $x y $y w [- $x1 $x0] flip $flip]
}

# a leaf's own point in column coordinates
proc pt {inst u v} {
    if {[dict get $inst flip]} {set u [- [dict get $inst w] $u]}
    return [list [on_grid [+ [dict get $inst x] $u]] [on_grid [+ [dict get $inst y] $v]]]
}

# wire through points
# Segments of one layer and width between successive points {x y x y ...}.
proc wire {layer w points} {
    foreach {xa ya} [lrange $points 0 end-2] {xb yb} [lrange $points 2 end] {
        if {$xb eq {}} break
        segment $layer $xa $ya $xb $yb $w
    }
}

# rail to strap
# A leaf's metal2 rail (y1 to y2) carried from x to the far side of a metal3 strap (sx1 to
# sx2), with a via2 array where the two overlap.
proc strap_tie {y1 y2 x sx1 sx2} {
    set far [expr {abs($sx1 - $x) > abs($sx2 - $x) ? $sx1 : $sx2}]
    rectangle m2 $x $y1 $far $y2
    rectangle via2 [+ [min $sx1 $sx2] 0.2] [+ $y1 0.15] [- [max $sx1 $sx2] 0.2] [- $y2 0.15]
}

# strap mirrored about the axis
proc mirror {W pair} {
    return [lmap v [lreverse $pair] {expr {$W - $v}}]
}

# net name on a wire
proc tag {name layer x y} {
    box values $x $y $x $y
    label $name FreeSans 0.3um 0 0 0 c [dict get {m2 metal2 m3 metal3} $layer]
}

# edge pins
# On metal2 at the left or right edge (by x), or on metal3 at the top edge.
proc side_pin {name kind x y W} {
    if {$x < $W / 2.0} {
        pin $name $kind 0 [- $y 0.15] 0.5 [+ $y 0.15]
    } else {
        pin $name $kind [- $W 0.5] [- $y 0.15] $W [+ $y 0.15]
    }
}

proc top_pin {name kind x1 x2 H} {
    pin $name $kind $x1 [- $H 0.5] $x2 $H m3
}

proc draw_rcb_column {} {
    puts "rcb_column: placing the leaves"
    load rcb_column

    # outline and channels
    # A vertical strip, symmetric about the sample-and-hold's axis. Each side channel holds,
    # from the edge inwards: VSS, VDDA and VDL straps (metal3), VBP on the left (and its
    # mirror stub on the right), then the hold node between two VSS shields.
    set W 99.8
    set s_vss {0.8 2.8}
    set s_vdda {3.4 5.4}
    set s_vdl {6.0 7.0}
    set x_vbp 7.8
    set x_shield_out 8.8
    set x_hr 9.6
    set x_shield_in 10.4
    set x_sh 11.6
    set axis [+ $x_sh 38.3]
    set x_hs [- $W $x_hr]

    # rows, bottom to top
    # Output pair, sample-and-hold, SHR and SHS shifters, sink and BST shifter, bias, RST
    # shifter and driver, then TX shifter, pixel and SEL shifter. The BST shifter is raised so
    # that COL passes under it to its port. The pixel touches the top edge to keep PD's wire
    # to its port short.
    set y_op 0.0
    set y_sh 45.41
    set y_r2 [+ $y_sh 60.19 2.5]
    set y_r3 [+ $y_r2 13.63 2.0]
    set y_bls [+ $y_r3 4.5]
    set y_r4 [+ $y_r3 20.3]
    set y_r5 [+ $y_r4 30.305 2.0]
    set rd_w [dict get $::rcb_rstdrv_outline width]
    set rd_h [dict get $::rcb_rstdrv_outline height]
    set y_r6 [+ $y_r5 $rd_h 2.445]
    set H [+ $y_r6 13.63]
    set y_pix [- $H 10.0]

    set x_op [- $axis 28.1]
    set x_shr [- $axis 2.0 25.12]
    set x_shs [+ $axis 2.0]
    set w_sink 19.83
    set x_sink [- $axis 0.6 $w_sink]
    set x_bls [+ $axis 1.6]
    set x_bias $x_sink
    set x_lrst 12.0
    set x_rd [+ $x_lrst 25.12 1.0]
    set x_pix [- $axis 5.0]
    set x_ltx [- $x_pix 4.2 25.12]
    set x_lsel [+ $x_pix 10.0 2.4]

    # leaves
    set op [place rcb_outpair XOUT $x_op $y_op]
    set sh [place rcb_sh XSH $x_sh $y_sh]
    set lshr [place rcb_ls XLSHR $x_shr $y_r2]
    set lshs [place rcb_ls XLSHS $x_shs $y_r2 1]
    set sink [place rcb_colsink XSINK $x_sink $y_r3]
    set lbst [place rcb_ls XLBST $x_bls $y_bls 1]
    set bias [place rcb_bias XBIAS $x_bias $y_r4]
    set lrst [place rcb_ls XLRST $x_lrst $y_r5]
    set rd [place rcb_rstdrv XRD $x_rd $y_r5]
    set ltx [place rcb_ls XLTX $x_ltx $y_r6]
    set pix [place rcb_pixel XPIX $x_pix $y_pix]
    set lsel [place rcb_ls XLSEL $x_lsel $y_r6 1]
    puts "rcb_column: wiring, column [format %.3f $W] x [format %.3f $H] um"

    # supply straps
    foreach s [list $s_vss $s_vdda [mirror $W $s_vss] [mirror $W $s_vdda]] {
        rectangle m3 [lindex $s 0] 0 [lindex $s 1] $H
    }
    foreach s [list $s_vdl [mirror $W $s_vdl]] {
        rectangle m3 [lindex $s 0] $y_r2 [lindex $s 1] $H
    }

    # rails to straps
    # Each leaf's rails run out on metal2 to the straps of its side, both sides for the
    # full-width cells. The pixel's rails join its neighbours' rails, VDDA on the right only,
    # away from PD.
    set ls_rails [list VSS 0 1.015 VDDA 11.62 12.32 VDL 12.715 13.63]
    set straps [dict create VSS $s_vss VDDA $s_vdda VDL $s_vdl]
    set rd_rails [list VSS 0 1.015 VDDA {*}[dict get $::rcb_rstdrv_outline vdda]]
    set leaves [list $op {VSS 0 1.015 VDDA 41.4 42.1} {l r} 56.2 \
        $sh {VSS 0 1.015 VDDA 53.85 54.55} {l r} 76.6 \
        $lshr $ls_rails l 25.12  $lshs $ls_rails r 25.12 \
        $sink {VSS 0 1.015} l $w_sink  $lbst $ls_rails r 25.12 \
        $bias {VSS 0 1.015} l 37.275  $bias {VDDA 28.155 28.855} {l r} 37.275 \
        $lrst $ls_rails l 25.12  $rd $rd_rails r $rd_w \
        $ltx $ls_rails l 25.12  $lsel $ls_rails r 25.12]
    foreach {inst rails sides width} $leaves {
        foreach {net v1 v2} $rails {
            foreach side $sides {
                set s [dict get $straps $net]
                if {$side eq "r"} {set s [mirror $W $s]}
                set u [expr {($side eq "l") == ![dict get $inst flip] ? 0 : $width}]
                lassign [pt $inst $u $v1] x y1
                strap_tie $y1 [+ $y1 [- $v2 $v1]] $x {*}$s
            }
        }
    }
    rectangle m2 [- $x_rd 1.5] $y_r5 [+ $x_rd 0.5] [+ $y_r5 1.015]
    set x_e [- $x_pix 4.2]
    rectangle m2 [+ $x_pix 9.5] [- $H 1.75] [+ $x_lsel 0.5] [- $H 1.35]
    rectangle m2 [- $x_e 0.5] $y_r6 [+ $x_e 0.6] [+ $y_r6 1.015]
    rectangle m2 [+ $x_e 0.1] [+ $y_r6 0.3] [+ $x_e 0.6] [- $H 9.2]
    rectangle m2 [+ $x_e 0.1] [- $H 9.9] [+ $x_pix 0.5] [- $H 9.2]
    rectangle m2 [- $x_lsel 0.6] $y_r6 [+ $x_lsel 0.5] [+ $y_r6 1.015]
    rectangle m2 [- $x_lsel 0.6] [+ $y_r6 0.3] [- $x_lsel 0.1] [- $H 9.2]
    rectangle m2 [+ $x_pix 9.5] [- $H 9.9] [- $x_lsel 0.1] [- $H 9.2]

    # VDL across
    # In the gap under the RST row, clear of every signal.
    set y_vdl [- $y_r5 1.0]
    strap_tie [- $y_vdl 0.35] [+ $y_vdl 0.35] [/ $W 2.0] {*}$s_vdl
    strap_tie [- $y_vdl 0.35] [+ $y_vdl 0.35] [/ $W 2.0] {*}[mirror $W $s_vdl]

    # hold nodes
    # HR leaves the sample-and-hold at its top left corner and runs down its channel to the
    # output pair, and HS is its mirror image. Each runs between two VSS shields, tied to the
    # rails of both cells that they pass.
    set y_hold_top [lindex [pt $sh 0 56.885] 1]
    set y_hold_op [lindex [pt $op 0 10.48] 1]
    foreach x_hold [list $x_hr $x_hs] pin_sh [list [pt $sh 0.25 56.885] [pt $sh 76.35 56.885]] \
        pin_op [list [pt $op 0.25 10.48] [pt $op 55.95 10.48]] {
        wire m2 0.3 [list [lindex $pin_sh 0] $y_hold_top $x_hold $y_hold_top]
        via m2 m3 $x_hold $y_hold_top
        wire m3 0.3 [list $x_hold $y_hold_top $x_hold $y_hold_op]
        via m2 m3 $x_hold $y_hold_op
        wire m2 0.3 [list $x_hold $y_hold_op [lindex $pin_op 0] $y_hold_op]
    }
    foreach x [list $x_shield_out $x_shield_in [- $W $x_shield_out] [- $W $x_shield_in]] {
        rectangle m3 [- $x 0.2] 0.3 [+ $x 0.2] [+ $y_hold_top 1.0]
        via m2 m3 $x 0.5
        via m2 m3 $x [+ $y_sh 0.5]
    }

    # outputs to their ports
    set y_out [lindex [pt $op 0 17.96] 1]
    wire m2 0.3 [list 0.15 $y_out [+ $x_op 0.25] $y_out]
    wire m2 0.3 [list [+ $x_op 55.95] $y_out [- $W 0.15] $y_out]

    # VBP
    # Down the left channel outside HR's shields into the output pair's left end. The track's
    # right end runs out under HS to the mirror place, so both hold nodes cross it alike.
    lassign [pt $bias 0.25 10.3] x_b y_vbp_b
    set y_vbp_op [lindex [pt $op 0 29.19] 1]
    wire m2 0.3 [list $x_b $y_vbp_b $x_vbp $y_vbp_b]
    via m2 m3 $x_vbp $y_vbp_b
    wire m3 0.3 [list $x_vbp $y_vbp_b $x_vbp $y_vbp_op]
    via m2 m3 $x_vbp $y_vbp_op
    wire m2 0.3 [list $x_vbp $y_vbp_op [+ $x_op 0.25] $y_vbp_op]
    wire m2 0.3 [list [+ $x_op 55.95] $y_vbp_op [- $W $x_vbp] $y_vbp_op]

    # sampling controls and COL
    # Five metal2 lines up from the sample-and-hold's top pins at a 0.7 um pitch, SHR SHRB
    # COL SHSB SHS. Each shifter's OUT and OUTB turn off to its side.
    set y_sh_top [- [lindex [pt $sh 0 60.19] 1] 0.25]
    foreach side {-1 1} ls [list $lshr $lshs] {
        set x_edge [lindex [pt $ls 24.87 0] 0]
        foreach d {1.4 0.7} v {6.365 7.065} {
            set x [+ $axis [* $side $d]]
            set y [lindex [pt $ls 0 $v] 1]
            wire m2 0.3 [list $x $y_sh_top $x $y $x_edge $y]
        }
    }
    lassign [pt $sink [- $w_sink 0.25] 3.05] x_col_sink y_col
    wire m2 0.3 [list $axis $y_sh_top $axis $y_col $x_col_sink $y_col]
    wire m2 0.3 [list $axis $y_col [- $W 0.15] $y_col]

    # BSTB
    # Across the axis above COL's turn, into the sink's right edge.
    set x_bls_out [lindex [pt $lbst 24.87 0] 0]
    set y_bst_sink [lindex [pt $sink 0 13.08] 1]
    set x_bstb [+ $axis 0.5]
    wire m2 0.3 [list $x_bls_out [lindex [pt $lbst 0 7.065] 1] $x_bstb [lindex [pt $lbst 0 7.065] 1] \
        $x_bstb $y_bst_sink [lindex [pt $sink [- $w_sink 0.25] 0] 0] $y_bst_sink]

    # BST
    # Up beside the shifter, over the sink's top and down its left side.
    set y_bst_ls [lindex [pt $lbst 0 6.365] 1]
    set x_bst_a [+ $axis 1.1]
    set x_bst_b [- $x_sink 0.95]
    set y_bst_track [+ $y_r3 16.6]
    wire m2 0.3 [list $x_bls_out $y_bst_ls $x_bst_a $y_bst_ls]
    via m2 m3 $x_bst_a $y_bst_ls
    wire m3 0.3 [list $x_bst_a $y_bst_ls $x_bst_a $y_bst_track]
    via m2 m3 $x_bst_a $y_bst_track
    wire m2 0.3 [list $x_bst_a $y_bst_track $x_bst_b $y_bst_track]
    via m2 m3 $x_bst_b $y_bst_track
    wire m3 0.3 [list $x_bst_b $y_bst_track $x_bst_b $y_bst_sink]
    via m2 m3 $x_bst_b $y_bst_sink
    wire m2 0.3 [list $x_bst_b $y_bst_sink [+ $x_sink 0.25] $y_bst_sink]

    # VBN
    # Straight down the left of the bias and the sink, with nothing of the boost leg beside it.
    set x_vbn [- $x_sink 2.75]
    set y_vbn_b [lindex [pt $bias 0 6.8] 1]
    set y_vbn_s [lindex [pt $sink 0 5.43] 1]
    wire m2 0.3 [list [+ $x_bias 0.25] $y_vbn_b $x_vbn $y_vbn_b]
    via m2 m3 $x_vbn $y_vbn_b
    wire m3 0.3 [list $x_vbn $y_vbn_b $x_vbn $y_vbn_s]
    via m2 m3 $x_vbn $y_vbn_s
    wire m2 0.3 [list $x_vbn $y_vbn_s [+ $x_sink 0.25] $y_vbn_s]

    # VBB
    # From the bias's right edge over the BST shifter to the sink's left edge.
    lassign [pt $bias 37.025 10.3] x_vbb_b y_vbb_b
    set x_vbb_a [+ $x_bias 37.275 0.975]
    set x_vbb_c [- $x_sink 1.85]
    set y_vbb_track [+ $y_r3 18.9]
    set y_vbb_s [lindex [pt $sink 0 14.45] 1]
    wire m2 0.3 [list $x_vbb_b $y_vbb_b $x_vbb_a $y_vbb_b]
    via m2 m3 $x_vbb_a $y_vbb_b
    wire m3 0.3 [list $x_vbb_a $y_vbb_b $x_vbb_a $y_vbb_track]
    via m2 m3 $x_vbb_a $y_vbb_track
    wire m2 0.3 [list $x_vbb_a $y_vbb_track $x_vbb_c $y_vbb_track]
    via m2 m3 $x_vbb_c $y_vbb_track
    wire m3 0.3 [list $x_vbb_c $y_vbb_track $x_vbb_c $y_vbb_s]
    via m2 m3 $x_vbb_c $y_vbb_s
    wire m2 0.3 [list $x_vbb_c $y_vbb_s [+ $x_sink 0.25] $y_vbb_s]

    # IREF to its port
    set y_iref [lindex [pt $bias 0 3.6] 1]
    wire m2 0.3 [list [lindex [pt $bias 37.025 0] 0] $y_iref [- $W 0.15] $y_iref]

    # shifter inputs
    foreach ls [list $lshr $lshs $lbst $lrst $ltx $lsel] {
        lassign [pt $ls 0.25 4.965] x y
        wire m2 0.3 [list $x $y [expr {[dict get $ls flip] ? $W - 0.15 : 0.15}] $y]
    }

    # RSTS
    # The shifter's OUT and the driver's IN overlap in y, so one bar crosses the gap.
    rectangle m2 [- $x_rd 1.25] [+ $y_r5 6.115] [+ $x_rd 0.25] [+ $y_r5 6.515]

    # RSTH
    # Out to its port on the right, and up and over to the pixel's left edge.
    lassign [pt $rd [- $rd_w 0.25] [dict get $::rcb_rstdrv_outline rsth]] x_rh y_rh
    set x_rh_a [+ $x_rd $rd_w 0.955]
    set x_rh_b [- $x_pix 1.8]
    set y_rh_track [+ $y_r5 $rd_h 1.245]
    set y_rst [lindex [pt $pix 0 4.95] 1]
    wire m2 0.3 [list $x_rh $y_rh [- $W 0.15] $y_rh]
    via m2 m3 $x_rh_a $y_rh
    wire m3 0.3 [list $x_rh_a $y_rh $x_rh_a $y_rh_track]
    via m2 m3 $x_rh_a $y_rh_track
    wire m2 0.3 [list $x_rh_a $y_rh_track $x_rh_b $y_rh_track]
    via m2 m3 $x_rh_b $y_rh_track
    wire m3 0.3 [list $x_rh_b $y_rh_track $x_rh_b $y_rst]
    via m2 m3 $x_rh_b $y_rst
    wire m2 0.3 [list $x_rh_b $y_rst [+ $x_pix 0.25] $y_rst]

    # TXH and PD
    # TXH rises from the shifter's OUT to the top edge on metal3 and turns into the pixel's
    # TX on the way. PD goes straight up at the pixel's edge with nothing under it. Each fF
    # on the bench's photodiode node takes charge from FD at every transfer (about 15 mV of
    # dark CDS per fF at ff_hot), and in the array that node has no wire.
    set x_txh [- $x_pix 3.6]
    set x_pd [- $x_pix 0.4]
    set y_tx [lindex [pt $pix 0 5.57] 1]
    set y_tx_ls [lindex [pt $ltx 0 6.365] 1]
    set y_pd [lindex [pt $pix 0 6.2] 1]
    wire m2 0.3 [list [lindex [pt $ltx 24.87 0] 0] $y_tx_ls $x_txh $y_tx_ls]
    via m2 m3 $x_txh $y_tx_ls
    wire m3 0.3 [list $x_txh $y_tx_ls $x_txh [- $H 0.15]]
    via m2 m3 $x_txh $y_tx
    wire m2 0.3 [list $x_txh $y_tx [+ $x_pix 0.25] $y_tx]
    wire m2 0.3 [list [+ $x_pix 0.25] $y_pd $x_pd $y_pd]
    via m2 m3 $x_pd $y_pd
    wire m3 0.3 [list $x_pd $y_pd $x_pd [- $H 0.15]]

    # SELH and PIXCOL
    # Both rise to the top edge, and the pixel's SEL crosses PIXCOL once.
    set x_pixcol [+ $x_pix 10.7]
    set x_selh [+ $x_pix 11.6]
    set y_sel [lindex [pt $pix 0 4.28] 1]
    set y_pixcol [lindex [pt $pix 0 2.9] 1]
    set y_sel_ls [lindex [pt $lsel 0 6.365] 1]
    wire m2 0.3 [list [+ $x_pix 9.75] $y_sel $x_selh $y_sel]
    via m2 m3 $x_selh $y_sel
    wire m2 0.3 [list [lindex [pt $lsel 24.87 0] 0] $y_sel_ls $x_selh $y_sel_ls]
    via m2 m3 $x_selh $y_sel_ls
    wire m3 0.3 [list $x_selh $y_sel_ls $x_selh [- $H 0.15]]
    wire m2 0.3 [list [+ $x_pix 9.75] $y_pixcol $x_pixcol $y_pixcol]
    via m2 m3 $x_pixcol $y_pixcol
    wire m3 0.3 [list $x_pixcol $y_pixcol $x_pixcol [- $H 0.15]]

    # inner nets named on their wires
    set y_mid [/ [+ $y_hold_top $y_hold_op] 2.0]
    tag HR m3 $x_hr $y_mid
    tag HS m3 $x_hs $y_mid
    set y_c [+ $y_sh_top 1.0]
    tag SHR m2 [- $axis 1.4] $y_c
    tag SHRB m2 [- $axis 0.7] $y_c
    tag SHSB m2 [+ $axis 0.7] $y_c
    tag SHS m2 [+ $axis 1.4] $y_c
    tag BST m3 $x_bst_a [/ [+ $y_bst_ls $y_bst_track] 2.0]
    tag BSTB m2 $x_bstb [/ [+ [lindex [pt $lbst 0 7.065] 1] $y_bst_sink] 2.0]
    tag VBN m3 $x_vbn [/ [+ $y_vbn_b $y_vbn_s] 2.0]
    tag VBB m3 $x_vbb_a [/ [+ $y_vbb_b $y_vbb_track] 2.0]
    tag VBP m3 $x_vbp [/ [+ $y_vbp_b $y_vbp_op] 2.0]
    tag RSTS m2 $x_rd [+ $y_r5 6.315]

    # pins, in the schematic's order
    # Inputs and outputs on metal2 at the side edges, the pixel's lines on metal3 at the top,
    # the supplies on their left straps at the top.
    puts "rcb_column: pins"
    side_pin IREF input $W $y_iref $W
    side_pin RST_L input 0 [lindex [pt $lrst 0 4.965] 1] $W
    side_pin TX_L input 0 [lindex [pt $ltx 0 4.965] 1] $W
    side_pin SEL_L input $W [lindex [pt $lsel 0 4.965] 1] $W
    side_pin BST_L input $W [lindex [pt $lbst 0 4.965] 1] $W
    side_pin SHR_L input 0 [lindex [pt $lshr 0 4.965] 1] $W
    side_pin SHS_L input $W [lindex [pt $lshs 0 4.965] 1] $W
    top_pin PD input [- $x_pd 0.15] [+ $x_pd 0.15] $H
    top_pin PIXCOL output [- $x_pixcol 0.15] [+ $x_pixcol 0.15] $H
    side_pin COL output $W $y_col $W
    side_pin RSTH output $W $y_rh $W
    top_pin TXH output [- $x_txh 0.15] [+ $x_txh 0.15] $H
    top_pin SELH output [- $x_selh 0.15] [+ $x_selh 0.15] $H
    side_pin OUTR output 0 $y_out $W
    side_pin OUTS output $W $y_out $W
    top_pin VDDA power {*}$s_vdda $H
    top_pin VDL power {*}$s_vdl $H
    top_pin VSS ground {*}$s_vss $H
}

# Run from the project root (make layout). Any error ends Magic with exit status 1.
if {[catch {
    # helpers and leaves
    puts "layout: sourcing"
    source layout/lib.tcl
    source layout/rcb_ls.tcl
    source layout/rcb_rstdrv.tcl
    source layout/rcb_pixel.tcl
    source layout/rcb_colsink.tcl
    source layout/rcb_bias.tcl
    source layout/rcb_sh.tcl
    source layout/rcb_outpair.tcl
    units microns
    drc off
    file mkdir build/layout

    # level shifter
    draw_rcb_ls
    gds write build/layout/rcb_ls.gds
    puts "layout: wrote build/layout/rcb_ls.gds"

    # RST driver
    draw_rcb_rstdrv
    gds write build/layout/rcb_rstdrv.gds
    puts "layout: wrote build/layout/rcb_rstdrv.gds"

    # pixel
    draw_rcb_pixel
    gds write build/layout/rcb_pixel.gds
    puts "layout: wrote build/layout/rcb_pixel.gds"

    # column sink
    draw_rcb_colsink
    gds write build/layout/rcb_colsink.gds
    puts "layout: wrote build/layout/rcb_colsink.gds"

    # bias
    draw_rcb_bias
    gds write build/layout/rcb_bias.gds
    puts "layout: wrote build/layout/rcb_bias.gds"

    # sample-and-hold
    draw_rcb_sh
    gds write build/layout/rcb_sh.gds
    puts "layout: wrote build/layout/rcb_sh.gds"

    # output pair
    draw_rcb_outpair
    gds write build/layout/rcb_outpair.gds
    puts "layout: wrote build/layout/rcb_outpair.gds"

    # column
    draw_rcb_column
    gds write build/layout/rcb_column.gds
    puts "layout: wrote build/layout/rcb_column.gds"
} err]} {
    puts stderr "layout: $err"
    puts stderr $::errorInfo
    exit 1
}
quit -noprompt

# rcb_pixel layout

# gate bar without contact
# The fingers run on into a poly bar on the channel side, as in gate, with no contact: the
# follower's gate is reached through poly alone.
proc pixel_gate_bar {dev} {
    set l [dict get $dev l]
    set s [dict get $dev sign]
    set yc [dict get $dev yc]
    set gates [dict get $dev gates]
    foreach g $gates {
        rectangle poly [- $g [/ $l 2.0]] [+ $yc [* $s 0.05]] [+ $g [/ $l 2.0]] [+ $yc [* $s 0.3]]
    }
    rectangle poly [- [lindex $gates 0] [/ $l 2.0]] [+ $yc [* $s 0.215]] \
        [+ [lindex $gates end] [/ $l 2.0]] [+ $yc [* $s 0.545]]
}

proc draw_rcb_pixel {} {
    puts "rcb_pixel: devices"
    load rcb_pixel

    # outline
    # Pitch 10 x 10 um, with the ring's outer edge 0.215 um inside it, as in rcb_ls.
    set edge 0.215
    set ring 0.41
    set width 10.0
    set height 10.0
    set x0 1.1

    # rows, tracks and rails
    # Bottom row face up (CFD, SEL), top row face down (TX, RST, SF), the channel between them.
    set y_bot 3.9
    set y_top 5.95
    set y_vss [+ $edge [/ $ring 2.0]]
    set y_vdda 8.55
    set y_tx [- $y_top 0.38]
    set y_fd [- $y_top 1.33]
    set y_sfs [- $y_top 1.0]
    set y_rst $y_sfs
    set y_sel [+ $y_bot 0.38]
    set y_col [- $y_bot 1.0]
    set y_pd [+ $y_top 0.25]

    # transfer and reset
    # One diffusion, PD | TX | FD | RST | VDDA: the two devices share FD's single contact column.
    set tx [transistor XTX nfet_g5v0d10v5 0.5 0.5 1 $x0 $y_top down]
    set x_fd [lindex [dict get $tx cols] 1]
    set rst [transistor XRST nfet_g5v0d10v5 0.5 1 1 [- $x_fd 0.145] $y_top down]

    # follower, four fingers of 2 um
    set x_sf [+ [dict get $rst x1] 0.5]
    set sf [transistor XSF nfet_g5v0d10v5 2 0.8 4 $x_sf $y_top down]

    # FD capacitor and select, two fingers of 2 um
    set cfd [transistor XCFD nfet_g5v0d10v5 2.8 2.8 1 $x0 $y_bot up]
    set sel [transistor XSEL nfet_g5v0d10v5 2 0.5 2 [+ [dict get $cfd x1] 0.5] $y_bot up]
    puts "rcb_pixel: wiring, cell [format %.3f $width] x [format %.3f $height] um"

    # substrate ring
    ring ptap $edge $edge [- $width $edge] [- $height $edge] $ring

    # FD
    # One contact column, one poly contact and poly to the follower's and the capacitor's gates.
    set x_tx_gate [+ [lindex [dict get $tx gates] 0] -0.07]
    set x_rst_gate [+ [lindex [dict get $rst gates] 0] 0.335]
    gate $tx $x_tx_gate
    gate $rst $x_rst_gate
    pixel_gate_bar $sf
    column $tx 1 $y_fd
    poly_contact $x_fd $y_fd
    rectangle poly [- $x_fd 0.2] $y_bot [+ $x_fd 0.2] $y_fd
    set x_sf_poly [- [lindex [dict get $sf gates] 0] 0.4]
    rectangle poly $x_fd [- $y_fd 0.165] [+ $x_sf_poly 0.34] [+ $y_fd 0.165]
    rectangle poly $x_sf_poly [- $y_fd 0.165] [+ $x_sf_poly 0.34] [- $y_top 0.3]

    # SFS
    set c_sf [dict get $sf cols]
    set c_sel [dict get $sel cols]
    column $sf 1 $y_sfs
    column $sf 3 $y_sfs
    column $sel 1 $y_sfs
    segment m1 [lindex $c_sf 1] $y_sfs [lindex $c_sf 3] $y_sfs 0.26

    # VDDA and VSS
    column $rst 1 $y_vdda
    foreach i {0 2 4} {column $sf $i $y_vdda}
    segment m1 [lindex [dict get $rst cols] 1] $y_vdda [lindex $c_sf 4] $y_vdda 0.4
    via_row [+ [lindex [dict get $rst cols] 1] 0.2] [- [lindex $c_sf 4] 0.2] $y_vdda
    column $cfd 0 $y_vss
    column $cfd 1 $y_vss
    via_row 0.8 [- $width 0.8] $y_vss

    # gates to row lines
    via m1 m2 $x_tx_gate $y_tx
    # A metal1 bar on TX's gate between its PD and FD contacts, up past the diffusion: TX sits at
    # VSS while the well fills and the column is sampled, so the PD contact, which swings ~1.4 V with
    # a full-scale light through the row, couples into FD through it 0.025 fF, not 0.054 fF (pixel
    # extracted alone; 0.048 against 0.077 fF in the column).
    segment m1 [lindex [dict get $tx gates] 0] $y_tx [lindex [dict get $tx gates] 0] [+ $y_top 0.5] 0.14
    segment m1 $x_rst_gate $y_tx $x_rst_gate $y_rst 0.23
    via m1 m2 $x_rst_gate $y_rst
    set x_sel_gate [lindex $c_sel 2]
    gate $sel $x_sel_gate
    via m1 m2 $x_sel_gate $y_sel

    # COL and PD
    via m1 m2 [lindex $c_sel 0] $y_col
    via m1 m2 [lindex $c_sel 2] $y_col
    via m1 m2 [lindex [dict get $tx cols] 0] $y_pd

    # column line
    # The pixel's segment of its column: metal3 from the bottom edge to the top, on the select
    # drain's metal2 through via2, so that pixels abutted vertically form the line and those abutted
    # horizontally put neighbouring lines 10 um apart. Over the first drain column, stacked on its
    # via: the next pixel's FD, floating while this column steps, is 6.9 um off (0.019 fF, against
    # 0.039 fF midway); its own FD takes 0.23 fF, which the follower bootstraps.
    set x_colline [lindex $c_sel 0]
    via m2 m3 $x_colline $y_col
    rectangle m3 [- $x_colline 0.25] 0 [+ $x_colline 0.25] $height

    # pins, in the schematic's order
    # No row line crosses FD's poly: RST and TX leave to the left, SEL to the right.
    pin COL output [lindex $c_sel 0] [- $y_col 0.15] $width [+ $y_col 0.15]
    pin RST input 0 [- $y_rst 0.15] $x_rst_gate [+ $y_rst 0.15]
    pin TX input 0 [- $y_tx 0.15] $x_tx_gate [+ $y_tx 0.15]
    pin SEL input $x_sel_gate [- $y_sel 0.15] $width [+ $y_sel 0.15]
    pin PD input 0 [- $y_pd 0.15] [lindex [dict get $tx cols] 0] [+ $y_pd 0.15]
    pin VDDA power 0 [- $y_vdda 0.35] $width [+ $y_vdda 0.35]
    pin VSS ground 0 0 $width [+ $edge 0.8]
}

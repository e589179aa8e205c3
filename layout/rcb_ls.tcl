# rcb_ls layout

proc draw_rcb_ls {} {
    puts "rcb_ls: devices"
    load rcb_ls

    # outline
    # The ring's outer edge is 0.215 um inside the cell's box, so the thick-oxide marker (HVI)
    # that Magic grows round the ring's taps ends on the box and abuts a neighbour's. The
    # height is the 10 um row pitch: NMOS at most 1.25 um and PMOS 1.5 um tall, four tracks.
    set edge 0.215
    set ring 0.41
    set gap 0.5
    set height 10.0

    # rows, tracks and rails
    set y_nmos [+ $edge $ring 0.4 1.25]
    set tracks {}
    for {set k 0} {$k < 4} {incr k} {lappend tracks [+ $y_nmos 0.9 [* 0.7 $k]]}
    lassign $tracks t0 t1 t2 t3
    set y_pmos [+ $t3 0.9]
    set y_vss [+ $edge [/ $ring 2.0]]
    set y_vdda [+ $y_pmos 1.5 0.6]
    set y_vdl [- $height 0.4]

    # input inverter, 1.8 V devices
    set s0 [pair [+ $edge 1.6] $y_nmos $y_pmos \
        {MI1N nfet_01v8 0.65 0.15 1} {MI1P pfet_01v8 1.0 0.15 1}]

    # latch
    # Its x keeps the VDDA well 2 um (nwell.8) from the VDL well. MN1 and MN2 in four
    # fingers for the 1.25 um NMOS row.
    set s1 [pair [+ $edge 4.55] $y_nmos $y_pmos \
        {MN1 nfet_g5v0d10v5 0.75 0.5 4} {MP1 pfet_g5v0d10v5 0.42 1 1}]
    set s2 [pair [+ [dict get $s1 next] $gap] $y_nmos $y_pmos \
        {MN2 nfet_g5v0d10v5 0.75 0.5 4} {MP2 pfet_g5v0d10v5 0.42 1 1}]

    # OUT chain
    set s3 [pair [+ [dict get $s2 next] $gap] $y_nmos $y_pmos \
        {MO1N nfet_g5v0d10v5 0.42 0.5 1} {MO1P pfet_g5v0d10v5 1.0 0.5 1}]
    set s4 [pair [+ [dict get $s3 next] $gap] $y_nmos $y_pmos \
        {MO2N nfet_g5v0d10v5 0.75 0.5 2} {MO2P pfet_g5v0d10v5 0.875 0.5 4}]
    set s5 [pair [+ [dict get $s4 next] $gap] $y_nmos $y_pmos \
        {MO3N nfet_g5v0d10v5 1.25 0.5 4} {MO3P pfet_g5v0d10v5 1.5 0.5 8}]

    # OUTB chain
    set s6 [pair [+ [dict get $s5 next] $gap] $y_nmos $y_pmos \
        {MB1N nfet_g5v0d10v5 0.42 0.5 1} {MB1P pfet_g5v0d10v5 1.0 0.5 1}]
    set s7 [pair [+ [dict get $s6 next] $gap] $y_nmos $y_pmos \
        {MB2N nfet_g5v0d10v5 1.0 0.5 1} {MB2P pfet_g5v0d10v5 1.2 0.5 2}]
    set s8 [pair [+ [dict get $s7 next] $gap] $y_nmos $y_pmos \
        {MB3N nfet_g5v0d10v5 1.0 0.5 2} {MB3P pfet_g5v0d10v5 1.25 0.5 4}]
    set slots [list $s0 $s1 $s2 $s3 $s4 $s5 $s6 $s7 $s8]

    set well_left [- [dict get [dict get $s1 p] x0] 0.4]
    set well_right [+ [dict get $s8 next] 0.4]
    set width [on_grid [+ $well_right 0.5 $ring $edge]]
    puts "rcb_ls: wiring, cell [format %.3f $width] x [format %.3f $height] um"

    # wells and taps
    # The substrate ring (VSS) has no metal1 on its top side, where VDL crosses it.
    rectangle nwell $well_left [- $y_pmos 0.4] $well_right [+ $y_vdda 0.535]
    tap ntap [+ $well_left 0.35] [- $y_vdda 0.205] [- $well_right 0.35] [+ $y_vdda 0.205]
    # The VDL well ends 0.825 um (hvi.5) under the ring, its tap above MI1P.
    rectangle nwell [+ $edge 1.4] [- $y_pmos 0.3] [+ $edge 2.9] [+ $y_pmos 2.1]
    tap ntap_lv [+ $edge 1.6] [+ $y_pmos 1.35] [+ $edge 2.7] [+ $y_pmos 1.76]
    ring ptap $edge $edge [- $width $edge] [- $height $edge] $ring {s e w}

    # sources to rails
    foreach s $slots {
        tie_sources [dict get $s n] $y_vss
        if {$s ne $s0} {tie_sources [dict get $s p] $y_vdda}
    }
    tie_sources [dict get $s0 p] $y_vdl
    via m1 m2 [lindex [dict get [dict get $s0 p] cols] 1] $y_vdl

    # drains of the fingered devices
    foreach s [list $s1 $s2 $s4 $s5 $s8] {join_drains_m2 [dict get $s n]}
    foreach s [list $s4 $s5 $s7 $s8] {join_drains_m2 [dict get $s p]}

    # nets
    # IN t0, INB t1, QB t2, Q t3, OUT t2 and OUTB t3. The chains alternate t0 and t1.
    set n0 [dict get $s0 n]; set p0 [dict get $s0 p]
    set n1 [dict get $s1 n]; set p1 [dict get $s1 p]
    set n2 [dict get $s2 n]; set p2 [dict get $s2 p]
    net $t0 [list [gate_terminal $n0] [gate_terminal $p0] [gate_terminal $n1]] 0
    net $t1 [list [drain_terminal $n0] [drain_terminal $p0] [gate_terminal $n2]]
    net $t2 [list [drain_terminal $n1] [drain_terminal $p1] [gate_terminal $p2] \
        [gate_terminal [dict get $s3 n]] [gate_terminal [dict get $s3 p]]]
    net $t3 [list [drain_terminal $n2] [drain_terminal $p2] [gate_terminal $p1] \
        [gate_terminal [dict get $s6 n]] [gate_terminal [dict get $s6 p]]]
    foreach a {3 4 6 7} b {4 5 7 8} t [list $t0 $t1 $t0 $t1] {
        set sa [lindex $slots $a]
        set sb [lindex $slots $b]
        net $t [list [drain_terminal [dict get $sa n]] [drain_terminal [dict get $sa p]] \
            [gate_terminal [dict get $sb n]] [gate_terminal [dict get $sb p]]]
    }
    net $t2 [list [drain_terminal [dict get $s5 n]] [drain_terminal [dict get $s5 p]]] $width
    net $t3 [list [drain_terminal [dict get $s8 n]] [drain_terminal [dict get $s8 p]]] $width

    # rails
    via_row 0.8 [- $width 0.8] $y_vss
    via_row [+ $well_left 0.5] [- $well_right 0.5] $y_vdda

    # pins, in the schematic's order
    # The VSS and VDL bands end 0.1 um inside the box, so that abutted rows keep them apart.
    pin IN input 0 [- $t0 0.25] 0.5 [+ $t0 0.25]
    pin OUT output [- $width 0.5] [- $t2 0.25] $width [+ $t2 0.25]
    pin OUTB output [- $width 0.5] [- $t3 0.25] $width [+ $t3 0.25]
    pin VDL power 0 [- $y_vdl 0.3] $width [+ $y_vdl 0.3]
    pin VDDA power 0 [- $y_vdda 0.35] $width [+ $y_vdda 0.35]
    pin VSS ground 0 0.1 $width [+ $edge 0.8]

    # outline and pins for the levels above
    set ::rcb_ls_outline [dict create width $width height $height in $t0 out $t2 outb $t3 \
        vss [list 0.1 [+ $edge 0.8]] vdda [list [- $y_vdda 0.35] [+ $y_vdda 0.35]] \
        vdl [list [- $y_vdl 0.3] [+ $y_vdl 0.3]]]
}

# rcb_linedrv layout

proc draw_rcb_linedrv {} {
    puts "rcb_linedrv: devices"
    load rcb_linedrv

    # outline, ring edge as in rcb_ls
    set edge 0.215
    set ring 0.41
    set gap 0.5

    # rows, tracks and rails
    # IN t0, MID t1, OUT t2 between the NMOS row (4 um) and the PMOS row (5 um).
    set y_nmos [+ $edge 4.95]
    set tracks {}
    for {set k 0} {$k < 3} {incr k} {lappend tracks [+ $y_nmos 1.3 [* 0.7 $k]]}
    lassign $tracks t0 t1 t2
    set y_pmos [+ $y_nmos 4.0]
    set y_vss [+ $edge [/ $ring 2.0]]
    set y_vdda [+ $y_pmos 5.605]
    set height [on_grid [+ $y_vdda 0.535 0.715 $ring $edge]]

    # stages
    # The output stage's PMOS in four fingers for the 5 um row.
    set s1 [pair [+ $edge 1.6] $y_nmos $y_pmos \
        {M1N nfet_g5v0d10v5 2 0.5 1} {M1P pfet_g5v0d10v5 5 0.5 1}]
    set s2 [pair [+ [dict get $s1 next] $gap] $y_nmos $y_pmos \
        {M2N nfet_g5v0d10v5 4 0.5 2} {M2P pfet_g5v0d10v5 5 0.5 4}]

    set well_left [- [dict get [dict get $s1 p] x0] 0.4]
    set well_right [+ [dict get $s2 next] 0.4]
    set width [on_grid [+ $well_right 0.5 $ring $edge]]
    puts "rcb_linedrv: wiring, cell [format %.3f $width] x [format %.3f $height] um"

    # wells and taps
    rectangle nwell $well_left [- $y_pmos 0.4] $well_right [+ $y_vdda 0.535]
    tap ntap [+ $well_left 0.35] [- $y_vdda 0.205] [- $well_right 0.35] [+ $y_vdda 0.205]
    ring ptap $edge $edge [- $width $edge] [- $height $edge] $ring {s e w}

    # sources to rails
    foreach s [list $s1 $s2] {
        tie_sources [dict get $s n] $y_vss
        tie_sources [dict get $s p] $y_vdda
    }

    # nets
    set n1 [dict get $s1 n]; set p1 [dict get $s1 p]
    set n2 [dict get $s2 n]; set p2 [dict get $s2 p]
    join_drains $p2 [- $y_pmos 0.85]
    net $t0 [list [gate_terminal $n1] [gate_terminal $p1]] 0
    net $t1 [list [drain_terminal $n1] [drain_terminal $p1] [gate_terminal $n2] [gate_terminal $p2]]
    net $t2 [list [drain_terminal $n2] [drain_terminal $p2]] $width

    # rails
    via_row 0.8 [- $width 0.8] $y_vss
    via_row [+ $well_left 0.5] [- $well_right 0.5] $y_vdda

    # pins, in the schematic's order
    pin IN input 0 [- $t0 0.25] 0.5 [+ $t0 0.25]
    pin OUT output [- $width 0.5] [- $t2 0.25] $width [+ $t2 0.25]
    pin VDDA power 0 [- $y_vdda 0.35] $width [+ $y_vdda 0.35]
    pin VSS ground 0 0 $width [+ $edge 0.8]
}

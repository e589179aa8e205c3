# rcb_rstdrv layout

proc draw_rcb_rstdrv {} {
    puts "rcb_rstdrv: devices"
    load rcb_rstdrv

    # outline, ring edge as in rcb_ls
    set edge 0.215
    set ring 0.41
    set gap 0.5

    # rows, tracks and rails
    # MD1S (L = 20) lies under the NMOS row. The PMOS row is at most 2.5 um tall, with the B
    # bar, the B ring's top side and the VDDA rail above it, then the clamp's row and its own
    # B bar. Track t7 carries LB to the MPG3/MNG3 inverter. The height fits the 20 um pitch of
    # a pair of rows.
    set y_md1s [+ $edge 1.3]
    set y_nmos [+ $edge 3.35]
    set tracks {}
    for {set k 0} {$k < 8} {incr k} {lappend tracks [+ $y_nmos 0.9 [* 0.7 $k]]}
    lassign $tracks t0 t1 t2 t3 t4 t5 t6 t7
    set y_pmos [+ $t7 0.9]
    set y_pmos_top [+ $y_pmos 2.5]
    set y_b [+ $y_pmos_top 0.605]
    set y_vdda [+ $y_pmos_top 1.55]
    set y_vss [+ $edge [/ $ring 2.0]]
    set y_clamp [+ $y_vdda 3.3]
    set y_b2 [+ $y_clamp 1.0]
    set height [on_grid [+ $y_b2 1.35]]

    # delay, MD1N over the left end of MD1S
    set A [pair [+ $edge 1.3] $y_nmos $y_pmos \
        {MD1N nfet_g5v0d10v5 0.42 0.5 1} {MD1P pfet_g5v0d10v5 0.42 3 1}]
    set md1n [dict get $A n]
    set x_ns [lindex [dict get $md1n cols] 1]
    set md1s [transistor MD1S nfet_g5v0d10v5 0.42 20 1 [- $x_ns 0.145] $y_md1s up]

    # delay inverters
    # A wider gap after slot C lets MD1S's gate line pass up to VDDA.
    set B [pair [+ [dict get $A next] $gap] $y_nmos $y_pmos \
        {MD2N nfet_g5v0d10v5 0.42 1 1} {MD2P pfet_g5v0d10v5 0.42 1 1}]
    set C [pair [+ [dict get $B next] $gap] $y_nmos $y_pmos \
        {MD3N nfet_g5v0d10v5 1 0.5 1} {MD3P pfet_g5v0d10v5 2.5 0.5 1}]
    set x_md1s_gate [+ [dict get $C next] 0.5]
    set D [pair [+ [dict get $C next] 1.0] $y_nmos $y_pmos \
        {MD4N nfet_g5v0d10v5 0.42 0.5 1} {MD4P pfet_g5v0d10v5 1 0.5 1}]
    set E [pair [+ [dict get $D next] $gap] $y_nmos $y_pmos \
        {MI1N nfet_g5v0d10v5 0.42 0.5 1} {MI1P pfet_g5v0d10v5 1 0.5 1}]

    # P1 = NOR(IB, DL)
    # MP1A and MP1B in series on one diffusion (equal W), in the order VDDA, gate DL, PS1,
    # gate IB, P1.
    set x [+ [dict get $E next] $gap]
    set mp1ab [transistor MP1AB pfet_g5v0d10v5 1 0.5 2 $x $y_pmos down]
    set mp1d [transistor MP1D nfet_g5v0d10v5 1 0.5 1 [+ $x 0.79] $y_nmos up]
    set x_ib [+ [lindex [dict get $mp1ab cols] 2] 0.7]
    set mp1c [transistor MP1C nfet_g5v0d10v5 0.42 0.5 1 [- $x_ib 0.145] $y_nmos up]

    # LB = NAND(IN, DL)
    # ML1 and ML2 in series (VSS, gate DL, LS1, gate IN, LB), ML3 and ML4 sharing LB.
    set x [+ [dict get $mp1c x1] $gap]
    set ml12 [transistor ML12 nfet_g5v0d10v5 1 0.5 2 $x $y_nmos up]
    set ml34 [transistor ML34 pfet_g5v0d10v5 1 0.5 2 $x $y_pmos down]

    # D chain
    # MA2's source column lands on MD1S's VSS end.
    set H [pair [+ [lindex [dict get $ml12 cols] 2] 0.6 0.165 $gap] $y_nmos $y_pmos \
        {MA1N nfet_g5v0d10v5 0.42 0.5 1} {MA1P pfet_g5v0d10v5 1 0.5 1}]
    set x [- [lindex [dict get $md1s cols] 1] 0.79 0.145]
    if {$x < [+ [dict get $H next] $gap]} {error "rcb_rstdrv: MA2 overlaps MA1"}
    set I [pair $x $y_nmos $y_pmos \
        {MA2N nfet_g5v0d10v5 0.42 0.5 1} {MA2P pfet_g5v0d10v5 1 0.5 1}]
    set J [pair [+ [dict get $I next] $gap] $y_nmos $y_pmos \
        {MA3N nfet_g5v0d10v5 1 0.5 1} {MA3P pfet_g5v0d10v5 2.4 0.5 1}]

    # EN = NOR(IN, DL)
    # ME1 and ME2 in series (VDDA, gate DL, ES1, gate IN, EN), ME3 and ME4 sharing EN.
    set x [+ [dict get $J next] $gap]
    set me12 [transistor ME12 pfet_g5v0d10v5 2 0.5 2 $x $y_pmos down]
    set me34 [transistor ME34 nfet_g5v0d10v5 0.42 0.5 2 $x $y_nmos up]

    # EB buffer
    set L [pair [+ [lindex [dict get $me12 cols] 2] 0.6 0.165 $gap] $y_nmos $y_pmos \
        {MF1N nfet_g5v0d10v5 0.42 0.5 1} {MF1P pfet_g5v0d10v5 1 0.5 1}]
    set M [pair [+ [dict get $L next] $gap] $y_nmos $y_pmos \
        {MF2N nfet_g5v0d10v5 0.84 0.5 1} {MF2P pfet_g5v0d10v5 2 0.5 1}]

    # boosted domain
    # The B well starts 2 um (nwell.8) right of the VDDA well, the B ring's left side
    # between them. MPC (W = 10), MPR (W = 8) and MPS (W = 10) in four fingers for the 2.5 um
    # PMOS row, MPD (W = 2) in two for the 1 um NMOS row, under MPS.
    set well_a [list [- [dict get [dict get $A p] x0] 0.4] [+ [dict get $M next] 0.4]]
    set x_bring [+ [lindex $well_a 1] 0.8]
    set well_b0 [+ [lindex $well_a 1] 2.0]
    set G3 [pair [+ $well_b0 1.16] $y_nmos $y_pmos \
        {MNG3 nfet_g5v0d10v5 0.42 0.5 1} {MPG3 pfet_g5v0d10v5 1 0.5 1}]
    set G4 [pair [+ [dict get $G3 next] $gap] $y_nmos $y_pmos \
        {MNG4 nfet_g5v0d10v5 0.42 0.5 1} {MPG4 pfet_g5v0d10v5 1 0.5 1}]
    set mpc [dict get [pair [+ [dict get $G4 next] $gap] $y_nmos $y_pmos {} \
        {MPC pfet_g5v0d10v5 2.5 0.5 4}] p]
    set R [pair [+ [dict get $mpc x1] 0.165 $gap] $y_nmos $y_pmos {} \
        {MPR pfet_g5v0d10v5 2 0.5 4}]
    set S [pair [+ [dict get $R next] $gap] $y_nmos $y_pmos \
        {MPD nfet_g5v0d10v5 1 0.5 2} {MPS pfet_g5v0d10v5 2.5 0.5 4}]
    set mpr [dict get $R p]
    set mps [dict get $S p]
    set mpd [dict get $S n]
    set well_b1 [+ [dict get $S next] 1.16]
    set width [on_grid [+ $well_b1 0.5 $ring $edge]]

    # clamp
    # MCLAMP (W = 40) in sixteen fingers of 2.5 um, above the VDDA rail on the substrate,
    # its sources down to the rail, its drains and gate up to a second B bar. Its source
    # columns 10, 12 and 14 meet MPR's VDDA columns at the rail.
    set x_cl [- [lindex [dict get $mpr cols] 0] 0.145 [* 10 0.79]]
    set mcl [transistor MCLAMP nfet_g5v0d10v5 2.5 0.5 16 $x_cl $y_clamp up]
    set x_clg [+ [lindex [dict get $mcl cols] end] 0.5]
    puts "rcb_rstdrv: wiring, cell [format %.3f $width] x [format %.3f $height] um"

    # capacitors
    # C_B is mirrored, its bottom plate (D) contact on the left over the logic and its top
    # plate (B) tapped on the right onto the B bar. At 13 um tall it leaves the cell's top
    # 6 um free of metal3 and metal4 for the lines that cross it. XCD sits bottom left, its bottom plate on
    # the VSS rail. A top plate's metal3 island keeps 1.34 um from the capacitor (capm.11,
    # capm.2b).
    set cb [capacitor XCB 23.79 13 [- $well_b1 2.0 23.79] 0.4 1]
    set xcd [capacitor XCD 5 5 1.2 0.45]
    set x_b_tap [+ [lindex [dict get $cb capm] 2] 1.7]
    set x_d_via [- [lindex [dict get $cb capm] 0] 0.6]

    # wells and taps
    # The B well is tapped on both sides onto the B bar. The B ring's bottom side (in the
    # channel) and top side (crossed by VDDA columns) have no metal1. Its left side runs
    # down to the outer ring on metal1.
    rectangle nwell {*}[lindex $well_a 0] [- $y_pmos 0.4] [lindex $well_a 1] [+ $y_vdda 0.535]
    tap ntap [+ [lindex $well_a 0] 0.35] [- $y_vdda 0.205] \
        [- [lindex $well_a 1] 0.35] [+ $y_vdda 0.205]
    rectangle nwell $well_b0 [- $y_pmos 0.4] $well_b1 [+ $y_pmos_top 0.4]
    foreach x0 [list [+ $well_b0 0.35] [- $well_b1 0.76]] {
        tap ntap $x0 $y_pmos [+ $x0 0.41] $y_pmos_top
        segment m1 [+ $x0 0.205] $y_pmos_top [+ $x0 0.205] $y_b 0.41
        via m1 m2 [+ $x0 0.205] $y_b
    }
    tap ptap $x_bring [- $y_pmos 1.21] [- $width $edge] [- $y_pmos 0.8] 0
    tap ptap $x_bring [+ $y_pmos_top 0.8] [- $width $edge] [+ $y_pmos_top 1.21] 0
    tap ptap $x_bring [- $y_pmos 1.21] [+ $x_bring $ring] [+ $y_pmos_top 1.21]
    segment m1 [+ $x_bring 0.205] [- $y_pmos 1.005] [+ $x_bring 0.205] $y_vss 0.41
    ring ptap $edge $edge [- $width $edge] [- $height $edge] $ring

    # sources to rails
    foreach s [list $B $C $D $E $H $I $J $L $M $G3 $G4 $S] {
        tie_sources [dict get $s n] $y_vss
    }
    foreach s [list $A $B $C $D $E $H $I $J $L $M] {
        tie_sources [dict get $s p] $y_vdda
    }
    column $md1n 1 [- $y_md1s 0.21]
    column $md1s 1 $y_vss
    column $mp1ab 0 $y_vdda
    column $mp1d 0 $y_vss
    column $mp1c 0 $y_vss
    column $ml12 0 $y_vss
    tie_sources $ml34 $y_vdda
    column $me12 0 $y_vdda
    tie_sources $me34 $y_vss

    # boosted domain to the B bar and the VDDA rail
    foreach {dev i} [list [dict get $G3 p] 1 [dict get $G4 p] 1 $mpc 1 $mpc 3 $mps 0 $mps 2 \
            $mps 4] {
        column $dev $i $y_b
        via m1 m2 [lindex [dict get $dev cols] $i] $y_b
    }
    foreach {dev i} [list $mpc 0 $mpc 2 $mpc 4 $mpr 0 $mpr 2 $mpr 4] {
        column $dev $i $y_vdda
        via m1 m2 [lindex [dict get $dev cols] $i] $y_vdda
    }

    # clamp to the VDDA rail and the second B bar
    # The right B tap's column runs on up across the VDDA rail to the second bar.
    foreach i [sources $mcl] {
        column $mcl $i $y_vdda
        via m1 m2 [lindex [dict get $mcl cols] $i] $y_vdda
    }
    foreach i [drains $mcl] {
        column $mcl $i $y_b2
        via m1 m2 [lindex [dict get $mcl cols] $i] $y_b2
    }
    set y_clg [gate $mcl $x_clg]
    segment m1 $x_clg $y_clg $x_clg $y_b2 0.23
    via m1 m2 $x_clg $y_b2
    set x_b_link [- $well_b1 0.555]
    segment m1 $x_b_link $y_b $x_b_link $y_b2 0.23
    via m1 m2 $x_b_link $y_b2
    segment m2 [lindex [dict get $mcl cols] 1] $y_b2 $x_b_link $y_b2 0.5

    # MD1S gate to VDDA
    rectangle poly [- $x_md1s_gate 0.165] [+ $y_md1s 0.05] [+ $x_md1s_gate 0.165] [+ $y_md1s 0.545]
    poly_contact $x_md1s_gate [+ $y_md1s 0.38]
    segment m1 $x_md1s_gate [+ $y_md1s 0.38] $x_md1s_gate $y_vdda 0.23

    # output stage drains
    join_drains_m2 $mpr
    join_drains_m2 $mps

    # terminals by net
    foreach {s out in} [list $B DLI N1  $C DLB DLI  $D DL DLB  $E IB IN  $H DA LB  $I DC DA \
                            $J D DC  $L EI EN  $M EB EI  $G3 G3 LB_B  $G4 G4 P1] {
        foreach dev [list [dict get $s n] [dict get $s p]] {
            dict lappend terminals $out [drain_terminal $dev]
            dict lappend terminals $in [gate_terminal $dev]
        }
    }
    set c_mp1 [dict get $mp1ab cols]
    set c_ml [dict get $ml12 cols]
    set c_me [dict get $me12 cols]
    dict lappend terminals N1 [drain_terminal $md1n] [drain_terminal [dict get $A p]]
    dict lappend terminals IN [gate_terminal $md1n] [gate_terminal [dict get $A p]] \
        [gate_terminal $ml12 [+ [lindex $c_ml 2] 0.6] 1] [gate_terminal $ml34 [lindex $c_ml 2] 1] \
        [gate_terminal $me12 [+ [lindex $c_me 2] 0.6] 1] [gate_terminal $me34 [lindex $c_me 2] 1]
    dict lappend terminals DL [gate_terminal $mp1ab [lindex $c_mp1 0] 0] \
        [gate_terminal $mp1d [lindex [dict get $mp1d cols] 0]] \
        [gate_terminal $ml12 [lindex $c_ml 0] 0] [gate_terminal $ml34 [lindex $c_ml 0] 0] \
        [gate_terminal $me12 [lindex $c_me 0] 0] [gate_terminal $me34 [lindex $c_me 0] 0]
    dict lappend terminals IB [gate_terminal $mp1ab $x_ib 1] \
        [gate_terminal $mp1c [lindex [dict get $mp1c cols] 0]]
    dict lappend terminals P1 [column_terminal $mp1ab 2] [column_terminal $mp1d 1] \
        [column_terminal $mp1c 1]
    dict lappend terminals LB [column_terminal $ml12 2] [column_terminal $ml34 1]
    dict lappend terminals EN [column_terminal $me12 2] [column_terminal $me34 1]
    dict lappend terminals DLB [gate_terminal $mps]
    dict lappend terminals EB [gate_terminal $mpd]
    dict lappend terminals G3 [gate_terminal $mpc]
    dict lappend terminals G4 [gate_terminal $mpr]
    dict lappend terminals RSTH [drain_terminal $mpr] [drain_terminal $mps] [drain_terminal $mpd]

    # nets on tracks
    # Left-edge assignment under the vertical constraints (a gate and a drain of two nets at
    # one x) puts LB below IN below EN and EB below DLB. N1 is high enough to clear XCD.
    # LB steps up to t7 between MA1 and MA2 for the MPG3/MNG3 inverter (LB_B).
    set x_ma1 [lindex [dict get [dict get $H n] cols] end]
    set x_lb_step [on_grid [/ [+ $x_ma1 [dict get $I xd]] 2.0]]
    dict lappend terminals LB_B [list $x_lb_step $t1]
    via m1 m2 $x_lb_step $t1
    set track [dict create DLI $t0 DL $t0 EI $t0 G3 $t0 RSTH $t0 IB $t1 LB $t1 DC $t1 \
        EB $t1 IN $t2 G4 $t2 DLB $t3 N1 $t4 P1 $t4 DA $t5 D $t5 EN $t6 LB_B $t7]
    set reach [dict create IN 0 RSTH $width D $x_d_via LB $x_lb_step]
    dict for {name y} $track {
        net $y [dict get $terminals $name] [expr {[dict exists $reach $name] ? \
            [dict get $reach $name] : {}}]
    }

    # capacitor plates
    via m2 m3 $x_d_via $t5
    top_plate_tap $cb $x_b_tap $y_b 0.5 0
    top_plate_tap $xcd 3.0 [- $t4 0.1] 0 0.1
    via m2 m3 [+ [lindex [dict get $xcd capm] 2] 0.6] [+ $edge 0.6]

    # B bar
    segment m2 [+ $well_b0 0.555] $y_b [+ $x_b_tap 0.5] $y_b 0.5

    # rails
    via_row 0.8 [- $width 0.8] $y_vss
    via_row [+ [lindex $well_a 0] 0.5] [- [lindex $well_a 1] 0.5] $y_vdda

    # net names
    # Inner nets labelled on their tracks, so that a bench can probe them on any drawing.
    dict for {name y} $track {
        if {$name in {IN RSTH LB_B}} continue
        set xs [lmap t [dict get $terminals $name] {lindex $t 0}]
        if {[dict exists $reach $name]} {lappend xs [dict get $reach $name]}
        set x [+ [min {*}$xs] 0.4]
        box values $x $y $x $y
        label $name FreeSans 0.3um 0 0 0 c metal2
    }
    box values [+ $well_b0 0.955] $y_b [+ $well_b0 0.955] $y_b
    label B FreeSans 0.3um 0 0 0 c metal2

    # pins, in the schematic's order
    pin IN input 0 [- $t2 0.25] 0.5 [+ $t2 0.25]
    pin VDDA power 0 [- $y_vdda 0.35] $width [+ $y_vdda 0.35]
    pin VSS ground 0 0 $width [+ $edge 0.8]
    pin RSTH output [- $width 0.5] [- $t0 0.25] $width [+ $t0 0.25]

    # outline and rails for the column
    set ::rcb_rstdrv_outline [dict create width $width height $height \
        vdda [list [- $y_vdda 0.35] [+ $y_vdda 0.35]] rsth $t0 in $t2 \
        vss [list 0 [+ $edge 0.8]]]
}

# rcb_rstdrv layout

proc draw_rcb_rstdrv {} {
    puts "rcb_rstdrv: devices"
    load rcb_rstdrv

    # outline, ring edge as in rcb_ls
    # A strip of the 10 um row pitch: the logic, then the boosted domain in its own ring, then
    # the clamp, C_B over the last two.
    set edge 0.215
    set ring 0.41
    set gap 0.5
    set height 10.0

    # rows, tracks and rails
    # NMOS at most 1 um and PMOS 2.5 um tall; the VDDA tap is left out over PMOS taller than
    # 1.75 um. Four tracks in the channel, one more over each row (rn, rp) for lines that pass.
    set y_nmos [+ $edge $ring 0.4 1.0]
    set tracks {}
    for {set k 0} {$k < 4} {incr k} {lappend tracks [+ $y_nmos 0.9 [* 0.7 $k]]}
    lassign $tracks t0 t1 t2 t3
    set y_pmos [+ $t3 0.9]
    set rn [- $y_nmos 0.5]
    set rp [+ $y_pmos 0.875]
    set y_vss [+ $edge [/ $ring 2.0]]
    set y_vdda 8.275
    set y_bline [+ $y_pmos 0.275]
    set y_rline [+ $y_pmos 0.825]

    # delay, MD1S (L = 20) right of MD1N, NS between them on metal1
    # Neighbours of W = 0.42 keep their diffusions 1.1 um apart, so that the thick-oxide marker
    # that the kit's device draws round each leaves no notch under 0.7 um (hvi.2a).
    set A [pair [+ $edge 1.6] $y_nmos $y_pmos \
        {MD1N nfet_g5v0d10v5 0.42 0.5 1} {MD1P pfet_g5v0d10v5 0.42 3 1}]
    set md1n [dict get $A n]
    set md1s [transistor MD1S nfet_g5v0d10v5 0.42 20 1 [+ [dict get $md1n x1] 1.1] $y_nmos up]
    set x [max [+ [dict get $md1s x1] 1.3] [+ [dict get [dict get $A p] x1] $gap]]
    set B [pair $x $y_nmos $y_pmos \
        {MD2N nfet_g5v0d10v5 0.42 1 1} {MD2P pfet_g5v0d10v5 0.42 1 1}]
    set C [pair [+ [dict get $B next] $gap] $y_nmos $y_pmos \
        {MD3N nfet_g5v0d10v5 1 0.5 1} {MD3P pfet_g5v0d10v5 2.5 0.5 1}]
    set D [pair [+ [dict get $C next] $gap] $y_nmos $y_pmos \
        {MD4N nfet_g5v0d10v5 0.42 0.5 1} {MD4P pfet_g5v0d10v5 1 0.5 1}]

    # IB, after a gap for DLB's step down to rn
    set x_dlb_step [+ [dict get $D next] 0.6]
    set E [pair [+ [dict get $D next] 1.2] $y_nmos $y_pmos \
        {MI1N nfet_g5v0d10v5 0.42 0.5 1} {MI1P pfet_g5v0d10v5 1 0.5 1}]

    # P1 = NOR(IB, DL)
    # MP1A and MP1B in series on one diffusion (equal W), in the order VDDA, gate DL, PS1,
    # gate IB, P1.
    set x [+ [dict get $E next] $gap]
    set mp1ab [transistor MP1AB pfet_g5v0d10v5 1 0.5 2 $x $y_pmos down]
    set mp1d [transistor MP1D nfet_g5v0d10v5 1 0.5 1 [+ $x 0.79] $y_nmos up]
    set x_ib [+ [lindex [dict get $mp1ab cols] 2] 0.7]
    set mp1c [transistor MP1C nfet_g5v0d10v5 0.42 0.5 1 [- $x_ib 0.145] $y_nmos up]

    # LB = NAND(IN, DL), after a gap for P1's step up to rp
    # ML1 and ML2 in series (VSS, gate DL, LS1, gate IN, LB), ML3 and ML4 sharing LB.
    set x_p1_step [+ [dict get $mp1c x1] 0.6]
    set x [+ [dict get $mp1c x1] 1.2]
    set ml12 [transistor ML12 nfet_g5v0d10v5 1 0.5 2 $x $y_nmos up]
    set ml34 [transistor ML34 pfet_g5v0d10v5 1 0.5 2 $x $y_pmos down]

    # EN = NOR(IN, DL)
    # ME1 and ME2 in series (VDDA, gate DL, ES1, gate IN, EN), ME3 and ME4 sharing EN.
    set x [+ [lindex [dict get $ml12 cols] 2] 0.6 0.165 $gap]
    set me12 [transistor ME12 pfet_g5v0d10v5 2 0.5 2 $x $y_pmos down]
    set me34 [transistor ME34 nfet_g5v0d10v5 0.42 0.5 2 $x $y_nmos up]

    # EB buffer
    set L [pair [+ [lindex [dict get $me12 cols] 2] 0.6 0.165 $gap] $y_nmos $y_pmos \
        {MF1N nfet_g5v0d10v5 0.42 0.5 1} {MF1P pfet_g5v0d10v5 1 0.5 1}]
    set M [pair [+ [dict get $L next] $gap] $y_nmos $y_pmos \
        {MF2N nfet_g5v0d10v5 0.84 0.5 1} {MF2P pfet_g5v0d10v5 2 0.5 1}]

    # D chain
    set H [pair [+ [dict get $M next] $gap] $y_nmos $y_pmos \
        {MA1N nfet_g5v0d10v5 0.42 0.5 1} {MA1P pfet_g5v0d10v5 1 0.5 1}]
    set I [pair [+ [dict get $H next] 1.1] $y_nmos $y_pmos \
        {MA2N nfet_g5v0d10v5 0.42 0.5 1} {MA2P pfet_g5v0d10v5 1 0.5 1}]
    set J [pair [+ [dict get $I next] $gap] $y_nmos $y_pmos \
        {MA3N nfet_g5v0d10v5 1 0.5 1} {MA3P pfet_g5v0d10v5 2.4 0.5 1}]

    # gap for P1's step down from rp and D's via up to C_B
    set x_p1_down [+ [dict get $J next] 0.6]
    set x_d_via [+ [dict get $J next] 1.4]

    # boosted domain
    # The B well starts 2 um (nwell.8) right of the VDDA well, the B ring's left side between
    # them. MPC (W = 10) and MPS (W = 10) in four fingers of 2.5, MPR (W = 8) in four of 2,
    # MPD (W = 2) in two for the 1 um NMOS row, under MPS. B and RSTH run on metal2 across the
    # PMOS row (y_bline, y_rline).
    set well_a [list [- [dict get [dict get $A p] x0] 0.4] [+ $x_d_via 0.6]]
    set x_bring [+ [lindex $well_a 1] 0.8]
    set well_b0 [+ [lindex $well_a 1] 2.0]
    set G3 [pair [+ $well_b0 1.16] $y_nmos $y_pmos \
        {MNG3 nfet_g5v0d10v5 0.42 0.5 1} {MPG3 pfet_g5v0d10v5 1 0.5 1}]
    set G4 [pair [+ [dict get $G3 next] 1.1] $y_nmos $y_pmos \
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
    set x_bring_r [+ $well_b1 0.6]

    # clamp
    # MCLAMP (W = 40) in forty fingers of 1 um in the NMOS row, right of the B ring, its
    # drains joined on metal2 (B) along rn, its sources up to the VDDA rail.
    set x_cl [+ $x_bring_r $ring 0.6]
    set mcl [transistor MCLAMP nfet_g5v0d10v5 1 0.5 40 $x_cl $y_nmos up]
    set x_clg [+ [lindex [dict get $mcl cols] end] 0.5]

    # capacitors
    # C_B in two halves over the boosted domain and the clamp, 6.3 um tall so that metal3
    # lines cross the strip above them (1.34 um, capm.11). The first is mirrored, its bottom
    # plate (D) contact on the left; the second is not, so the 3.4 um between them hold only
    # the halves' joined plates: metal3 below (D), metal4 above (B), and B's tap onto the B bar
    # 1.7 um from each. XCD sits over MD1S, its bottom plate on the VSS rail.
    set y_cap 0.7
    set h_cap 6.3
    set w_cap 23.95
    set x_cb [+ $x_d_via 0.6]
    set cb1 [capacitor XCB1 $w_cap $h_cap $x_cb $y_cap 1]
    set cb2 [capacitor XCB2 $w_cap $h_cap [+ $x_cb $w_cap 3.4] $y_cap]
    set x_b_tap [+ $x_cb $w_cap 1.7]
    set xcd [capacitor XCD 5 5 [+ [dict get $md1s x0] 4.0] $y_cap]
    set x_n1_tap [- [lindex [dict get $xcd capm] 0] 1.7]
    set width [on_grid [max [+ $x_clg 0.5 $ring $edge] \
        [+ [lindex [dict get $cb2 plate] 2] 0.5 $ring $edge]]]
    puts "rcb_rstdrv: wiring, cell [format %.3f $width] x [format %.3f $height] um"

    # wells and taps
    # The VDDA tap is cut 0.37 um (diff/tap.15b) round the PMOS taller than 1.75 um. The B
    # well is tapped at both ends onto the B bar. The B ring's bottom side, in the channel,
    # has no metal1; its top side is the outer ring's. Its left side runs down to the outer
    # ring on metal1.
    rectangle nwell {*}[lindex $well_a 0] [- $y_pmos 0.4] [lindex $well_a 1] [+ $y_vdda 0.535]
    set cuts {}
    foreach dev [list [dict get $C p] $me12 [dict get $M p] [dict get $J p]] {
        lappend cuts [list [- [dict get $dev x0] 0.37] [+ [dict get $dev x1] 0.37]]
    }
    set xa [+ [lindex $well_a 0] 0.35]
    lappend cuts [list [- [lindex $well_a 1] 0.35] 0]
    foreach cut $cuts {
        lassign $cut c0 c1
        if {$c0 - $xa > 1.0} {
            tap ntap $xa [- $y_vdda 0.205] $c0 [+ $y_vdda 0.205]
            via_row [+ $xa 0.3] [- $c0 0.3] $y_vdda
        }
        set xa $c1
    }
    rectangle nwell $well_b0 [- $y_pmos 0.4] $well_b1 [+ $y_vdda 0.535]
    foreach x0 [list [+ $well_b0 0.35] [- $well_b1 0.76]] {
        tap ntap $x0 $y_pmos [+ $x0 0.41] [+ $y_pmos 2.5]
        via m1 m2 [+ $x0 0.205] $y_bline
    }
    set y_bring [- $y_pmos 1.21]
    tap ptap $x_bring $y_bring $x_bring_r [+ $y_bring $ring] 0
    tap ptap $x_bring $y_bring [+ $x_bring $ring] [- $height $edge]
    tap ptap $x_bring_r $y_bring [+ $x_bring_r $ring] [- $height $edge]
    segment m1 [+ $x_bring 0.205] $y_bring [+ $x_bring 0.205] $y_vss 0.41
    segment m1 [+ $x_bring_r 0.205] $y_bring [+ $x_bring_r 0.205] $y_vss 0.41
    ring ptap $edge $edge [- $width $edge] [- $height $edge] $ring

    # sources to rails
    foreach s [list $B $C $D $E $H $I $J $L $M $G3 $G4 $S] {
        tie_sources [dict get $s n] $y_vss
    }
    foreach s [list $A $B $C $D $E $H $I $J $L $M] {
        tie_sources [dict get $s p] $y_vdda
        foreach i [sources [dict get $s p]] {
            via m1 m2 [lindex [dict get [dict get $s p] cols] $i] $y_vdda
        }
    }
    column $md1s 1 $y_vss
    set c_ns0 [lindex [dict get $md1n cols] 1]
    set c_ns1 [lindex [dict get $md1s cols] 0]
    segment m1 $c_ns0 [- $y_nmos 0.21] $c_ns1 [- $y_nmos 0.21] 0.23
    column $mp1ab 0 $y_vdda
    via m1 m2 [lindex [dict get $mp1ab cols] 0] $y_vdda
    column $mp1d 0 $y_vss
    column $mp1c 0 $y_vss
    column $ml12 0 $y_vss
    tie_sources $ml34 $y_vdda
    foreach i {0 2} {via m1 m2 [lindex [dict get $ml34 cols] $i] $y_vdda}
    column $me12 0 $y_vdda
    via m1 m2 [lindex [dict get $me12 cols] 0] $y_vdda
    tie_sources $me34 $y_vss

    # boosted domain to the B bar, the RSTH bar and the VDDA rail
    foreach {dev i} [list [dict get $G3 p] 1 [dict get $G4 p] 1 $mpc 1 $mpc 3 $mps 0 $mps 2 \
            $mps 4] {
        via m1 m2 [lindex [dict get $dev cols] $i] $y_bline
    }
    foreach {dev i} [list $mpr 1 $mpr 3 $mps 1 $mps 3] {
        via m1 m2 [lindex [dict get $dev cols] $i] $y_rline
    }
    segment m2 [+ $well_b0 0.555] $y_bline [- $well_b1 0.555] $y_bline 0.26
    segment m2 [lindex [dict get $mpr cols] 1] $y_rline [lindex [dict get $mps cols] 3] $y_rline 0.26
    foreach {dev i} [list $mpc 0 $mpc 2 $mpc 4 $mpr 0 $mpr 2 $mpr 4] {
        column $dev $i $y_vdda
        via m1 m2 [lindex [dict get $dev cols] $i] $y_vdda
    }

    # clamp: drains to the B bar along rn, sources to the VDDA rail, gate to B
    join_drains_m2 $mcl
    foreach i [sources $mcl] {
        column $mcl $i $y_vdda
        via m1 m2 [lindex [dict get $mcl cols] $i] $y_vdda
    }
    set y_clg [gate $mcl $x_clg]
    segment m1 $x_clg $y_clg $x_clg $rn 0.23
    via m1 m2 $x_clg $rn
    set x_cl_d [lindex [dict get $mcl cols] 1]
    segment m2 $x_cl_d $rn $x_clg $rn 0.26
    set x_b_link [- $x_cl 0.3]
    via m1 m2 $x_b_link $rn
    segment m1 $x_b_link $rn $x_b_link $y_bline 0.23
    via m1 m2 $x_b_link $y_bline
    segment m2 [- $well_b1 0.555] $y_bline [max $x_b_link $x_b_tap] $y_bline 0.26
    segment m2 $x_b_link $rn $x_cl_d $rn 0.26

    # MD1S gate to VDDA, right of its diffusion
    set x_md1s_gate [+ [lindex [dict get $md1s cols] 1] 0.6]
    set y_g [gate $md1s $x_md1s_gate]
    segment m1 $x_md1s_gate $y_g $x_md1s_gate $y_vdda 0.23
    via m1 m2 $x_md1s_gate $y_vdda

    # terminals by net
    foreach {s out in} [list $B DLI N1  $C DLB DLI  $D DL DLB  $E IB IN  $H DA LB  $I DC DA \
                            $J D DC  $L EI EN  $M EB EI  $G3 G3 LB  $G4 G4 P1_B] {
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
    dict lappend terminals EB [gate_terminal $mpd]
    dict lappend terminals G3 [gate_terminal $mpc]
    dict lappend terminals G4 [gate_terminal $mpr]
    dict lappend terminals RSTH [drain_terminal $mpr] [drain_terminal $mps] [drain_terminal $mpd]

    # steps between the channel and the row tracks
    # DLB leaves the channel right of MD4 for rn, up to MPS's gate (contacted over its first
    # column, left of MPD). P1 leaves right of MP1C for rp and comes back right of MA3.
    set x_dlb_gate [lindex [dict get $mps cols] 0]
    set y_dlb_gate [gate $mps $x_dlb_gate]
    dict lappend terminals DLB [list $x_dlb_step $t0]
    dict lappend terminals P1 [list $x_p1_step $t3]
    dict lappend terminals P1_B [list $x_p1_down $t2]
    segment m1 $x_dlb_step $t0 $x_dlb_step $rn 0.23
    via m1 m2 $x_dlb_step $t0
    via m1 m2 $x_dlb_step $rn
    segment m2 $x_dlb_step $rn $x_dlb_gate $rn 0.26
    segment m1 $x_dlb_gate $y_dlb_gate $x_dlb_gate $rn 0.23
    via m1 m2 $x_dlb_gate $rn
    segment m1 $x_p1_step $t3 $x_p1_step $rp 0.23
    via m1 m2 $x_p1_step $t3
    via m1 m2 $x_p1_step $rp
    segment m2 $x_p1_step $rp $x_p1_down $rp 0.26
    segment m1 $x_p1_down $rp $x_p1_down $t2 0.23
    via m1 m2 $x_p1_down $rp
    via m1 m2 $x_p1_down $t2
    dict lappend terminals D [list $x_d_via $t3]

    # nets on tracks
    # Left-edge assignment under the vertical constraints (a gate and a drain of two nets at
    # one x): LB below IN below EN. G3 and G4 are the outputs of MPC's and MPR's gate drivers.
    set track [dict create N1 $t0 DLB $t0 IB $t0 LB $t0 G4 $t0 IN $t1 EB $t1 DLI $t2 DL $t2 \
        EI $t2 DC $t2 P1_B $t2 RSTH $t2 P1 $t3 EN $t3 DA $t3 D $t3 G3 $t3]
    set reach [dict create IN 0 RSTH $width]
    dict for {name y} $track {
        net $y [dict get $terminals $name] [expr {[dict exists $reach $name] ? \
            [dict get $reach $name] : {}}]
    }

    # capacitor plates
    lassign [dict get $cb1 plate] p0 p1 p2 p3
    lassign [dict get $cb2 plate] q0 q1 q2 q3
    rectangle m3 [- $p2 0.5] $p1 [+ $q0 0.5] [+ $p1 1.9]
    lassign [dict get $cb1 capm] c0 c1 c2 c3
    lassign [dict get $cb2 capm] d0 d1 d2 d3
    rectangle m4 [- $c2 0.5] [- $c3 2.6] [+ $d0 0.5] [- $c3 0.3]
    via m3 m4 $x_b_tap [- $c3 1.4]
    segment m3 $x_b_tap [- $c3 1.4] $x_b_tap $y_bline 0.5
    via m2 m3 $x_b_tap $y_bline
    via m2 m3 $x_d_via $t3
    top_plate_tap $xcd $x_n1_tap [- $t0 0.5] 0 0.5
    via m2 m3 [+ [lindex [dict get $xcd capm] 2] 0.6] [+ $edge 0.6]

    # rails
    via_row 0.8 [- $width 0.8] $y_vss

    # net names
    # Inner nets labelled on their tracks, so that a bench can probe them on any drawing.
    dict for {name y} $track {
        if {$name in {IN RSTH P1_B}} continue
        set xs [lmap t [dict get $terminals $name] {lindex $t 0}]
        set x [+ [min {*}$xs] 0.4]
        box values $x $y $x $y
        label $name FreeSans 0.3um 0 0 0 c metal2
    }
    box values [+ $well_b0 0.955] $y_bline [+ $well_b0 0.955] $y_bline
    label B FreeSans 0.3um 0 0 0 c metal2

    # pins, in the schematic's order
    # The VDDA and VSS bands are those of rcb_ls, so that abutted leaves share them.
    pin IN input 0 [- $t1 0.25] 0.5 [+ $t1 0.25]
    pin VDDA power 0 [- $y_vdda 0.35] $width [+ $y_vdda 0.35]
    pin VSS ground 0 0.1 $width [+ $edge 0.8]
    pin RSTH output [- $width 0.5] [- $t2 0.25] $width [+ $t2 0.25]

    # outline and rails for the levels above
    set ::rcb_rstdrv_outline [dict create width $width height $height \
        vdda [list [- $y_vdda 0.35] [+ $y_vdda 0.35]] rsth $t2 in $t1 \
        vss [list 0.1 [+ $edge 0.8]]]
}

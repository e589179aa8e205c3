# Layout helpers

namespace path {::tcl::mathop ::tcl::mathfunc}

# grid and boxes, in microns
proc on_grid {v} {
    return [format %.3f [expr {round($v / 0.005) * 0.005}]]
}

proc rectangle {layer x1 y1 x2 y2} {
    box values [on_grid [min $x1 $x2]] [on_grid [min $y1 $y2]] \
        [on_grid [max $x1 $x2]] [on_grid [max $y1 $y2]]
    paint $layer
}

# box centred on a point
proc patch {layer x y wx {wy {}}} {
    if {$wy eq {}} {set wy $wx}
    rectangle $layer [- $x [/ $wx 2.0]] [- $y [/ $wy 2.0]] [+ $x [/ $wx 2.0]] [+ $y [/ $wy 2.0]]
}

# wire segment
# Horizontal or vertical. The ends run on by half the width so that segments meeting at a
# corner overlap.
proc segment {layer x1 y1 x2 y2 {w 0.23}} {
    set h [/ $w 2.0]
    rectangle $layer [- [min $x1 $x2] $h] [- [min $y1 $y2] $h] \
        [+ [max $x1 $x2] $h] [+ [max $y1 $y2] $h]
}

# via stack
# Magic's contact types include their least enclosure, and the pads add the directional overlap.
proc via {from to x y} {
    set stack {li m1 m2 m3 m4}
    for {set k [lsearch $stack $from]} {$k < [lsearch $stack $to]} {incr k} {
        switch [lindex $stack $k] {
            li {patch li $x $y 0.23; patch m1 $x $y 0.29; patch mcon $x $y 0.17}
            m1 {patch m1 $x $y 0.32; patch m2 $x $y 0.32; patch via1 $x $y 0.26}
            m2 {patch m2 $x $y 0.37; patch m3 $x $y 0.5; patch via2 $x $y 0.28}
            m3 {patch m3 $x $y 0.5; patch m4 $x $y 0.5; patch via3 $x $y 0.32}
        }
    }
}

# via1 row
proc via_row {x1 x2 y {h 0.26}} {
    rectangle via1 $x1 [- $y [/ $h 2.0]] $x2 [+ $y [/ $h 2.0]]
}

# transistor
# A kit device without guard ring or gate contacts, its diffusion's left edge at x and its
# channel-side edge at y (the top facing up in the NMOS row, the bottom facing down in the PMOS
# row). Returns the diffusion's extent and the x of each contact column and gate.
# The device is placed by the generator's own box, the diffusion plus 0.13 um of poly (NMOS)
# or 0.18 x 0.31 um (PMOS). Measuring the diffusion inside that box would also catch any
# diffusion already drawn where the generator first puts the device, and misplace it.
proc transistor {name type w l nf x y face} {
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$type $name w $w l $l nf $nf \
        guard 0 topc 0 botc 0 viagate 0
    lassign [dict get {nfet_01v8 {0 0.13} nfet_g5v0d10v5 {0 0.13} pfet_01v8 {0.18 0.31}
        pfet_g5v0d10v5 {0.18 0.31}} $type] mx my
    select cell $name
    lassign [select bbox] bx0 by0 bx1 by1
    set dx0 [+ $bx0 $mx]
    set dx1 [- $bx1 $mx]
    set yref [expr {$face eq "up" ? $by1 - $my : $by0 + $my}]
    box values $bx0 $by0 $bx0 $by0
    move to [on_grid [+ $bx0 [- $x $dx0]]] [on_grid [+ $by0 [- $y $yref]]]
    select clear

    # contact columns and gates
    set pitch [+ $l 0.29]
    set cols {}
    set gates {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend cols [on_grid [+ $x 0.145 [* $i $pitch]]]
        if {$i < $nf} {lappend gates [on_grid [+ $x 0.29 [/ $l 2.0] [* $i $pitch]]]}
    }
    set sign [expr {$face eq "up" ? 1 : -1}]
    return [dict create name $name x0 $x x1 [+ $x [- $dx1 $dx0]] yc $y \
        yf [- $y [* $sign $w]] sign $sign cols $cols gates $gates l $l w $w nf $nf]
}

# MIM capacitor
# A kit cap_mim_m3_1 with its capacitor (capm) lower-left corner at (x, y), mirrored left to
# right if flip is set (the kit puts the bottom plate's contact strip on the right). Returns
# the capm box and the bottom plate's (metal3) box.
proc capacitor {name w l x y {flip 0}} {
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $w l $l
    select cell $name
    if {$flip} {sideways}
    set bb [select bbox]
    select clear
    box values {*}$bb
    select area mimcap,mimcc
    lassign [select bbox] cx0 cy0 cx1 cy1
    select clear
    select area metal3
    lassign [select bbox] px0 py0 px1 py1
    select clear
    set dx [- $x $cx0]
    set dy [- $y $cy0]
    select cell $name
    box values [lindex $bb 0] [lindex $bb 1] [lindex $bb 0] [lindex $bb 1]
    move to [on_grid [+ [lindex $bb 0] $dx]] [on_grid [+ [lindex $bb 1] $dy]]
    select clear
    return [dict create capm [list $x $y [+ $x [- $cx1 $cx0]] [+ $y [- $cy1 $cy0]]] \
        plate [list [+ $px0 $dx] [+ $py0 $dy] [+ $px1 $dx] [+ $py1 $dy]]]
}

# top plate tap
# A metal4 tab from inside the top plate to via3 at (x, y), clear of the bottom plate, and a
# metal3 island down to metal2 through via2 at (x + dx, y + dy).
proc top_plate_tap {cap x y dx dy} {
    lassign [dict get $cap capm] cx0 cy0 cx1 cy1
    set xs [max [+ $cx0 0.5] [min $x [- $cx1 0.5]]]
    set ys [max [+ $cy0 0.5] [min $y [- $cy1 0.5]]]
    segment m4 $xs $ys $x $y 0.6
    segment m3 $x $y [+ $x $dx] [+ $y $dy] 0.5
    via m3 m4 $x $y
    via m2 m3 [+ $x $dx] [+ $y $dy]
}

# contact column to a level
# Metal1 from the middle of column i to y: a rail beyond the far edge, or a track.
proc column {dev i y} {
    set x [lindex [dict get $dev cols] $i]
    segment m1 $x [/ [+ [dict get $dev yc] [dict get $dev yf]] 2.0] $x $y 0.23
}

# poly contact
proc poly_contact {x y} {
    patch poly $x $y 0.33
    patch li $x $y 0.19 0.35
    patch pc $x $y 0.17
    patch m1 $x $y 0.29
    patch mcon $x $y 0.17
}

# gate contact
# The fingers listed (default all) run on into a poly bar on the channel side, clear of the
# source and drain contacts, with one contact at xg. Returns its y.
proc gate {dev xg {fingers {}}} {
    set l [dict get $dev l]
    set s [dict get $dev sign]
    set yc [dict get $dev yc]
    set gates [dict get $dev gates]
    if {$fingers eq {}} {set fingers [lsearch -all $gates *]}
    set yp [+ $yc [* $s 0.38]]
    set xa [- $xg 0.165]
    set xb [+ $xg 0.165]
    foreach i $fingers {
        set g [lindex $gates $i]
        rectangle poly [- $g [/ $l 2.0]] [+ $yc [* $s 0.05]] [+ $g [/ $l 2.0]] [+ $yc [* $s 0.3]]
        set xa [min $xa [- $g [/ $l 2.0]]]
        set xb [max $xb [+ $g [/ $l 2.0]]]
    }
    rectangle poly $xa [- $yp 0.165] $xb [+ $yp 0.165]
    poly_contact $xg $yp
    return $yp
}

# tap strip
# kind is ptap or ntap (5 V), ptap_lv or ntap_lv (1.8 V). Metal1 covers it unless metal is 0.
proc tap {kind x1 y1 x2 y2 {metal 1}} {
    lassign [dict get {ptap {mvpsd mvpsc} ntap {mvnsd mvnsc} ptap_lv {psd psc}
        ntap_lv {nsd nsc}} $kind] diffusion contact
    rectangle $diffusion $x1 $y1 $x2 $y2
    rectangle li $x1 $y1 $x2 $y2
    rectangle $contact [+ $x1 0.12] [+ $y1 0.12] [- $x2 0.12] [- $y2 0.12]
    if {$metal} {
        rectangle m1 $x1 $y1 $x2 $y2
        rectangle mcon [+ $x1 0.12] [+ $y1 0.12] [- $x2 0.12] [- $y2 0.12]
    }
}

# guard ring
# Four tap strips of width wd inside the box, with metal1 on the sides listed.
proc ring {kind x1 y1 x2 y2 wd {metal {s e w n}}} {
    tap $kind $x1 $y1 $x2 [+ $y1 $wd] [expr {"s" in $metal}]
    tap $kind $x1 [- $y2 $wd] $x2 $y2 [expr {"n" in $metal}]
    tap $kind $x1 $y1 [+ $x1 $wd] $y2 [expr {"w" in $metal}]
    tap $kind [- $x2 $wd] $y1 $x2 $y2 [expr {"e" in $metal}]
}

# port pin
# kind is input, output, power or ground. The pin is on metal2 unless another layer is given.
proc pin {name kind x1 y1 x2 y2 {layer m2}} {
    rectangle $layer $x1 $y1 $x2 $y2
    label $name FreeSans 0.3um 0 0 0 c [dict get {m2 metal2 m3 metal3 m4 metal4} $layer]
    port make
    switch $kind {
        power   {port $name class bidirectional; port $name use power}
        ground  {port $name class bidirectional; port $name use ground}
        default {port $name class $kind; port $name use signal}
    }
}

# source and drain columns
# One finger: drain left, source right. Even fingers: sources at the even columns (both
# ends), drains between. The gate contact goes over the last column, a source.
proc sources {dev} {
    set nf [dict get $dev nf]
    if {$nf == 1} {return 1}
    set out {}
    for {set i 0} {$i <= $nf} {incr i 2} {lappend out $i}
    return $out
}

proc drains {dev} {
    set nf [dict get $dev nf]
    if {$nf == 1} {return 0}
    set out {}
    for {set i 1} {$i < $nf} {incr i 2} {lappend out $i}
    return $out
}

# inverter-style pair
# An NMOS (face up at ytop) and a PMOS (face down at ybot) with their last drain columns at
# one x, the pair's left edge at x. n and p are {name type w l nf} or empty. Returns both
# devices, the drain x and the next free x.
proc pair {x ytop ybot n p} {
    set left 0
    set right 0
    foreach spec [list $n $p] {
        if {$spec eq {}} continue
        lassign $spec name type w l nf
        set pitch [+ $l 0.29]
        set dcol [expr {$nf == 1 ? 0 : $nf - 1}]
        set left [max $left [+ [* $dcol $pitch] 0.145]]
        set right [max $right [+ [* [- $nf $dcol] $pitch] 0.165]]
    }
    set xd [on_grid [+ $x $left]]
    set out [dict create xd $xd next [+ $xd $right] n {} p {}]
    foreach spec [list $n $p] side {n p} y [list $ytop $ybot] face {up down} {
        if {$spec eq {}} continue
        lassign $spec name type w l nf
        set dcol [expr {$nf == 1 ? 0 : $nf - 1}]
        set x0 [- $xd [* $dcol [+ $l 0.29]] 0.145]
        dict set out $side [transistor $name $type $w $l $nf $x0 $y $face]
    }
    return $out
}

# terminals
# Each is the {x y} where a metal1 line to a track starts.
proc column_terminal {dev i} {
    return [list [lindex [dict get $dev cols] $i] \
        [/ [+ [dict get $dev yc] [dict get $dev yf]] 2.0]]
}

proc drain_terminal {dev} {
    return [column_terminal $dev [lindex [drains $dev] end]]
}

proc gate_terminal {dev {xg {}} {fingers {}}} {
    if {$xg eq {}} {set xg [lindex [dict get $dev cols] end]}
    return [list $xg [gate $dev $xg $fingers]]
}

# net on a track
# Metal1 from each terminal to the metal2 track at y, a via at each, the track from the
# first to the last terminal and on to each x in reach (a pin at an edge, a via up).
proc net {y terminals {reach {}}} {
    set xs {}
    foreach t $terminals {
        lassign $t x y0
        segment m1 $x $y0 $x $y 0.23
        via m1 m2 $x $y
        lappend xs $x
    }
    set xa [min {*}$xs]
    set xb [max {*}$xs]
    segment m2 $xa $y $xb $y 0.26
    foreach r $reach {
        rectangle m2 $r [- $y 0.13] [expr {abs($r - $xa) < abs($r - $xb) ? $xa : $xb}] [+ $y 0.13]
    }
}

# drains joined by a metal1 bar
proc join_drains {dev y} {
    set cols [dict get $dev cols]
    set ds [drains $dev]
    if {[llength $ds] < 2} return
    foreach i $ds {column $dev $i $y}
    segment m1 [lindex $cols [lindex $ds 0]] $y [lindex $cols [lindex $ds end]] $y 0.26
}

# drains joined by a metal2 bar
# Across the middle of the diffusion, over the source columns, for a row too short for a
# metal1 bar in the channel.
proc join_drains_m2 {dev} {
    set cols [dict get $dev cols]
    set ds [drains $dev]
    if {[llength $ds] < 2} return
    set y [/ [+ [dict get $dev yc] [dict get $dev yf]] 2.0]
    foreach i $ds {via m1 m2 [lindex $cols $i] $y}
    segment m2 [lindex $cols [lindex $ds 0]] $y [lindex $cols [lindex $ds end]] $y 0.26
}

# sources to a rail
proc tie_sources {dev y} {
    foreach i [sources $dev] {column $dev $i $y}
}

# MIM unit
# A cap_mim_m3_1 square of side s, lower-left corner at (x, y), on a metal3 bottom plate
# drawn beforehand, since painting metal3 later would erase the capacitor. Its top plate
# (metal4) covers the contact. Returns the capm box.
proc mim_unit {x y s} {
    rectangle mimcap $x $y [+ $x $s] [+ $y $s]
    rectangle mimcc [+ $x 0.2] [+ $y 0.2] [- [+ $x $s] 0.2] [- [+ $y $s] 0.2]
    rectangle m4 [+ $x 0.195] [+ $y 0.195] [- [+ $x $s] 0.195] [- [+ $y $s] 0.195]
    return [list $x $y [+ $x $s] [+ $y $s]]
}

# two nets exchange tracks
# Net P runs on metal2 at ya left of x and at yb right of it, stepping at x. Net Q runs at
# yb left of x - d and at ya right of x + d, and passes under P's step on metal1 at ym,
# between ya and yb. Draws the step and Q's crossing, not the tracks.
proc swap_tracks {x ya ym yb d} {
    segment m2 $x $ya $x $yb 0.26
    segment m2 [- $x $d] $yb [- $x $d] $ym 0.26
    segment m2 [+ $x $d] $ym [+ $x $d] $ya 0.26
    via m1 m2 [- $x $d] $ym
    via m1 m2 [+ $x $d] $ym
    segment m1 [- $x $d] $ym [+ $x $d] $ym 0.23
}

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

# instance by its origin
# A drawn leaf with its own (0, 0) at (x, y), whatever its contents' extent, named as in the
# schematic.
proc place_origin {cell name x y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent $x $y
    identify $name
    select clear
}

# a leaf's own point in the parent's coordinates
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

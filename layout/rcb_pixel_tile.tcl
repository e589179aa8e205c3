# rcb_pixel_tile layout

# Three pixels abutted left to right, as in a row of the array: each one's column line on metal3
# at 10 um from the next, the row lines joined above them on metal4.
proc draw_rcb_pixel_tile {} {
    puts "rcb_pixel_tile: pixels"
    foreach name {COL RST TX SEL PD VDDA VSS} {dict set pins $name [pin_box rcb_pixel $name]}
    lassign [cell_box rcb_pixel] - - pitch height
    box values 0 0 $pitch $height
    select area metal3
    lassign [select bbox] sx0 - sx1 -
    select clear
    load rcb_pixel_tile
    for {set k 1} {$k <= 3} {incr k} {
        place rcb_pixel X$k [* [- $k 1] $pitch] 0
    }
    set width [* 3 $pitch]
    puts "rcb_pixel_tile: cell [format %.3f $width] x [format %.3f $height] um"

    # row lines
    # Each pixel's RST, TX and SEL stub up to a metal4 line across the tile, through a metal3
    # jog where the line sits off the stub: metal4 pads need 0.3 um between lines.
    set lines {}
    foreach {name xs y4} {RST 0.6 4.95 TX 0.6 6.2 SEL 1.3 3.6} {
        lassign [dict get $pins $name] x0 y0 x1 y1
        set x [- $x1 $xs]
        set y [/ [+ $y0 $y1] 2.0]
        for {set k 0} {$k < 3} {incr k} {
            set dx [* $k $pitch]
            via m2 m3 [+ $x $dx] $y
            segment m3 [+ $x $dx] $y [+ $x $dx] $y4 0.5
            via m3 m4 [+ $x $dx] $y4
        }
        lappend lines $name $y4
    }

    # pins, in the schematic's order
    # Each pixel's column at the top edge and its photodiode, then the lines over the whole width.
    for {set k 1} {$k <= 3} {incr k} {
        set dx [* [- $k 1] $pitch]
        top_pin COL$k output [+ $sx0 $dx] [+ $sx1 $dx] $height
    }
    foreach {name y4} $lines {
        pin $name input 0 [- $y4 0.15] $width [+ $y4 0.15] m4
    }
    lassign [dict get $pins PD] x0 y0 x1 y1
    for {set k 1} {$k <= 3} {incr k} {
        set dx [* [- $k 1] $pitch]
        pin PD$k input [+ $x0 $dx] $y0 [+ $x1 $dx] $y1
    }
    lassign [dict get $pins VDDA] x0 y0 x1 y1
    pin VDDA power 0 $y0 $width $y1
    lassign [dict get $pins VSS] x0 y0 x1 y1
    pin VSS ground 0 $y0 $width $y1
}

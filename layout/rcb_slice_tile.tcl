# rcb_slice_tile layout

# Three slices abutted left to right, as in the array: the lines across join at the edges.
proc draw_rcb_slice_tile {} {
    puts "rcb_slice_tile: slices"
    set lines {VBN VBB VBP BST BSTB SHR SHRB SHS SHSB VDDA VSS}
    foreach name [concat {COL OUTR OUTS} $lines] {dict set pins $name [pin_box rcb_slice $name]}
    set pitch [lindex [cell_box rcb_slice] 2]
    load rcb_slice_tile
    for {set k 1} {$k <= 3} {incr k} {
        place rcb_slice X$k [* [- $k 1] $pitch] 0
    }
    set width [* 3 $pitch]
    puts "rcb_slice_tile: cell [format %.3f $width] um wide"

    # pins, in the schematic's order
    # Each slice's column and outputs, then the shared lines over the whole width.
    foreach {name kind layer} {COL input m3 OUTR output m3 OUTS output m3} {
        lassign [dict get $pins $name] x0 y0 x1 y1
        for {set k 1} {$k <= 3} {incr k} {
            set dx [* [- $k 1] $pitch]
            pin $name$k $kind [+ $x0 $dx] $y0 [+ $x1 $dx] $y1 $layer
        }
    }
    foreach name $lines {
        lassign [dict get $pins $name] x0 y0 x1 y1
        set kind [expr {$name eq "VDDA" ? "power" : $name eq "VSS" ? "ground" : "input"}]
        set layer [expr {$name in {SHR SHRB SHS SHSB} ? "m3" : "m2"}]
        pin $name $kind 0 $y0 $width $y1 $layer
    }
}

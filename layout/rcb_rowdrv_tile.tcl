# rcb_rowdrv_tile layout

proc draw_rcb_rowdrv_tile {} {
    puts "rcb_rowdrv_tile: pairs"
    load rcb_rowdrv_tile

    # Two pairs of rows abutted at the 20 um pitch, rows 0 to 3 from the bottom. The straps
    # run on from one pair to the next.
    set height [dict get $::rcb_rowdrv2_outline height]
    foreach k {0 1} {
        place_origin rcb_rowdrv2 X$k 0 [* $k $height]
    }

    # pins
    # The pairs' row pins renamed by row; the straps once, over both pairs.
    foreach k {0 1} {
        set dy [* $k $height]
        foreach p $::rcb_rowdrv2_pins {
            lassign $p name kind x1 y1 x2 y2 layer
            if {$kind in {power ground}} {
                if {$k == 0} {pin $name $kind $x1 $y1 $x2 [* 2 $height] $layer}
                continue
            }
            regexp {^(.*)([01])$} $name -> base r
            pin $base[+ [* 2 $k] $r] $kind $x1 [+ $y1 $dy] $x2 [+ $y2 $dy] $layer
        }
    }
}

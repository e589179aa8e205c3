# rcb_rowdrv_tile layout

proc draw_rcb_rowdrv_tile {} {
    puts "rcb_rowdrv_tile: rows"
    load rcb_rowdrv_tile

    # Three rows abutted at the 10 um pitch, rows 0 to 2 from the bottom. The straps run on
    # from one row to the next.
    set height [dict get $::rcb_rowdrv_outline height]
    foreach r {0 1 2} {
        place_origin rcb_rowdrv X$r 0 [* $r $height]
    }

    # pins
    # The rows' pins named by row; the straps once, over the three rows.
    foreach r {0 1 2} {
        set dy [* $r $height]
        foreach p $::rcb_rowdrv_pins {
            lassign $p name kind x1 y1 x2 y2 layer
            if {$kind in {power ground}} {
                if {$r == 0} {pin $name $kind $x1 $y1 $x2 [* 3 $height] $layer}
                continue
            }
            pin $name$r $kind $x1 [+ $y1 $dy] $x2 [+ $y2 $dy] $layer
        }
    }
}

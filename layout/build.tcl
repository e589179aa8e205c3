# RecolBoost layout build

# Run from the project root (make layout). Each leaf's procedure is in layout/CELL.tcl; the cells
# are drawn in this order, leaves first, and written to build/layout/CELL.gds. Any error ends Magic
# with exit status 1.
set cells {rcb_ls rcb_linedrv rcb_rstdrv rcb_rowdrv rcb_rowdrv_tile rcb_pixel rcb_pixel_tile
    rcb_colsink rcb_bias rcb_sh rcb_outpair rcb_slice rcb_slice_tile rcb_ctrl}

if {[catch {
    puts "layout: sourcing"
    source layout/lib.tcl
    foreach cell $cells {source layout/$cell.tcl}
    units microns
    drc off
    file mkdir build/layout
    foreach cell $cells {
        draw_$cell
        gds write build/layout/$cell.gds
        puts "layout: wrote build/layout/$cell.gds"
    }
} err]} {
    puts stderr "layout: $err"
    puts stderr $::errorInfo
    exit 1
}
quit -noprompt

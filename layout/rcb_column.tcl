# RecolBoost column layout

# Run from the project root (make layout); every error ends Magic with exit status 1.
if {[catch {
    # helpers and leaves
    puts "layout: sourcing"
    source layout/lib.tcl
    source layout/rcb_ls.tcl
    source layout/rcb_rstdrv.tcl
    source layout/rcb_pixel.tcl
    source layout/rcb_colsink.tcl
    source layout/rcb_bias.tcl
    source layout/rcb_sh.tcl
    source layout/rcb_outpair.tcl
    units microns
    drc off
    file mkdir build/layout

    # level shifter
    draw_rcb_ls
    gds write build/layout/rcb_ls.gds
    puts "layout: wrote build/layout/rcb_ls.gds"

    # RST driver
    draw_rcb_rstdrv
    gds write build/layout/rcb_rstdrv.gds
    puts "layout: wrote build/layout/rcb_rstdrv.gds"

    # pixel
    draw_rcb_pixel
    gds write build/layout/rcb_pixel.gds
    puts "layout: wrote build/layout/rcb_pixel.gds"

    # column sink
    draw_rcb_colsink
    gds write build/layout/rcb_colsink.gds
    puts "layout: wrote build/layout/rcb_colsink.gds"

    # bias
    draw_rcb_bias
    gds write build/layout/rcb_bias.gds
    puts "layout: wrote build/layout/rcb_bias.gds"

    # sample-and-hold
    draw_rcb_sh
    gds write build/layout/rcb_sh.gds
    puts "layout: wrote build/layout/rcb_sh.gds"

    # output pair
    draw_rcb_outpair
    gds write build/layout/rcb_outpair.gds
    puts "layout: wrote build/layout/rcb_outpair.gds"
} err]} {
    puts stderr "layout: $err"
    puts stderr $::errorInfo
    exit 1
}
quit -noprompt

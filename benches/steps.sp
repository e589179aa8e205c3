RecolBoost steps bench
.param vlogic=1.8 blen=6 i500=8.62n
.include rcb_top.spice

* light
* A current through each whole row, changed near the end of each transfer (cycle 88, TX falls at 90),
* once the well is empty, so a row's charge is its current times the 2 us row. I500 gives a 500 mV FD
* step. The rows are dark (discarded), dark, 500 mV, dark, 100 mV and 250 mV: rows 1 and 3 are true
* dark rows after a dark and after a lit row. Their FD steps (fd_dark_after_dark_mv and
* fd_dark_after_lit_mv) are the transfer gate's own charge: the gate's feed-through cancels between
* its edges, and after a lit row the few electrons that the closing gate pushed into the well come back.
IL s 0 pwl(0 0 2955n 0 2956n {i500} 4955n {i500} 4956n 0 6955n 0 6956n {i500*0.2}
+ 8955n {i500*0.2} 8956n {i500*0.5} 10955n {i500*0.5} 10956n 0)

* one channel
XA rst_l tx_l sel_l bst_l shr_l shs_l s col outr outs vdda vdl 0 rcb_harness

* solver
* reltol 1e-5 and a 1 ns maximum step keep the 1 mV band clear of numerical noise.
.options reltol=1e-5 method=gear
.tran 0.2n 12.1u 0 1n

* waveforms for recolboost.post steps
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
run
let tx = v(xa.txh)
let shs = v(xa.xcol.shs)
let shr = v(xa.xcol.shr)
let hs = v(xa.xcol.hs)
let hr = v(xa.xcol.hr)
let fd = v(xa.xcol.xpix_fd)
wrdata steps.txt tx shs shr hs hr fd
.endc
.end

RecolBoost steps bench
.param vlogic=1.8 blen=6 i500=8.62n
.include rcb_top.spice

* light
* A current through each whole row, changed 5 ns after each TX falls (cycle 90, the gate shut), so a
* row's charge is its current times the 2 us row, all of it collected in the well between two transfers
* and none of it reaching FD in another row. I500 gives a 500 mV FD step. The rows are dark (discarded), dark,
* 500 mV, dark, 100 mV and 250 mV: rows 1 and 3 are true dark rows after a dark and after a lit row.
* Their FD steps (fd_dark_after_dark_mv, fd_dark_after_lit_mv) are the transfer gate's own charge: its
* feed-through cancels between its two edges, and the electrons that its closing pushed back into the
* well come out at the next transfer. After a lit row, where FD sat ~0.5 V lower under the open gate,
* more were pushed back than a dark row pushes, so its dark step is a few mV (lag).
IL s 0 pwl(0 0 2955n 0 2956n {i500} 4955n {i500} 4956n 0 6955n 0 6956n {i500*0.2} 8955n {i500*0.2} 8956n
+ {i500*0.5} 10955n {i500*0.5} 10956n 0)
ILO so 0 pwl(0 0 2955n 0 2956n {321*i500} 4955n {321*i500} 4956n 0 6955n 0 6956n {321*i500*0.2} 8955n
+ {321*i500*0.2} 8956n {321*i500*0.5} 10955n {321*i500*0.5} 10956n 0)

* one channel
XA rst_l tx_l sel_l bst_l shr_l shs_l s so col outr outs vdda vdda vdda vdl vdda vdl 0 rcb_harness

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
let shs = v(xa.xcol.shsf)
let shr = v(xa.xcol.shrf)
let hs = v(xa.xcol.xsl.hs)
let hr = v(xa.xcol.xsl.hr)
let fd = v(xa.xcol.xpix.fd)
wrdata steps.txt tx shs shr hs hr fd
.endc
.end

RecolBoost streak bench
.param vlogic=1.8 blen=6 i500=8.62n
.include rcb_top.spice

* light
* The column under test is dark in both arrays. In array a the other 319 columns (and the replicas) take a
* 500 mV step in rows 1 and 2, so row 2 steps after a lit row; in array b they stay dark. Each current
* runs through a whole row, changed 5 ns after TX falls, as in the steps bench.
ILO soa 0 pwl(0 0 955n 0 956n {321*i500} 4955n {321*i500} 4956n 0)

* two arrays on the same controls
XA rst_l tx_l sel_l bst_l shr_l shs_l sa soa cola outra outsa vdda vdda vdda vdl vdda vdl 0 rcb_harness
XB rst_l tx_l sel_l bst_l shr_l shs_l sb sob colb outrb outsb vdda vdda vdda vdl vdda vdl 0 rcb_harness

* solver
* reltol 1e-5 and a 1 ns maximum step, as the decks that judge 1 mV: the figure is a fraction of one.
.options reltol=1e-5 method=gear
.tran 0.2n 6.1u 0 1n

* waveforms for recolboost.post streak
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
run
let shs = v(xa.xcol.shsf)
let outr_a = v(outra)
let outs_a = v(outsa)
let outr_b = v(outrb)
let outs_b = v(outsb)
wrdata streak.txt shs outr_a outs_a outr_b outs_b
.endc
.end

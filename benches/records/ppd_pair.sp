RecolBoost photodiode record: two identical channels in one deck (R18)
* Two channels on the same sequencer and the same light per row, with different histories: channel A's
* light comes on at 0.3 us and B's at 0.6 us, in the discarded row 0, and both stay constant after
* that (a 250 mV FD step a row). Rows 2 and 3 must then read the same CDS value; what the two differ
* by is the solver's and the photodiode model's numerical noise (recolboost.ppd pair).
.param vlogic=1.8 blen=6 i100=1.724n
.include ../rcb_top.spice
ILA sa 0 pwl(0 0 300n 0 301n {i100*2.5})
ILAO sao 0 pwl(0 0 300n 0 301n {321*i100*2.5})
ILB sb 0 pwl(0 0 600n 0 601n {i100*2.5})
ILBO sbo 0 pwl(0 0 600n 0 601n {321*i100*2.5})
XA rst_l tx_l sel_l bst_l shr_l shs_l sa sao cola outra outsa vdda vdda vdda vdl vdda vdl 0 rcb_harness
XB rst_l tx_l sel_l bst_l shr_l shs_l sb sbo colb outrb outsb vdda vdda vdda vdl vdda vdl 0 rcb_harness
* the solver of the decks that judge 1 mV
.options reltol=1e-5 method=gear gmin=1e-15
.tran 0.2n 8.1u 0 1n
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
run
let tx = v(xa.txh)
let shs = v(xa.xcol.shsf)
let outr_a = v(outra)
let outs_a = v(outsa)
let outr_b = v(outrb)
let outs_b = v(outsb)
wrdata ppd_pair.txt tx shs outr_a outs_a outr_b outs_b
.endc
.end

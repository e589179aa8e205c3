RecolBoost model settle bench
.param vlogic=1.8 blen=6 isig=8.62n
.include rcb_top.spice
* light, as in the settle bench
.param k_tt=1 k_cold=1.02 k_ss=1 k_ff=1
BL1 sb 0 I = {isig}*((temper > 50) ? (({vdd} > 3.3) ? {k_ff} : {k_ss}) : ((temper < 0) ? {k_cold} : {k_tt}))*pwl(time, 0, 0, 0.955e-6, 0, 0.956e-6, 1, 2.955e-6, 1, 2.956e-6, 0, 1, 0)
BL1O sbo 0 I = 321*{isig}*((temper > 50) ? (({vdd} > 3.3) ? {k_ff} : {k_ss}) : ((temper < 0) ? {k_cold} : {k_tt}))*pwl(time, 0, 0, 0.955e-6, 0, 0.956e-6, 1, 2.955e-6, 1, 2.956e-6, 0, 1, 0)
BL2 sn 0 I = {isig}*((temper > 50) ? (({vdd} > 3.3) ? {k_ff} : {k_ss}) : ((temper < 0) ? {k_cold} : {k_tt}))*pwl(time, 0, 0, 0.955e-6, 0, 0.956e-6, 1, 2.955e-6, 1, 2.956e-6, 0, 1, 0)
BL2O sno 0 I = 321*{isig}*((temper > 50) ? (({vdd} > 3.3) ? {k_ff} : {k_ss}) : ((temper < 0) ? {k_cold} : {k_tt}))*pwl(time, 0, 0, 0.955e-6, 0, 0.956e-6, 1, 2.955e-6, 1, 2.956e-6, 0, 1, 0)
* the settle bench's two channels
* Its boost-off copy loads the sequencer's kit buffers as there, so the controls carry the settle bench's
* loads; only the boosted channel is read.
XB rst_l tx_l sel_l bst_l shr_l shs_l sb sbo colb outrb outsb vdda vdda vdda vdl vdda vdl 0 rcb_harness
XBOFF 0 0 0 vdls vdls bst_off sky130_fd_sc_hd__buf_2
XN rst_l tx_l sel_l bst_off shr_l shs_l sn sno coln outrn outsn vdda vdda vdda vdl vdda vdl 0 rcb_harness
* gmin 1e-15, as in the settle bench (FD's junction gmin would read as a tail)
.options reltol=1e-5 method=gear gmin=1e-15
.tran 0.2n 4.1u 0 1n
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
run
let tx_b = v(xb.txh)
let shs_b = v(xb.xcol.shsf)
let shr_b = v(xb.xcol.shrf)
let hs_b = v(xb.xcol.xsl.hs)
let hr_b = v(xb.xcol.xsl.hr)
let fd_b = v(xb.xcol.xpix.fd)
wrdata model_settle.txt tx_b shs_b shr_b hs_b hr_b fd_b
.endc
.end

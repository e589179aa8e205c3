RecolBoost settle record against TX edge skew (R19)
* The settle bench on PWL controls from kit buffers, with both TX pulses moved by txshift against
* every other control (run at -1, 0 and +1 ns with --at); settle_ns must move by less than 2 %.
.param vlogic=1.8 blen=6 isig=8.62n txshift=0
.include rcb_pwltop.spice

* light, as in the settle bench
* TX moves by at most a few ns here, so the light still starts after the first row's TX falls.
.param k_tt=1 k_cold=1.02 k_ss=1 k_ff=1
BL1 sb 0 I = {isig}*((temper > 50) ? (({vdd} > 3.3) ? {k_ff} : {k_ss}) : ((temper < 0) ? {k_cold} : {k_tt}))*pwl(time, 0, 0, 0.955e-6, 0, 0.956e-6, 1, 2.955e-6, 1, 2.956e-6, 0, 1, 0)
BL1O sbo 0 I = 321*{isig}*((temper > 50) ? (({vdd} > 3.3) ? {k_ff} : {k_ss}) : ((temper < 0) ? {k_cold} : {k_tt}))*pwl(time, 0, 0, 0.955e-6, 0, 0.956e-6, 1, 2.955e-6, 1, 2.956e-6, 0, 1, 0)
BL2 sn 0 I = {isig}*((temper > 50) ? (({vdd} > 3.3) ? {k_ff} : {k_ss}) : ((temper < 0) ? {k_cold} : {k_tt}))*pwl(time, 0, 0, 0.955e-6, 0, 0.956e-6, 1, 2.955e-6, 1, 2.956e-6, 0, 1, 0)
BL2O sno 0 I = 321*{isig}*((temper > 50) ? (({vdd} > 3.3) ? {k_ff} : {k_ss}) : ((temper < 0) ? {k_cold} : {k_tt}))*pwl(time, 0, 0, 0.955e-6, 0, 0.956e-6, 1, 2.955e-6, 1, 2.956e-6, 0, 1, 0)

* boosted channel and boost-off copy, as in the settle bench
XB rst_l tx_l sel_l bst_l shr_l shs_l sb sbo colb outrb outsb vdda vdda vdda vdl vdda vdl 0 rcb_harness
XBOFF 0 0 0 vdls vdls bst_off sky130_fd_sc_hd__buf_2
XN rst_l tx_l sel_l bst_off shr_l shs_l sn sno coln outrn outsn vdda vdda vdda vdl vdda vdl 0 rcb_harness

* solver, as in the settle bench
.options reltol=1e-5 method=gear gmin=1e-15
.tran 0.2n 4.1u 0 1n

* waveforms for recolboost.post settle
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
let vbn_b = v(xb.xcol.vbnf)
let vbb_b = v(xb.xcol.vbbf)
let col_b = v(colb)
let bst_b = v(xb.xcol.bstf)
let tx_n = v(xn.txh)
let shs_n = v(xn.xcol.shsf)
let shr_n = v(xn.xcol.shrf)
let hs_n = v(xn.xcol.xsl.hs)
let hr_n = v(xn.xcol.xsl.hr)
let fd_n = v(xn.xcol.xpix.fd)
wrdata settle.txt tx_b shs_b shr_b hs_b hr_b fd_b vbn_b vbb_b col_b bst_b tx_n shs_n shr_n hs_n hr_n fd_n
.endc
.end

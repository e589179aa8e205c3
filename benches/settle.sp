RecolBoost settle bench
.param vlogic=1.8 blen=6 isig=8.62n
.include rcb_top.spice

* light
* A current through the second row for a 500 mV FD step, from 5 ns after the first row's TX falls
* (cycle 90, the gate shut) to the same point of the second's, so its charge is the current times 2 us,
* all of it collected in the well between the two transfers. The first row is dark, so the hold cap and
* the column swing the whole step, the harder case for settling. FD's capacitance moves a little with
* the corner (481 mV at fs_cold for one current), so the current is scaled per corner from this bench's
* fd_step_mv, the corners told apart by temperature and supply.
.param k_tt=1 k_cold=1.02 k_ss=1 k_ff=1
* A pwl in a B-source extrapolates past its last point, hence the point at 1 s.
BL1 sb 0 I = {isig}*((temper > 50) ? (({vdd} > 3.3) ? {k_ff} : {k_ss}) : ((temper < 0) ? {k_cold} : {k_tt}))*pwl(time, 0, 0, 0.955e-6, 0, 0.956e-6, 1, 2.955e-6, 1, 2.956e-6, 0, 1, 0)
BL1O sbo 0 I = 321*{isig}*((temper > 50) ? (({vdd} > 3.3) ? {k_ff} : {k_ss}) : ((temper < 0) ? {k_cold} : {k_tt}))*pwl(time, 0, 0, 0.955e-6, 0, 0.956e-6, 1, 2.955e-6, 1, 2.956e-6, 0, 1, 0)
BL2 sn 0 I = {isig}*((temper > 50) ? (({vdd} > 3.3) ? {k_ff} : {k_ss}) : ((temper < 0) ? {k_cold} : {k_tt}))*pwl(time, 0, 0, 0.955e-6, 0, 0.956e-6, 1, 2.955e-6, 1, 2.956e-6, 0, 1, 0)
BL2O sno 0 I = 321*{isig}*((temper > 50) ? (({vdd} > 3.3) ? {k_ff} : {k_ss}) : ((temper < 0) ? {k_cold} : {k_tt}))*pwl(time, 0, 0, 0.955e-6, 0, 0.956e-6, 1, 2.955e-6, 1, 2.956e-6, 0, 1, 0)

* boosted channel
XB rst_l tx_l sel_l bst_l shr_l shs_l sb sbo colb outrb outsb vdda vdda vdda vdl vdda vdl 0 rcb_harness

* boost-off copy
* Its BST input is held low by a kit buffer with its input at VSS, as the sequencer drives it with
* boost_len = 0.
XBOFF 0 0 0 vdls vdls bst_off sky130_fd_sc_hd__buf_2
XN rst_l tx_l sel_l bst_off shr_l shs_l sn sno coln outrn outsn vdda vdda vdda vdl vdda vdl 0 rcb_harness

* solver
* reltol 1e-5 and a 1 ns maximum step keep the 1 mV band clear of numerical noise.
* gmin is 1e-15 because ngspice's default 1 pS across each of FD's two junctions drew ~5 pA, a fall of
* ~0.14 mV/us that would read as a tail. The kit's own leakage on FD is far below (fd_drift_mv_per_us).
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

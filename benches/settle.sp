RecolBoost settle bench: signal-sample settling after a 500 mV diffusion step, with and without boost
* Two identical channels side by side on one sequencer: XB with the default boost length, XN with its
* boost input held off (boost_len = 0). Two rows; the figures come from the second. The post script
* (recolboost.post settle) measures settle_ns and settle_noboost_ns from TX rising at the pixel gate, the
* boost ratio, HR's residual at the reset-sample edge (R4), the FD step, the VBN/VBB excursions and
* FD's drift (its slope over the 300 ns before the settling measurement takes its final value).
* Solver: reltol 1e-5 and a 1 ns maximum step, so the 1 mV band is not numerical noise (R6).
.param vlogic=1.8 blen=6 qsig=14.2f
.include rcb_top.spice
* Light: the charge for a 500 mV FD step, integrated in the second row while TX is off (0.3-0.6 us of the
* row). The first row is dark, so HS holds the dark level when the signal sample starts: the hold cap and
* the column both swing the whole step, the harder case for settling.
* FD's capacitance and the transfer gate's pedestal move with process, supply and temperature (450 to
* 505 mV for one charge on the extracted column), so the light is scaled per corner, told apart by
* temperature and supply: cold (fs_cold and sf_cold share one factor), hot at 3.0 V, hot at 3.6 V, and
* typical. The factors come from this bench's fd_step_mv at each corner; the row fd_step holds the step
* at 500 mV +- 5 % (a pwl in a B-source extrapolates past its last point, hence the point at 1 s).
.param k_tt=1.038 k_cold=1.087 k_ss=1.060 k_ff=0.991
BL1 sb 0 I = {qsig/300n}*((temper > 50) ? (({vdd} > 3.3) ? {k_ff} : {k_ss}) : ((temper < 0) ? {k_cold} : {k_tt}))*pwl(time, 0, 0, 2.35e-6, 0, 2.351e-6, 1, 2.65e-6, 1, 2.651e-6, 0, 1, 0)
BL2 sn 0 I = {qsig/300n}*((temper > 50) ? (({vdd} > 3.3) ? {k_ff} : {k_ss}) : ((temper < 0) ? {k_cold} : {k_tt}))*pwl(time, 0, 0, 2.35e-6, 0, 2.351e-6, 1, 2.65e-6, 1, 2.651e-6, 0, 1, 0)
XB rst_l tx_l sel_l bst_l shr_l shs_l sb colb outrb outsb vdda vdl 0 rcb_harness
* The boost-off copy: the same controls, but its BST input held low by a kit buffer whose input is tied to
* VSS, which is what the sequencer drives with boost_len = 0.
XBOFF 0 0 0 vdls vdls bst_off sky130_fd_sc_hd__buf_2
XN rst_l tx_l sel_l bst_off shr_l shs_l sn coln outrn outsn vdda vdl 0 rcb_harness
* gmin 1e-15: ngspice puts gmin across every junction, and at its default 1 pS the two junctions on FD
* (RST source, TX drain) drew 2 pS x V(FD), ~5 pA, a fall of ~0.14 mV/us that the settling measurement
* would take for a tail. The kit's own junction leakage on FD is far below that (see fd_drift_mv_per_us).
.options reltol=1e-5 method=gear gmin=1e-15
.tran 0.2n 4.1u 0 1n
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
run
let tx_b = v(xb.txh)
let shs_b = v(xb.xcol.shs)
let shr_b = v(xb.xcol.shr)
let hs_b = v(xb.xcol.hs)
let hr_b = v(xb.xcol.hr)
let fd_b = v(xb.xcol.xpix_fd)
let vbn_b = v(xb.xcol.vbn)
let vbb_b = v(xb.xcol.vbb)
let tx_n = v(xn.txh)
let shs_n = v(xn.xcol.shs)
let shr_n = v(xn.xcol.shr)
let hs_n = v(xn.xcol.hs)
let hr_n = v(xn.xcol.hr)
let fd_n = v(xn.xcol.xpix_fd)
wrdata settle.txt tx_b shs_b shr_b hs_b hr_b fd_b vbn_b vbb_b tx_n shs_n shr_n hs_n hr_n fd_n
.endc
.end

RecolBoost settle record on PWL controls, reltol 1e-5 (R6)
* The settle bench with its controls from PWL sources through kit buffers in place of the co-simulated
* sequencer (whose bridge edges stopped a tenfold tighter solver before), once at the bench's reltol
* and once tenfold tighter; settle_ns must move by less than 2 %.
.param vlogic=1.8 blen=6 isig=8.62n txshift=0
.include rcb_pwltop.spice
* Light: a current through the second row for a 500 mV FD step, from 5 ns after the first row's TX falls
* to the same point of the second's, its charge the current times 2 us.
* The first row is dark, so HS holds the dark level when the signal sample starts: the hold cap and the
* column both swing the whole step. One current: the record runs at tt only.
ILB sb 0 pwl(0 0 0.955u 0 0.956u {isig} 2.955u {isig} 2.956u 0)
ILBO sbo 0 pwl(0 0 0.955u 0 0.956u {321*isig} 2.955u {321*isig} 2.956u 0)
ILN sn 0 pwl(0 0 0.955u 0 0.956u {isig} 2.955u {isig} 2.956u 0)
ILNO sno 0 pwl(0 0 0.955u 0 0.956u {321*isig} 2.955u {321*isig} 2.956u 0)
XB rst_l tx_l sel_l bst_l shr_l shs_l sb sbo colb outrb outsb vdda vdda vdda vdl vdda vdl 0 rcb_harness
* The boost-off copy: the same controls, but its BST input held low by a kit buffer whose input is tied to
* VSS, which is what the sequencer drives with boost_len = 0.
XBOFF 0 0 0 vdls vdls bst_off sky130_fd_sc_hd__buf_2
XN rst_l tx_l sel_l bst_off shr_l shs_l sn sno coln outrn outsn vdda vdda vdda vdl vdda vdl 0 rcb_harness
.options reltol=1e-5 method=gear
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

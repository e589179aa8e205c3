RecolBoost power bench
.param vlogic=1.8 blen=6 i100=1.724n
.include rcb_top.spice

* supply branches
* The column under test (pixel and slice), the other columns, the row driver and the array controls each
* from their own source, 0.5 ohm and decoupled as VDDA and VDL, so the split is measured. The other
* columns are not counted.
VCOL vcol_s 0 {vdd}
RCOL vcol_s vcol 0.5
CCOL vcol 0 100p
VOTH voth_s 0 {vdd}
ROTH voth_s voth 0.5
COTH voth 0 100p
VROW vrow_s 0 {vdd}
RROW vrow_s vrow 0.5
CROW vrow 0 100p
VROWL vrowl_s 0 {vlogic}
RROWL vrowl_s vrowl 0.5
CROWL vrowl 0 20p
VCTL vctl_s 0 {vdd}
RCTL vctl_s vctl 0.5
CCTL vctl 0 100p
VCTLL vctll_s 0 {vlogic}
RCTLL vctll_s vctll 0.5
CCTLL vctll 0 20p

* light
* Mid-scale, a 250 mV FD step in every row and every column: a constant current through the whole record.
IL s 0 {i100*2.5}
ILO so 0 {321*i100*2.5}
XA rst_l tx_l sel_l bst_l shr_l shs_l s so col outr outs vcol voth vrow vrowl vctl vctll 0 rcb_harness
.options reltol=1e-4 method=gear
.tran 0.5n 6.05u 0 2n

* supply waveforms for recolboost.post power
* The sequencer and its output buffers run from VDLS, which is not counted.
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
run
let i_col = -i(vcol)
let v_col = v(vcol_s)
let i_row = -i(vrow)
let v_row = v(vrow_s)
let i_rowl = -i(vrowl)
let v_rowl = v(vrowl_s)
let i_ctl = -i(vctl)
let v_ctl = v(vctl_s)
let i_ctll = -i(vctll)
let v_ctll = v(vctll_s)
wrdata power.txt i_col v_col i_row v_row i_rowl v_rowl i_ctl v_ctl i_ctll v_ctll
.endc
.end

RecolBoost offset bench
.param vlogic=1.8 blen=6
.include rcb_top.spice

* one dark channel
* signoff draws each run's mismatch, so the column offset is the spread of the output over the runs.
* One row is enough: in a two-row run over 30 samples (extracted, tt) the rows' sigmas were 2.117 and
* 2.078 mV, correlation 0.997.
XA rst_l tx_l sel_l bst_l shr_l shs_l s so col outr outs vdda vdda vdda vdl vdda vdl 0 rcb_harness
.options reltol=1e-4 method=gear
.tran 0.5n 2.1u 0 2n

* waveforms for recolboost.post offset
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
run
let tx = v(xa.txh)
let shs = v(xa.xcol.shsf)
wrdata offset.txt tx shs outr outs
.endc
.end

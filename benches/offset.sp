RecolBoost offset bench: CDS output of dark rows, one mismatch sample a run
* One channel on the sequencer, one dark row (no light: no charge is transferred). signoff draws each run's
* mismatch (the row's samples = 30, fixed seeds); the post script (recolboost.post offset) prints the signed
* CDS output OUTR - OUTS at the ADC read, cds_offset_mv, whose sigma over the samples is the
* column-to-column offset. No trim.
* One row, not two: over the 30 samples of a two-row run (extracted, tt) the first row's CDS had a sigma of
* 2.117 mV and the second's 2.078 mV, correlation 0.997 (the first row's mean is 6 mV lower: the photodiode
* model returns the charge that TX's closing pushed back only from the second transfer on).
.param vlogic=1.8 blen=6
.include rcb_top.spice
XA rst_l tx_l sel_l bst_l shr_l shs_l s col outr outs vdda vdl 0 rcb_harness
.options reltol=1e-4 method=gear
.tran 0.5n 2.1u 0 2n
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
run
let tx = v(xa.txh)
let shs = v(xa.xcol.shs)
wrdata offset.txt tx shs outr outs
.endc
.end

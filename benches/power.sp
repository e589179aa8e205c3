RecolBoost power bench
.param vlogic=1.8 blen=6 i100=1.724n
.include rcb_top.spice

* light
* Mid-scale, a 250 mV FD step in every row: a constant current through the whole record.
IL s 0 {i100*2.5}
XA rst_l tx_l sel_l bst_l shr_l shs_l s col outr outs vdda vdl 0 rcb_harness
.options reltol=1e-4 method=gear
.tran 0.5n 6.05u 0 2n

* supply waveforms for recolboost.post power
* VDDA and VDL only. The sequencer and its output buffers run from VDLS, which is not counted.
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
run
let i_vdda = -i(vdda)
let v_vdda = v(vdda_s)
let i_vdl = -i(vdl)
let v_vdl = v(vdl_s)
wrdata power.txt i_vdda v_vdda i_vdl v_vdl
.endc
.end

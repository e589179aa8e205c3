RecolBoost power bench
.param vlogic=1.8 blen=6 q100=0.51f
.include rcb_top.spice

* light, the same charge in each of three rows
IL s 0 pwl(0 0 350n 0 351n {q100*2.5/300n} 650n {q100*2.5/300n} 651n 0
+ 2350n 0 2351n {q100*2.5/300n} 2650n {q100*2.5/300n} 2651n 0
+ 4350n 0 4351n {q100*2.5/300n} 4650n {q100*2.5/300n} 4651n 0)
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

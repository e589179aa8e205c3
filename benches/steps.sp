RecolBoost steps bench
.param vlogic=1.8 blen=6 q500=14.5f
.include rcb_top.spice

* light
* Charge per row, integrated while TX is off (0.3 to 0.6 us of each row). The rows are dark
* (discarded), dark, 500 mV, dark, 100 mV and 250 mV. A dark row still moves FD by the pedestal.
IL s 0 pwl(0 0
+ 4350n 0 4351n {q500/300n} 4650n {q500/300n} 4651n 0
+ 8350n 0 8351n {q500*0.2/300n} 8650n {q500*0.2/300n} 8651n 0
+ 10350n 0 10351n {q500*0.5/300n} 10650n {q500*0.5/300n} 10651n 0)

* one channel
XA rst_l tx_l sel_l bst_l shr_l shs_l s col outr outs vdda vdl 0 rcb_harness

* solver
* reltol 1e-5 and a 1 ns maximum step keep the 1 mV band clear of numerical noise.
.options reltol=1e-5 method=gear
.tran 0.2n 12.1u 0 1n

* waveforms for recolboost.post steps
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
run
let tx = v(xa.txh)
let shs = v(xa.xcol.shs)
let shr = v(xa.xcol.shr)
let hs = v(xa.xcol.hs)
let hr = v(xa.xcol.hr)
let fd = v(xa.xcol.xpix_fd)
wrdata steps.txt tx shs shr hs hr fd
.endc
.end

RecolBoost steps bench: signal and reset settling over diffusion steps of 0 to 500 mV
* One channel on the sequencer, six rows: dark (discarded), dark after dark, 500 mV after dark, dark
* after 500 mV, 100 mV after dark, 250 mV after 100 mV. A dark row still moves FD by the transfer gate's
* pedestal. The post script (recolboost.post steps) measures, per kept row, the signal sample's settling
* from TX rising and the reset sample's from SHR rising, each to within 1 mV of its value 10 ns before
* its sampling edge, and prints the worst of each.
.param vlogic=1.8 blen=6 q500=14.5f
.include rcb_top.spice

* Light: charge per row, integrated while TX is off (0.3-0.6 us of each row)
IL s 0 pwl(0 0
+ 4350n 0 4351n {q500/300n} 4650n {q500/300n} 4651n 0
+ 8350n 0 8351n {q500*0.2/300n} 8650n {q500*0.2/300n} 8651n 0
+ 10350n 0 10351n {q500*0.5/300n} 10650n {q500*0.5/300n} 10651n 0)
XA rst_l tx_l sel_l bst_l shr_l shs_l s col outr outs vdda vdl 0 rcb_harness

* Solver: reltol 1e-5 and a 1 ns maximum step, so the 1 mV band is not numerical noise
.options reltol=1e-5 method=gear
.tran 0.2n 12.1u 0 1n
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

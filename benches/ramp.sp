RecolBoost ramp bench
.param vlogic=1.8 blen=6 q100=3.0f
.include rcb_top.spice

* light
* Charge per row, integrated while TX is off (0.3 to 0.6 us of each row). The FD steps are ~300 mV in
* row 0 (discarded), then ~0, 100, 200, 300, 400, 500 and 250 mV, over the 500 mV signal swing.
* The transfer gate's own pedestal (~90 to 230 mV with the corner) comes on top in every row, so the
* fit takes each row's measured FD step as its x.
IL s 0 pwl(0 0
+ 350n 0 351n {q100*3/300n} 650n {q100*3/300n} 651n 0
+ 2350n 0 2351n {q100*0/300n} 2650n {q100*0/300n} 2651n 0
+ 4350n 0 4351n {q100*1/300n} 4650n {q100*1/300n} 4651n 0
+ 6350n 0 6351n {q100*2/300n} 6650n {q100*2/300n} 6651n 0
+ 8350n 0 8351n {q100*3/300n} 8650n {q100*3/300n} 8651n 0
+ 10350n 0 10351n {q100*4/300n} 10650n {q100*4/300n} 10651n 0
+ 12350n 0 12351n {q100*5/300n} 12650n {q100*5/300n} 12651n 0
+ 14350n 0 14351n {q100*2.5/300n} 14650n {q100*2.5/300n} 14651n 0)

* one channel
XA rst_l tx_l sel_l bst_l shr_l shs_l s col outr outs vdda vdl 0 rcb_harness
.options reltol=1e-4 method=gear
.tran 0.5n 16.1u 0 2n

* waveforms for recolboost.post ramp
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
run
let tx = v(xa.txh)
let shs = v(xa.xcol.shs)
let fd = v(xa.xcol.xpix_fd)
wrdata ramp.txt tx shs fd outr outs col vdda
.endc
.end

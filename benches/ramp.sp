RecolBoost ramp bench
.param vlogic=1.8 blen=6 i100=1.724n
.include rcb_top.spice

* light
* A current through each whole row, changed 5 ns after each TX falls (cycle 90, the gate shut), so a
* row's charge is its current times the 2 us row, all of it collected in the well between two transfers
* and none of it reaching FD in another row. I100 gives a 100 mV FD step. The FD steps are ~280 mV in row
* 0 (discarded, 0.955 us of light), then 0, 100, 200, 300, 400, 500 and 250 mV. The dark row's step
* (fd_dark_step_mv) is the transfer gate's own charge: its feed-through cancels between its edges, and
* the electrons that its closing pushed into the well after the lit row 0 come out at row 1's transfer
* (lag), a few mV.
IL s 0 pwl(0 {i100*6} 955n {i100*6} 956n 0 2955n 0 2956n {i100} 4955n {i100} 4956n {i100*2} 6955n
+ {i100*2} 6956n {i100*3} 8955n {i100*3} 8956n {i100*4} 10955n {i100*4} 10956n {i100*5} 12955n {i100*5}
+ 12956n {i100*2.5} 14955n {i100*2.5} 14956n 0)
ILO so 0 pwl(0 {321*i100*6} 955n {321*i100*6} 956n 0 2955n 0 2956n {321*i100} 4955n {321*i100} 4956n
+ {321*i100*2} 6955n {321*i100*2} 6956n {321*i100*3} 8955n {321*i100*3} 8956n {321*i100*4} 10955n
+ {321*i100*4} 10956n {321*i100*5} 12955n {321*i100*5} 12956n {321*i100*2.5} 14955n {321*i100*2.5}
+ 14956n 0)

* one channel
XA rst_l tx_l sel_l bst_l shr_l shs_l s so col outr outs vdda vdda vdda vdl vdda vdl 0 rcb_harness
.options reltol=1e-4 method=gear
.tran 0.5n 16.1u 0 2n
* the near and far replicas' nominal sinks (eight units each), and every node
.save all @m.xa.xcol.xnear.xnom.msky130_fd_pr__nfet_g5v0d10v5[id]
+ @m.xa.xcol.xfar.xnom.msky130_fd_pr__nfet_g5v0d10v5[id]

* figures, and waveforms for recolboost.post ramp
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
run
* the replicas' sink currents 10 ns before row 1's SHS falls, boost off and the column settled
meas tran isink_near find @m.xa.xcol.xnear.xnom.msky130_fd_pr__nfet_g5v0d10v5[id] at=3940n
meas tran isink_far find @m.xa.xcol.xfar.xnom.msky130_fd_pr__nfet_g5v0d10v5[id] at=3940n
let inear = isink_near*1e6
let ifar = isink_far*1e6
let ispread = 100*(isink_far/isink_near - 1)
echo "sink_near_ua = $&inear"
echo "sink_far_ua = $&ifar"
echo "sink_spread_pct = $&ispread"
let tx = v(xa.txh)
let shs = v(xa.xcol.shsf)
let fd = v(xa.xcol.xpix.fd)
let fd_near = v(xa.xcol.xnear.fd)
let outr_near = v(xa.xcol.xnear.outr)
let outs_near = v(xa.xcol.xnear.outs)
let fd_far = v(xa.xcol.xfar.fd)
let outr_far = v(xa.xcol.xfar.outr)
let outs_far = v(xa.xcol.xfar.outs)
wrdata ramp.txt tx shs fd outr outs col vdda fd_near outr_near outs_near fd_far outr_far outs_far
.endc
.end

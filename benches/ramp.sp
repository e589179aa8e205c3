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

* waveforms for recolboost.post ramp
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
run
let tx = v(xa.txh)
let shs = v(xa.xcol.shsf)
let fd = v(xa.xcol.xpix.fd)
wrdata ramp.txt tx shs fd outr outs col vdda
.endc
.end

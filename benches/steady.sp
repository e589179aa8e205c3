RecolBoost boost steady-state bench
.param vlogic=1.8 blen=6 i500=8.62n
.include rcb_top.spice

* light
* Every column, the one under test and the other 319, takes a 500 mV step in rows 1, 3 and 5 and is dark
* in rows 2 and 4, so every slice boosts in every row and the column under test settles a full step after
* two and after four rows of the array's boost charge on VBB. Currents change 5 ns after TX falls.
IL s 0 pwl(0 0 955n 0 956n {i500} 2955n {i500} 2956n 0 4955n 0 4956n {i500} 6955n {i500} 6956n 0
+ 8955n 0 8956n {i500} 10955n {i500} 10956n 0)
ILO so 0 pwl(0 0 955n 0 956n {321*i500} 2955n {321*i500} 2956n 0 4955n 0 4956n {321*i500} 6955n
+ {321*i500} 6956n 0 8955n 0 8956n {321*i500} 10955n {321*i500} 10956n 0)

* one array
XA rst_l tx_l sel_l bst_l shr_l shs_l s so col outr outs vdda vdda vdda vdl vdda vdl 0 rcb_harness

* solver
* reltol 1e-5 and a 1 ns maximum step keep the 1 mV band clear of numerical noise.
.options reltol=1e-5 method=gear gmin=1e-15
.tran 0.2n 12.1u 0 1n

* figures and waveforms for recolboost.post steps
* VBB at the slice under test 5 ns before BST rises for the signal sample (cycle 84) in rows 1 and 5:
* the first row starts from the operating point, the fifth after four rows of boosts.
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
run
meas tran vbb_r1 find v(xa.xcol.vbbf) at=2885n
meas tran vbb_r5 find v(xa.xcol.vbbf) at=10885n
let drift = (vbb_r5 - vbb_r1)*1000
echo "vbb_row1_v = $&vbb_r1"
echo "vbb_row5_v = $&vbb_r5"
echo "vbb_drift_mv = $&drift"
let tx = v(xa.txh)
let shs = v(xa.xcol.shsf)
let shr = v(xa.xcol.shrf)
let hs = v(xa.xcol.xsl.hs)
let hr = v(xa.xcol.xsl.hr)
let fd = v(xa.xcol.xpix.fd)
wrdata steady.txt tx shs shr hs hr fd
.endc
.end

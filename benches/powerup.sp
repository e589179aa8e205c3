RecolBoost power-up bench
.param vlogic=1.8 blen=6 qic=0.3 rsrc=2
.param tr1a=10n tr1b=1.01u tr2a=1.11u tr2b=2.11u
.include rcb_seqwrap.spice
.include rcb_harness.spice

* supplies
* Piecewise-linear 1 us ramps through {rsrc} ohm (a regulator's output and its wiring), the first from
* 0.01 to 1.01 us and the second from 1.11 to 2.11 us.
* VDDA first (cases ah, al): VDDA on the first ramp, VDL on the second.
VAAH vdda_ah_s 0 pwl(0 0 {tr1a} 0 {tr1b} {vdd})
RAAH vdda_ah_s vdda_ah {rsrc}
VLAH vdl_ah_s 0 pwl(0 0 {tr2a} 0 {tr2b} {vlogic})
RLAH vdl_ah_s vdl_ah {rsrc}
VAAL vdda_al_s 0 pwl(0 0 {tr1a} 0 {tr1b} {vdd})
RAAL vdda_al_s vdda_al {rsrc}
VLAL vdl_al_s 0 pwl(0 0 {tr2a} 0 {tr2b} {vlogic})
RLAL vdl_al_s vdl_al {rsrc}
* VDL first (cases lh, ll): VDL on the first ramp, VDDA on the second.
VALH vdda_lh_s 0 pwl(0 0 {tr2a} 0 {tr2b} {vdd})
RALH vdda_lh_s vdda_lh {rsrc}
VLLH vdl_lh_s 0 pwl(0 0 {tr1a} 0 {tr1b} {vlogic})
RLLH vdl_lh_s vdl_lh {rsrc}
VALL vdda_ll_s 0 pwl(0 0 {tr2a} 0 {tr2b} {vdd})
RALL vdda_ll_s vdda_ll {rsrc}
VLLL vdl_ll_s 0 pwl(0 0 {tr1a} 0 {tr1b} {vlogic})
RLLL vdl_ll_s vdl_ll {rsrc}
* The sequencer's output buffers ramp with the later 1.8 V supply.
VDLS vdls_s 0 pwl(0 0 {tr2a} 0 {tr2b} {vlogic})
RDLS vdls_s vdls {rsrc}

* clock, reset and sequencer
* A 100 MHz sine from 0 to {vlogic}, rising through {vlogic}/2 at 2.5 ns + k x 10 ns. A sine sets no
* breakpoints. A pulse clock held the whole record to ~0.3 ns steps (6 min a corner).
* RSTN crosses {vlogic}/2 at 2.1975 us, about 0.09 us after every VDL is up and half a period before
* the clock edge at 2.2025 us that starts the first row.
VCK ck_s 0 sin({vlogic/2} {vlogic/2} 100meg 0 0 -90)
RCK ck_s clk 50
VRN rn_s 0 pwl(0 0 2.197u 0 2.198u {vlogic})
RRN rn_s rstn 50
XSEQ clk rstn rst_l tx_l sel_l bst_l shr_l shs_l vdls 0 rcb_seqwrap blen={blen}

* channels
* Four channels on the same six 1.8 V controls, each with its own VDDA and VDL. There is no light, so
* S floats at the photodiode model's own dark level.
XAH rst_l tx_l sel_l bst_l shr_l shs_l s_ah so_ah col_ah outr_ah outs_ah vdda_ah vdda_ah vdda_ah vdl_ah vdda_ah vdl_ah 0
+ rcb_harness
XAL rst_l tx_l sel_l bst_l shr_l shs_l s_al so_al col_al outr_al outs_al vdda_al vdda_al vdda_al vdl_al vdda_al vdl_al 0
+ rcb_harness
XLH rst_l tx_l sel_l bst_l shr_l shs_l s_lh so_lh col_lh outr_lh outs_lh vdda_lh vdda_lh vdda_lh vdl_lh vdda_lh vdl_lh 0
+ rcb_harness
XLL rst_l tx_l sel_l bst_l shr_l shs_l s_ll so_ll col_ll outr_ll outs_ll vdda_ll vdda_ll vdda_ll vdl_ll vdda_ll vdl_ll 0
+ rcb_harness

* latch starts
* One latch node of every shifter starts at {qic} and the other at 0, below any junction's turn-on, for
* the random start of a real latch (a symmetric latch would sit at its metastable point). Q is high in
* XAH and XLH and low in XAL and XLL. The node names (xlrst_q and so on) are those of the extracted row
* driver and controls.
.ic v(xah.xcol.xrd.xlrst_q)={qic} v(xah.xcol.xrd.xlrst_qb)=0
+ v(xah.xcol.xrd.xltx_q)={qic} v(xah.xcol.xrd.xltx_qb)=0
+ v(xah.xcol.xrd.xlsel_q)={qic} v(xah.xcol.xrd.xlsel_qb)=0
+ v(xah.xcol.xctl.xlbst_q)={qic} v(xah.xcol.xctl.xlbst_qb)=0
+ v(xah.xcol.xctl.xlshr_q)={qic} v(xah.xcol.xctl.xlshr_qb)=0
+ v(xah.xcol.xctl.xlshs_q)={qic} v(xah.xcol.xctl.xlshs_qb)=0
.ic v(xal.xcol.xrd.xlrst_q)=0 v(xal.xcol.xrd.xlrst_qb)={qic}
+ v(xal.xcol.xrd.xltx_q)=0 v(xal.xcol.xrd.xltx_qb)={qic}
+ v(xal.xcol.xrd.xlsel_q)=0 v(xal.xcol.xrd.xlsel_qb)={qic}
+ v(xal.xcol.xctl.xlbst_q)=0 v(xal.xcol.xctl.xlbst_qb)={qic}
+ v(xal.xcol.xctl.xlshr_q)=0 v(xal.xcol.xctl.xlshr_qb)={qic}
+ v(xal.xcol.xctl.xlshs_q)=0 v(xal.xcol.xctl.xlshs_qb)={qic}
.ic v(xlh.xcol.xrd.xlrst_q)={qic} v(xlh.xcol.xrd.xlrst_qb)=0
+ v(xlh.xcol.xrd.xltx_q)={qic} v(xlh.xcol.xrd.xltx_qb)=0
+ v(xlh.xcol.xrd.xlsel_q)={qic} v(xlh.xcol.xrd.xlsel_qb)=0
+ v(xlh.xcol.xctl.xlbst_q)={qic} v(xlh.xcol.xctl.xlbst_qb)=0
+ v(xlh.xcol.xctl.xlshr_q)={qic} v(xlh.xcol.xctl.xlshr_qb)=0
+ v(xlh.xcol.xctl.xlshs_q)={qic} v(xlh.xcol.xctl.xlshs_qb)=0
.ic v(xll.xcol.xrd.xlrst_q)=0 v(xll.xcol.xrd.xlrst_qb)={qic}
+ v(xll.xcol.xrd.xltx_q)=0 v(xll.xcol.xrd.xltx_qb)={qic}
+ v(xll.xcol.xrd.xlsel_q)=0 v(xll.xcol.xrd.xlsel_qb)={qic}
+ v(xll.xcol.xctl.xlbst_q)=0 v(xll.xcol.xctl.xlbst_qb)={qic}
+ v(xll.xcol.xctl.xlshr_q)=0 v(xll.xcol.xctl.xlshr_qb)={qic}
+ v(xll.xcol.xctl.xlshs_q)=0 v(xll.xcol.xctl.xlshs_qb)={qic}

* The figures judge 20 % and 80 % levels, so the default reltol (1e-3) serves, with ~30 % fewer
* iterations than 1e-4. The 2 ns maximum step keeps two points in each half clock period.
* The record ends just after the third row's SEL rise (6.2125 us), two whole rows after reset.
.options reltol=1e-3 method=gear
.tran 2n 6.23u 0 2n
.control
set wr_singlescale
set wr_vecnames
option numdgt=9
run
* shifter outputs of each control and channel, and the boosted RST row line
let rst_ah = v(xah.xcol.xrd.rsts)
let rstb_ah = v(xah.xcol.xrd.rstsb)
let rsth_ah = v(xah.rsth)
let tx_ah = v(xah.txh)
let txb_ah = v(xah.xcol.xrd.txb)
let sel_ah = v(xah.selh)
let selb_ah = v(xah.xcol.xrd.selb)
let bst_ah = v(xah.xcol.bst)
let bstb_ah = v(xah.xcol.bstb)
let shr_ah = v(xah.xcol.shr)
let shrb_ah = v(xah.xcol.shrb)
let shs_ah = v(xah.xcol.shs)
let shsb_ah = v(xah.xcol.shsb)
let rst_al = v(xal.xcol.xrd.rsts)
let rstb_al = v(xal.xcol.xrd.rstsb)
let rsth_al = v(xal.rsth)
let tx_al = v(xal.txh)
let txb_al = v(xal.xcol.xrd.txb)
let sel_al = v(xal.selh)
let selb_al = v(xal.xcol.xrd.selb)
let bst_al = v(xal.xcol.bst)
let bstb_al = v(xal.xcol.bstb)
let shr_al = v(xal.xcol.shr)
let shrb_al = v(xal.xcol.shrb)
let shs_al = v(xal.xcol.shs)
let shsb_al = v(xal.xcol.shsb)
let rst_lh = v(xlh.xcol.xrd.rsts)
let rstb_lh = v(xlh.xcol.xrd.rstsb)
let rsth_lh = v(xlh.rsth)
let tx_lh = v(xlh.txh)
let txb_lh = v(xlh.xcol.xrd.txb)
let sel_lh = v(xlh.selh)
let selb_lh = v(xlh.xcol.xrd.selb)
let bst_lh = v(xlh.xcol.bst)
let bstb_lh = v(xlh.xcol.bstb)
let shr_lh = v(xlh.xcol.shr)
let shrb_lh = v(xlh.xcol.shrb)
let shs_lh = v(xlh.xcol.shs)
let shsb_lh = v(xlh.xcol.shsb)
let rst_ll = v(xll.xcol.xrd.rsts)
let rstb_ll = v(xll.xcol.xrd.rstsb)
let rsth_ll = v(xll.rsth)
let tx_ll = v(xll.txh)
let txb_ll = v(xll.xcol.xrd.txb)
let sel_ll = v(xll.selh)
let selb_ll = v(xll.xcol.xrd.selb)
let bst_ll = v(xll.xcol.bst)
let bstb_ll = v(xll.xcol.bstb)
let shr_ll = v(xll.xcol.shr)
let shrb_ll = v(xll.xcol.shrb)
let shs_ll = v(xll.xcol.shs)
let shsb_ll = v(xll.xcol.shsb)
wrdata powerup.txt rstn rst_l tx_l sel_l bst_l shr_l shs_l
+ vdda_ah vdl_ah rst_ah rstb_ah rsth_ah tx_ah txb_ah sel_ah selb_ah bst_ah bstb_ah shr_ah shrb_ah shs_ah shsb_ah
+ vdda_al vdl_al rst_al rstb_al rsth_al tx_al txb_al sel_al selb_al bst_al bstb_al shr_al shrb_al shs_al shsb_al
+ vdda_lh vdl_lh rst_lh rstb_lh rsth_lh tx_lh txb_lh sel_lh selb_lh bst_lh bstb_lh shr_lh shrb_lh shs_lh shsb_lh
+ vdda_ll vdl_ll rst_ll rstb_ll rsth_ll tx_ll txb_ll sel_ll selb_ll bst_ll bstb_ll shr_ll shrb_ll shs_ll shsb_ll
.endc
.end

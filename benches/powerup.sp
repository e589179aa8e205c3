RecolBoost powerup bench: level-shifter latches, both supply orders, both latch starts (R8)
* Four channels (rcb_harness) on one sequencer, each with its own VDDA and VDL (its level shifters'
* logic supply), both ramped 0 -> full in 1 us through a source resistance:
*   XAH  VDDA first, then VDL; all six shifter latches start with Q high (.ic)
*   XAL  VDDA first, then VDL; all Q low
*   XLH  VDL first, then VDDA; all Q high
*   XLL  VDL first, then VDDA; all Q low
* First ramp 0.01-1.01 us, second ramp 1.11-2.11 us. The sequencer's output buffers (VDLS) ramp with the
* later 1.8 V supply; RSTN rises at 2.197 us, ~0.09 us after every VDL is up, and the first row
* starts at the clock edge of 2.2025 us. Two whole rows follow (the record ends just after the third
* row's SEL rise, 6.2125 us).
* The .ic sets one latch node of every shifter to {qic} and the other to 0 at t = 0, when every supply
* is still at 0 V: an imbalance below any junction's turn-on, which the latch keeps and amplifies as
* VDDA rises with no input drive (VDL absent). It stands for the random start of a real latch; a
* symmetric latch started without it sits at its metastable point (R8). In the VDL-first cases the
* inputs (IN low, INB at VDL) set the latch as soon as VDDA rises, whatever the start.
* The post script (recolboost.powerup) checks, per channel, that the VDDA-first latches really held
* their .ic state until VDL came (else no figure), then samples every control's shifter outputs (OUT
* and OUTB; for RST also the boosted row line RSTH) in the middle of each high and low phase of the
* sequencer's 1.8 V control, and just before reset release. Figures: rows_to_valid (worst channel),
* undefined_controls (count of channel x control with an output between 20% and 80% of its VDDA at a
* check instant after both supplies are up), idle_wrong_controls (controls not low at the instant
* before reset release), and per channel rows_to_valid_<case>.
.param vlogic=1.8 blen=6 qic=0.3 rsrc=2
.param tr1a=10n tr1b=1.01u tr2a=1.11u tr2b=2.11u
.include rcb_seqwrap.spice
.include rcb_harness.spice

* Supplies: piecewise-linear 1 us ramps through {rsrc} ohm (a regulator's output and its wiring).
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
* The sequencer's output buffers: with the later 1.8 V supply.
VDLS vdls_s 0 pwl(0 0 {tr2a} 0 {tr2b} {vlogic})
RDLS vdls_s vdls {rsrc}

* 100 MHz clock through 50 ohm, running from the start: a sine from 0 to {vlogic} (rising through the
* sequencer's threshold {vlogic}/2 at 2.5 ns + k*10 ns, ~3 ns 10-90% edges). A sine sets no
* breakpoints: a pulse clock's four corners per period held the whole record to ~0.3 ns steps
* (6 min a corner); the 2 ns maximum step keeps >= 2 points in each half period, so each edge is
* seen within one step. RSTN (1 ns edge) crosses {vlogic}/2 at 2.1975 us, half a period before
* the clock edge at 2.2025 us that starts the first row.
VCK ck_s 0 sin({vlogic/2} {vlogic/2} 100meg 0 0 -90)
RCK ck_s clk 50
VRN rn_s 0 pwl(0 0 2.197u 0 2.198u {vlogic})
RRN rn_s rstn 50
XSEQ clk rstn rst_l tx_l sel_l bst_l shr_l shs_l vdls 0 rcb_seqwrap blen={blen}

* The four channels on the same six 1.8 V controls; no light (S floats at the photodiode model's
* own dark level).
XAH rst_l tx_l sel_l bst_l shr_l shs_l s_ah col_ah outr_ah outs_ah vdda_ah vdl_ah 0 rcb_harness
XAL rst_l tx_l sel_l bst_l shr_l shs_l s_al col_al outr_al outs_al vdda_al vdl_al 0 rcb_harness
XLH rst_l tx_l sel_l bst_l shr_l shs_l s_lh col_lh outr_lh outs_lh vdda_lh vdl_lh 0 rcb_harness
XLL rst_l tx_l sel_l bst_l shr_l shs_l s_ll col_ll outr_ll outs_ll vdda_ll vdl_ll 0 rcb_harness

* Latch starts (shifters XLRST XLTX XLSEL XLBST XLSHR XLSHS; the extracted column names their nodes
* xlrst_q and so on).
.ic v(xah.xcol.xlrst_q)={qic} v(xah.xcol.xlrst_qb)=0
+ v(xah.xcol.xltx_q)={qic} v(xah.xcol.xltx_qb)=0
+ v(xah.xcol.xlsel_q)={qic} v(xah.xcol.xlsel_qb)=0
+ v(xah.xcol.xlbst_q)={qic} v(xah.xcol.xlbst_qb)=0
+ v(xah.xcol.xlshr_q)={qic} v(xah.xcol.xlshr_qb)=0
+ v(xah.xcol.xlshs_q)={qic} v(xah.xcol.xlshs_qb)=0
.ic v(xal.xcol.xlrst_q)=0 v(xal.xcol.xlrst_qb)={qic}
+ v(xal.xcol.xltx_q)=0 v(xal.xcol.xltx_qb)={qic}
+ v(xal.xcol.xlsel_q)=0 v(xal.xcol.xlsel_qb)={qic}
+ v(xal.xcol.xlbst_q)=0 v(xal.xcol.xlbst_qb)={qic}
+ v(xal.xcol.xlshr_q)=0 v(xal.xcol.xlshr_qb)={qic}
+ v(xal.xcol.xlshs_q)=0 v(xal.xcol.xlshs_qb)={qic}
.ic v(xlh.xcol.xlrst_q)={qic} v(xlh.xcol.xlrst_qb)=0
+ v(xlh.xcol.xltx_q)={qic} v(xlh.xcol.xltx_qb)=0
+ v(xlh.xcol.xlsel_q)={qic} v(xlh.xcol.xlsel_qb)=0
+ v(xlh.xcol.xlbst_q)={qic} v(xlh.xcol.xlbst_qb)=0
+ v(xlh.xcol.xlshr_q)={qic} v(xlh.xcol.xlshr_qb)=0
+ v(xlh.xcol.xlshs_q)={qic} v(xlh.xcol.xlshs_qb)=0
.ic v(xll.xcol.xlrst_q)=0 v(xll.xcol.xlrst_qb)={qic}
+ v(xll.xcol.xltx_q)=0 v(xll.xcol.xltx_qb)={qic}
+ v(xll.xcol.xlsel_q)=0 v(xll.xcol.xlsel_qb)={qic}
+ v(xll.xcol.xlbst_q)=0 v(xll.xcol.xlbst_qb)={qic}
+ v(xll.xcol.xlshr_q)=0 v(xll.xcol.xlshr_qb)={qic}
+ v(xll.xcol.xlshs_q)=0 v(xll.xcol.xlshs_qb)={qic}

* The figures judge 20%/80% levels: the default reltol (1e-3) serves, and takes ~30% fewer iterations
* than 1e-4.
.options reltol=1e-3 method=gear
.tran 2n 6.23u 0 2n
.control
set wr_singlescale
set wr_vecnames
option numdgt=9
run
* Each control's shifter outputs per channel: OUT (rst tx sel bst shr shs), OUTB (..b), and the
* boosted RST row line (rsth).
let rst_ah = v(xah.xcol.rsts)
let rstb_ah = v(xah.xcol.rstsb)
let rsth_ah = v(xah.rsth)
let tx_ah = v(xah.txh)
let txb_ah = v(xah.xcol.txb)
let sel_ah = v(xah.selh)
let selb_ah = v(xah.xcol.selb)
let bst_ah = v(xah.xcol.bst)
let bstb_ah = v(xah.xcol.bstb)
let shr_ah = v(xah.xcol.shr)
let shrb_ah = v(xah.xcol.shrb)
let shs_ah = v(xah.xcol.shs)
let shsb_ah = v(xah.xcol.shsb)
let rst_al = v(xal.xcol.rsts)
let rstb_al = v(xal.xcol.rstsb)
let rsth_al = v(xal.rsth)
let tx_al = v(xal.txh)
let txb_al = v(xal.xcol.txb)
let sel_al = v(xal.selh)
let selb_al = v(xal.xcol.selb)
let bst_al = v(xal.xcol.bst)
let bstb_al = v(xal.xcol.bstb)
let shr_al = v(xal.xcol.shr)
let shrb_al = v(xal.xcol.shrb)
let shs_al = v(xal.xcol.shs)
let shsb_al = v(xal.xcol.shsb)
let rst_lh = v(xlh.xcol.rsts)
let rstb_lh = v(xlh.xcol.rstsb)
let rsth_lh = v(xlh.rsth)
let tx_lh = v(xlh.txh)
let txb_lh = v(xlh.xcol.txb)
let sel_lh = v(xlh.selh)
let selb_lh = v(xlh.xcol.selb)
let bst_lh = v(xlh.xcol.bst)
let bstb_lh = v(xlh.xcol.bstb)
let shr_lh = v(xlh.xcol.shr)
let shrb_lh = v(xlh.xcol.shrb)
let shs_lh = v(xlh.xcol.shs)
let shsb_lh = v(xlh.xcol.shsb)
let rst_ll = v(xll.xcol.rsts)
let rstb_ll = v(xll.xcol.rstsb)
let rsth_ll = v(xll.rsth)
let tx_ll = v(xll.txh)
let txb_ll = v(xll.xcol.txb)
let sel_ll = v(xll.selh)
let selb_ll = v(xll.xcol.selb)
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

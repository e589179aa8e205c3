RecolBoost array controls bench

* supplies and reference
VDDA_SRC vdda_s 0 {vdd}
RDDA vdda_s vdda 2
VDL_SRC vdl_s 0 {vlogic}
RDL vdl_s vdl 2
IREF vdda iref 5u
* the slices' PMOS from their own supply, so the controls' power reads apart
VSL vddl 0 {vdd}

* logic inputs
* Rows of 2 us from 1 us: BST 23-29 and 84-90, SHR 23-80, SHS 84-190 (cycles of 10 ns), 1 ns edges
* through 200 ohm.
VBST1 bst_m 0 PULSE(0 {vlogic} 1.23u 1n 1n 59n 2u)
VBST2 bst_s bst_m PULSE(0 {vlogic} 1.84u 1n 1n 59n 2u)
RBST bst_s bst_l 200
VSHR shr_s 0 PULSE(0 {vlogic} 1.23u 1n 1n 569n 2u)
RSHR shr_s shr_l 200
VSHS shs_s 0 PULSE(0 {vlogic} 1.84u 1n 1n 1059n 2u)
RSHS shs_s shs_l 200

XDUT iref bst_l shr_l shs_l vbn vbb vbp bst bstb shr shrb shs shsb vdl vdda 0 rcb_ctrl

* the array's lines
* 3.2 mm of metal1 (0.5 um, ~1 pF a line; VBB 4 um of metal2, as the drawn slice) in eight sections,
* each loaded with 40 slices' devices: sample switches on SHR, SHRB, SHS, SHSB; boost gate switches on
* BST (from VBB) and BSTB, with their sixteen boost fingers, and each slice's VBB decoupling (the drawn
* sink's two thin-oxide 19/8 fingers); eight sink units on VBN and eight source fingers on VBP.
.subckt ctrl_seg bst bstb shr shrb shs shsb vbb vbn vbp bstz bstbz shrz shrbz shsz shsbz vbbz vbnz
+ vbpz col drn out vdda vss
RBST bst bstz sky130_fd_pr__res_generic_m1 w=0.5 l=400
RBSTB bstb bstbz sky130_fd_pr__res_generic_m1 w=0.5 l=400
RSHR shr shrz sky130_fd_pr__res_generic_m1 w=0.5 l=400
RSHRB shrb shrbz sky130_fd_pr__res_generic_m1 w=0.5 l=400
RSHS shs shsz sky130_fd_pr__res_generic_m1 w=0.5 l=400
RSHSB shsb shsbz sky130_fd_pr__res_generic_m1 w=0.5 l=400
RVBB vbb vbbz sky130_fd_pr__res_generic_m2 w=4 l=400
RVBN vbn vbnz sky130_fd_pr__res_generic_m1 w=0.5 l=400
RVBP vbp vbpz sky130_fd_pr__res_generic_m1 w=0.5 l=400
CBST bstz vss 125f
CBSTB bstbz vss 125f
CSHR shrz vss 125f
CSHRB shrbz vss 125f
CSHS shsz vss 125f
CSHSB shsbz vss 125f
CVBB vbbz vss 200f
CVBN vbnz vss 125f
CVBP vbpz vss 125f
XNR col shrz col vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3 m=40
XPR col shrbz col vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3 m=40
XNS col shsz col vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3 m=40
XPS col shsbz col vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3 m=40
XON vbbz bstz gb vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=1 ad=0.25 as=0.15 pd=2.0 ps=0.6 m=40
XOFF gb bstbz vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=1 ad=0.15 as=0.25 pd=0.6 ps=2.0 m=40
XDC vss vbbz vss vss sky130_fd_pr__nfet_01v8 w=19 l=8 ad=5.51 as=5.51 pd=19.58 ps=19.58 m=80
XBL drn gb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.8 ad=0.3 as=0.3 pd=1.6 ps=1.6 m=640
XSN drn vbnz vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6 m=320
XSP out vbpz vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=8 l=8 ad=2.4 as=2.4 pd=8.6 ps=8.6 m=320
.ends ctrl_seg

XS1 bst bstb shr shrb shs shsb vbb vbn vbp a1 b1 c1 d1 e1 f1 g1 h1 i1 col drn out vddl 0 ctrl_seg
XS2 a1 b1 c1 d1 e1 f1 g1 h1 i1 a2 b2 c2 d2 e2 f2 g2 h2 i2 col drn out vddl 0 ctrl_seg
XS3 a2 b2 c2 d2 e2 f2 g2 h2 i2 a3 b3 c3 d3 e3 f3 g3 h3 i3 col drn out vddl 0 ctrl_seg
XS4 a3 b3 c3 d3 e3 f3 g3 h3 i3 a4 b4 c4 d4 e4 f4 g4 h4 i4 col drn out vddl 0 ctrl_seg
XS5 a4 b4 c4 d4 e4 f4 g4 h4 i4 a5 b5 c5 d5 e5 f5 g5 h5 i5 col drn out vddl 0 ctrl_seg
XS6 a5 b5 c5 d5 e5 f5 g5 h5 i5 a6 b6 c6 d6 e6 f6 g6 h6 i6 col drn out vddl 0 ctrl_seg
XS7 a6 b6 c6 d6 e6 f6 g6 h6 i6 a7 b7 c7 d7 e7 f7 g7 h7 i7 col drn out vddl 0 ctrl_seg
XS8 a7 b7 c7 d7 e7 f7 g7 h7 i7 bst_f bstb_f shr_f shrb_f shs_f shsb_f vbb_f vbn_f vbp_f col drn out
+ vddl 0 ctrl_seg

* column levels
* The sample switches' channels at 1 V and the source fingers' drains at 1.5 V. The sinks' and boost
* legs' drains step 0.4 V down in 20 ns at each transfer (0.84 us into the row) and back at reset.
VCOL col 0 1
VOUT out 0 1.5
VDRN drn 0 PULSE(1 0.6 1.84u 20n 20n 1.16u 2u)

.tran 0.2n 9u 0 1n

* figures
.control
set num_threads=1
save vbn vbb vbp vbp_f vbn_f vbb_f bst bstb shr shrb shs shsb bst_f bstb_f shr_f shrb_f shs_f shsb_f
+ vdda_s vdl_s i(VDDA_SRC) i(VDL_SRC) i(IREF)
run
meas tran vdd_v avg v(vdda_s) from=0.1u to=0.9u
meas tran vl_v avg v(vdl_s) from=0.1u to=0.9u
let v20 = 0.2*vdd_v
let v50 = 0.5*vdd_v
let v80 = 0.8*vdd_v

* measure the bias lines at idle
meas tran vbn_v avg v(vbn) from=0.5u to=0.95u
meas tran vbp_v avg v(vbp) from=0.5u to=0.95u
meas tran vbb_v avg v(vbb) from=0.5u to=0.95u

* measure VBB at the BST edges: first and last row, near and far end
meas tran vbb_row1 find v(vbb) at=1.225u
meas tran vbb_row4 find v(vbb) at=7.225u
meas tran vbb_min4a min v(vbb) from=7.225u to=7.288u
meas tran vbb_min4b min v(vbb) from=7.835u to=7.898u
meas tran vbbf_min4a min v(vbb_f) from=7.225u to=7.288u
meas tran vbbf_min4b min v(vbb_f) from=7.835u to=7.898u
meas tran vbbf_at find v(vbb_f) at=7.86u
meas tran vbbf_at40 find v(vbb_f) at=7.88u
meas tran vbb_pre4 find v(vbb) at=7.835u
meas tran vbb_edge4 min v(vbb) from=7.835u to=7.898u
meas tran vbb_e5 find v(vbb) at=7.845u
meas tran vbb_e10 find v(vbb) at=7.85u
meas tran vbb_e20 find v(vbb) at=7.86u
meas tran vbb_e40 find v(vbb) at=7.88u
meas tran vbb_e55 find v(vbb) at=7.895u
meas tran vbb_e100 find v(vbb) at=7.94u
meas tran vbb_e300 find v(vbb) at=8.14u

* measure VBN's kick from the drains' fall in the last row, and its error 500 ns and 1 us after the
* fall ends
meas tran vbn_ref find v(vbn) at=7.835u
meas tran vbn_lo min v(vbn) from=7.835u to=8.4u
meas tran vbnf_lo min v(vbn_f) from=7.835u to=8.4u
meas tran vbn_at find v(vbn) at=8.36u
meas tran vbnf_at find v(vbn_f) at=8.36u
meas tran vbn_at1 find v(vbn) at=8.86u
meas tran vbnf_at1 find v(vbn_f) at=8.86u

* measure the far ends' 20-80 % edges and the near-to-far skew, in the third row
meas tran tshr_r trig v(shr_f) val=v20 rise=1 td=5.2u targ v(shr_f) val=v80 rise=1 td=5.2u
meas tran tshr_f trig v(shr_f) val=v80 fall=1 td=5.2u targ v(shr_f) val=v20 fall=1 td=5.2u
meas tran tshrb_r trig v(shrb_f) val=v20 rise=1 td=5.2u targ v(shrb_f) val=v80 rise=1 td=5.2u
meas tran tshrb_f trig v(shrb_f) val=v80 fall=1 td=5.2u targ v(shrb_f) val=v20 fall=1 td=5.2u
meas tran tshs_r trig v(shs_f) val=v20 rise=1 td=5.2u targ v(shs_f) val=v80 rise=1 td=5.2u
meas tran tshs_f trig v(shs_f) val=v80 fall=1 td=5.2u targ v(shs_f) val=v20 fall=1 td=5.2u
meas tran tshsb_r trig v(shsb_f) val=v20 rise=1 td=5.2u targ v(shsb_f) val=v80 rise=1 td=5.2u
meas tran tshsb_f trig v(shsb_f) val=v80 fall=1 td=5.2u targ v(shsb_f) val=v20 fall=1 td=5.2u
meas tran tbst_r trig v(bst_f) val=v20 rise=1 td=5.2u targ v(bst_f) val=v80 rise=1 td=5.2u
meas tran tbst_f trig v(bst_f) val=v80 fall=1 td=5.2u targ v(bst_f) val=v20 fall=1 td=5.2u
meas tran tbstb_r trig v(bstb_f) val=v20 rise=1 td=5.2u targ v(bstb_f) val=v80 rise=1 td=5.2u
meas tran tbstb_f trig v(bstb_f) val=v80 fall=1 td=5.2u targ v(bstb_f) val=v20 fall=1 td=5.2u
meas tran shr_n when v(shr)=v50 fall=1 td=5.2u
meas tran shr_z when v(shr_f)=v50 fall=1 td=5.2u
meas tran shrb_n when v(shrb)=v50 rise=1 td=5.2u
meas tran shrb_z when v(shrb_f)=v50 rise=1 td=5.2u
meas tran shs_n when v(shs)=v50 fall=1 td=5.2u
meas tran shs_z when v(shs_f)=v50 fall=1 td=5.2u
meas tran shsb_n when v(shsb)=v50 rise=1 td=5.2u
meas tran shsb_z when v(shsb_f)=v50 rise=1 td=5.2u
meas tran bstr_n when v(bst)=v50 rise=1 td=5.2u
meas tran bstr_z when v(bst_f)=v50 rise=1 td=5.2u
meas tran bstf_n when v(bst)=v50 fall=1 td=5.2u
meas tran bstf_z when v(bst_f)=v50 fall=1 td=5.2u

* measure the supplies: idle, and over the third row
meas tran idda_idle avg i(VDDA_SRC) from=0.5u to=0.95u
meas tran idl_idle avg i(VDL_SRC) from=0.5u to=0.95u
meas tran idda_row avg i(VDDA_SRC) from=5u to=7u
meas tran idl_row avg i(VDL_SRC) from=5u to=7u

* take the worse edge of each pair of lines, in ns, mV, uV and uW
let shr_edge = 1e9*max(max(tshr_r, tshr_f), max(tshrb_r, tshrb_f))
let shs_edge = 1e9*max(max(tshs_r, tshs_f), max(tshsb_r, tshsb_f))
let bst_edge = 1e9*max(max(tbst_r, tbst_f), max(tbstb_r, tbstb_f))
let shr_skew = 1e9*max(shr_z - shr_n, shrb_z - shrb_n)
let shs_skew = 1e9*max(shs_z - shs_n, shsb_z - shsb_n)
let bst_skew = 1e9*max(bstr_z - bstr_n, bstf_z - bstf_n)
let edge = max(max(shr_edge, shs_edge), bst_edge)
let skew = max(shr_skew, shs_skew)
let vbbloss = 1e3*(vbb_row1 - min(min(vbb_min4a, vbb_min4b), min(vbbf_min4a, vbbf_min4b)))
let vbbnloss = 1e3*(vbb_row1 - min(vbb_min4a, vbb_min4b))
let vbbfloss = 1e3*(vbb_row1 - vbbf_at)
let vbbdroop = 1e3*(vbb_pre4 - vbb_edge4)
let vbbdrift = 1e3*(vbb_row4 - vbb_row1)
let vbnkick = 1e3*(vbn_ref - vbn_lo)
let vbnfkick = 1e3*(vbn_ref - vbnf_lo)
let vbnerr = 1e6*abs(vbn_at - vbn_ref)
let vbnferr = 1e6*abs(vbnf_at - vbn_ref)
let vbnerr1 = 1e6*abs(vbn_at1 - vbn_ref)
let vbnferr1 = 1e6*abs(vbnf_at1 - vbn_ref)
let pdda_idle = -1e6*idda_idle*vdd_v
let pdl_idle = -1e6*idl_idle*vl_v
let pdda_row = -1e6*idda_row*vdd_v
let pdl_row = -1e6*idl_row*vl_v
echo "vbn_v = $&vbn_v"
echo "vbp_v = $&vbp_v"
echo "vbb_v = $&vbb_v"
echo "vbb_droop_mv = $&vbbdroop"
echo "vbb_drift_mv = $&vbbdrift"
echo "vbb_loss_mv = $&vbbloss"
echo "vbb_near_loss_mv = $&vbbnloss"
echo "vbb_far_loss20_mv = $&vbbfloss"
echo "vbn_kick_mv = $&vbnkick"
echo "vbn_far_kick_mv = $&vbnfkick"
echo "vbn_err500_uv = $&vbnerr"
echo "vbn_far_err500_uv = $&vbnferr"
echo "vbn_err1000_uv = $&vbnerr1"
echo "vbn_far_err1000_uv = $&vbnferr1"
echo "shr_edge_ns = $&shr_edge"
echo "shs_edge_ns = $&shs_edge"
echo "bst_edge_ns = $&bst_edge"
echo "line_edge_ns = $&edge"
echo "shr_skew_ns = $&shr_skew"
echo "shs_skew_ns = $&shs_skew"
echo "bst_skew_ns = $&bst_skew"
echo "sample_skew_ns = $&skew"
echo "vdda_idle_uw = $&pdda_idle"
echo "vdl_idle_uw = $&pdl_idle"
echo "vdda_row_uw = $&pdda_row"
echo "vdl_row_uw = $&pdl_row"

* power-up: the same deck again, idle (logic low, drains at 1 V), with VDDA, the slices' supply and
* the column levels ramped from 0 V over 1 us, every bias line from 0 V
* measure the time from the ramp's start until each line stays within 10 mV and 1 mV of its idle
* level (the last sample outside the band)
set vbp_i = "$&vbp_v"
set vbn_i = "$&vbn_v"
set vbb_i = "$&vbb_v"
alter @VDDA_SRC[pulse] = [ 0 $&vdd_v 0 1u 1u 1 2 ]
alter @VSL[pulse] = [ 0 $&vdd_v 0 1u 1u 1 2 ]
alter @VOUT[pulse] = [ 0 1.5 0 1u 1u 1 2 ]
alter @VCOL[pulse] = [ 0 1 0 1u 1u 1 2 ]
alter @VDRN[pulse] = [ 0 1 0 1u 1u 1 2 ]
alter @VBST1[pulse] = [ 0 0 0 1u 1u 1 2 ]
alter @VBST2[pulse] = [ 0 0 0 1u 1u 1 2 ]
alter @VSHR[pulse] = [ 0 0 0 1u 1u 1 2 ]
alter @VSHS[pulse] = [ 0 0 0 1u 1u 1 2 ]
tran 0.5n 12u 0 2n
let tvbp10_us = 1e6*vecmax(time*(abs(v(vbp) - $vbp_i) gt 0.01))
let tvbp1_us = 1e6*vecmax(time*(abs(v(vbp) - $vbp_i) gt 0.001))
let tvbn10_us = 1e6*vecmax(time*(abs(v(vbn) - $vbn_i) gt 0.01))
let tvbn1_us = 1e6*vecmax(time*(abs(v(vbn) - $vbn_i) gt 0.001))
let tvbb10_us = 1e6*vecmax(time*(abs(v(vbb) - $vbb_i) gt 0.01))
let tvbb1_us = 1e6*vecmax(time*(abs(v(vbb) - $vbb_i) gt 0.001))
let vbp_peak = vecmax(v(vbp)) - $vbp_i
echo "vbp_up10_us = $&tvbp10_us"
echo "vbp_up1_us = $&tvbp1_us"
echo "vbn_up10_us = $&tvbn10_us"
echo "vbn_up1_us = $&tvbn1_us"
echo "vbb_up10_us = $&tvbb10_us"
echo "vbb_up1_us = $&tvbb1_us"
echo "vbp_up_over_v = $&vbp_peak"
.endc
.end

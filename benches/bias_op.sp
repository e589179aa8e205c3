RecolBoost bias bench

* supply and reference
VDDA_SRC vdda_s 0 {vdd}
RDDA vdda_s vdda 2
IREF vdda iref 5u

XDUT iref vbn vbb vbp vdda 0 rcb_bias

* nominal sink copy
* Each bias line drives a kit copy of its load, held at a working level through 1 kohm by a source
* whose current is read.
VSINK sink_s 0 1
RSINK sink_s sink 1k
XSN1 sink vbn 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSN2 sink vbn 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSN3 sink vbn 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSN4 sink vbn 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSN5 sink vbn 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSN6 sink vbn 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSN7 sink vbn 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSN8 sink vbn 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* boost leg copy
VBOOST boost_s 0 1
RBOOST boost_s boost 1k
XBL1 boost vbb 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBL2 boost vbb 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBL3 boost vbb 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBL4 boost vbb 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBL5 boost vbb 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBL6 boost vbb 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBL7 boost vbb 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBL8 boost vbb 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBL9 boost vbb 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBL10 boost vbb 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBL11 boost vbb 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBL12 boost vbb 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBL13 boost vbb 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBL14 boost vbb 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBL15 boost vbb 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBL16 boost vbb 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output pair source copy
VSOURCE source_s 0 1.5
RSOURCE source_s source 1k
XSP source vbp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=8 l=8 ad=2.4 as=2.4 pd=8.6 ps=8.6 m=4

.op

* figures
.control
set num_threads=1
run
let vbn = v(vbn)
let vbb = v(vbb)
let vbp = v(vbp)
let isink = -i(VSINK)*1e6
let iboost = -i(VBOOST)*1e6
let isource = i(VSOURCE)*1e6
echo "bias_vbn_v = $&vbn"
echo "bias_vbb_v = $&vbb"
echo "bias_vbp_v = $&vbp"
echo "bias_sink_ua = $&isink"
echo "bias_boost_ua = $&iboost"
echo "bias_source_ua = $&isource"
.endc
.end

RecolBoost sink bench

* supply
VDDA_SRC vdda_s 0 {vdd}
RDDA vdda_s vdda 2

* bias diodes, drawn as in rcb_bias
IBN vdda vbn 5u
XMN1 vbn vbn 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2 as=2 pd=9 ps=9
XMN2 vbn vbn 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2 as=2 pd=9 ps=9
XMN3 vbn vbn 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2 as=2 pd=9 ps=9
XMN4 vbn vbn 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2 as=2 pd=9 ps=9
XMN5 vbn vbn 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2 as=2 pd=9 ps=9
* The VBB diode reaches the sink through 1.3 kohm, 3.2 mm of 0.3 um metal2, as the far slice
* would see it, with no decoupling at the diode: the slice's own holds VBB at the BST edge.
IBB vdda vbbd 2u
XMB vbbd vbbd 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.8 ad=0.5 as=0.5 pd=3 ps=3
RVBB vbbd vbb 1.3k

* boost controls
* 3 ns edges, together, as the line drivers give them at the far slice (~1.6 ns 20-80 %).
VBST bst_s 0 PULSE(0 {vdd} 1u 3n 3n 2u 4u)
RBST bst_s bst 1k
VBSTB bstb_s 0 PULSE({vdd} 0 1u 3n 3n 2u 4u)
RBSTB bstb_s bstb 1k

* column held at 1 V, its current read
VCOL col_s 0 1
RCOL col_s col 1k

XDUT col vbn vbb bst bstb 0 rcb_colsink

.tran 2n 2u

* figures
.control
set num_threads=1
run
meas tran i_off avg i(VCOL) from=0.8u to=0.95u
meas tran i_on avg i(VCOL) from=1.8u to=1.95u
meas tran vbb_off find v(vbb) at=0.95u
meas tran vbb_min min v(vbb) from=1u to=1.2u
let nom = -i_off*1e6
let boost = (i_off - i_on)*1e6
let droop = (vbb_off - vbb_min)*1000
echo "sink_nom_ua = $&nom"
echo "sink_boost_ua = $&boost"
echo "vbb_droop_mv = $&droop"
.endc
.end

RecolBoost slice bench

* supply
VDDA_SRC vdda_s 0 {vdd}
RDDA vdda_s vdda 2

* bias diodes, drawn as in rcb_bias, fed by bench currents
IBN vdda vbn 5u
XMN1 vbn vbn 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
XMN2 vbn vbn 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
XMN3 vbn vbn 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
XMN4 vbn vbn 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
XMN5 vbn vbn 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
IBB vdda vbb 2u
XMB vbb vbb 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.8 ad=0.5 as=0.5 pd=3 ps=3
XCB vbb 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
IBP vbp 0 2u
XMP1 vbp vbp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=16 l=8 ad=4.8 as=4.8 pd=16.6 ps=16.6
XMP2 vbp vbp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=16 l=8 ad=4.8 as=4.8 pd=16.6 ps=16.6

* boost off
VBST bst_s 0 0
RBST bst_s bst 1k
VBSTB bstb_s 0 {vdd}
RBSTB bstb_s bstb 1k

* column
* A kit follower drives COL (about 1.4 V, less the sink's 8 uA) through 1 kohm onto the 2 pF
* column wire, as in the sample-and-hold bench.
VG g_s 0 2.8
RG g_s g 10k
XMF vdda g fs 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=5 as=5 pd=21 ps=21
RFS fs 0 50k
RCOL fs col 1k
CCOL col 0 2p

* gate drive
* 2 ns edges through 300 ohm. The reset half samples from 100 to 600 ns, the signal half from
* 800 to 1300 ns.
VSHR shr_s 0 PULSE(0 {vdd} 100n 2n 2n 498n 10u)
RSHR shr_s shr 300
VSHRB shrb_s 0 PULSE({vdd} 0 100n 2n 2n 498n 10u)
RSHRB shrb_s shrb 300
VSHS shs_s 0 PULSE(0 {vdd} 800n 2n 2n 498n 10u)
RSHS shs_s shs 300
VSHSB shsb_s 0 PULSE({vdd} 0 800n 2n 2n 498n 10u)
RSHSB shsb_s shsb 300

XDUT col outr outs vbn vbb vbp bst bstb shr shrb shs shsb vdda 0 rcb_slice

* ADC sampling caps, 1 pF of MIM each
XCLR outr 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XCLS outs 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

.tran 1n 3u

* figures
* Both halves hold the same column level; the outputs have 1.6 us to settle after SHS falls.
.control
set num_threads=1
run
meas tran outr_v find v(outr) at=2.9u
meas tran outs_v find v(outs) at=2.9u
meas tran col_v find v(col) at=2.9u
let off = (outr_v - outs_v)*1000
echo "slice_offset_mv = $&off"
echo "slice_outr_v = $&outr_v"
echo "slice_col_v = $&col_v"
.endc
.end

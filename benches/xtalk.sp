RecolBoost neighbour crosstalk bench

* column wire section
* A quarter of the bench's 3.2 mm column wire (rcb_colwire of rcb_array.spice): 0.8 mm of metal1,
* 0.5 pF, and the select drains of 80 pixels (the last section's of 79).
.subckt xt_colsect A B VSS params: jw=320
R1 A B sky130_fd_pr__res_generic_m1 w=0.5 l=800
C1 B VSS 0.5p
XJ1 B VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w={jw} l=0.5 ad={jw/2} as={jw/2} pd={jw+1} ps={jw+1}
.ends xt_colsect

* three neighbouring column wires
* PIXk at the pixel's end, COLk at the slice's. The coupling between neighbouring column lines,
* cpix a 10 um pixel, is placed between the wires at each section's node, 80 pixels' worth, 320
* over the 3.2 mm.
.subckt xt_colwires PIX1 PIX2 PIX3 COL1 COL2 COL3 VSS
XA1 PIX1 A1 VSS xt_colsect
XB1 A1 B1 VSS xt_colsect
XC1 B1 C1 VSS xt_colsect
XD1 C1 COL1 VSS xt_colsect jw=316
XA2 PIX2 A2 VSS xt_colsect
XB2 A2 B2 VSS xt_colsect
XC2 B2 C2 VSS xt_colsect
XD2 C2 COL2 VSS xt_colsect jw=316
XA3 PIX3 A3 VSS xt_colsect
XB3 A3 B3 VSS xt_colsect
XC3 B3 C3 VSS xt_colsect
XD3 C3 COL3 VSS xt_colsect jw=316
CA12 A1 A2 {80*cpix}
CB12 B1 B2 {80*cpix}
CC12 C1 C2 {80*cpix}
CD12 COL1 COL2 {80*cpix}
CA23 A2 A3 {80*cpix}
CB23 B2 B3 {80*cpix}
CC23 C2 C3 {80*cpix}
CD23 COL2 COL3 {80*cpix}
.ends xt_colwires

* column driver
* A kit follower drives the wire through 1 kohm, as in the slice bench; its gate sits at 2.8 V
* and falls by step at 840 ns, with TX.
.subckt xt_coldrv PIX VDDA params: step=0
VG g_s 0 PWL(0 2.8 840n 2.8 842n {2.8-step})
RG g_s g 10k
XMF vdda g fs 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=5 as=5 pd=21 ps=21
RFS fs 0 50k
RCOL fs pix 1k
.ends xt_coldrv

* tile on its bench
* Supply, bias diodes and line drives as in the slice bench, with the row timing: BST 230-290 and
* 840-900 ns, SHR 230-800 ns, SHS 840-1900 ns, edges of 2 ns. The middle column's gate falls by
* step; the outer two stay.
.subckt xt_bench OUTR1 OUTS1 OUTR2 OUTS2 OUTR3 OUTS3 COL2 params: step=0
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

* boost
VBST bst_s 0 PWL(0 0 230n 0 232n {vdd} 290n {vdd} 292n 0 840n 0 842n {vdd} 900n {vdd} 902n 0)
RBST bst_s bst 1k
VBSTB bstb_s 0 PWL(0 {vdd} 230n {vdd} 232n 0 290n 0 292n {vdd} 840n {vdd} 842n 0 900n 0 902n {vdd})
RBSTB bstb_s bstb 1k

* gate drive, 300 ohm
VSHR shr_s 0 PULSE(0 {vdd} 230n 2n 2n 568n 10u)
RSHR shr_s shr 300
VSHRB shrb_s 0 PULSE({vdd} 0 230n 2n 2n 568n 10u)
RSHRB shrb_s shrb 300
VSHS shs_s 0 PULSE(0 {vdd} 840n 2n 2n 1058n 10u)
RSHS shs_s shs 300
VSHSB shsb_s 0 PULSE({vdd} 0 840n 2n 2n 1058n 10u)
RSHSB shsb_s shsb 300

* columns
XD1 pix1 vdda xt_coldrv
XD2 pix2 vdda xt_coldrv step={step}
XD3 pix3 vdda xt_coldrv
XW pix1 pix2 pix3 col1 col2 col3 0 xt_colwires

XDUT col1 col2 col3 outr1 outr2 outr3 outs1 outs2 outs3 vbn vbb vbp bst bstb shr shrb shs shsb
+ vdda 0 rcb_slice_tile

* ADC sampling caps, 1 pF of MIM each
XCLR1 outr1 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XCLS1 outs1 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XCLR2 outr2 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XCLS2 outs2 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XCLR3 outr3 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XCLS3 outs3 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
.ends xt_bench

* two tiles
* A with the middle column stepping, B with it still; each with its own supply, bias and drives.
* A gate step of 0.7 V moves the column 526 to 530 mV at tt and ff_hot. cpix is the extracted
* pixel tile's COL1 to COL2 capacitance (build/extracted/rcb_pixel_tile.spice).
.param gstep=0.7
.param cpix=3.49e-18
XA outra1 outsa1 outra2 outsa2 outra3 outsa3 cola2 xt_bench step={gstep}
XB outrb1 outsb1 outrb2 outsb2 outrb3 outsb3 colb2 xt_bench step=0

* tolerances well under the tens of microvolts compared
.options reltol=1e-5 vntol=1e-9 abstol=1e-15
.tran 1n 2u

* figures
* CDS outputs at the ADC read, 1.99 us, 90 ns after SHS falls; the middle column's step at the
* slice, from the end of the reset sample to the ADC read.
.control
set num_threads=1
save v(outra1) v(outsa1) v(outra2) v(outsa2) v(outra3) v(outsa3) v(cola2)
save v(outrb1) v(outsb1) v(outrb2) v(outsb2) v(outrb3) v(outsb3) v(colb2)
run
meas tran ra1 find v(outra1) at=1.99u
meas tran sa1 find v(outsa1) at=1.99u
meas tran ra2 find v(outra2) at=1.99u
meas tran sa2 find v(outsa2) at=1.99u
meas tran ra3 find v(outra3) at=1.99u
meas tran sa3 find v(outsa3) at=1.99u
meas tran rb1 find v(outrb1) at=1.99u
meas tran sb1 find v(outsb1) at=1.99u
meas tran rb2 find v(outrb2) at=1.99u
meas tran sb2 find v(outsb2) at=1.99u
meas tran rb3 find v(outrb3) at=1.99u
meas tran sb3 find v(outsb3) at=1.99u
meas tran col_r find v(cola2) at=0.8u
meas tran col_s find v(cola2) at=1.99u
let x1 = ((ra1 - sa1) - (rb1 - sb1))*1000
let x3 = ((ra3 - sa3) - (rb3 - sb3))*1000
let xm = ((ra2 - sa2) - (rb2 - sb2))*1000
let cstep = (col_r - col_s)*1000
let xt = x1
if abs(x3) > abs(x1)
  let xt = x3
end
echo "xtalk_mv = $&xt"
echo "xtalk_left_mv = $&x1"
echo "xtalk_right_mv = $&x3"
echo "xtalk_middle_cds_mv = $&xm"
echo "xtalk_col_step_mv = $&cstep"
.endc
.end

RecolBoost drawn column: two dark rows

.include rcb_ppd.spice
.include rcb_array.spice

* supplies
* Through 0.5 ohm, each with its decoupling. The buffers have their own logic supply.
VDDA_SRC vdda_s 0 {vdd}
RDDA vdda_s vdda 0.5
CDDA vdda 0 100p
VDL_SRC vdl_s 0 {vlogic}
RDL vdl_s vdl 0.5
CDL vdl 0 20p
VBUF_SRC vbuf_s 0 {vlogic}
RBUF vbuf_s vbuf 0.5
CBUF vbuf 0 20p

* row controls
* The row sequencer's timing in 10 ns cycles, 1 ns edges, through 200 ohm into kit buffers:
* SEL 1-199, RST 2-22, SHR 23-80, TX 84-90, SHS 84-190, BST 23-29 and 84-90.
VSEL sel_s 0 pwl(0 0 10n 0 11n {vlogic} 1990n {vlogic} 1991n 0 2010n 0 2011n {vlogic} 3990n {vlogic} 3991n 0)
VRST rst_s 0 pwl(0 0 20n 0 21n {vlogic} 220n {vlogic} 221n 0 2020n 0 2021n {vlogic} 2220n {vlogic} 2221n 0)
VSHR shr_s 0 pwl(0 0 230n 0 231n {vlogic} 800n {vlogic} 801n 0 2230n 0 2231n {vlogic} 2800n {vlogic} 2801n 0)
VTX tx_s 0 pwl(0 0 840n 0 841n {vlogic} 900n {vlogic} 901n 0 2840n 0 2841n {vlogic} 2900n {vlogic} 2901n 0)
VSHS shs_s 0 pwl(0 0 840n 0 841n {vlogic} 1900n {vlogic} 1901n 0 2840n 0 2841n {vlogic} 3900n {vlogic} 3901n 0)
VBST bst_s 0 pwl(0 0 230n 0 231n {vlogic} 290n {vlogic} 291n 0 840n 0 841n {vlogic} 900n {vlogic} 901n 0 2230n 0 2231n {vlogic} 2290n {vlogic} 2291n 0 2840n 0 2841n {vlogic} 2900n {vlogic} 2901n 0)
RSEL sel_s sel_a 200
RRST rst_s rst_a 200
RSHR shr_s shr_a 200
RTX tx_s tx_a 200
RSHS shs_s shs_a 200
RBST bst_s bst_a 200
XBSEL sel_a 0 0 vbuf vbuf sel_l sky130_fd_sc_hd__buf_2
XBRST rst_a 0 0 vbuf vbuf rst_l sky130_fd_sc_hd__buf_2
XBSHR shr_a 0 0 vbuf vbuf shr_l sky130_fd_sc_hd__buf_2
XBTX tx_a 0 0 vbuf vbuf tx_l sky130_fd_sc_hd__buf_2
XBSHS shs_a 0 0 vbuf vbuf shs_l sky130_fd_sc_hd__buf_2
XBBST bst_a 0 0 vbuf vbuf bst_l sky130_fd_sc_hd__buf_2

* the column
XCOL iref rst_l tx_l sel_l bst_l shr_l shs_l pd pixcol col rsth txh selh outr outs vdda vdl 0 rcb_column

* loads
* The 2 pF column wire between the pixel and the readout, ~1 pF row lines, the photodiode with no
* light, the 5 uA bias reference from VDDA and a 1 pF MIM ADC sampling cap on each output.
XWIRE pixcol col 0 rcb_colwire
XLRST rsth 0 rcb_rowline
XLTX txh 0 rcb_rowline
XLSEL selh 0 rcb_rowline
XPPD pd s txh 0 rcb_ppd
IREF vdda iref 5u
XADR outr 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XADS outs 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

.options reltol=1e-4
.tran 0.5n 4u 0 2n

* figures
* The reset level 10 ns before SHR falls; the dark row's CDS output 90 ns after SHS falls.
.control
set num_threads=1
run
meas tran col_reset find v(col) at=2790n
meas tran outr_end find v(outr) at=3990n
meas tran outs_end find v(outs) at=3990n
let cds = (outr_end - outs_end)*1000
echo "reset_level_v = $&col_reset"
echo "dark_cds_mv = $&cds"
.endc
.end

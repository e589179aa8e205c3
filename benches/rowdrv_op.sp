RecolBoost row driver bench

* supplies
* The driver has its own VDDA and VDL sources, so that its currents are read alone.
VDDA_SRC vdda_s 0 {vdd}
RDDA vdda_s vdda 2
VDL_SRC vdl_s 0 {vlogic}
RDL vdl_s vdl 2
VBUF_SRC vbuf_s 0 {vlogic}
RBUF vbuf_s vbuf 2

* inputs
* 1.8 V sources with 1 ns edges through 200 ohm and a kit buffer each, as in the channel. In each
* 2 us row: SEL from 50 to 950 ns, a 200 ns RST pulse from 100 ns, a 100 ns TX pulse from 400 ns.
VSEL sel_s 0 PULSE(0 {vlogic} 50n 1n 1n 899n 2u)
VRST rst_s 0 PULSE(0 {vlogic} 100n 1n 1n 199n 2u)
VTX tx_s 0 PULSE(0 {vlogic} 400n 1n 1n 99n 2u)
RSEL sel_s sel_r 200
RRST rst_s rst_r 200
RTX tx_s tx_r 200
XBSEL sel_r 0 0 vbuf vbuf sel_l sky130_fd_sc_hd__buf_2
XBRST rst_r 0 0 vbuf vbuf rst_l sky130_fd_sc_hd__buf_2
XBTX tx_r 0 0 vbuf vbuf tx_l sky130_fd_sc_hd__buf_2

XDUT rst_l tx_l sel_l rsth txh selh vdl vdda 0 rcb_rowdrv

* row lines
* ~1 pF across the 3.2 mm array as one pi section of metal1 (benches/rcb_array.spice).
.subckt rcb_rowline A VSS
R1 A B sky130_fd_pr__res_generic_m1 w=0.5 l=3200
C1 A VSS 0.5p
C2 B VSS 0.5p
.ends rcb_rowline
XLRST rsth 0 rcb_rowline
XLTX txh 0 rcb_rowline
XLSEL selh 0 rcb_rowline

.tran 0.1n 4.1u

* figures
* From the second row, after one row of start-up.
.control
set num_threads=1
run
meas tran vdd_v avg v(vdda_s) from=0 to=40n
meas tran vlogic_v avg v(vdl_s) from=0 to=40n
let hv = vdd_v/2
let hl = vlogic_v/2

* RST: the lifted level as RST_L falls, the peak over the run and the low level between pulses
meas tran t_rf when v(rst_l)=$&hl fall=2
meas tran rsth_high find v(rsth) at=$&t_rf
meas tran rsth_max_v max v(rsth) from=0 to=4.1u
meas tran rsth_low_v max v(rsth) from=2.5u to=4.05u

* TX and SEL: pin at half VLOGIC to the row line's driven end at half VDDA, both edges
meas tran tx_r trig v(tx_l) val=$&hl rise=2 targ v(txh) val=$&hv rise=2
meas tran tx_f trig v(tx_l) val=$&hl fall=2 targ v(txh) val=$&hv fall=2
meas tran sel_r trig v(sel_l) val=$&hl rise=2 targ v(selh) val=$&hv rise=2
meas tran sel_f trig v(sel_l) val=$&hl fall=2 targ v(selh) val=$&hv fall=2

* supply charge of one 2 us row
meas tran qdda integ i(VDDA_SRC) from=2u to=4u
meas tran qdl integ i(VDL_SRC) from=2u to=4u

* take the worse edge, in V, ns and uA
let lift = rsth_high - vdd_v
let txd = tx_r
if tx_f > txd
  let txd = tx_f
end
let seld = sel_r
if sel_f > seld
  let seld = sel_f
end
let txd = txd*1e9
let seld = seld*1e9
let idda = -qdda/2u*1e6
let idl = -qdl/2u*1e6
echo "rsth_lift_v = $&lift"
echo "tx_delay_ns = $&txd"
echo "sel_delay_ns = $&seld"
echo "rowdrv_idda_ua = $&idda"
echo "rowdrv_idl_ua = $&idl"
.endc
.end

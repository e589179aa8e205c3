RecolBoost row driver bench

* supplies
* The drivers have their own VDDA and VDL sources, so that their currents are read alone.
VDDA_SRC vdda_s 0 {vdd}
RDDA vdda_s vdda 2
VDL_SRC vdl_s 0 {vlogic}
RDL vdl_s vdl 2
VBUF_SRC vbuf_s 0 {vlogic}
RBUF vbuf_s vbuf 2

* inputs
* 1.8 V sources with 1 ns edges through 200 ohm and a kit buffer each, as in the channel. Row 0 in
* each 2 us: SEL from 50 to 950 ns, a 200 ns RST pulse from 100 ns, a 100 ns TX pulse from 400 ns.
* Row 1 the same 1 us later, so that each row's edges also meet the other row held.
VSEL0 sel0_s 0 PULSE(0 {vlogic} 50n 1n 1n 899n 2u)
VRST0 rst0_s 0 PULSE(0 {vlogic} 100n 1n 1n 199n 2u)
VTX0 tx0_s 0 PULSE(0 {vlogic} 400n 1n 1n 99n 2u)
VSEL1 sel1_s 0 PULSE(0 {vlogic} 1050n 1n 1n 899n 2u)
VRST1 rst1_s 0 PULSE(0 {vlogic} 1100n 1n 1n 199n 2u)
VTX1 tx1_s 0 PULSE(0 {vlogic} 1400n 1n 1n 99n 2u)
RSEL0 sel0_s sel0_r 200
RRST0 rst0_s rst0_r 200
RTX0 tx0_s tx0_r 200
RSEL1 sel1_s sel1_r 200
RRST1 rst1_s rst1_r 200
RTX1 tx1_s tx1_r 200
XBSEL0 sel0_r 0 0 vbuf vbuf sel_l0 sky130_fd_sc_hd__buf_2
XBRST0 rst0_r 0 0 vbuf vbuf rst_l0 sky130_fd_sc_hd__buf_2
XBTX0 tx0_r 0 0 vbuf vbuf tx_l0 sky130_fd_sc_hd__buf_2
XBSEL1 sel1_r 0 0 vbuf vbuf sel_l1 sky130_fd_sc_hd__buf_2
XBRST1 rst1_r 0 0 vbuf vbuf rst_l1 sky130_fd_sc_hd__buf_2
XBTX1 tx1_r 0 0 vbuf vbuf tx_l1 sky130_fd_sc_hd__buf_2

XDUT rst_l0 tx_l0 sel_l0 rsth0 txh0 selh0 rst_l1 tx_l1 sel_l1 rsth1 txh1 selh1 vdl vdda 0 rcb_rowdrv2

* row lines
* ~1 pF across the 3.2 mm array as one pi section of metal1 (benches/rcb_array.spice).
.subckt rcb_rowline A VSS
R1 A B sky130_fd_pr__res_generic_m1 w=0.5 l=3200
C1 A VSS 0.5p
C2 B VSS 0.5p
.ends rcb_rowline
XLRST0 rsth0 0 rcb_rowline
XLTX0 txh0 0 rcb_rowline
XLSEL0 selh0 0 rcb_rowline
XLRST1 rsth1 0 rcb_rowline
XLTX1 txh1 0 rcb_rowline
XLSEL1 selh1 0 rcb_rowline

.tran 0.1n 4.1u

* figures
* From the second row time of each row, after one of start-up.
.control
set num_threads=1
run
meas tran vdd_v avg v(vdda_s) from=0 to=40n
meas tran vlogic_v avg v(vdl_s) from=0 to=40n
let hv = vdd_v/2
let hl = vlogic_v/2

* RST: the lifted level as RST_L falls, the peak over the run and the low level between pulses
meas tran t_rf0 when v(rst_l0)=$&hl fall=2
meas tran t_rf1 when v(rst_l1)=$&hl fall=2
meas tran rsth0_high find v(rsth0) at=$&t_rf0
meas tran rsth1_high find v(rsth1) at=$&t_rf1
meas tran rsth0_max max v(rsth0) from=0 to=4.1u
meas tran rsth1_max max v(rsth1) from=0 to=4.1u
meas tran rsth0_low max v(rsth0) from=2.5u to=4.05u
meas tran rsth1_low max v(rsth1) from=3.5u to=4.05u

* TX and SEL: pin at half VLOGIC to the row line's driven end at half VDDA, both edges
meas tran tx0_r trig v(tx_l0) val=$&hl rise=2 targ v(txh0) val=$&hv rise=2
meas tran tx0_f trig v(tx_l0) val=$&hl fall=2 targ v(txh0) val=$&hv fall=2
meas tran tx1_r trig v(tx_l1) val=$&hl rise=2 targ v(txh1) val=$&hv rise=2
meas tran tx1_f trig v(tx_l1) val=$&hl fall=2 targ v(txh1) val=$&hv fall=2
meas tran sel0_r trig v(sel_l0) val=$&hl rise=2 targ v(selh0) val=$&hv rise=2
meas tran sel0_f trig v(sel_l0) val=$&hl fall=2 targ v(selh0) val=$&hv fall=2
meas tran sel1_r trig v(sel_l1) val=$&hl rise=2 targ v(selh1) val=$&hv rise=2
meas tran sel1_f trig v(sel_l1) val=$&hl fall=2 targ v(selh1) val=$&hv fall=2

* supply charge of one 2 us period, both rows
meas tran qdda integ i(VDDA_SRC) from=2u to=4u
meas tran qdl integ i(VDL_SRC) from=2u to=4u

* take the worse row or edge, in V, ns and uA
let lift = rsth0_high - vdd_v
let lift1 = rsth1_high - vdd_v
if lift1 < lift
  let lift = lift1
end
let rmax = rsth0_max
if rsth1_max > rmax
  let rmax = rsth1_max
end
let rlow = rsth0_low
if rsth1_low > rlow
  let rlow = rsth1_low
end
let txd = tx0_r
foreach t tx0_f tx1_r tx1_f
  if $t > txd
    let txd = $t
  end
end
let seld = sel0_r
foreach t sel0_f sel1_r sel1_f
  if $t > seld
    let seld = $t
  end
end
let txd = txd*1e9
let seld = seld*1e9
let idda = -qdda/2u*1e6
let idl = -qdl/2u*1e6
echo "rsth_lift_v = $&lift"
echo "rsth_max_v = $&rmax"
echo "rsth_low_v = $&rlow"
echo "tx_delay_ns = $&txd"
echo "sel_delay_ns = $&seld"
echo "rowdrv_idda_ua = $&idda"
echo "rowdrv_idl_ua = $&idl"
.endc
.end

RecolBoost pixel bench

* supply
VDDA_SRC vdda_s 0 {vdd}
RDDA vdda_s vdda 2

* controls
* RST rises to VDDA + 1 V, the RST driver's lift, for 300 ns. SEL is on and TX off.
VRST rst_s 0 PULSE(0 {vdd+1} 100n 5n 5n 300n 10u)
RRST rst_s rst 1k
VSEL sel_s 0 PULSE(0 {vdd} 20n 5n 5n 10u 20u)
RSEL sel_s sel 1k
VTX tx_s 0 0
RTX tx_s tx 1k

* photodiode at rest: the pinning voltage through 1 Mohm
VPD pd_s 0 1.2
RPD pd_s pd 1meg

XDUT col rst tx sel pd vdda 0 rcb_pixel

* column: wire load and 8 uA sink
CCOL col 0 2p
IREF vdda nb 8u
XMD nb nb 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=32 l=4 ad=16 as=16 pd=65 ps=65
XMS col nb 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=32 l=4 ad=16 as=16 pd=65 ps=65

.tran 1n 1.5u

* figures
.control
set num_threads=1
run
meas tran col_pulse find v(col) at=400n
meas tran col_held find v(col) at=1.41u
echo "pix_col_reset_v = $&col_pulse"
echo "pix_col_v = $&col_held"
.endc
.end

RecolBoost sink record: the nominal sink's current at both sampling edges (R1)
* One channel on the sequencer with boost length blen (run at 0, 6 and 31 with --at), two rows, the
* second lit for a 500 mV step. The post script (recolboost.post sink) prints the nominal sink's
* current, summed over its eight fingers, 20 ns before SHR rises and at the SHR and SHS edges, and the
* VBN and VBB excursions. Device currents need the schematic (signoff sim --schematic).
.param vlogic=1.8 blen=6 isig=8.62n
.include ../rcb_top.spice
IL s 0 pwl(0 0 0.955u 0 0.956u {isig} 2.955u {isig} 2.956u 0)
ILO so 0 pwl(0 0 0.955u 0 0.956u {321*isig} 2.955u {321*isig} 2.956u 0)
XA rst_l tx_l sel_l bst_l shr_l shs_l s so col outr outs vdda vdda vdda vdl vdda vdl 0 rcb_harness
.options reltol=1e-5 method=gear
.tran 0.2n 4.1u 0 1n
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
save all @m.xa.xcol.xsl.xsink.xnom1.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xa.xcol.xsl.xsink.xnom2.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xa.xcol.xsl.xsink.xnom3.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xa.xcol.xsl.xsink.xnom4.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xa.xcol.xsl.xsink.xnom5.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xa.xcol.xsl.xsink.xnom6.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xa.xcol.xsl.xsink.xnom7.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xa.xcol.xsl.xsink.xnom8.msky130_fd_pr__nfet_g5v0d10v5[id]
run
let tx = v(xa.txh)
let shs = v(xa.xcol.shsf)
let shr = v(xa.xcol.shrf)
let vbn = v(xa.xcol.vbnf)
let vbb = v(xa.xcol.vbbf)
let inom = @m.xa.xcol.xsl.xsink.xnom1.msky130_fd_pr__nfet_g5v0d10v5[id] + @m.xa.xcol.xsl.xsink.xnom2.msky130_fd_pr__nfet_g5v0d10v5[id] + @m.xa.xcol.xsl.xsink.xnom3.msky130_fd_pr__nfet_g5v0d10v5[id] + @m.xa.xcol.xsl.xsink.xnom4.msky130_fd_pr__nfet_g5v0d10v5[id] + @m.xa.xcol.xsl.xsink.xnom5.msky130_fd_pr__nfet_g5v0d10v5[id] + @m.xa.xcol.xsl.xsink.xnom6.msky130_fd_pr__nfet_g5v0d10v5[id] + @m.xa.xcol.xsl.xsink.xnom7.msky130_fd_pr__nfet_g5v0d10v5[id] + @m.xa.xcol.xsl.xsink.xnom8.msky130_fd_pr__nfet_g5v0d10v5[id]
wrdata sink.txt tx shs shr inom vbn vbb
.endc
.end

* rcb_seqwrap: bench-only co-simulation wrapper of the row sequencer (not part of the IP).
* rtl/rcb_seq.sv runs in Icarus through ngspice's d_cosim (build it first: make seq, which writes
* build/seq/rcb_seq.vvp). Each output leaves through a dac_bridge with real edges into a kit
* sky130_fd_sc_hd__buf_2 at transistor level on VDL, so every *_L pin is a 1.8 V CMOS driver.
*
* Ports: CLK, RSTN  analog inputs from the bench (0/{vlogic}), sampled at {vlogic}/2
*        RST_L TX_L SEL_L BST_L SHR_L SHS_L  buffered outputs (buf_2 X pins)
*        VDL, VSS  logic supply and ground of the output buffers
* Parameter: blen  boost length in clock cycles, 0..31 (0: boost off), fed to boost_len[4:0]
* Needs the global parameter vlogic (signoff supplies it per corner).
*
* Limits: one rcb_seqwrap per deck. libvvp runs one Icarus simulation per ngspice process; a second
* instance finds "This VVP simulation has already run" and gets no ports (signoff fails the run).
* For the same reason a deck must run its transient once: no .control "run" after a .tran line
* (ngspice -b runs both), no reset/alterparam loops.

.subckt rcb_seqwrap CLK RSTN RST_L TX_L SEL_L BST_L SHR_L SHS_L VDL VSS params: blen=8

* boost_len[4:0] strap: bit k of blen pulls BLk to VDL (1) or VSS (0) through 1 kohm; the other
* side is 1 Tohm (a static bench strap, no signal).
Rbl4u VDL BL4 r={1e3 + 1e12*(1 - (floor(blen/16) - 2*floor(blen/32)))}
Rbl4d BL4 VSS r={1e3 + 1e12*(floor(blen/16) - 2*floor(blen/32))}
Rbl3u VDL BL3 r={1e3 + 1e12*(1 - (floor(blen/8) - 2*floor(blen/16)))}
Rbl3d BL3 VSS r={1e3 + 1e12*(floor(blen/8) - 2*floor(blen/16))}
Rbl2u VDL BL2 r={1e3 + 1e12*(1 - (floor(blen/4) - 2*floor(blen/8)))}
Rbl2d BL2 VSS r={1e3 + 1e12*(floor(blen/4) - 2*floor(blen/8))}
Rbl1u VDL BL1 r={1e3 + 1e12*(1 - (floor(blen/2) - 2*floor(blen/4)))}
Rbl1d BL1 VSS r={1e3 + 1e12*(floor(blen/2) - 2*floor(blen/4))}
Rbl0u VDL BL0 r={1e3 + 1e12*(1 - (blen - 2*floor(blen/2)))}
Rbl0d BL0 VSS r={1e3 + 1e12*(blen - 2*floor(blen/2))}

* Inputs: threshold at half the logic supply; in_low = in_high, so an edge never reads as X
* (a 0->X->1 clock would be two rising edges in Verilog).
ain [%vd(CLK VSS) %vd(RSTN VSS) %vd(BL4 VSS) %vd(BL3 VSS) %vd(BL2 VSS) %vd(BL1 VSS) %vd(BL0 VSS)]
+ [dclk drstn dbl4 dbl3 dbl2 dbl1 dbl0] seqwrap_in
.model seqwrap_in adc_bridge in_low={vlogic/2} in_high={vlogic/2} rise_delay=10p fall_delay=10p

* The sequencer. Port order is rcb_seq's declaration order (vectors MSB first):
* inputs clk rst_n boost_len[4:0]; outputs rst tx sel bst shr shs. delay: clock-to-output.
aseq [dclk drstn dbl4 dbl3 dbl2 dbl1 dbl0] [drst dtx dsel dbst dshr dshs] seqwrap_vlog
.model seqwrap_vlog d_cosim simulation="ivlng" sim_args=["$ROOT/build/seq/rcb_seq.vvp"] delay=0.3n

* Outputs: 0/{vlogic} with 0.3 ns edges into the kit buffer. An X from the Verilog drives half the
* logic supply, so an unknown output shows in the deck (none is expected: the outputs go from their
* initial x straight to 0 at the first clock edge with RSTN low, and d_cosim starts them at 0).
aout [drst dtx dsel dbst dshr dshs] [%vd(ARST VSS) %vd(ATX VSS) %vd(ASEL VSS) %vd(ABST VSS)
+ %vd(ASHR VSS) %vd(ASHS VSS)] seqwrap_out
.model seqwrap_out dac_bridge out_low=0 out_high={vlogic} out_undef={vlogic/2} t_rise=0.3n t_fall=0.3n

Xbrst ARST VSS VSS VDL VDL RST_L sky130_fd_sc_hd__buf_2
Xbtx  ATX  VSS VSS VDL VDL TX_L  sky130_fd_sc_hd__buf_2
Xbsel ASEL VSS VSS VDL VDL SEL_L sky130_fd_sc_hd__buf_2
Xbbst ABST VSS VSS VDL VDL BST_L sky130_fd_sc_hd__buf_2
Xbshr ASHR VSS VSS VDL VDL SHR_L sky130_fd_sc_hd__buf_2
Xbshs ASHS VSS VSS VDL VDL SHS_L sky130_fd_sc_hd__buf_2
.ends rcb_seqwrap

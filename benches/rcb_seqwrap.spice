* Row sequencer co-simulation wrapper (not part of the IP)

.subckt rcb_seqwrap CLK RSTN RST_L TX_L SEL_L BST_L SHR_L SHS_L VDL VSS params: blen=6

* boost_len[4:0] strap
* Bit k of blen (boost cycles, 0 to 31) pulls BLk to VDL or VSS through 1 kohm, the other side 1 Tohm.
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

* inputs
* The threshold is half the logic supply, with in_low = in_high so that an edge never reads as X (a
* clock going 0, X, 1 would be two rising edges in Verilog). signoff sets vlogic per corner.
ain [%vd(CLK VSS) %vd(RSTN VSS) %vd(BL4 VSS) %vd(BL3 VSS) %vd(BL2 VSS) %vd(BL1 VSS) %vd(BL0 VSS)]
+ [dclk drstn dbl4 dbl3 dbl2 dbl1 dbl0] seqwrap_in
.model seqwrap_in adc_bridge in_low={vlogic/2} in_high={vlogic/2} rise_delay=10p fall_delay=10p

* sequencer
* rtl/rcb_seq.sv in Icarus through d_cosim, built beforehand by make seq. The ports follow rcb_seq's
* declaration order, vectors MSB first, and delay is the clock-to-output delay.
* One rcb_seqwrap per deck, and one transient run: libvvp runs one Icarus simulation per ngspice
* process, so a second instance, a .control "run" after a .tran line or an alterparam loop gets no ports.
aseq [dclk drstn dbl4 dbl3 dbl2 dbl1 dbl0] [drst dtx dsel dbst dshr dshs] seqwrap_vlog
.model seqwrap_vlog d_cosim simulation="ivlng" sim_args=["$ROOT/build/seq/rcb_seq.vvp"] delay=0.3n

* outputs
* 0.3 ns edges into kit buffers on VDL, so every *_L pin is a 1.8 V CMOS driver. An X from the Verilog
* drives half the logic supply, so an unknown output shows in the deck.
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

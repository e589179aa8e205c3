* rcb_pwlseq: the row sequencer's default timing from PWL sources, two rows (not part of the IP).
* For records that need the solver without the co-simulation: each control through 200 ohm with 1 ns
* edges into a kit buffer on VDL, as the sequencer's outputs are. Rows start at 50 ns and 2.05 us.
* BST lasts blen cycles (1 to 31) from cycles 23 and 84, as the sequencer's boost_len; txshift moves
* both TX pulses later (negative: earlier) against every other control.
.subckt rcb_pwlseq RST_L TX_L SEL_L BST_L SHR_L SHS_L VDL VSS params: blen=6 txshift=0
VSEL sel_s VSS pwl(0 0 60n 0 61n {vlogic} 2040n {vlogic} 2041n 0 2060n 0 2061n {vlogic} 4040n {vlogic} 4041n 0)
RSEL sel_s sel_a 200
XBSEL sel_a VSS VSS VDL VDL SEL_L sky130_fd_sc_hd__buf_2
VRST rst_s VSS pwl(0 0 70n 0 71n {vlogic} 270n {vlogic} 271n 0 2070n 0 2071n {vlogic} 2270n {vlogic} 2271n 0)
RRST rst_s rst_a 200
XBRST rst_a VSS VSS VDL VDL RST_L sky130_fd_sc_hd__buf_2
VSHR shr_s VSS pwl(0 0 280n 0 281n {vlogic} 850n {vlogic} 851n 0 2280n 0 2281n {vlogic} 2850n {vlogic} 2851n 0)
RSHR shr_s shr_a 200
XBSHR shr_a VSS VSS VDL VDL SHR_L sky130_fd_sc_hd__buf_2
VTX tx_s VSS pwl(0 0 {890n + txshift} 0 {891n + txshift} {vlogic} {950n + txshift} {vlogic}
+ {951n + txshift} 0 {2890n + txshift} 0 {2891n + txshift} {vlogic} {2950n + txshift} {vlogic}
+ {2951n + txshift} 0)
RTX tx_s tx_a 200
XBTX tx_a VSS VSS VDL VDL TX_L sky130_fd_sc_hd__buf_2
VSHS shs_s VSS pwl(0 0 890n 0 891n {vlogic} 1950n {vlogic} 1951n 0 2890n 0 2891n {vlogic} 3950n {vlogic} 
+ 3951n 0)
RSHS shs_s shs_a 200
XBSHS shs_a VSS VSS VDL VDL SHS_L sky130_fd_sc_hd__buf_2
VBST bst_s VSS pwl(0 0 280n 0 281n {vlogic} {280n + blen*10n} {vlogic} {281n + blen*10n} 0
+ 890n 0 891n {vlogic} {890n + blen*10n} {vlogic} {891n + blen*10n} 0
+ 2280n 0 2281n {vlogic} {2280n + blen*10n} {vlogic} {2281n + blen*10n} 0
+ 2890n 0 2891n {vlogic} {2890n + blen*10n} {vlogic} {2891n + blen*10n} 0)
RBST bst_s bst_a 200
XBBST bst_a VSS VSS VDL VDL BST_L sky130_fd_sc_hd__buf_2
.ends rcb_pwlseq

* A small column in the schematic's form: leaves instantiated by the slice and the column (test input)
.subckt rcb_pixel COL RST TX SEL PD VDDA VSS
XRST VDDA RST FD VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=1
XTX FD TX PD VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5
XSF1 VDDA FD SFS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.8
XSF2 VDDA FD SFS VSS
+ sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.8
XSEL1 SFS SEL COL VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5
.ends rcb_pixel
.subckt sh COL SHR SHRB SHS SHSB HR HS VDDA VSS
XNR COL SHR HR VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
XPR COL SHRB HR VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
XNS COL SHS HS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
XPS COL SHSB HS VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
XCR1 HR VSS sky130_fd_pr__cap_mim_m3_1 w=11.1 l=11.1
.ends sh
.subckt outpair HR HS OUTR OUTS VBP VDDA VSS params: k=1
XFR1 VSS HR OUTR OUTR sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1
XFS1 VSS HS OUTS OUTS sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1
XCR1 OUTR VBP VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=8 l=8
XCS1 OUTS VBP VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=8 l=8
.ends outpair
.subckt rcb_slice COL OUTR OUTS VBN VBB VBP BST BSTB SHR SHRB SHS SHSB VDDA VSS
XSH COL SHR SHRB SHS SHSB HR HS VDDA VSS sh
XOUT HR HS OUTR OUTS VBP VDDA VSS outpair k=2
.ends rcb_slice
.subckt others SEL COL VSS
XSELO COL SEL COL VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 m=638
.ends others
.subckt rcb_column IREF RST_L TX_L SEL_L BST_L SHR_L SHS_L PD PDO PIXCOL COL RSTH TXH SELH OUTR OUTS
+ VDDA VDDO VDDR VDLR VDDC VDLC VSS
XPIX PIXCOL RSTH TXH SELH PD VDDA VSS rcb_pixel
XSL COL OUTR OUTS VBNF VBBF VBPF BSTF BSTBF SHRF SHRBF SHSF SHSBF VDDAF VSSF rcb_slice
XOTH SELM COLM VSS others
RW VBP VBPF sky130_fd_pr__res_generic_m2 w=0.3 l=1600
.ends rcb_column

* The same column with its pixel and slice in the extracted form: flat, devices numbered (test input)
.subckt rcb_pixel COL RST TX SEL PD VDDA VSS
X0 VDDA RST FD VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1 pd=1 as=0.1 ps=1 w=0.5 l=1
X1 FD TX PD VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1 pd=1 as=0.1 ps=1 w=0.5 l=0.5
X2 VDDA FD a_10_20# VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1 pd=1 as=0.1 ps=1 w=2 l=0.8
X3 a_10_20# SEL COL VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1 pd=1 as=0.1 ps=1 w=2 l=0.5
.ends
.subckt rcb_slice COL OUTR OUTS VBN VBB VBP BST BSTB SHR SHRB SHS SHSB VDDA VSS
X4 HS SHS COL VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.5
X5 COL SHSB HS VDDA sky130_fd_pr__pfet_g5v0d10v5 ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.5
X6 COL SHR HR VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.5
X7 VSS HR OUTR OUTR sky130_fd_pr__pfet_g5v0d10v5 ad=0.1 pd=1 as=0.1 ps=1 w=5 l=1
X8 OUTR OUTR OUTR OUTR sky130_fd_pr__pfet_g5v0d10v5 ad=0.1 pd=1 as=0.1 ps=1 w=5 l=1
X9 VDDA VBP OUTR VDDA sky130_fd_pr__pfet_g5v0d10v5 ad=0.1 pd=1 as=0.1 ps=1 w=8 l=8
C0 HR HS 4.2e-16
.ends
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

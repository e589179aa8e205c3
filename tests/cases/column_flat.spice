* The same column in the extracted form: one flat subcircuit, devices numbered (test input)
.subckt rcb_column IREF RST_L TX_L SEL_L BST_L SHR_L SHS_L PD PIXCOL COL RSTH TXH SELH OUTR OUTS VDDA VDL VSS
X0 VDDA RSTH xpix_FD VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1 pd=1 as=0.1 ps=1 w=0.5 l=1
X1 xpix_FD TXH PD VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1 pd=1 as=0.1 ps=1 w=0.5 l=0.5
X2 VDDA xpix_FD a_10_20# VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1 pd=1 as=0.1 ps=1 w=2 l=0.8
X3 a_10_20# SELH PIXCOL VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1 pd=1 as=0.1 ps=1 w=2 l=0.5
X4 HS SHS COL VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.5
X5 COL SHSB HS VDDA sky130_fd_pr__pfet_g5v0d10v5 ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.5
X6 COL SHR HR VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.5
X7 VSS HR OUTR OUTR sky130_fd_pr__pfet_g5v0d10v5 ad=0.1 pd=1 as=0.1 ps=1 w=5 l=1
X8 OUTR OUTR OUTR OUTR sky130_fd_pr__pfet_g5v0d10v5 ad=0.1 pd=1 as=0.1 ps=1 w=5 l=1
X9 VDDA VBP OUTR VDDA sky130_fd_pr__pfet_g5v0d10v5 ad=0.1 pd=1 as=0.1 ps=1 w=8 l=8
C0 HR HS 4.2e-16
.ends

* RecolBoost CDS sample-and-hold
.subckt rcb_sh COL SHR SHRB SHS SHSB HR HS VDDA VSS
* Two identical halves, drawn as mirror images: injection and feed-through cancel in OUTR - OUTS.
* The column spans ~0.7 to 2.4 V over the corners: the NMOS carries the low end, the PMOS the top.

* Reset sample
* NMOS and PMOS 1/0.5, at most ~21 kohm (ss_hot, top of the range), ~21 ns on 1 pF against a 570 ns
* window. Small, so the charge they dump on 1 pF stays ~1 mV.
XNR COL SHR HR VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XPR COL SHRB HR VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
* Hold cap: four 11.1 x 11.1 um units (the area of 22.2 x 22.2), 1.02 pF (kT/C 64 uV), drawn
* common-centroid with HS's in one column at the slice pitch, a dummy at each end; top plate on the
* hold node.
XCR1 HR VSS sky130_fd_pr__cap_mim_m3_1 w=11.1 l=11.1
XCR2 HR VSS sky130_fd_pr__cap_mim_m3_1 w=11.1 l=11.1
XCR3 HR VSS sky130_fd_pr__cap_mim_m3_1 w=11.1 l=11.1
XCR4 HR VSS sky130_fd_pr__cap_mim_m3_1 w=11.1 l=11.1

* Signal sample
XNS COL SHS HS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XPS COL SHSB HS VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XCS1 HS VSS sky130_fd_pr__cap_mim_m3_1 w=11.1 l=11.1
XCS2 HS VSS sky130_fd_pr__cap_mim_m3_1 w=11.1 l=11.1
XCS3 HS VSS sky130_fd_pr__cap_mim_m3_1 w=11.1 l=11.1
XCS4 HS VSS sky130_fd_pr__cap_mim_m3_1 w=11.1 l=11.1
.ends rcb_sh

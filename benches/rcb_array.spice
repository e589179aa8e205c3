* Bench loads of the array's lines (not part of the IP)

* column wire
* 2 pF from the selected pixel (PIXCOL) to the readout (COL) in four RC sections of 0.8 mm of metal1
* (the 3.2 mm column of 320 rows), each with the select drains of about 80 unselected pixels as one
* kit device, gate and inner side at VSS.
* The inner side keeps a junction area equal to the drain's. With none, the model's body-resistance
* node there floated and held the solver at femtosecond steps whenever the column moved (fs_cold).
.subckt rcb_colwire PIXCOL COL VSS
R1 PIXCOL C1 sky130_fd_pr__res_generic_m1 w=0.5 l=800
C1 C1 VSS 0.5p
XJ1 C1 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=320 l=0.5 ad=160 as=160 pd=321 ps=321
R2 C1 C2 sky130_fd_pr__res_generic_m1 w=0.5 l=800
C2 C2 VSS 0.5p
XJ2 C2 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=320 l=0.5 ad=160 as=160 pd=321 ps=321
R3 C2 C3 sky130_fd_pr__res_generic_m1 w=0.5 l=800
C3 C3 VSS 0.5p
XJ3 C3 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=320 l=0.5 ad=160 as=160 pd=321 ps=321
R4 C3 COL sky130_fd_pr__res_generic_m1 w=0.5 l=800
C4 COL VSS 0.5p
XJ4 COL VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=316 l=0.5 ad=158 as=158 pd=317 ps=317
.ends rcb_colwire

* row line, lumped
* ~1 pF across the 3.2 mm array (RST, TX or SEL, wire and 320 gates) as one pi section of metal1, for
* the benches of one block alone.
.subckt rcb_rowline A VSS
R1 A B sky130_fd_pr__res_generic_m1 w=0.5 l=3200
C1 A VSS 0.5p
C2 B VSS 0.5p
.ends rcb_rowline

* line across the array
* 3.2 mm of metal2 (rcb_line) or metal3 (rcb_line3), W um wide, in two halves: A at the driver, M in
* the middle where the other columns (or rows) hang, B at the far end where the one under test sits. C is
* the wire's own capacitance, ~0.15 fF/um, split 1/4, 1/2, 1/4. The drawn slice runs VBB on 4 um of
* metal2 (~0.25 fF/um), VBN, VBP, BST and BSTB on 0.3 um of metal2 and SHR, SHRB, SHS and SHSB on
* 0.3 um of metal3; the pixel its row lines on 0.3 um of metal2.
.subckt rcb_line A M B VSS params: w=0.3 c=0.48p
R1 A M sky130_fd_pr__res_generic_m2 w={w} l=1600
R2 M B sky130_fd_pr__res_generic_m2 w={w} l=1600
CA A VSS {c/4}
CM M VSS {c/2}
CB B VSS {c/4}
.ends rcb_line

.subckt rcb_line3 A M B VSS params: w=0.3 c=0.48p
R1 A M sky130_fd_pr__res_generic_m3 w={w} l=1600
R2 M B sky130_fd_pr__res_generic_m3 w={w} l=1600
CA A VSS {c/4}
CM M VSS {c/2}
CB B VSS {c/4}
.ends rcb_line3

* rail across the array
* 3.2 mm in two halves, as metal3 W um wide. The drawn slice's VSS rail (6 um of metal1, metal2 and
* metal4, 18.5 um of metal3) and its VDDA rail (6 um of metal2 and metal4, 16 um of metal3, 18 um of
* metal1) each conduct as ~29 um of metal3; the VSS sheet under the hold caps, tied to the rail at every
* slice edge, is left out. No capacitance of its own worth counting against the supply's.
.subckt rcb_rail A M B params: w=29
R1 A M sky130_fd_pr__res_generic_m3 w={w} l=1600
R2 M B sky130_fd_pr__res_generic_m3 w={w} l=1600
.ends rcb_rail

* the other columns
* N other columns' pixels, wires, slices and ADC caps as kit devices scaled with m (ngspice's m scales a
* kit device, whose subcircuit holds one element, but not a nested subcircuit of the project's, so this is
* written out): the schematic sizes of cells/rcb_pixel, rcb_colsink, rcb_sh and rcb_outpair, each device
* m = N times its count, on the middle nodes of the array's lines. Their gates load every line, their
* sinks' and boost legs' charge kicks VBN, VBB and VSS, and their currents run in the rails, as those of
* real devices.
.subckt rcb_others PD RST TX SEL VBN VBB VBP BST BSTB SHR SHRB SHS SHSB VDDA VSS params: n=159
* pixels
XRST VDDA RST FD VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=1 ad=0.25 as=0.15 pd=2.0 ps=0.6 m={n}
XTX FD TX PD VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.15 as=0 pd=0.6 ps=0 m={n}
XSF VDDA FD SFS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.8 ad=0.6 as=0.6 pd=2.6 ps=2.6 m={4*n}
XSEL SFS SEL PIXCOL VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.6 as=0.6 pd=2.6 ps=2.6 m={2*n}
XCFD VSS FD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2.8 l=2.8 ad=1.4 as=1.4 pd=6.6 ps=6.6 m={n}
* FD's level at DC, where the reset device is off and nothing else sets it (the block decks' sweeps)
RFD FD VDDA 1e12
* column wires, as rcb_colwire
R1 PIXCOL C1 sky130_fd_pr__res_generic_m1 w={0.5*n} l=800
C1 C1 VSS {0.5p*n}
XJ1 C1 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=320 l=0.5 ad=160 as=160 pd=321 ps=321 m={n}
R2 C1 C2 sky130_fd_pr__res_generic_m1 w={0.5*n} l=800
C2 C2 VSS {0.5p*n}
XJ2 C2 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=320 l=0.5 ad=160 as=160 pd=321 ps=321 m={n}
R3 C2 C3 sky130_fd_pr__res_generic_m1 w={0.5*n} l=800
C3 C3 VSS {0.5p*n}
XJ3 C3 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=320 l=0.5 ad=160 as=160 pd=321 ps=321 m={n}
R4 C3 COL sky130_fd_pr__res_generic_m1 w={0.5*n} l=800
C4 COL VSS {0.5p*n}
XJ4 COL VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=316 l=0.5 ad=158 as=158 pd=317 ps=317 m={n}
* sinks and boost legs
XNOM COL VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6 m={8*n}
XBST COL GB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.8 ad=0.3 as=0.3 pd=1.6 ps=1.6 m={16*n}
XON VBB BST GB VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=1 ad=0.25 as=0.15 pd=2.0 ps=0.6 m={n}
XOFF GB BSTB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=1 ad=0.15 as=0.25 pd=0.6 ps=2.0 m={n}
XDEC VSS VBB VSS VSS sky130_fd_pr__nfet_01v8 w=19 l=8 ad=5.51 as=5.51 pd=19.58 ps=19.58 m={2*n}
* sample-and-holds
XNR COL SHR HR VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3 m={n}
XPR COL SHRB HR VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3 m={n}
XCR HR VSS sky130_fd_pr__cap_mim_m3_1 w=11.1 l=11.1 m={4*n}
XNS COL SHS HS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3 m={n}
XPS COL SHSB HS VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3 m={n}
XCS HS VSS sky130_fd_pr__cap_mim_m3_1 w=11.1 l=11.1 m={4*n}
* output pairs and ADC caps
XFR VSS HR OUTR OUTR sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1 ad=1.5 as=1.5 pd=5.6 ps=5.6 m={24*n}
XFS VSS HS OUTS OUTS sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1 ad=1.5 as=1.5 pd=5.6 ps=5.6 m={24*n}
XIR OUTR VBP VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=8 l=8 ad=2.4 as=2.4 pd=8.6 ps=8.6 m={4*n}
XIS OUTS VBP VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=8 l=8 ad=2.4 as=2.4 pd=8.6 ps=8.6 m={4*n}
XADR OUTR VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 m={n}
XADS OUTS VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 m={n}
.ends rcb_others

* rcb_array: the bench's column and row-line loads (not part of the IP).
* rcb_colwire: the 2 pF column wire between the selected pixel (far end, PIXCOL) and the readout (COL), in
* four RC sections, with the select-transistor drain junctions of the 319 unselected pixels as kit devices
* (80 pixels of W = 4 um per section; their gates on other rows' SEL lines, held at VSS; their inner side
* tied to VSS, so only the COL-side junction and overlap load the column). The inner side keeps a junction
* area equal to the drain's, shorted and harmless: with none, the model's body-resistance node there
* floated and held the solver at femtosecond steps whenever the column moved (fs_cold).
* Wire: ~3.2 mm of 0.5 um metal2-like line, estimated 0.5 pF and ~50 ohm per section.
.subckt rcb_colwire PIXCOL COL VSS
R1 PIXCOL C1 sky130_fd_pr__res_generic_m1 w=0.5 l=200
C1 C1 VSS 0.5p
XJ1 C1 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=320 l=0.5 ad=160 as=160 pd=321 ps=321
R2 C1 C2 sky130_fd_pr__res_generic_m1 w=0.5 l=200
C2 C2 VSS 0.5p
XJ2 C2 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=320 l=0.5 ad=160 as=160 pd=321 ps=321
R3 C2 C3 sky130_fd_pr__res_generic_m1 w=0.5 l=200
C3 C3 VSS 0.5p
XJ3 C3 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=320 l=0.5 ad=160 as=160 pd=321 ps=321
R4 C3 COL sky130_fd_pr__res_generic_m1 w=0.5 l=200
C4 COL VSS 0.5p
XJ4 COL VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=316 l=0.5 ad=158 as=158 pd=317 ps=317
.ends rcb_colwire

* rcb_rowline: one ~1 pF row line (RST, TX or SEL across the array), two RC sections.
.subckt rcb_rowline A VSS
R1 A B sky130_fd_pr__res_generic_m1 w=0.5 l=400
C1 A VSS 0.5p
C2 B VSS 0.5p
.ends rcb_rowline

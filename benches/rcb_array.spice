* Bench loads of the column and row lines (not part of the IP)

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

* row line
* ~1 pF across the 3.2 mm array (RST, TX or SEL) as one pi section of metal1.
.subckt rcb_rowline A VSS
R1 A B sky130_fd_pr__res_generic_m1 w=0.5 l=3200
C1 A VSS 0.5p
C2 B VSS 0.5p
.ends rcb_rowline

* RecolBoost line driver
.subckt rcb_linedrv IN OUT VDDA VSS
* Two inverters, so the line keeps the shifter's polarity. The output stage is written finger by
* finger, as drawn.

* first stage
* About a quarter of the output stage, an easy load for the shifter's own output.
XM1N MID IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XM1P MID IN VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 ad=2.5 as=2.5 pd=11 ps=11

* output stage
* 3.2 mm of line and 320 slices' gates, ~2 pF: the far end's 20-80 % edges stay near 1.6 ns at
* fs_cold, and the wire's own delay sets the near-to-far skew. The PMOS ~2.5x the NMOS for equal edges.
XM2N1 OUT MID VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9
XM2N2 OUT MID VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9
XM2P1 OUT MID VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 ad=2.5 as=2.5 pd=11 ps=11
XM2P2 OUT MID VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 ad=2.5 as=2.5 pd=11 ps=11
XM2P3 OUT MID VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 ad=2.5 as=2.5 pd=11 ps=11
XM2P4 OUT MID VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 ad=2.5 as=2.5 pd=11 ps=11
.ends rcb_linedrv

* RecolBoost level shifter, 1.8 to 3.3 V
.subckt rcb_ls IN OUT OUTB VDL VDDA VSS
* Junction areas assume a 0.29 um diffusion beside the gate of the 01v8 devices and 0.5 um for the
* g5v0d10v5 devices.

* input inverter on VDL
* The cell's only 01v8 devices, small, as the load is one pull-down gate (~6 fF).
XMI1N INB IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
* About 2:1 P/N for a balanced INB at VDL 1.62 V.
XMI1P INB IN VDL VDL sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* latch
* Its worst case is VDDA 3.6 V with VDL 1.62 V at fs and -20 C, where the NMOS has only ~0.6 V of
* overdrive while the opposing PMOS sees 3.6 V.
* W = 3 gives ~4x the current of a fully on PMOS load at that crossing. Four fingers of 0.75 for the
* 10 um row.
XMN1 QB IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=1.5 as=1.5 pd=7 ps=7
XMN2 Q INB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=1.5 as=1.5 pd=7 ps=7
* Minimum width and L = 1 (weak), so the pull-down always wins, in simulation down to VDL 1.3 V at
* that crossing. L = 2 would charge the latch node ~1 ns later on IN falling, the slow edge.
XMP1 QB Q VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
XMP2 Q QB VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.21 as=0.21 pd=1.84 ps=1.84

* OUT chain
* Smallest inverter, the only load on QB besides the latch, which keeps QB fast.
XMO1N O1 QB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84
XMO1P O1 QB VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1.0 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
* About 3.5x taper from the first stage. The NMOS in two fingers of 0.75, the PMOS in four of 0.875,
* for the 10 um row.
XMO2N O2 O1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.75 as=0.75 pd=4 ps=4
XMO2P O2 O1 VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=3.5 l=0.5 ad=1.75 as=1.75 pd=8 ps=8
* Drives the 1 pF row line in a few ns (~1 mA peak), the PMOS ~2.4x the NMOS for equal edges. The NMOS
* in four fingers of 1.25, the PMOS in eight of 1.5, for the 10 um row.
XMO3N OUT O2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 ad=2.5 as=2.5 pd=11 ps=11
XMO3P OUT O2 VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25

* OUTB chain
* The same first stage as the OUT chain, so both latch nodes carry equal loads.
XMB1N B1 Q VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84
XMB1P B1 Q VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1.0 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
* About 2.5x taper toward a smaller output stage. The PMOS in two fingers of 1.2 for the 10 um row.
XMB2N B2 B1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.0 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XMB2P B2 B1 VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2.4 l=0.5 ad=1.2 as=1.2 pd=5.8 ps=5.8
* A few hundred fF (transmission-gate PMOS gates, the boost leg's gate switch) in ~2 ns. The NMOS in
* two fingers of 1.0, the PMOS in four of 1.25, for the 10 um row.
XMB3N OUTB B2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XMB3P OUTB B2 VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 ad=2.5 as=2.5 pd=11 ps=11
.ends rcb_ls

* RecolBoost 4T pixel
.subckt rcb_pixel COL RST TX SEL PD VDDA VSS
* Junction areas: a 0.5 um contacted diffusion beside each gate, shared diffusions halved. The kit's
* models are binned by finger width, so multi-finger devices are written finger by finger, as drawn.

* Reset
* W = 0.5 for the least FD junction. L = 1 raises its threshold ~0.2 V over L = 0.5, so the soft reset
* from the lifted RST line leaves FD, and the column, ~0.2 V lower (top headroom at sf_cold).
XRST VDDA RST FD VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=1 ad=0.25 as=0.15 pd=2.0 ps=0.6

* Transfer
* Minimum size. Its source is the photodiode itself (the bench's model), so that side has no junction.
XTX FD TX PD VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.15 as=0 pd=0.6 ps=0

* Source follower
* 8/0.8 near weak inversion at 8 uA (gm ~125 uS), so the boosted Vgs is only ~110 mV above the nominal.
* L = 0.8 lowers the column ~0.15 V against L = 0.5, and 6.4 um^2 cuts the 1/f noise that CDS passes.
XSF1 VDDA FD SFS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.8 ad=0.6 as=0.6 pd=2.6 ps=2.6
XSF2 VDDA FD SFS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.8 ad=0.6 as=0.6 pd=2.6 ps=2.6
XSF3 VDDA FD SFS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.8 ad=0.6 as=0.6 pd=2.6 ps=2.6
XSF4 VDDA FD SFS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.8 ad=0.6 as=0.6 pd=2.6 ps=2.6

* Select
* W = 4, two fingers of 2, keeps its drop near 20 mV at the 32 uA boosted current. Its drain junction on
* COL is the load that every unselected pixel puts on the column.
XSEL1 SFS SEL COL VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.6 as=0.6 pd=2.6 ps=2.6
XSEL2 SFS SEL COL VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.6 as=0.6 pd=2.6 ps=2.6

* FD capacitor
* Thick-oxide NMOS gate with source, drain and bulk on VSS: ~23 fF in inversion against the follower's
* ~12 fF of Cgs, so beta ~0.4, and the transfer gate's pedestal and its mismatch shrink with it.
XCFD VSS FD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2.8 l=2.8 ad=1.4 as=1.4 pd=6.6 ps=6.6
.ends rcb_pixel

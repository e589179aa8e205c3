* RecolBoost bias mirror
.subckt rcb_bias IREF VBN VBB VBP VDDA VSS
* The kit's models are binned by finger width: mirrors are built of unit devices, finger by finger.

* VBN master
* Five 4/4 units, diode, at the 5 uA reference (Mnom is eight): gm ~100 uS puts VBN back within ~20 ns
* of any kick, so it needs no decoupling capacitor.
XMN1 VBN VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
XMN2 VBN VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
XMN3 VBN VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
XMN4 VBN VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
XMN5 VBN VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
* Reference wire, ~100 um of 0.5 um metal1 (the kit's metal resistor, ~25 ohm).
RWIR IREF VBN sky130_fd_pr__res_generic_m1 w=0.5 l=100

* VBP branch
* Two 4/4 units, 2 uA into the PMOS diode.
XM21 VBP VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
XM22 VBP VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
* Diode 32/8 as two 16/8 fingers. The output pair's sources are 8/8 fingers of the same L, so they
* carry the diode's current density, not a channel-length-modulated copy (2 uA each).
XMP1 VBP VBP VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=16 l=8 ad=4.8 as=4.8 pd=16.6 ps=16.6
XMP2 VBP VBP VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=16 l=8 ad=4.8 as=4.8 pd=16.6 ps=16.6

* VBB branch
* PMOS copy of the VBP diode, 2 uA into the VBB diode.
XMP21 VBB VBP VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=16 l=8 ad=4.8 as=4.8 pd=16.6 ps=16.6
XMP22 VBB VBP VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=16 l=8 ad=4.8 as=4.8 pd=16.6 ps=16.6
* VBB diode 1/0.8, the boost leg's unit: 2 uA -> ~32 uA in its sixteen.
XMB VBB VBB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.8 ad=0.5 as=0.5 pd=3 ps=3
* VBB decoupling, ~0.8 pF of MIM against the ~25 fF of the boost leg's gates that each boost edge charges.
XCB VBB VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20
.ends rcb_bias

* RecolBoost bias mirror
.subckt rcb_bias IREF VBN VBB VBP VDDA VSS
* VBN master
* Diode at the 5 uA reference, same L as Mnom (1:1.6 in W): gm ~100 uS puts VBN back within ~20 ns of
* any kick, so it needs no decoupling capacitor.
XMN VBN VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=4 ad=10 as=10 pd=41 ps=41
* Reference wire: ~100 um of 0.5 um metal1 (the kit's metal resistor, ~25 ohm).
RWIR IREF VBN sky130_fd_pr__res_generic_m1 w=0.5 l=100

* VBP branch
* 2/5 of the master: 2 uA into the PMOS diode.
XM2 VBP VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=4 as=4 pd=17 ps=17
* Diode 32/8, the same W/L as the output pair's current sources (2 uA each); L = 8 as there, so the
* copies carry the diode's current and not a channel-length-modulated one.
XMP VBP VBP VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=32 l=8 ad=16 as=16 pd=65 ps=65

* VBB branch
* PMOS copy of the VBP diode: 2 uA into the VBB diode.
XMP2 VBB VBP VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=32 l=8 ad=16 as=16 pd=65 ps=65
* VBB diode 1/0.8: 1/12 of the boost leg, 2 uA -> ~24 uA in Mbst.
XMB VBB VBB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.8 ad=0.5 as=0.5 pd=3 ps=3
* VBB decoupling, ~0.8 pF of MIM against the ~25 fF of Mbst's gate that each boost edge charges.
XCB VBB VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20
.ends rcb_bias

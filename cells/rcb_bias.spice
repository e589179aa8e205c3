* rcb_bias: bias mirror of RecolBoost, fed by a reference current IREF (a bench current, 5 uA sunk into IREF).
* Ports: IREF reference input, VBN nominal sink bias, VBB boost-leg bias, VBP output-pair PMOS bias,
* VDDA 3.3 V, VSS ground.
.subckt rcb_bias IREF VBN VBB VBP VDDA VSS
* VBN master: diode, the same W/L as Mnom (1:1, 5 uA), so VBN is stiff (gm ~ 100 uS) and recovers
* from any kick in ~20 ns without a decoupling capacitor.
XMN VBN VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=4 ad=10 as=10 pd=41 ps=41
* IREF enters the master through ~100 um of 0.5 um metal1 (the kit's metal resistor, ~25 ohm): the bias line's wire.
RWIR IREF VBN sky130_fd_pr__res_generic_m1 w=0.5 l=100
* Second leg: 2/5 of the master (W = 8 um, same L) sinks 2 uA from the PMOS diode that sets VBP.
XM2 VBP VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=4 as=4 pd=17 ps=17
* PMOS diode for VBP: W/L = 2/2 at 2 uA; the output pair's sources are 2 x its W/L (4 uA each).
XMP VBP VBP VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=1 as=1 pd=5 ps=5
* PMOS leg into the VBB diode: same size as the VBP diode, 2 uA.
XMP2 VBB VBP VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=1 as=1 pd=5 ps=5
* VBB diode: W/L = 1/0.8, 1/15 of the boost leg, 2 uA -> ~30 uA in Mbst.
XMB VBB VBB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.8 ad=0.5 as=0.5 pd=3 ps=3
* VBB decoupling: ~0.8 pF of MIM holds VBB against the ~30 fF of Mbst's gate it charges each boost edge
* (a ~40 mV dip recovering with the diode's ~30 ns time constant).
XCB VBB VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20
* Estimated wire loads on the bias lines.
CWN VBN VSS 5f
CWB VBB VSS 5f
CWP VBP VSS 5f
.ends rcb_bias

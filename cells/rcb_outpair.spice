* rcb_outpair: differential PMOS source-follower output pair of RecolBoost into the ADC.
* Ports: HR/HS hold nodes (inputs), OUTR/OUTS outputs (each loaded by a 1 pF ADC sampling cap on the
* bench), VBP PMOS current-source bias (from rcb_bias), VDDA, VSS.
* Each follower's body is its own source (own n-well), so there is no body effect: gain ~1 and the
* level shift |Vgs| is the same for both halves. Mirror-image halves.
* Headroom sets the sizes: the hard-reset column (RST lifted above VDDA) puts HR at VDDA - ~1.3 V at
* ff_hot, so OUTR = HR + |Vgs| must stay below VDDA - Vdsat of the current source. Wide followers in weak
* inversion at a low current keep |Vgs| near |Vt| (~0.9-1.0 V), and wide long current sources keep their
* Vdsat near 0.15 V.
.subckt rcb_outpair HR HS OUTR OUTS VBP VDDA VSS
* Followers: W/L = 40/2 (WL = 80 um^2) keeps the Vt mismatch sigma ~1.3 mV per device (~1.9 mV
* differential) and puts them in weak inversion at 4 uA (|Vgs| close to |Vt|).
XFR VSS HR OUTR OUTR sky130_fd_pr__pfet_g5v0d10v5 w=40 l=2 ad=20 as=20 pd=81 ps=81
XFS VSS HS OUTS OUTS sky130_fd_pr__pfet_g5v0d10v5 w=40 l=2 ad=20 as=20 pd=81 ps=81
* Current sources: 2 x the 2/2 VBP diode in W/L (W = 8, L = 4) for 4 uA each; the long L keeps their
* current mismatch (divided by the follower's gm) near 1 mV, the width keeps Vdsat ~0.15 V.
XCR OUTR VBP VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=4 as=4 pd=17 ps=17
XCS OUTS VBP VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=4 as=4 pd=17 ps=17
* Estimated wire loads to the output pins.
CWR OUTR VSS 5f
CWS OUTS VSS 5f
.ends rcb_outpair

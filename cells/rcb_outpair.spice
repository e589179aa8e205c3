* RecolBoost output source-follower pair
.subckt rcb_outpair HR HS OUTR OUTS VBP VDDA VSS
* Followers
* Body on the source (own n-well): no body effect, gain ~0.995. W/L = 120/1 sits in weak inversion at
* 2 uA, so |Vgs| stays near |Vt| (L = 1 has ~40 mV less than L = 2): OUTR clears VDDA by the current
* source's knee up to HR ~1.67 V at sf_cold. WL = 120 um^2 gives a Vt sigma of ~1.1 mV each.
XFR VSS HR OUTR OUTR sky130_fd_pr__pfet_g5v0d10v5 w=120 l=1 ad=60 as=60 pd=241 ps=241
XFS VSS HS OUTS OUTS sky130_fd_pr__pfet_g5v0d10v5 w=120 l=1 ad=60 as=60 pd=241 ps=241

* Current sources
* Copies of the 32/8 VBP diode, 2 uA each. W = 32 keeps the knee near 0.15 V; 256 um^2 keeps their
* mismatch, divided by the follower's gm, near 0.4 mV.
XCR OUTR VBP VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=32 l=8 ad=16 as=16 pd=65 ps=65
XCS OUTS VBP VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=32 l=8 ad=16 as=16 pd=65 ps=65

* Estimated wire loads
CWR OUTR VSS 5f
CWS OUTS VSS 5f
.ends rcb_outpair

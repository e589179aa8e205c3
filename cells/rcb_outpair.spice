* RecolBoost output source-follower pair
.subckt rcb_outpair HR HS OUTR OUTS VBP VDDA VSS
* The kit's models are binned by finger width: devices are written finger by finger, as drawn. The
* layout adds dummy fingers, which LVS drops.

* Followers
* Body on the source (own n-wells), gain ~0.995. 120/1 in weak inversion at 2 uA (L = 2 adds ~40 mV of
* |Vgs|) keeps OUTR a knee below VDDA up to HR ~1.67 V at sf_cold. 120 um^2 gives a Vt sigma of ~1.1 mV.
XFR1 VSS HR OUTR OUTR sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1 ad=1.5 as=1.5 pd=5.6 ps=5.6
XFR2 VSS HR OUTR OUTR sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1 ad=1.5 as=1.5 pd=5.6 ps=5.6
XFR3 VSS HR OUTR OUTR sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1 ad=1.5 as=1.5 pd=5.6 ps=5.6
XFR4 VSS HR OUTR OUTR sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1 ad=1.5 as=1.5 pd=5.6 ps=5.6
XFR5 VSS HR OUTR OUTR sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1 ad=1.5 as=1.5 pd=5.6 ps=5.6
XFR6 VSS HR OUTR OUTR sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1 ad=1.5 as=1.5 pd=5.6 ps=5.6
XFR7 VSS HR OUTR OUTR sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1 ad=1.5 as=1.5 pd=5.6 ps=5.6
XFR8 VSS HR OUTR OUTR sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1 ad=1.5 as=1.5 pd=5.6 ps=5.6
XFR9 VSS HR OUTR OUTR sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1 ad=1.5 as=1.5 pd=5.6 ps=5.6
XFR10 VSS HR OUTR OUTR sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1 ad=1.5 as=1.5 pd=5.6 ps=5.6
XFR11 VSS HR OUTR OUTR sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1 ad=1.5 as=1.5 pd=5.6 ps=5.6
XFR12 VSS HR OUTR OUTR sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1 ad=1.5 as=1.5 pd=5.6 ps=5.6
XFR13 VSS HR OUTR OUTR sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1 ad=1.5 as=1.5 pd=5.6 ps=5.6
XFR14 VSS HR OUTR OUTR sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1 ad=1.5 as=1.5 pd=5.6 ps=5.6
XFR15 VSS HR OUTR OUTR sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1 ad=1.5 as=1.5 pd=5.6 ps=5.6
XFR16 VSS HR OUTR OUTR sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1 ad=1.5 as=1.5 pd=5.6 ps=5.6
XFR17 VSS HR OUTR OUTR sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1 ad=1.5 as=1.5 pd=5.6 ps=5.6
XFR18 VSS HR OUTR OUTR sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1 ad=1.5 as=1.5 pd=5.6 ps=5.6
XFR19 VSS HR OUTR OUTR sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1 ad=1.5 as=1.5 pd=5.6 ps=5.6
XFR20 VSS HR OUTR OUTR sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1 ad=1.5 as=1.5 pd=5.6 ps=5.6
XFR21 VSS HR OUTR OUTR sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1 ad=1.5 as=1.5 pd=5.6 ps=5.6
XFR22 VSS HR OUTR OUTR sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1 ad=1.5 as=1.5 pd=5.6 ps=5.6
XFR23 VSS HR OUTR OUTR sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1 ad=1.5 as=1.5 pd=5.6 ps=5.6
XFR24 VSS HR OUTR OUTR sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1 ad=1.5 as=1.5 pd=5.6 ps=5.6
XFS1 VSS HS OUTS OUTS sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1 ad=1.5 as=1.5 pd=5.6 ps=5.6
XFS2 VSS HS OUTS OUTS sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1 ad=1.5 as=1.5 pd=5.6 ps=5.6
XFS3 VSS HS OUTS OUTS sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1 ad=1.5 as=1.5 pd=5.6 ps=5.6
XFS4 VSS HS OUTS OUTS sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1 ad=1.5 as=1.5 pd=5.6 ps=5.6
XFS5 VSS HS OUTS OUTS sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1 ad=1.5 as=1.5 pd=5.6 ps=5.6
XFS6 VSS HS OUTS OUTS sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1 ad=1.5 as=1.5 pd=5.6 ps=5.6
XFS7 VSS HS OUTS OUTS sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1 ad=1.5 as=1.5 pd=5.6 ps=5.6
XFS8 VSS HS OUTS OUTS sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1 ad=1.5 as=1.5 pd=5.6 ps=5.6
XFS9 VSS HS OUTS OUTS sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1 ad=1.5 as=1.5 pd=5.6 ps=5.6
XFS10 VSS HS OUTS OUTS sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1 ad=1.5 as=1.5 pd=5.6 ps=5.6
XFS11 VSS HS OUTS OUTS sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1 ad=1.5 as=1.5 pd=5.6 ps=5.6
XFS12 VSS HS OUTS OUTS sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1 ad=1.5 as=1.5 pd=5.6 ps=5.6
XFS13 VSS HS OUTS OUTS sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1 ad=1.5 as=1.5 pd=5.6 ps=5.6
XFS14 VSS HS OUTS OUTS sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1 ad=1.5 as=1.5 pd=5.6 ps=5.6
XFS15 VSS HS OUTS OUTS sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1 ad=1.5 as=1.5 pd=5.6 ps=5.6
XFS16 VSS HS OUTS OUTS sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1 ad=1.5 as=1.5 pd=5.6 ps=5.6
XFS17 VSS HS OUTS OUTS sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1 ad=1.5 as=1.5 pd=5.6 ps=5.6
XFS18 VSS HS OUTS OUTS sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1 ad=1.5 as=1.5 pd=5.6 ps=5.6
XFS19 VSS HS OUTS OUTS sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1 ad=1.5 as=1.5 pd=5.6 ps=5.6
XFS20 VSS HS OUTS OUTS sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1 ad=1.5 as=1.5 pd=5.6 ps=5.6
XFS21 VSS HS OUTS OUTS sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1 ad=1.5 as=1.5 pd=5.6 ps=5.6
XFS22 VSS HS OUTS OUTS sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1 ad=1.5 as=1.5 pd=5.6 ps=5.6
XFS23 VSS HS OUTS OUTS sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1 ad=1.5 as=1.5 pd=5.6 ps=5.6
XFS24 VSS HS OUTS OUTS sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1 ad=1.5 as=1.5 pd=5.6 ps=5.6

* Current sources
* 32/8 as four 8/8 fingers on VBP, 2 uA each. W = 32 keeps the knee near 0.15 V, and 256 um^2 keeps
* their mismatch, divided by the follower's gm, near 0.4 mV.
XCR1 OUTR VBP VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=8 l=8 ad=2.4 as=2.4 pd=8.6 ps=8.6
XCR2 OUTR VBP VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=8 l=8 ad=2.4 as=2.4 pd=8.6 ps=8.6
XCR3 OUTR VBP VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=8 l=8 ad=2.4 as=2.4 pd=8.6 ps=8.6
XCR4 OUTR VBP VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=8 l=8 ad=2.4 as=2.4 pd=8.6 ps=8.6
XCS1 OUTS VBP VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=8 l=8 ad=2.4 as=2.4 pd=8.6 ps=8.6
XCS2 OUTS VBP VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=8 l=8 ad=2.4 as=2.4 pd=8.6 ps=8.6
XCS3 OUTS VBP VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=8 l=8 ad=2.4 as=2.4 pd=8.6 ps=8.6
XCS4 OUTS VBP VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=8 l=8 ad=2.4 as=2.4 pd=8.6 ps=8.6
.ends rcb_outpair

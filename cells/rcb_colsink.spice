* RecolBoost column sink with boost leg
.subckt rcb_colsink COL VBN VBB BST BSTB VSS
* The kit's models are binned by finger width: each mirror is built of the same unit device as its
* master in rcb_bias, finger by finger, so the ratio is the count.

* Nominal sink
* Alone on VBN. Eight 4/4 units against the master's five: the 5 uA reference gives 8 uA, where the
* follower's gm sets the settling tail. L = 4 for output resistance and matching, saturated above ~0.2 V.
XNOM1 COL VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
XNOM2 COL VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
XNOM3 COL VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
XNOM4 COL VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
XNOM5 COL VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
XNOM6 COL VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
XNOM7 COL VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
XNOM8 COL VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6

* Boost leg
* On its own line VBB, switched at its gate only: no series switch in the column and nothing on VBN.
* Sixteen units of the 1/0.8 VBB diode (~32 uA) slew a 500 mV step within the boost, with little more
* undershoot after a dark row than twelve (302 against 298 ns at ss_hot). L = 0.8 suffices for +-30 %.
XBST1 COL GB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.8 ad=0.3 as=0.3 pd=1.6 ps=1.6
XBST2 COL GB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.8 ad=0.3 as=0.3 pd=1.6 ps=1.6
XBST3 COL GB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.8 ad=0.3 as=0.3 pd=1.6 ps=1.6
XBST4 COL GB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.8 ad=0.3 as=0.3 pd=1.6 ps=1.6
XBST5 COL GB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.8 ad=0.3 as=0.3 pd=1.6 ps=1.6
XBST6 COL GB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.8 ad=0.3 as=0.3 pd=1.6 ps=1.6
XBST7 COL GB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.8 ad=0.3 as=0.3 pd=1.6 ps=1.6
XBST8 COL GB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.8 ad=0.3 as=0.3 pd=1.6 ps=1.6
XBST9 COL GB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.8 ad=0.3 as=0.3 pd=1.6 ps=1.6
XBST10 COL GB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.8 ad=0.3 as=0.3 pd=1.6 ps=1.6
XBST11 COL GB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.8 ad=0.3 as=0.3 pd=1.6 ps=1.6
XBST12 COL GB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.8 ad=0.3 as=0.3 pd=1.6 ps=1.6
XBST13 COL GB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.8 ad=0.3 as=0.3 pd=1.6 ps=1.6
XBST14 COL GB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.8 ad=0.3 as=0.3 pd=1.6 ps=1.6
XBST15 COL GB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.8 ad=0.3 as=0.3 pd=1.6 ps=1.6
XBST16 COL GB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.8 ad=0.3 as=0.3 pd=1.6 ps=1.6

* Gate switches
* While BST and BSTB cross, both conduct from VBB to VSS: at L = 0.5 that drew from VBB about half
* the gates' charge again (droop 16.8 against 12.9 mV at L = 1, 3 ns edges, tt). L = 1 delays GB by
* ~0.6 ns of the 60 ns boost.
* Pass from VBB (~1.2 V) under a 3.3 V gate, narrow to keep its charge kick on VBB small.
XON VBB BST GB VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=1 ad=0.25 as=0.15 pd=2.0 ps=0.6
* Pull-down to VSS, narrow: it only discharges ~35 fF.
XOFF GB BSTB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=1 ad=0.15 as=0.25 pd=0.6 ps=2.0

* VBB decoupling
* Each BST edge charges the boost gates (~35 fF) from VBB at once in all 320 slices, far along one
* line: each slice holds its own charge. Thin-oxide MOS capacitor in inversion (VBB
* ~0.85-1.1 V, within the 1.8 V oxide): two fingers of 19/8, ~2.3 pF, ~12 mV of droop from the
* gates' charge (extracted, tt). L = 8 fits two fingers in the 20 um pitch and keeps the channel's
* time constant well under 1 ns.
XDEC1 VSS VBB VSS VSS sky130_fd_pr__nfet_01v8 w=19 l=8 ad=5.51 as=5.51 pd=19.58 ps=19.58
XDEC2 VSS VBB VSS VSS sky130_fd_pr__nfet_01v8 w=19 l=8 ad=5.51 as=5.51 pd=19.58 ps=19.58
.ends rcb_colsink

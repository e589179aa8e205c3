* RecolBoost column sink with boost leg
.subckt rcb_colsink COL VBN VBB BST BSTB VSS
* Nominal sink
* Alone on VBN. L = 4 for output resistance and matching; W = 32 is 1.6 x the 20/4 master, so the 5 uA
* reference gives 8 uA, where the follower's gm sets the settling tail. Saturated above ~0.2 V.
XNOM COL VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=32 l=4 ad=16 as=16 pd=65 ps=65

* Boost leg
* On its own line VBB, switched at its gate only: no series switch in the column and nothing on VBN.
* L = 0.8 (its current need only hold +-30 %); W = 12, 12 x the VBB diode: ~24 uA, enough to slew a
* 500 mV step within TX with little undershoot after a dark row.
XBST COL GB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.8 ad=6 as=6 pd=25 ps=25

* Gate switches
* Pass from VBB (~1.2 V) under a 3.3 V gate; minimum size keeps its charge kick on VBB small.
XON VBB BST GB VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.25 as=0.25 pd=2.0 ps=2.0
* Pull-down to VSS, minimum size: it only discharges ~25 fF.
XOFF GB BSTB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.25 as=0.25 pd=2.0 ps=2.0
.ends rcb_colsink

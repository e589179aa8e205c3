* rcb_colsink: column current sink of RecolBoost with its switched boost leg.
* Ports: COL column, VBN nominal bias (from rcb_bias, 1:1 master), VBB boost-leg bias (own line),
* BST/BSTB boost control (3.3 V, from the level shifter), VSS ground.
* Mnom alone sits on VBN. The boost leg Mbst is a short-L device on its own line VBB; BST switches only
* Mbst's gate between VBB and VSS (no series switch in the column, no floating node, nothing on VBN).
.subckt rcb_colsink COL VBN VBB BST BSTB VSS
* Nominal sink: long L = 4 um for output resistance and mismatch; W = 20 um puts it in weak/moderate
* inversion at 5 uA so it stays saturated down to ~0.15 V of column. Same W/L as the bias master.
XNOM COL VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=4 ad=10 as=10 pd=41 ps=41
* Boost leg: L = 0.8 um (its current need only hold +-30%), W = 15 = 15 x the 1 um VBB diode in
* rcb_bias, so 2 uA there gives ~30 uA here.
XBST COL GB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=15 l=0.8 ad=7.5 as=7.5 pd=31 ps=31
* Gate switch on: NMOS pass from VBB (~1.2 V) with a 3.3 V gate, fully on; minimum size to keep its
* charge kick on VBB small.
XON VBB BST GB VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.25 as=0.25 pd=2.0 ps=2.0
* Gate switch off: pulls GB to VSS when BSTB is high; minimum size, it only discharges ~30 fF.
XOFF GB BSTB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.25 as=0.25 pd=2.0 ps=2.0
* Estimated wire load on the boost gate node.
CWGB GB VSS 1f
.ends rcb_colsink

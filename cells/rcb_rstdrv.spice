* RecolBoost bootstrapped RST row driver
.subckt rcb_rstdrv IN VDDA VSS RSTH
* Junction areas assume a 0.5 um diffusion beside the gate.

* delay
* DL follows IN, rising 20 to 45 ns late (the time to charge RSTH to VDDA) and falling 6 to 16 ns
* late, after D has fallen (simulated range over the four corners).
* Minimum size: a short gate keeps IN's edges from kicking N1 through Cgd.
XMD1N N1 IN NS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84
* Current limiter with its gate at VDDA, W/L = 0.42/20 (~5 uA), so N1 falls slowly after IN rises.
XMD1S NS VDDA VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
* L = 3 lets N1 rise in ~8 ns after IN falls, so DL falls (MPS off) after D has fallen (~5 ns).
XMD1P N1 IN VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=3 ad=0.21 as=0.21 pd=1.84 ps=1.84
* Ramp capacitor, 5 x 5 um of MIM (~55 fF), sets the rise delay with XMD1S.
XCD N1 VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
* Inverter on the slow ramp, L = 1 to limit its crowbar current while N1 passes mid-rail.
XMD2N DLI N1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
XMD2P DLI N1 VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
* Squaring inverter for DLB, driving the MPS gate (~20 fF) and MD4 in under 1 ns.
XMD3N DLB DLI VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XMD3P DLB DLI VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=0.5 ad=1.25 as=1.25 pd=6 ps=6
* DL, minimum size for its loads (one NAND and two NOR inputs).
XMD4N DL DLB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84
XMD4P DL DLB VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3

* P1 = NOR(IB, DL), phase 1
* P1 is high while IN is high and DL low. RSTH charges to VDDA through MPR in that phase.
* IB, IN inverted, minimum size for its one NOR input.
XMI1N IB IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84
XMI1P IB IN VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
* Series PMOS of W = 1 each for the MPG4/MNG4 gates (~3 fF), parallel NMOS of minimum size.
XMP1A P1 IB PS1 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XMP1B PS1 DL VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
* DL's pull-down is W = 1, so P1 falls (MPR off) at once when DL rises, before D is lifted.
XMP1C P1 IB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84
XMP1D P1 DL VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3

* LB = NAND(IN, DL), the lift window
* LB is low from DL rising to IN falling.
* Series NMOS of W = 1 each pull down about as well as one 0.5 um device, enough for the DA inverter
* and the small MPG3/MNG3 inverter.
XML1 LB IN LS1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XML2 LS1 DL VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
* Parallel PMOS of W = 1, so LB rises fast when IN falls and starts D's fall at once.
XML3 LB IN VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XML4 LB DL VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3

* D chain
* Three inverters, D = not LB. The last one is weak on purpose: its ~4 ns edge lets MPS carry the
* lift charge to RSTH with B, the stress node, at most ~0.2 V ahead of RSTH.
XMA1N DA LB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84
XMA1P DA LB VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XMA2N DC DA VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84
XMA2P DC DA VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
* Bottom-plate driver into ~0.3 pF (C_B in series with C_L), the PMOS 2.4x the NMOS for equal edges.
XMA3N D DC VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XMA3P D DC VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2.4 l=0.5 ad=1.2 as=1.2 pd=5.8 ps=5.8

* EN = NOR(IN, DL), RSTH held low
* EN is high only while IN and DL are both low.
* Series PMOS of W = 2 each, so the output rises within a few ns into one small inverter.
XME1 EN IN ES1 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XME2 ES1 DL VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
* Parallel NMOS of minimum size, so EN falls at once when IN rises and phase 1 starts without delay.
XME3 EN IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84
XME4 EN DL VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84

* EB buffer
* Two inverters, EB = EN. The second drives the MPD gate (~8 fF) in under 1 ns.
XMF1N EI EN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84
XMF1P EI EN VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XMF2N EB EI VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.42 as=0.42 pd=2.68 ps=2.68
XMF2P EB EI VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5

* boosted domain
* B is the cell's highest node, peaking with RSTH below 5.0 V over the 0.7 to 1.3 pF row lines (the
* bench prints both). The n-well of MPG3, MPG4, MPC, MPR and MPS is therefore tied to B, one well in
* its own guard ring.
* MPG3 and MNG3 invert LB on B, so G3 is B in the lift window (MPC off while boosted), else VSS.
* MPC turns on when IN falls, while D falls, not 6 to 16 ns later with DL: the charge that the clamp
* took from B would otherwise leave B 0.71 V under VDDA (ff, 85 C, 3.6 V, high MIM, 0.7 pF line,
* schematic), forward-biasing the VDDA sources of MPC and MPR into B's well.
* Minimum size: the load is the MPC gate (~25 fF), charged two gates before D starts to rise.
XMPG3 G3 LB B B sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XMNG3 G3 LB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84
* MPG4 and MNG4 invert P1 on B, so G4 is VSS in phase 1 only (MPR on), else B.
* PMOS W = 1 pulls the MPR gate (~15 fF) up to B within ~1 ns when DL rises, before D is lifted.
XMPG4 G4 P1 B B sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XMNG4 G4 P1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84
* MPC holds B at VDDA while not boosted. W = 10 refills the clamp's charge while D falls, so B
* stays within 0.19 V of VDDA (W = 2: 0.48 V under it; same corner and line, schematic).
XMPC B G3 VDDA B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=5 as=5 pd=21 ps=21
* MPR charges RSTH to VDDA in phase 1, ~1 kohm at W = 8 on ~1.05 pF (tau ~1 ns) in a phase of at
* least 15 ns. Its bulk is on B, since RSTH rises above VDDA in phase 2.
XMPR RSTH G4 VDDA B sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=4 as=4 pd=17 ps=17
* MPS joins B to RSTH while DL is high, both at VDDA when it turns on, so no charge is shared.
* W = 10 (~0.6 kohm) carries the lift charge (~1 pC) with B at most ~0.2 V ahead of RSTH.
XMPS RSTH DLB B B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=5 as=5 pd=21 ps=21
* MPD holds RSTH at VSS while IN is low and pulls 1 pF from VDDA to VSS in ~5 ns at W = 2.
XMPD RSTH EB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5

* clamp
* A diode-connected NMOS from B to VDDA, its body on VSS. The body effect (source at VDDA) puts its
* threshold near 1.2 V: its knee (1 uA) is 1.00 V above VDDA at ff 85 C 3.6 V and 1.28 V at fs -20 C
* 3.0 V, with a steep subthreshold side: 10 nA at 0.85 V over VDDA (ss 85 C), so on a 1.3 pF line at
* ss 85 C, 3.0 V, low MIM the lift droops 1.0 mV in the pulse (extracted). W = 40 takes the excess
* lift charge within D's edge: at ff, 3.6 V, high MIM on a 0.7 pF line the widest pair of nodes
* peaks at 4.91 V at 85 C and 4.98 V at -20 C (extracted; W = 20: 4.95 V at 85 C, schematic).
* Forty fingers of 1 um for the NMOS row of the 10 um strip.
XMCLAMP B B VDDA VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 ad=20 as=20 pd=81 ps=81

* boost capacitor
* Lifting D from VSS to VDDA lifts B and RSTH by k VDDA, k = C_B / (C_B + C_L + parasitics), as in the
* course notes, section "Boosting". The top plate (c0) is B, the driven bottom plate (c1, metal3) D.
* ~0.64 pF, for a lift of at least 0.8 V on a 1.3 pF line at low MIM and VDDA 3.0 V: 0.849 V at ss 85 C
* (extracted). On a 0.7 pF line at high MIM and VDDA 3.6 V the clamp holds the peak.
* Two halves of 23.95 x 6.3 um side by side, 6.3 um tall for the 10 um row: together the 17.6 um
* square's capacitance within 0.01 % at high MIM and 2.3 % less at low MIM (their perimeter).
XCB1 B D sky130_fd_pr__cap_mim_m3_1 w=23.95 l=6.3
XCB2 B D sky130_fd_pr__cap_mim_m3_1 w=23.95 l=6.3
.ends rcb_rstdrv

* rcb_rstdrv: bootstrapped RST row driver (RST high ~ VDDA + 0.8..1.0 V, RST low = VSS).
* Ports: IN VDDA VSS RSTH
*   IN    3.3 V level-shifted RST (OUT of an rcb_ls); high = reset
*   RSTH  boosted RST row line (~1 pF plus the pixel RST gates)
* Principle (course notes, "Boosting"): the boost capacitor C_B (top plate B, bottom plate D) and the
* row line C_L are both charged to VDDA, then D is lifted from VSS to VDDA, which lifts B and RSTH by
* VDDA*C_B/(C_B + C_L + parasitics). C_B = 0.47 pF against ~1.06 pF gives k ~0.30: RSTH ~1.3*VDDA (k moves ~+-8% with the MIM corner).
* Sequence, from IN alone (no clock):
*   IN low   : EB high -> MPD holds RSTH at VSS; G3 low -> MPC holds B at VDDA; DLB high -> MPS off;
*              G4 = B -> MPR off; D at VSS.
*   IN rises : EB falls (MPD off) and P1 rises -> G4 falls: MPR charges RSTH to VDDA (phase 1).
*              B is not connected to RSTH in phase 1, so it stays at VDDA (no charge sharing).
*   +~15-40 ns (DL, a starved delay, rises): P1 falls -> G4 = B (MPR off); G3 = B (MPC off);
*              DLB falls -> MPS joins B (at VDDA) to RSTH (at VDDA); two stages later LB falls and the
*              D chain lifts D: B = RSTH = VDDA*(1+k) (phase 2, to the end of the pulse).
*   IN falls : LB rises, D falls first: B and RSTH return together to ~VDDA (MPS still on).
*   +few ns  (DL falls): MPS off, G3 falls (MPC on, B held at VDDA), EB rises: MPD pulls RSTH to VSS.
* So B never falls much below VDDA and is the highest node of the cell: the n-well of the
* boosted-domain PMOS (MPC, MPR, MPS, MPG3, MPG4) is tied to B (their bulk terminal is B; in layout
* one n-well holding the five, contacted to the B net, inside its own guard ring).
* Stress: the highest node is B (peak ~ RSTH peak; < 5.0 V at ff_hot, printed by the bench); every
* other gate terminal is within VSS..VDDA or follows B, so no gate-source or gate-drain exceeds B.
* Internal nodes: N1 (delay ramp), NS (starved source), DLI, DLB, DL (delayed IN: slow rise, fast
* fall), IB (IN inverted), P1 (phase 1: IN high, DL low), LB (NAND), DA DC (D chain), D (C_B bottom
* plate), EN (NOR), EI, EB (MPD gate), G3 (MPC gate), G4 (MPR gate), B (boosted plate).
* Junction areas: diffusion length 0.5 um beside the gate (ad = as = W*0.5, pd = ps = 2*(W+0.5)).
.subckt rcb_rstdrv IN VDDA VSS RSTH
* --- delay: DL follows IN, rising ~20-45 ns late (time to charge RSTH to VDDA) and falling ~6-16 ns
* late (after D has fallen); simulated range over the four corners
* pull-down switch, minimum size: a short gate keeps IN's edges from kicking N1 through Cgd
XMD1N N1 IN NS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84
* current limiter, gate static at VDDA, W/L = 0.42/20 (~5 uA): N1 falls slowly after IN rises
XMD1S NS VDDA VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
* L=3 PMOS: N1 rises in ~8 ns after IN falls, so DL falls (MPS off) after D has fallen (~5 ns)
XMD1P N1 IN VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=3 ad=0.21 as=0.21 pd=1.84 ps=1.84
* ramp capacitor on N1, 5 x 5 um MIM (~55 fF): sets the rise delay with XMD1S
XCD N1 VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
* inverter on the slow ramp: L=1 limits its crowbar current while N1 passes mid-rail
XMD2N DLI N1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
XMD2P DLI N1 VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
* squaring inverter for DLB: drives the MPS gate (~20 fF) and MPG3/MNG3 in < 1 ns
XMD3N DLB DLI VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XMD3P DLB DLI VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=0.5 ad=1.25 as=1.25 pd=6 ps=6
* DL: minimum size (loads: one NAND, two NOR inputs)
XMD4N DL DLB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84
XMD4P DL DLB VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
* --- P1 = NOR(IB, DL) = IN and not DL: phase 1 (RSTH charged to VDDA through MPR)
* IB: IN inverted, minimum size (load: one NOR input)
XMI1N IB IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84
XMI1P IB IN VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
* series PMOS W=1 each (load: MPG4/MNG4 gates, ~3 fF), parallel NMOS minimum
XMP1A P1 IB PS1 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XMP1B PS1 DL VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
* DL's pull-down W=1: P1 falls (MPR off) at once when DL rises, before D is lifted
XMP1C P1 IB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84
XMP1D P1 DL VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
* --- LB = NAND(IN, DL): low from DL rising to IN falling (the lift window)
* series NMOS W=1 each: ~same pull-down as a 0.5 um single device, fine for one inverter load
XML1 LB IN LS1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XML2 LS1 DL VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
* parallel PMOS W=1: LB rises fast when IN falls (starts the D fall at once)
XML3 LB IN VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XML4 LB DL VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
* --- D chain: three inverters, D = not LB. The last one is deliberately weak: a ~4 ns D edge lets
* MPS carry the lift charge to RSTH with B no more than ~0.2 V ahead of RSTH (B is the stress node).
XMA1N DA LB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84
XMA1P DA LB VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XMA2N DC DA VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84
XMA2P DC DA VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
* bottom-plate driver: ~0.3 pF effective (C_B in series with C_L); PMOS 2.4x NMOS for equal edges
XMA3N D DC VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XMA3P D DC VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2.4 l=0.5 ad=1.2 as=1.2 pd=5.8 ps=5.8
* --- EN = NOR(IN, DL): high only when IN and DL are both low (RSTH held low)
* series PMOS W=2 each: NOR output rises within a few ns into one small inverter
XME1 EN IN ES1 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XME2 ES1 DL VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
* parallel NMOS, minimum: EN falls at once when IN rises (starts phase 1 without delay)
XME3 EN IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84
XME4 EN DL VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84
* EB buffer: two inverters, EB = EN; the last drives the MPD gate (~8 fF) in < 1 ns
XMF1N EI EN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84
XMF1P EI EN VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XMF2N EB EI VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.42 as=0.42 pd=2.68 ps=2.68
XMF2P EB EI VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
* --- boosted domain (n-well on B)
* MPG3/MNG3: inverter from DLB powered by B: G3 = B while DL is high (MPC off while boosted),
* G3 = VSS otherwise. Minimum size: load is the MPC gate (~5 fF), charged before D lifts B.
XMPG3 G3 DLB B B sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XMNG3 G3 DLB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84
* MPG4/MNG4: inverter from P1 powered by B: G4 = VSS in phase 1 only (MPR on), G4 = B otherwise.
* PMOS W=1 pulls the MPR gate (~15 fF) up to B within ~1 ns when DL rises, before D is lifted.
XMPG4 G4 P1 B B sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XMNG4 G4 P1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84
* MPC: holds B at VDDA while not boosted; only replaces B's small losses, so W=2.
XMPC B G3 VDDA B sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
* MPR: charges RSTH from VSS to VDDA in phase 1. W=8: ~1 kohm on ~1.05 pF (tau ~1 ns) against a
* phase 1 of >= 15 ns. Bulk on B: RSTH rises above VDDA in phase 2.
XMPR RSTH G4 VDDA B sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=4 as=4 pd=17 ps=17
* MPS: joins B to RSTH while DL is high (both at VDDA when it turns on, so no charge sharing).
* W=10 (~0.6 kohm): carries the lift charge (~1 pC) with B < ~0.2 V ahead of RSTH. Bulk on B.
XMPS RSTH DLB B B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=5 as=5 pd=21 ps=21
* MPD: holds RSTH at VSS while IN is low; pulls 1 pF from VDDA to VSS in ~5 ns (W=2)
XMPD RSTH EB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
* C_B: 15.2 x 15.2 um MIM, ~0.47 pF (2 fF/um^2): k ~0.30 against the 1 pF row line and parasitics;
* sized so the lift stays >= 0.8 V at the low-cap corner at VDDA 3.0 V (k ~0.27) while RSTH stays
* < 5.0 V at the high-cap corner at VDDA 3.6 V (k ~0.33).
* Top plate (c0) = B, bottom plate (c1, metal3) = D, the driven plate.
XCB B D sky130_fd_pr__cap_mim_m3_1 w=15.2 l=15.2
.ends rcb_rstdrv

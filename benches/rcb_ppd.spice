* rcb_ppd: bench charge model of the pinned photodiode (not part of the IP).
* S is the photodiode's well: its voltage below the pinning voltage VPIN holds the photo-electrons,
* Q = CS * (VPIN - V(S)). The deck's light is a current drawn out of S.
* PD is the pixel's transfer-gate source, i.e. the photodiode itself (its depleted capacitance ~1 fF).
* - TX open: charge flows from the floating diffusion (through the transfer gate) into the well until the
*   well is empty (V(S) = VPIN); then nothing flows: the transfer is complete.
* - TX closed (its gate below ~1 V): the PD node is the well again and follows V(S). Electrons that the
*   closing transfer gate pushes back into the photodiode go into the well (and move to FD at the next
*   transfer, as in a real PPD); the node's own excess potential (its ~1 fF left at the FD level) relaxes
*   through the pinning layer (VP), since an empty well holds no holes.
* TX is a sense input only (the pixel's transfer gate line); the model draws no current from it.
.subckt rcb_ppd PD S TX VSS params: vpin=1.2 cs=40f
CPD PD VSS 1f
CSTO S VSS {cs}
BTR PD S I = 1m*max(V(PD)-V(S),0)*min(max((vpin-V(S))/0.02,0),1)
BRX PD S I = 1m*min(V(PD)-V(S),0)*min(max((1.0-V(TX))/0.5,0),1)
BRP PD VP I = 1m*max(V(PD)-V(S),0)*min(max((1.0-V(TX))/0.5,0),1)
* Start: the well starts empty. For the first 10 ns (the operating point included) a 1 mS path holds S at
* VPIN; then it opens for good (a pwl in a B-source extrapolates past its last point, hence the point at
* 1 s). Without it the operating point left S wherever ngspice's gmin put it (a 1 Tohm leak is no DC path).
VPIN VP VSS {vpin}
BST0 S VP I = 1m*(V(S)-V(VP))*pwl(time, 0, 1, 10n, 1, 11n, 0, 1, 0)
RLP PD S 1T
.ends rcb_ppd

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
.subckt rcb_ppd PD S TX VSS params: vpin=1.2 cs=10f
CPD PD VSS 1f
CSTO S VSS {cs}
BTR PD S I = 1m*max(V(PD)-V(S),0)*min(max((vpin-V(S))/0.02,0),1)
BRX PD S I = 1m*min(V(PD)-V(S),0)*min(max((1.0-V(TX))/0.5,0),1)
BRP PD VP I = 1m*max(V(PD)-V(S),0)*min(max((1.0-V(TX))/0.5,0),1)
* 1 Tohm leaks define the DC point (an empty well at VPIN) and draw nothing measurable.
VPIN VP VSS {vpin}
RLS S VP 1T
RLP PD S 1T
.ends rcb_ppd

* Pinned photodiode charge model (not part of the IP)
.subckt rcb_ppd PD S TX VSS params: vpin=1.2 cs=40f
* S is the well, holding Q = CS (VPIN - V(S)). PD is the transfer gate's source, the photodiode itself
* (~1 fF depleted). TX is only sensed, and no current is drawn from it.
CPD PD VSS 1f
CSTO S VSS {cs}

* transfer
* With TX open, charge flows from FD into the well until the well is empty (V(S) = VPIN).
* With TX closed (gate below ~1 V), PD follows the well. Charge that the closing gate pushes back goes
* into the well for the next transfer, and PD's own excess relaxes through the pinning layer (VP).
BTR PD S I = 1m*max(V(PD)-V(S),0)*min(max((vpin-V(S))/0.02,0),1)
BRX PD S I = 1m*min(V(PD)-V(S),0)*min(max((1.0-V(TX))/0.5,0),1)
BRP PD VP I = 1m*max(V(PD)-V(S),0)*min(max((1.0-V(TX))/0.5,0),1)

* start, with the well empty
* A 1 mS path holds S at VPIN for the first 10 ns, operating point included, then opens for good (a pwl
* in a B-source extrapolates past its last point, hence the point at 1 s). Without it the operating point
* left S wherever ngspice's gmin put it.
VPIN VP VSS {vpin}
BST0 S VP I = 1m*(V(S)-V(VP))*pwl(time, 0, 1, 10n, 1, 11n, 0, 1, 0)
RLP PD S 1T
.ends rcb_ppd

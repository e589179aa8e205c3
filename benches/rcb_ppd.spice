* Pinned photodiode charge model (not part of the IP)
.subckt rcb_ppd PD S TX VSS params: vpin=1.2 cs=12.5f g=1m w=0.01 v0=0.1 vf=-0.35 wf=0.05 n=1

* well and photodiode node
* S is the well, holding Q = CS (VPIN - V(S)); the light is a current drawn out of S. PD is the transfer
* gate's source with only 0.01 fF of its own, so a transfer takes from FD no more than the gate's charge.
* TX is only sensed, and no current is drawn from it. N stands for N identical pixels (the other
* columns of the array benches): every element is scaled by N, so S and PD move as one pixel's would and
* the deck draws N times a pixel's light.
CS S VSS {n*cs}
CPD PD VSS {n*1e-17}

* transfer
* One smooth element. With PD above the well and the gate open, electrons leave the well for PD, gated
* to exactly zero when the well is empty, so an empty well gives FD nothing. With PD below the well, the
* electrons that the closing gate pushes back go into the well and come out at the next transfer, as in
* a real pinned photodiode. Each branch is x^2/(x+w), smooth through zero, so the solver keeps its 1 ns
* step. With the gate shut PD holds where the transfer left it while the well fills: in an array the
* photodiode has no contact and no wire, and the drawn pixel's PD contact couples ~0.05 fF into FD,
* which the well's ~1.4 V swing in a row of full-scale light would turn into ~2 mV of FD drift while
* the row is sampled (a bench row is a whole frame's light in 2 us).
BTR PD S I = {n*g}*((V(PD)-V(S)) > 0 ? (V(PD)-V(S))**2/(V(PD)-V(S)+{w})*(({vpin}-V(S)) > 0 ? ({vpin}-V(S))**2/(({vpin}-V(S)+{w})*({vpin}-V(S)+{v0})) : 0)*(1-(1-((V(TX)-1) > 0 ? (V(TX)-1)**2/((V(TX)-1)**2+0.04) : 0))*(1-(({vf}-V(S)) > 0 ? ({vf}-V(S))**2/(({vf}-V(S))**2+{wf}*{wf}) : 0))) : -(V(S)-V(PD))**2/(V(S)-V(PD)+{w}))

* full well and spill
* Once the well falls below VF (~1.2 times a 500 mV FD step's charge over CS at tt), PD follows it
* whatever TX does, and the transfer gate, held at 0 V, conducts from FD below threshold: the spill is
* the gate's own barrier, onto FD. An explicit spill element fighting the reverse path made the solver
* crawl.

* well charge in fC, for the benches to read
BQW QW VSS V = 1e15*{cs}*({vpin}-V(S))

* start, with the well empty
* A 1 mS path holds S at VPIN for the first 10 ns, operating point included, then opens for good (a pwl
* in a B-source extrapolates past its last point, hence the point at 1 s). Without it the operating point
* left S wherever ngspice's gmin put it.
VPIN VP VSS {vpin}
BST0 S VP I = {n*1e-3}*(V(S)-V(VP))*pwl(time, 0, 1, 10n, 1, 11n, 0, 1, 0)
RLP PD S {1e12/n}
.ends rcb_ppd

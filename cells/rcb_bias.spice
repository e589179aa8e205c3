* RecolBoost bias mirror
.subckt rcb_bias IREF VBN VBB VBP VDDA VSS
* The kit's models are binned by finger width: mirrors are built of unit devices, finger by finger,
* each master of the same unit as its copies in the slices, so every ratio is a count.

* reference
* Four 4/4 units, diode, at the 5 uA reference.
XMR1 NR NR VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
XMR2 NR NR VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
XMR3 NR NR VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
XMR4 NR NR VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
* Reference wire, ~100 um of 0.5 um metal1 (the kit's metal resistor, ~25 ohm).
RWIR IREF NR sky130_fd_pr__res_generic_m1 w=0.5 l=100

* PMOS reference
* Eight 4/4 units copy twice the reference into two PMOS 4/4 units, diode, at 5 uA each. The PMOS
* legs below are the same unit, so the reference is multiplied by counts.
XML1 PR NR VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
XML2 PR NR VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
XML3 PR NR VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
XML4 PR NR VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
XML5 PR NR VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
XML6 PR NR VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
XML7 PR NR VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
XML8 PR NR VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
XPR1 PR PR VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
XPR2 PR PR VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6

* VBN master
* 32 PMOS units (~160 uA) into 160 4/4 units, diode, at 1 uA each: every slice's eight units
* copy 8 uA. On the ~87 pF of 320 slices' sink gates: when every drain falls 0.4 V, VBN dips ~8 mV
* (~14 mV at the far end) and is back within ~60 uV 500 ns later and ~1 uV 1 us later, before the
* SHS edge.
XPN1 VBN PR VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
XPN2 VBN PR VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
XPN3 VBN PR VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
XPN4 VBN PR VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
XPN5 VBN PR VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
XPN6 VBN PR VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
XPN7 VBN PR VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
XPN8 VBN PR VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
XPN9 VBN PR VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
XPN10 VBN PR VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
XPN11 VBN PR VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
XPN12 VBN PR VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
XPN13 VBN PR VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
XPN14 VBN PR VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
XPN15 VBN PR VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
XPN16 VBN PR VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
XPN17 VBN PR VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
XPN18 VBN PR VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
XPN19 VBN PR VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
XPN20 VBN PR VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
XPN21 VBN PR VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
XPN22 VBN PR VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
XPN23 VBN PR VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
XPN24 VBN PR VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
XPN25 VBN PR VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
XPN26 VBN PR VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
XPN27 VBN PR VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
XPN28 VBN PR VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
XPN29 VBN PR VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
XPN30 VBN PR VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
XPN31 VBN PR VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
XPN32 VBN PR VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
XMN1 VBN VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
XMN2 VBN VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
XMN3 VBN VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
XMN4 VBN VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
XMN5 VBN VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
XMN6 VBN VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
XMN7 VBN VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
XMN8 VBN VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
XMN9 VBN VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
XMN10 VBN VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
XMN11 VBN VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
XMN12 VBN VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
XMN13 VBN VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
XMN14 VBN VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
XMN15 VBN VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
XMN16 VBN VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
XMN17 VBN VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
XMN18 VBN VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
XMN19 VBN VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
XMN20 VBN VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
XMN21 VBN VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
XMN22 VBN VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
XMN23 VBN VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
XMN24 VBN VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
XMN25 VBN VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
XMN26 VBN VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
XMN27 VBN VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
XMN28 VBN VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
XMN29 VBN VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
XMN30 VBN VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
XMN31 VBN VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
XMN32 VBN VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
XMN33 VBN VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
XMN34 VBN VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
XMN35 VBN VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
XMN36 VBN VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
XMN37 VBN VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
XMN38 VBN VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
XMN39 VBN VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
XMN40 VBN VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
XMN41 VBN VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
XMN42 VBN VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
XMN43 VBN VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
XMN44 VBN VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
XMN45 VBN VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
XMN46 VBN VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
XMN47 VBN VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
XMN48 VBN VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
XMN49 VBN VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
XMN50 VBN VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
XMN51 VBN VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
XMN52 VBN VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
XMN53 VBN VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
XMN54 VBN VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
XMN55 VBN VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
XMN56 VBN VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
XMN57 VBN VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
XMN58 VBN VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
XMN59 VBN VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
XMN60 VBN VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
XMN61 VBN VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
XMN62 VBN VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
XMN63 VBN VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
XMN64 VBN VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
XMN65 VBN VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
XMN66 VBN VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
XMN67 VBN VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
XMN68 VBN VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
XMN69 VBN VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
XMN70 VBN VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
XMN71 VBN VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
XMN72 VBN VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
XMN73 VBN VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
XMN74 VBN VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
XMN75 VBN VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
XMN76 VBN VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
XMN77 VBN VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
XMN78 VBN VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
XMN79 VBN VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
XMN80 VBN VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
XMN81 VBN VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
XMN82 VBN VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
XMN83 VBN VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
XMN84 VBN VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
XMN85 VBN VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
XMN86 VBN VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
XMN87 VBN VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
XMN88 VBN VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
XMN89 VBN VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
XMN90 VBN VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
XMN91 VBN VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
XMN92 VBN VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
XMN93 VBN VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
XMN94 VBN VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
XMN95 VBN VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
XMN96 VBN VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
XMN97 VBN VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
XMN98 VBN VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
XMN99 VBN VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
XMN100 VBN VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
XMN101 VBN VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
XMN102 VBN VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
XMN103 VBN VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
XMN104 VBN VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
XMN105 VBN VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
XMN106 VBN VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
XMN107 VBN VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
XMN108 VBN VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
XMN109 VBN VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
XMN110 VBN VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
XMN111 VBN VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
XMN112 VBN VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
XMN113 VBN VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
XMN114 VBN VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
XMN115 VBN VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
XMN116 VBN VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
XMN117 VBN VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
XMN118 VBN VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
XMN119 VBN VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
XMN120 VBN VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
XMN121 VBN VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
XMN122 VBN VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
XMN123 VBN VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
XMN124 VBN VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
XMN125 VBN VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
XMN126 VBN VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
XMN127 VBN VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
XMN128 VBN VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
XMN129 VBN VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
XMN130 VBN VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
XMN131 VBN VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
XMN132 VBN VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
XMN133 VBN VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
XMN134 VBN VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
XMN135 VBN VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
XMN136 VBN VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
XMN137 VBN VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
XMN138 VBN VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
XMN139 VBN VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
XMN140 VBN VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
XMN141 VBN VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
XMN142 VBN VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
XMN143 VBN VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
XMN144 VBN VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
XMN145 VBN VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
XMN146 VBN VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
XMN147 VBN VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
XMN148 VBN VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
XMN149 VBN VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
XMN150 VBN VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
XMN151 VBN VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
XMN152 VBN VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
XMN153 VBN VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
XMN154 VBN VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
XMN155 VBN VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
XMN156 VBN VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
XMN157 VBN VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
XMN158 VBN VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
XMN159 VBN VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
XMN160 VBN VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6

* VBP master
* 26 4/4 units off the reference (~32 uA) into 64 PMOS 8/8 fingers, diode, at ~0.5 uA each, the
* density of the output pair's source fingers. At power-up the ~335 pF of 320 slices' source gates
* carry VBP up with the supply, ~0.9 V past its level; the ~32 uA brings it back within 1 mV ~10 us
* after the 1 us ramp starts.
XNP1 VBP NR VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
XNP2 VBP NR VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
XNP3 VBP NR VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
XNP4 VBP NR VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
XNP5 VBP NR VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
XNP6 VBP NR VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
XNP7 VBP NR VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
XNP8 VBP NR VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
XNP9 VBP NR VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
XNP10 VBP NR VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
XNP11 VBP NR VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
XNP12 VBP NR VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
XNP13 VBP NR VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
XNP14 VBP NR VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
XNP15 VBP NR VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
XNP16 VBP NR VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
XNP17 VBP NR VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
XNP18 VBP NR VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
XNP19 VBP NR VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
XNP20 VBP NR VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
XNP21 VBP NR VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
XNP22 VBP NR VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
XNP23 VBP NR VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
XNP24 VBP NR VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
XNP25 VBP NR VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
XNP26 VBP NR VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
XMP1 VBP VBP VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=8 l=8 ad=2.4 as=2.4 pd=8.6 ps=8.6
XMP2 VBP VBP VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=8 l=8 ad=2.4 as=2.4 pd=8.6 ps=8.6
XMP3 VBP VBP VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=8 l=8 ad=2.4 as=2.4 pd=8.6 ps=8.6
XMP4 VBP VBP VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=8 l=8 ad=2.4 as=2.4 pd=8.6 ps=8.6
XMP5 VBP VBP VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=8 l=8 ad=2.4 as=2.4 pd=8.6 ps=8.6
XMP6 VBP VBP VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=8 l=8 ad=2.4 as=2.4 pd=8.6 ps=8.6
XMP7 VBP VBP VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=8 l=8 ad=2.4 as=2.4 pd=8.6 ps=8.6
XMP8 VBP VBP VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=8 l=8 ad=2.4 as=2.4 pd=8.6 ps=8.6
XMP9 VBP VBP VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=8 l=8 ad=2.4 as=2.4 pd=8.6 ps=8.6
XMP10 VBP VBP VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=8 l=8 ad=2.4 as=2.4 pd=8.6 ps=8.6
XMP11 VBP VBP VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=8 l=8 ad=2.4 as=2.4 pd=8.6 ps=8.6
XMP12 VBP VBP VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=8 l=8 ad=2.4 as=2.4 pd=8.6 ps=8.6
XMP13 VBP VBP VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=8 l=8 ad=2.4 as=2.4 pd=8.6 ps=8.6
XMP14 VBP VBP VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=8 l=8 ad=2.4 as=2.4 pd=8.6 ps=8.6
XMP15 VBP VBP VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=8 l=8 ad=2.4 as=2.4 pd=8.6 ps=8.6
XMP16 VBP VBP VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=8 l=8 ad=2.4 as=2.4 pd=8.6 ps=8.6
XMP17 VBP VBP VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=8 l=8 ad=2.4 as=2.4 pd=8.6 ps=8.6
XMP18 VBP VBP VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=8 l=8 ad=2.4 as=2.4 pd=8.6 ps=8.6
XMP19 VBP VBP VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=8 l=8 ad=2.4 as=2.4 pd=8.6 ps=8.6
XMP20 VBP VBP VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=8 l=8 ad=2.4 as=2.4 pd=8.6 ps=8.6
XMP21 VBP VBP VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=8 l=8 ad=2.4 as=2.4 pd=8.6 ps=8.6
XMP22 VBP VBP VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=8 l=8 ad=2.4 as=2.4 pd=8.6 ps=8.6
XMP23 VBP VBP VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=8 l=8 ad=2.4 as=2.4 pd=8.6 ps=8.6
XMP24 VBP VBP VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=8 l=8 ad=2.4 as=2.4 pd=8.6 ps=8.6
XMP25 VBP VBP VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=8 l=8 ad=2.4 as=2.4 pd=8.6 ps=8.6
XMP26 VBP VBP VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=8 l=8 ad=2.4 as=2.4 pd=8.6 ps=8.6
XMP27 VBP VBP VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=8 l=8 ad=2.4 as=2.4 pd=8.6 ps=8.6
XMP28 VBP VBP VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=8 l=8 ad=2.4 as=2.4 pd=8.6 ps=8.6
XMP29 VBP VBP VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=8 l=8 ad=2.4 as=2.4 pd=8.6 ps=8.6
XMP30 VBP VBP VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=8 l=8 ad=2.4 as=2.4 pd=8.6 ps=8.6
XMP31 VBP VBP VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=8 l=8 ad=2.4 as=2.4 pd=8.6 ps=8.6
XMP32 VBP VBP VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=8 l=8 ad=2.4 as=2.4 pd=8.6 ps=8.6
XMP33 VBP VBP VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=8 l=8 ad=2.4 as=2.4 pd=8.6 ps=8.6
XMP34 VBP VBP VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=8 l=8 ad=2.4 as=2.4 pd=8.6 ps=8.6
XMP35 VBP VBP VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=8 l=8 ad=2.4 as=2.4 pd=8.6 ps=8.6
XMP36 VBP VBP VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=8 l=8 ad=2.4 as=2.4 pd=8.6 ps=8.6
XMP37 VBP VBP VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=8 l=8 ad=2.4 as=2.4 pd=8.6 ps=8.6
XMP38 VBP VBP VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=8 l=8 ad=2.4 as=2.4 pd=8.6 ps=8.6
XMP39 VBP VBP VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=8 l=8 ad=2.4 as=2.4 pd=8.6 ps=8.6
XMP40 VBP VBP VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=8 l=8 ad=2.4 as=2.4 pd=8.6 ps=8.6
XMP41 VBP VBP VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=8 l=8 ad=2.4 as=2.4 pd=8.6 ps=8.6
XMP42 VBP VBP VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=8 l=8 ad=2.4 as=2.4 pd=8.6 ps=8.6
XMP43 VBP VBP VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=8 l=8 ad=2.4 as=2.4 pd=8.6 ps=8.6
XMP44 VBP VBP VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=8 l=8 ad=2.4 as=2.4 pd=8.6 ps=8.6
XMP45 VBP VBP VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=8 l=8 ad=2.4 as=2.4 pd=8.6 ps=8.6
XMP46 VBP VBP VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=8 l=8 ad=2.4 as=2.4 pd=8.6 ps=8.6
XMP47 VBP VBP VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=8 l=8 ad=2.4 as=2.4 pd=8.6 ps=8.6
XMP48 VBP VBP VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=8 l=8 ad=2.4 as=2.4 pd=8.6 ps=8.6
XMP49 VBP VBP VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=8 l=8 ad=2.4 as=2.4 pd=8.6 ps=8.6
XMP50 VBP VBP VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=8 l=8 ad=2.4 as=2.4 pd=8.6 ps=8.6
XMP51 VBP VBP VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=8 l=8 ad=2.4 as=2.4 pd=8.6 ps=8.6
XMP52 VBP VBP VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=8 l=8 ad=2.4 as=2.4 pd=8.6 ps=8.6
XMP53 VBP VBP VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=8 l=8 ad=2.4 as=2.4 pd=8.6 ps=8.6
XMP54 VBP VBP VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=8 l=8 ad=2.4 as=2.4 pd=8.6 ps=8.6
XMP55 VBP VBP VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=8 l=8 ad=2.4 as=2.4 pd=8.6 ps=8.6
XMP56 VBP VBP VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=8 l=8 ad=2.4 as=2.4 pd=8.6 ps=8.6
XMP57 VBP VBP VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=8 l=8 ad=2.4 as=2.4 pd=8.6 ps=8.6
XMP58 VBP VBP VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=8 l=8 ad=2.4 as=2.4 pd=8.6 ps=8.6
XMP59 VBP VBP VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=8 l=8 ad=2.4 as=2.4 pd=8.6 ps=8.6
XMP60 VBP VBP VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=8 l=8 ad=2.4 as=2.4 pd=8.6 ps=8.6
XMP61 VBP VBP VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=8 l=8 ad=2.4 as=2.4 pd=8.6 ps=8.6
XMP62 VBP VBP VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=8 l=8 ad=2.4 as=2.4 pd=8.6 ps=8.6
XMP63 VBP VBP VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=8 l=8 ad=2.4 as=2.4 pd=8.6 ps=8.6
XMP64 VBP VBP VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=8 l=8 ad=2.4 as=2.4 pd=8.6 ps=8.6

* VBB branch
* 20 PMOS units (~100 uA) into 50 1/0.8 units, diode, at 2 uA each: each slice's boost leg of
* sixteen copies ~32 uA. Each slice's own decoupling gives its boost gates their charge at the
* edge; the branch restores it between edges, and the array's average pull lowers VBB ~13 mV at tt.
XPB1 VBB PR VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
XPB2 VBB PR VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
XPB3 VBB PR VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
XPB4 VBB PR VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
XPB5 VBB PR VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
XPB6 VBB PR VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
XPB7 VBB PR VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
XPB8 VBB PR VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
XPB9 VBB PR VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
XPB10 VBB PR VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
XPB11 VBB PR VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
XPB12 VBB PR VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
XPB13 VBB PR VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
XPB14 VBB PR VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
XPB15 VBB PR VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
XPB16 VBB PR VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
XPB17 VBB PR VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
XPB18 VBB PR VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
XPB19 VBB PR VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
XPB20 VBB PR VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=4.6 ps=4.6
XMB1 VBB VBB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.8 ad=0.3 as=0.3 pd=1.6 ps=1.6
XMB2 VBB VBB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.8 ad=0.3 as=0.3 pd=1.6 ps=1.6
XMB3 VBB VBB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.8 ad=0.3 as=0.3 pd=1.6 ps=1.6
XMB4 VBB VBB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.8 ad=0.3 as=0.3 pd=1.6 ps=1.6
XMB5 VBB VBB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.8 ad=0.3 as=0.3 pd=1.6 ps=1.6
XMB6 VBB VBB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.8 ad=0.3 as=0.3 pd=1.6 ps=1.6
XMB7 VBB VBB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.8 ad=0.3 as=0.3 pd=1.6 ps=1.6
XMB8 VBB VBB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.8 ad=0.3 as=0.3 pd=1.6 ps=1.6
XMB9 VBB VBB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.8 ad=0.3 as=0.3 pd=1.6 ps=1.6
XMB10 VBB VBB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.8 ad=0.3 as=0.3 pd=1.6 ps=1.6
XMB11 VBB VBB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.8 ad=0.3 as=0.3 pd=1.6 ps=1.6
XMB12 VBB VBB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.8 ad=0.3 as=0.3 pd=1.6 ps=1.6
XMB13 VBB VBB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.8 ad=0.3 as=0.3 pd=1.6 ps=1.6
XMB14 VBB VBB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.8 ad=0.3 as=0.3 pd=1.6 ps=1.6
XMB15 VBB VBB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.8 ad=0.3 as=0.3 pd=1.6 ps=1.6
XMB16 VBB VBB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.8 ad=0.3 as=0.3 pd=1.6 ps=1.6
XMB17 VBB VBB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.8 ad=0.3 as=0.3 pd=1.6 ps=1.6
XMB18 VBB VBB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.8 ad=0.3 as=0.3 pd=1.6 ps=1.6
XMB19 VBB VBB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.8 ad=0.3 as=0.3 pd=1.6 ps=1.6
XMB20 VBB VBB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.8 ad=0.3 as=0.3 pd=1.6 ps=1.6
XMB21 VBB VBB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.8 ad=0.3 as=0.3 pd=1.6 ps=1.6
XMB22 VBB VBB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.8 ad=0.3 as=0.3 pd=1.6 ps=1.6
XMB23 VBB VBB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.8 ad=0.3 as=0.3 pd=1.6 ps=1.6
XMB24 VBB VBB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.8 ad=0.3 as=0.3 pd=1.6 ps=1.6
XMB25 VBB VBB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.8 ad=0.3 as=0.3 pd=1.6 ps=1.6
XMB26 VBB VBB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.8 ad=0.3 as=0.3 pd=1.6 ps=1.6
XMB27 VBB VBB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.8 ad=0.3 as=0.3 pd=1.6 ps=1.6
XMB28 VBB VBB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.8 ad=0.3 as=0.3 pd=1.6 ps=1.6
XMB29 VBB VBB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.8 ad=0.3 as=0.3 pd=1.6 ps=1.6
XMB30 VBB VBB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.8 ad=0.3 as=0.3 pd=1.6 ps=1.6
XMB31 VBB VBB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.8 ad=0.3 as=0.3 pd=1.6 ps=1.6
XMB32 VBB VBB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.8 ad=0.3 as=0.3 pd=1.6 ps=1.6
XMB33 VBB VBB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.8 ad=0.3 as=0.3 pd=1.6 ps=1.6
XMB34 VBB VBB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.8 ad=0.3 as=0.3 pd=1.6 ps=1.6
XMB35 VBB VBB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.8 ad=0.3 as=0.3 pd=1.6 ps=1.6
XMB36 VBB VBB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.8 ad=0.3 as=0.3 pd=1.6 ps=1.6
XMB37 VBB VBB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.8 ad=0.3 as=0.3 pd=1.6 ps=1.6
XMB38 VBB VBB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.8 ad=0.3 as=0.3 pd=1.6 ps=1.6
XMB39 VBB VBB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.8 ad=0.3 as=0.3 pd=1.6 ps=1.6
XMB40 VBB VBB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.8 ad=0.3 as=0.3 pd=1.6 ps=1.6
XMB41 VBB VBB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.8 ad=0.3 as=0.3 pd=1.6 ps=1.6
XMB42 VBB VBB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.8 ad=0.3 as=0.3 pd=1.6 ps=1.6
XMB43 VBB VBB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.8 ad=0.3 as=0.3 pd=1.6 ps=1.6
XMB44 VBB VBB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.8 ad=0.3 as=0.3 pd=1.6 ps=1.6
XMB45 VBB VBB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.8 ad=0.3 as=0.3 pd=1.6 ps=1.6
XMB46 VBB VBB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.8 ad=0.3 as=0.3 pd=1.6 ps=1.6
XMB47 VBB VBB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.8 ad=0.3 as=0.3 pd=1.6 ps=1.6
XMB48 VBB VBB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.8 ad=0.3 as=0.3 pd=1.6 ps=1.6
XMB49 VBB VBB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.8 ad=0.3 as=0.3 pd=1.6 ps=1.6
XMB50 VBB VBB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.8 ad=0.3 as=0.3 pd=1.6 ps=1.6
.ends rcb_bias

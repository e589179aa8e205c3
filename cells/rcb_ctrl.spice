* RecolBoost array controls
.subckt rcb_ctrl IREF BST_L SHR_L SHS_L VBN VBB VBP BST BSTB SHR SHRB SHS SHSB VDL VDDA VSS
* Placed once: the bias, the BST, SHR and SHS shifters and their line drivers for every slice.

* bias
XBIAS IREF VBN VBB VBP VDDA VSS rcb_bias

* VBB decoupling
* Every BST edge connects 320 slices' boost gates (~10 pC from VBB) to VBB. Thin-oxide MOS capacitors
* in inversion (VBB ~0.85-1.1 V, within the 1.8 V oxide), ~4x the density of MIM: 180 units of 10/10,
* ~150 pF, absorb the gap in time and charge between the kick below and the gates. L = 10 keeps
* each unit's channel resistance under ~0.5 ns of time constant, W = 10 every diffusion near a tap.
XCB1 VSS VBB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=10.58 ps=10.58
XCB2 VSS VBB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=10.58 ps=10.58
XCB3 VSS VBB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=10.58 ps=10.58
XCB4 VSS VBB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=10.58 ps=10.58
XCB5 VSS VBB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=10.58 ps=10.58
XCB6 VSS VBB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=10.58 ps=10.58
XCB7 VSS VBB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=10.58 ps=10.58
XCB8 VSS VBB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=10.58 ps=10.58
XCB9 VSS VBB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=10.58 ps=10.58
XCB10 VSS VBB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=10.58 ps=10.58
XCB11 VSS VBB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=10.58 ps=10.58
XCB12 VSS VBB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=10.58 ps=10.58
XCB13 VSS VBB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=10.58 ps=10.58
XCB14 VSS VBB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=10.58 ps=10.58
XCB15 VSS VBB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=10.58 ps=10.58
XCB16 VSS VBB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=10.58 ps=10.58
XCB17 VSS VBB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=10.58 ps=10.58
XCB18 VSS VBB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=10.58 ps=10.58
XCB19 VSS VBB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=10.58 ps=10.58
XCB20 VSS VBB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=10.58 ps=10.58
XCB21 VSS VBB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=10.58 ps=10.58
XCB22 VSS VBB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=10.58 ps=10.58
XCB23 VSS VBB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=10.58 ps=10.58
XCB24 VSS VBB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=10.58 ps=10.58
XCB25 VSS VBB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=10.58 ps=10.58
XCB26 VSS VBB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=10.58 ps=10.58
XCB27 VSS VBB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=10.58 ps=10.58
XCB28 VSS VBB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=10.58 ps=10.58
XCB29 VSS VBB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=10.58 ps=10.58
XCB30 VSS VBB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=10.58 ps=10.58
XCB31 VSS VBB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=10.58 ps=10.58
XCB32 VSS VBB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=10.58 ps=10.58
XCB33 VSS VBB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=10.58 ps=10.58
XCB34 VSS VBB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=10.58 ps=10.58
XCB35 VSS VBB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=10.58 ps=10.58
XCB36 VSS VBB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=10.58 ps=10.58
XCB37 VSS VBB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=10.58 ps=10.58
XCB38 VSS VBB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=10.58 ps=10.58
XCB39 VSS VBB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=10.58 ps=10.58
XCB40 VSS VBB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=10.58 ps=10.58
XCB41 VSS VBB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=10.58 ps=10.58
XCB42 VSS VBB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=10.58 ps=10.58
XCB43 VSS VBB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=10.58 ps=10.58
XCB44 VSS VBB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=10.58 ps=10.58
XCB45 VSS VBB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=10.58 ps=10.58
XCB46 VSS VBB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=10.58 ps=10.58
XCB47 VSS VBB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=10.58 ps=10.58
XCB48 VSS VBB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=10.58 ps=10.58
XCB49 VSS VBB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=10.58 ps=10.58
XCB50 VSS VBB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=10.58 ps=10.58
XCB51 VSS VBB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=10.58 ps=10.58
XCB52 VSS VBB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=10.58 ps=10.58
XCB53 VSS VBB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=10.58 ps=10.58
XCB54 VSS VBB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=10.58 ps=10.58
XCB55 VSS VBB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=10.58 ps=10.58
XCB56 VSS VBB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=10.58 ps=10.58
XCB57 VSS VBB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=10.58 ps=10.58
XCB58 VSS VBB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=10.58 ps=10.58
XCB59 VSS VBB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=10.58 ps=10.58
XCB60 VSS VBB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=10.58 ps=10.58
XCB61 VSS VBB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=10.58 ps=10.58
XCB62 VSS VBB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=10.58 ps=10.58
XCB63 VSS VBB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=10.58 ps=10.58
XCB64 VSS VBB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=10.58 ps=10.58
XCB65 VSS VBB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=10.58 ps=10.58
XCB66 VSS VBB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=10.58 ps=10.58
XCB67 VSS VBB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=10.58 ps=10.58
XCB68 VSS VBB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=10.58 ps=10.58
XCB69 VSS VBB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=10.58 ps=10.58
XCB70 VSS VBB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=10.58 ps=10.58
XCB71 VSS VBB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=10.58 ps=10.58
XCB72 VSS VBB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=10.58 ps=10.58
XCB73 VSS VBB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=10.58 ps=10.58
XCB74 VSS VBB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=10.58 ps=10.58
XCB75 VSS VBB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=10.58 ps=10.58
XCB76 VSS VBB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=10.58 ps=10.58
XCB77 VSS VBB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=10.58 ps=10.58
XCB78 VSS VBB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=10.58 ps=10.58
XCB79 VSS VBB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=10.58 ps=10.58
XCB80 VSS VBB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=10.58 ps=10.58
XCB81 VSS VBB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=10.58 ps=10.58
XCB82 VSS VBB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=10.58 ps=10.58
XCB83 VSS VBB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=10.58 ps=10.58
XCB84 VSS VBB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=10.58 ps=10.58
XCB85 VSS VBB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=10.58 ps=10.58
XCB86 VSS VBB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=10.58 ps=10.58
XCB87 VSS VBB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=10.58 ps=10.58
XCB88 VSS VBB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=10.58 ps=10.58
XCB89 VSS VBB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=10.58 ps=10.58
XCB90 VSS VBB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=10.58 ps=10.58
XCB91 VSS VBB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=10.58 ps=10.58
XCB92 VSS VBB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=10.58 ps=10.58
XCB93 VSS VBB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=10.58 ps=10.58
XCB94 VSS VBB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=10.58 ps=10.58
XCB95 VSS VBB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=10.58 ps=10.58
XCB96 VSS VBB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=10.58 ps=10.58
XCB97 VSS VBB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=10.58 ps=10.58
XCB98 VSS VBB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=10.58 ps=10.58
XCB99 VSS VBB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=10.58 ps=10.58
XCB100 VSS VBB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=10.58 ps=10.58
XCB101 VSS VBB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=10.58 ps=10.58
XCB102 VSS VBB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=10.58 ps=10.58
XCB103 VSS VBB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=10.58 ps=10.58
XCB104 VSS VBB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=10.58 ps=10.58
XCB105 VSS VBB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=10.58 ps=10.58
XCB106 VSS VBB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=10.58 ps=10.58
XCB107 VSS VBB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=10.58 ps=10.58
XCB108 VSS VBB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=10.58 ps=10.58
XCB109 VSS VBB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=10.58 ps=10.58
XCB110 VSS VBB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=10.58 ps=10.58
XCB111 VSS VBB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=10.58 ps=10.58
XCB112 VSS VBB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=10.58 ps=10.58
XCB113 VSS VBB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=10.58 ps=10.58
XCB114 VSS VBB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=10.58 ps=10.58
XCB115 VSS VBB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=10.58 ps=10.58
XCB116 VSS VBB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=10.58 ps=10.58
XCB117 VSS VBB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=10.58 ps=10.58
XCB118 VSS VBB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=10.58 ps=10.58
XCB119 VSS VBB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=10.58 ps=10.58
XCB120 VSS VBB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=10.58 ps=10.58
XCB121 VSS VBB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=10.58 ps=10.58
XCB122 VSS VBB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=10.58 ps=10.58
XCB123 VSS VBB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=10.58 ps=10.58
XCB124 VSS VBB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=10.58 ps=10.58
XCB125 VSS VBB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=10.58 ps=10.58
XCB126 VSS VBB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=10.58 ps=10.58
XCB127 VSS VBB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=10.58 ps=10.58
XCB128 VSS VBB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=10.58 ps=10.58
XCB129 VSS VBB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=10.58 ps=10.58
XCB130 VSS VBB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=10.58 ps=10.58
XCB131 VSS VBB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=10.58 ps=10.58
XCB132 VSS VBB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=10.58 ps=10.58
XCB133 VSS VBB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=10.58 ps=10.58
XCB134 VSS VBB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=10.58 ps=10.58
XCB135 VSS VBB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=10.58 ps=10.58
XCB136 VSS VBB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=10.58 ps=10.58
XCB137 VSS VBB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=10.58 ps=10.58
XCB138 VSS VBB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=10.58 ps=10.58
XCB139 VSS VBB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=10.58 ps=10.58
XCB140 VSS VBB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=10.58 ps=10.58
XCB141 VSS VBB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=10.58 ps=10.58
XCB142 VSS VBB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=10.58 ps=10.58
XCB143 VSS VBB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=10.58 ps=10.58
XCB144 VSS VBB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=10.58 ps=10.58
XCB145 VSS VBB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=10.58 ps=10.58
XCB146 VSS VBB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=10.58 ps=10.58
XCB147 VSS VBB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=10.58 ps=10.58
XCB148 VSS VBB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=10.58 ps=10.58
XCB149 VSS VBB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=10.58 ps=10.58
XCB150 VSS VBB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=10.58 ps=10.58
XCB151 VSS VBB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=10.58 ps=10.58
XCB152 VSS VBB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=10.58 ps=10.58
XCB153 VSS VBB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=10.58 ps=10.58
XCB154 VSS VBB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=10.58 ps=10.58
XCB155 VSS VBB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=10.58 ps=10.58
XCB156 VSS VBB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=10.58 ps=10.58
XCB157 VSS VBB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=10.58 ps=10.58
XCB158 VSS VBB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=10.58 ps=10.58
XCB159 VSS VBB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=10.58 ps=10.58
XCB160 VSS VBB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=10.58 ps=10.58
XCB161 VSS VBB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=10.58 ps=10.58
XCB162 VSS VBB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=10.58 ps=10.58
XCB163 VSS VBB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=10.58 ps=10.58
XCB164 VSS VBB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=10.58 ps=10.58
XCB165 VSS VBB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=10.58 ps=10.58
XCB166 VSS VBB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=10.58 ps=10.58
XCB167 VSS VBB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=10.58 ps=10.58
XCB168 VSS VBB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=10.58 ps=10.58
XCB169 VSS VBB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=10.58 ps=10.58
XCB170 VSS VBB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=10.58 ps=10.58
XCB171 VSS VBB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=10.58 ps=10.58
XCB172 VSS VBB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=10.58 ps=10.58
XCB173 VSS VBB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=10.58 ps=10.58
XCB174 VSS VBB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=10.58 ps=10.58
XCB175 VSS VBB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=10.58 ps=10.58
XCB176 VSS VBB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=10.58 ps=10.58
XCB177 VSS VBB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=10.58 ps=10.58
XCB178 VSS VBB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=10.58 ps=10.58
XCB179 VSS VBB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=10.58 ps=10.58
XCB180 VSS VBB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=10.58 ps=10.58

* shifters
XLBST BST_L BST0 BSTB0 VDL VDDA VSS rcb_ls
XLSHR SHR_L SHR0 SHRB0 VDL VDDA VSS rcb_ls
XLSHS SHS_L SHS0 SHSB0 VDL VDDA VSS rcb_ls

* line drivers
XDBST BST0 BST VDDA VSS rcb_linedrv
XDBSTB BSTB0 BSTB VDDA VSS rcb_linedrv
XDSHR SHR0 SHR VDDA VSS rcb_linedrv
XDSHRB SHRB0 SHRB VDDA VSS rcb_linedrv
XDSHS SHS0 SHS VDDA VSS rcb_linedrv
XDSHSB SHSB0 SHSB VDDA VSS rcb_linedrv

* VBB charge kick
* The boost finger runs at 2 uA, near moderate inversion (gm/Id ~12 /V): the decoupling alone would
* need ~0.5 nF to keep the boost within 30 %. A copy of BST lifts the bottom plate of a MIM on VBB
* by VDDA at each rising edge and gives VBB about the charge that the boost gates take. At the
* falling edge it takes it back while the boost is off, and the branch restores it before the next.
XDKICK BST0 KICK VDDA VSS rcb_linedrv
XCK1 VBB KICK sky130_fd_pr__cap_mim_m3_1 w=21 l=21
XCK2 VBB KICK sky130_fd_pr__cap_mim_m3_1 w=21 l=21
XCK3 VBB KICK sky130_fd_pr__cap_mim_m3_1 w=21 l=21
XCK4 VBB KICK sky130_fd_pr__cap_mim_m3_1 w=21 l=21
.ends rcb_ctrl

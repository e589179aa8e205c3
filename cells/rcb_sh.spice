* rcb_sh: CDS sample-and-hold of RecolBoost: two identical transmission gates onto two 1 pF MIM hold caps,
* drawn as mirror-image halves (HR samples the reset level, HS the signal level).
* Ports: COL column, SHR/SHRB reset-sample gate and its complement, SHS/SHSB signal-sample gate and its
* complement (3.3 V, from the level shifters), HR/HS hold nodes, VDDA (PMOS n-well), VSS.
* The column lies at 0.3-1.3 V, where the PMOS half is mostly off: the NMOS carries the low range, the
* PMOS only helps at the top. Both are small so that the channel charge dumped on 1 pF stays ~1 mV
* and nearly equal between the halves (CDS cancels the common part).
.subckt rcb_sh COL SHR SHRB SHS SHSB HR HS VDDA VSS
* Reset-sample TG. NMOS W/L = 1/0.5: ~3 kOhm at 0.8 V, tau with 1 pF ~3 ns, far below the 570 ns window.
XNR COL SHR HR VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
* PMOS: same size, body on VDDA.
XPR COL SHRB HR VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
* Reset hold cap: 22.2 x 22.2 um cap_mim_m3_1 = 1.0 pF (kTC noise 64 uV); top plate (c0) on the hold node.
XCR HR VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
* Signal-sample TG: identical to the reset one, so injection and feed-through cancel in OUTR - OUTS.
XNS COL SHS HS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XPS COL SHSB HS VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
* Signal hold cap: identical to the reset one.
XCS HS VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
* Estimated wire loads: the two hold nodes run the same length to the output pair.
CWR HR VSS 3f
CWS HS VSS 3f
.ends rcb_sh

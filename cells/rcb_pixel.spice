* rcb_pixel: 4T pixel of RecolBoost (reset, transfer, source follower, select) with its floating diffusion.
* Ports: COL column line, RST reset gate (boosted row line), TX transfer gate, SEL select gate, PD pinned
* photodiode (the bench charge model drives it), VDDA 3.3 V analog supply, VSS ground.
* All devices are sky130 g5v0d10v5 (3.3 V gates, up to 5 V). Junction areas assume a 0.5 um contacted
* diffusion beside each gate (AD = W x 0.5, PD = 2(W + 0.5)); shared diffusions count once, halved.
.subckt rcb_pixel COL RST TX SEL PD VDDA VSS
* Reset: minimum width for the least FD junction and RST feed-through; its gate is lifted above VDDA
* by rcb_rstdrv, so it resets FD hard enough for headroom at the cold corner.
XRST VDDA RST FD VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.25 as=0.15 pd=2.0 ps=0.6
* Transfer: minimum width; its source is the pinned photodiode itself (modelled on the bench), so the
* source side carries no junction of its own (as=0, the PD's capacitance is the bench model's).
XTX FD TX PD VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.15 as=0 pd=0.6 ps=0
* Source follower: W/L = 2/0.5 sets gm ~ 70-90 uS at the nominal sink current with a gate capacitance
* (~1.2 fF) small beside C_FD, so beta = Cgs/(C_FD - Cgs) stays low (tau = (1+beta)C/(gm+(1+beta)gmb)).
XSF VDDA FD SFS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.0 as=0.4 pd=5.0 ps=0.8
* Select: W = 4 um keeps its drop under ~25 mV at the 35 uA boost current; its drain junction on COL is
* the load that 319 unselected pixels put on the column (the bench adds them as kit devices).
XSEL SFS SEL COL VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2.0 as=0.8 pd=9.0 ps=1.6
* FD capacitor: a thick-oxide NMOS gate (source/drain/bulk on VSS) adds ~4 fF to C_FD so that
* beta falls to ~0.25; the conversion gain stays ample for the 500 mV design step.
XCFD VSS FD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.2 l=1.2 ad=0.6 as=0.6 pd=3.4 ps=3.4
* Estimated wire loads: FD (~0.5 fF of metal1 to the SF gate), SF-SEL node.
CWFD FD VSS 0.5f
CWS SFS VSS 0.3f
.ends rcb_pixel

* rcb_ls: 1.8 V to 3.3 V cross-coupled level shifter with 3.3 V output buffers.
* Ports: IN OUT OUTB VDL VDDA VSS
*   IN    1.8 V CMOS input (VDL domain)
*   OUT   3.3 V output, same polarity as IN (drives up to ~1 pF row line: TX, SEL)
*   OUTB  3.3 V output, inverse of IN (sized for a few hundred fF: TG PMOS gates, BSTB)
*   VDL   1.8 V logic supply (1.62-1.98 V); VDDA 3.3 V analog supply (3.0-3.6 V); VSS ground
* Internal nodes: INB (VDL inverter output), QB (latch node pulled down by IN, low when IN high),
*   Q (latch node pulled down by INB, high when IN high), O1 O2 (OUT chain), B1 B2 (OUTB chain).
* OUT = not(not(not QB)), OUTB = not(not(not Q)): each latch node sees the same small first stage.
* Idle current is leakage only: in either state one side of every stage is off.
* Worst case for the latch (R7): VDDA 3.6 V, VDL 1.62 V, fs process, -20 C. The g5v0d10v5 NMOS has
*   only ~0.6 V of overdrive there while the opposing PMOS sees 3.6 V, so the PMOS loads are long
*   and narrow (weak) and the NMOS pull-downs wide.
* Junction areas: diffusion length 0.29 um beside the gate for 01v8 devices, 0.5 um for g5v0d10v5
*   devices (ad = as = W*len, pd = ps = 2*(W+len)); no m= anywhere.
.subckt rcb_ls IN OUT OUTB VDL VDDA VSS
* input inverter on VDL (01v8 only on the 1.8 V side): drives one NMOS pull-down gate (~6 fF)
XMI1N INB IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
* ~2:1 P/N for a balanced INB at 1.62 V, small: load is one g5v0d10v5 gate
XMI1P INB IN VDL VDL sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* pull-downs: g5v0d10v5 NMOS with 1.8 V gates; W=3 gives ~4x the current of a fully-on PMOS load
* at the 3.6 V / 1.62 V / fs / -20 C crossing (overdrive ~0.6 V)
XMN1 QB IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=1.5 as=1.5 pd=7 ps=7
XMN2 Q INB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=1.5 as=1.5 pd=7 ps=7
* cross-coupled PMOS loads: minimum width, L=1 (weak) so the 1.8 V-gated pull-down always wins
* (simulated: still flips at fs, -20 C, VDDA 3.6 V with VDL down to 1.3 V); L=1 rather than 2
* charges the latch node ~1 ns sooner on IN falling (the slow edge)
XMP1 QB Q VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
XMP2 Q QB VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
* OUT chain, stage 1: smallest inverter, the only load on QB besides the latch (keeps QB fast)
XMO1N O1 QB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84
XMO1P O1 QB VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1.0 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
* OUT chain, stage 2: ~3.5x taper from stage 1 toward the output stage
XMO2N O2 O1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.75 as=0.75 pd=4 ps=4
XMO2P O2 O1 VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=3.5 l=0.5 ad=1.75 as=1.75 pd=8 ps=8
* OUT chain, output stage: 1 pF row line in a few ns (~1 mA peak); PMOS ~2.4x NMOS for equal edges
XMO3N OUT O2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 ad=2.5 as=2.5 pd=11 ps=11
XMO3P OUT O2 VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
* OUTB chain, stage 1: same as OUT stage 1 so both latch nodes carry equal loads
XMB1N B1 Q VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84
XMB1P B1 Q VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1.0 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
* OUTB chain, stage 2: taper ~2.5x toward a smaller output stage
XMB2N B2 B1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.0 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XMB2P B2 B1 VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2.4 l=0.5 ad=1.2 as=1.2 pd=5.8 ps=5.8
* OUTB output stage: a few hundred fF (TG PMOS gates, boost-leg gate) in ~2 ns
XMB3N OUTB B2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XMB3P OUTB B2 VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 ad=2.5 as=2.5 pd=11 ps=11
.ends rcb_ls

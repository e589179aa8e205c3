* Common top of the channel benches (not part of the IP)
.include rcb_seqwrap.spice
.include rcb_harness.spice

* supplies
* VDLS feeds the sequencer's output buffers only, which are not the channel's power.
VDDA vdda_s 0 {vdd}
RDDA vdda_s vdda 0.5
VDL vdl_s 0 {vlogic}
RDL vdl_s vdl 0.5
VDLS vdls_s 0 {vlogic}
RDLS vdls_s vdls 0.5
* Each supply has its on-chip decoupling. A 0.5 ohm source with only device capacitance on its node
* made a ~1 ps pole that stopped the solver ('timestep too small' on the VDLS branch at fs_cold).
CDDA vdda 0 100p
CDL vdl 0 20p
CDLS vdls 0 20p

* clock, reset and sequencer
* A 100 MHz sine rising through mid-level at 5 ns + k x 10 ns, ~1 ns from 20 to 80 % as a real
* oscillator's edge. A pulse with 0.2 ns edges forced ~0.3 ns time steps over the whole record.
* Reset is released at 45 ns, so the first 2 us row starts at the next clock edge (~50 ns).
VCK ck_s 0 sin({vlogic/2} {vlogic/2} 100meg 0 0 180)
RCK ck_s clk 50
VRN rn_s 0 pwl(0 0 45n 0 46n {vlogic})
RRN rn_s rstn 50
XSEQ clk rstn rst_l tx_l sel_l bst_l shr_l shs_l vdls 0 rcb_seqwrap blen={blen}
* clock edge time points
* The sequencer's input bridge reads the clock only at the solver's time points, so a rising edge was
* taken up to one time step (1 ns) late, and differently in decks that step differently (TX 0.68 ns apart
* in the settle and model benches at ss_hot). A breakpoint 10 ps after each rising crossing takes every
* edge there.
VBRK brk 0 pwl(0 0 5.01n 0 15.01n 1 25.01n 0) r=5.01n
RBRK brk 0 1meg

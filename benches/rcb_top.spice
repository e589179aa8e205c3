* rcb_top: the common top of the RecolBoost channel benches (not part of the IP).
* Supplies through a source resistance: VDDA from the corner's vdd, VDL (the channel's level shifters)
* and VDLS (the sequencer's output buffers, not the channel's power) from the corner's vlogic.
* The 100 MHz bench clock through 50 ohm: a sine from 0 to vlogic whose rising mid-level crossings fall at
* 5 ns + k x 10 ns (a real oscillator's edge, ~1 ns 20-80 %; a pulse with 0.2 ns edges forced ~0.3 ns time
* steps over the whole record). Reset released at 45 ns with a 1 ns edge.
* The sequencer (rtl/rcb_seq.sv in Icarus through d_cosim, its outputs through kit buffers at transistor
* level) makes the six 1.8 V controls rst_l tx_l sel_l bst_l shr_l shs_l; the deck sets blen (boost length).
* The first row starts at the first clock edge after reset, ~50 ns; rows are 2 us.
.include rcb_seqwrap.spice
.include rcb_harness.spice
VDDA vdda_s 0 {vdd}
RDDA vdda_s vdda 0.5
VDL vdl_s 0 {vlogic}
RDL vdl_s vdl 0.5
VDLS vdls_s 0 {vlogic}
RDLS vdls_s vdls 0.5
* Each supply's on-chip decoupling (a 0.5 ohm source with nothing but device capacitance on its node made a
* ~1 ps pole that stopped the solver: 'timestep too small' on the VDLS branch at fs_cold).
CDDA vdda 0 100p
CDL vdl 0 20p
CDLS vdls 0 20p
VCK ck_s 0 sin({vlogic/2} {vlogic/2} 100meg 0 0 180)
RCK ck_s clk 50
VRN rn_s 0 pwl(0 0 45n 0 46n {vlogic})
RRN rn_s rstn 50
XSEQ clk rstn rst_l tx_l sel_l bst_l shr_l shs_l vdls 0 rcb_seqwrap blen={blen}

RecolBoost noise bench: CDS output noise, an estimate from .noise (ngspice has no periodic noise analysis)
* The channel is held at the signal sample's tracking point: SEL on, SHS on (HS tracks the column), TX, SHR
* and BST off, each control from a kit buffer on VDL with its input tied high or low. The light is off.
* RST is held on only to give the floating diffusion its DC (reset) level; its noise is the reset noise
* that CDS cancels, so the post script takes its line out of the column PSD as well.
* Two .noise runs, 1 Hz to 10 GHz:
*  1. at HS: the column's noise as the hold cap sees it, device by device. The two on-switches in that
*     path (the signal TG and the pixel's select device) read low in this kit (a fully-on nfet_g5v0d10v5
*     has tnoimod=1 thermal noise that is wrong), so the post script takes their lines out and adds their
*     share by hand: kT/C of each 1 pF hold cap, and the select device as a resistor of its .op
*     on-resistance in series with the follower's source (kT/C_col x Ron x gm').
*  2. at OUTR, with HR held: the output follower and its current source of one half (the bias line VBP is
*     common to both halves and cancels in OUTR - OUTS).
* The post script (recolboost.post noise) integrates: column PSD x 4 sin^2(pi f dt) for the CDS difference
* (dt = 1.1 us between the sampling edges), 2 kT/C, the select share, and 2 x the output half over its
* own bandwidth, and prints noise_uv with its parts.
.param vlogic=1.8
.include rcb_harness.spice
VDDA vdda_s 0 {vdd}
RDDA vdda_s vdda 0.5
VDL vdl_s 0 {vlogic}
RDL vdl_s vdl 0.5
XBSEL vdl 0 0 vdl vdl sel_l sky130_fd_sc_hd__buf_2
XBSHS vdl 0 0 vdl vdl shs_l sky130_fd_sc_hd__buf_2
XBRST vdl 0 0 vdl vdl rst_l sky130_fd_sc_hd__buf_2
XBTX 0 0 0 vdl vdl tx_l sky130_fd_sc_hd__buf_2
XBSHR 0 0 0 vdl vdl shr_l sky130_fd_sc_hd__buf_2
XBBST 0 0 0 vdl vdl bst_l sky130_fd_sc_hd__buf_2
XA rst_l tx_l sel_l bst_l shr_l shs_l s col outr outs vdda vdl 0 rcb_harness
* The .noise input (a 0 V source with an AC value, on no node that matters).
VNIN nin 0 dc 0 ac 1
RNIN nin 0 1k
* The column's capacitance, for the select device's hand share: a 0 A probe current with AC 1 A at COL.
IPRB 0 col dc 0 ac 1
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
op
let ron_sel = 1/@m.xa.xcol.xpix.xsel.msky130_fd_pr__nfet_g5v0d10v5[gds]
let gm_sf = @m.xa.xcol.xpix.xsf.msky130_fd_pr__nfet_g5v0d10v5[gm] + @m.xa.xcol.xpix.xsf.msky130_fd_pr__nfet_g5v0d10v5[gmbs]
print ron_sel gm_sf > noise_op.txt
ac lin 1 300meg 300meg
let c_col = -1/(2*pi*300e6*imag(v(col)))
print c_col >> noise_op.txt
noise v(xa.xcol.hs) VNIN dec 20 1 10g 1
setplot previous
wrdata noise_col.txt onoise_spectrum onoise.m.xa.xcol.xsh.xns.msky130_fd_pr__nfet_g5v0d10v5 onoise.m.xa.xcol.xsh.xps.msky130_fd_pr__pfet_g5v0d10v5 onoise.m.xa.xcol.xpix.xsel.msky130_fd_pr__nfet_g5v0d10v5 onoise.m.xa.xcol.xpix.xrst.msky130_fd_pr__nfet_g5v0d10v5
noise v(outr) VNIN dec 20 1 10g 1
setplot previous
wrdata noise_out.txt onoise_spectrum onoise.m.xa.xcol.xout.xfr.msky130_fd_pr__pfet_g5v0d10v5 onoise.m.xa.xcol.xout.xcr.msky130_fd_pr__pfet_g5v0d10v5
.endc
.end

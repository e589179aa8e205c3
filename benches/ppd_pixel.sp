RecolBoost photodiode bench on the drawn pixel
.param vlogic=1.8 ilit=8n ispill=20n
.include rcb_ppd.spice
.include rcb_array.spice

* supplies
VDDA_SRC vdda_s 0 {vdd}
RDDA vdda_s vdda 2
CDDA vdda 0 20p
VDL_SRC vdl_s 0 {vlogic}
RDL vdl_s vdl 2
CDL vdl 0 5p

* rows of 2 us
* RST 20-220 ns from a source through 1 kohm to VDDA + 1 V (the RST driver's lift), TX 840-900 ns
* through a kit buffer and the level shifter onto a 1 pF row line. Rows 0 (discarded) and 1 are dark,
* row 2 is lit, row 3 is reset and then spills with TX held off.
VRST rst_s 0 pwl(0 0 20n 0 25n {vdd+1} 220n {vdd+1} 225n 0 2020n 0 2025n {vdd+1} 2220n {vdd+1} 2225n 0
+ 4020n 0 4025n {vdd+1} 4220n {vdd+1} 4225n 0 6020n 0 6025n {vdd+1} 6220n {vdd+1} 6225n 0)
RRST rst_s rst 1k
VSEL sel_s 0 PULSE(0 {vdd} 5n 5n 5n 10u 20u)
RSEL sel_s sel 1k
VTX tx_s 0 pwl(0 0 840n 0 841n {vlogic} 900n {vlogic} 901n 0 2840n 0 2841n {vlogic} 2900n {vlogic}
+ 2901n 0 4840n 0 4841n {vlogic} 4900n {vlogic} 4901n 0)
RTX tx_s tx_a 200
XBTX tx_a 0 0 vdl vdl tx_l sky130_fd_sc_hd__buf_2
XLS tx_l tx txb vdl vdda 0 rcb_ls
XLTX tx 0 rcb_rowline

* light
* None across row 1's transfer, so the well's charge there shows what a dark transfer does. ILIT for
* 1 us in row 2 (~240 mV), then dark until row 3's reset has ended, then ISPILL to the end, past the
* full well (~1 us) and a further ~1.7 us of spill. VLM reads the light.
VLM s sl 0
IL sl 0 pwl(0 0 3500n 0 3501n {ilit} 4500n {ilit} 4501n 0 6300n 0 6301n {ispill})
XPPD pd s tx 0 rcb_ppd

* pixel, column wire and sink
* The column's 5 uA sink: a long-channel NMOS mirrored from a bench current.
XDUT pixcol rst tx sel pd vdda 0 rcb_pixel
XWIRE pixcol col 0 rcb_colwire
IREF vdda nb 5u
XMD nb nb 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=4 as=4 pd=17 ps=17
XMS col nb 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=4 as=4 pd=17 ps=17

* gmin 1e-15 keeps ngspice's junction gmin from draining FD during the spill
.options reltol=1e-5 method=gear gmin=1e-15
.tran 0.2n 9u 0 1n

* waveforms for recolboost.ppd pixel
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
run
let il = i(vlm)
let qw = v(xppd.qw)
let fd = v(xdut.fd)
wrdata ppd_pixel.txt tx fd qw il pd s
.endc
.end

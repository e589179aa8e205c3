RecolBoost sample-and-hold bench

* supply
VDDA_SRC vdda_s 0 {vdd}
RDDA vdda_s vdda 2

* column
* A kit follower drives COL (about 1.4 V) through 1 kohm onto the 2 pF column wire.
VG g_s 0 2.8
RG g_s g 10k
XMF vdda g fs 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=5 as=5 pd=21 ps=21
RFS fs 0 50k
RCOL fs col 1k
CCOL col 0 2p

* gate drive
* 2 ns edges through 300 ohm, about a level shifter's output. The reset half samples from 100 to
* 600 ns, the signal half from 800 to 1300 ns.
VSHR shr_s 0 PULSE(0 {vdd} 100n 2n 2n 498n 10u)
RSHR shr_s shr 300
VSHRB shrb_s 0 PULSE({vdd} 0 100n 2n 2n 498n 10u)
RSHRB shrb_s shrb 300
VSHS shs_s 0 PULSE(0 {vdd} 800n 2n 2n 498n 10u)
RSHS shs_s shs 300
VSHSB shsb_s 0 PULSE({vdd} 0 800n 2n 2n 498n 10u)
RSHSB shsb_s shsb 300

XDUT col shr shrb shs shsb hr hs vdda 0 rcb_sh

.tran 0.5n 1.8u

* figures
* Both hold nodes start near VDDA/2 (the operating point), so HR, sampled first, also takes HS's later
* step through their coupling.
.control
set num_threads=1
run
meas tran hr_v find v(hr) at=1.7u
meas tran hs_v find v(hs) at=1.7u
meas tran col_v find v(col) at=1.7u
let off = (hr_v - hs_v)*1000
let offabs = abs(off)
let ped = (hr_v - col_v)*1000
echo "sh_offset_mv = $&off"
echo "sh_offset_abs_mv = $&offabs"
echo "sh_pedestal_mv = $&ped"
.endc
.end
